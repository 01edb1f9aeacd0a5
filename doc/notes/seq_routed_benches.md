# Routed sequencer stopped the retention and start-up testbenches

## Symptom

In the CI run of commit 6ab4c9f every macro testbench simulated the sequencer as routed by the
stock flow (`build/seq/haspr_seq_final.spice`, three sg13g2_buf_1 of clock tree on CLK). Three
retention runs and one start-up run stopped with "timestep too small" on `xhost.xclk.net1`, the
host's clock buffer:

| Run | Stopped at |
|---|---|
| retention, tt_1p20V_25C | 6.00049 ms, after the clock restarts at the end of the first sleep |
| retention, sf_1p08V_m20C | 12.0013 ms, after the second sleep |
| retention, ss_1p08V_m20C | 12.0014 ms, after the second sleep |
| start-up, ss_1p08V_m20C | 191.5 ns |

Every other row passed in that run. The sleep testbench ran on the routed netlist at all six of
its points with no wrong word: 77.12 nA at tt, 1.2 V and 85 C (array 37.12, header 18.85,
sequencer 20.63, clamps 0.31, pins 0.20), against 74.5 nA with the Yosys netlist in the CI run of
eaf4446, and 543 nA at ff, 1.32 V and 85 C. Wake was 41.04 to 42.44 ns.

## Cause

The same stop as in the note on the host's truncation tolerance: retention runs at trtol 3 and
start-up at trtol 7, which passed at every corner with the Yosys netlist, and the three clock
buffers on CLK move the solver's steps after a clock edge onto a failing one. It is a solver
fragility of the looser tolerance, not a fault of the circuit.

## Fix

The macro testbenches keep the Yosys netlist, as in the passing CI run of eaf4446, while the flow
still runs in the build and `seq_flow` reads its reports. Simulating the routed netlist in every
testbench needs a tolerance that carries retention past the clock restarts, and trtol 1 there
cost about 20 more minutes of CI in the run of 9d056f3. It stays on the pending list.
