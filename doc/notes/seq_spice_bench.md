# Transistor check of the sequencer

The sequencer netlist in kit cells is simulated on transistors by `benches/seq_spice_check.sp` (`make -f rtl/seq.mk seq-spice`). The inputs come through kit inverters on a separate bench supply with 100 ps source edges and a 50 MHz clock. Every output drives a kit inverter and 10 fF of estimated wire. The sequencer has its own supply source, so the bench drivers and loads stay out of the measured current.

The deck runs once at 25 C and once at 85 C, both at tt and 1.2 V. Each run resets the sequencer, enters sleep, releases it, enters sleep again and stops the clock low in ASLEEP, and finally resets it in sleep with the clock stopped. Fifteen samples check every output against the state table within 50 mV of its rail. Between two samples that expect the same level, an output that moves by more than 0.1 V fails as a glitch. Coupling from CLK moves a steady output by about 30 mV.

## Results

| Figure | Value | Run |
|---|---|---|
| Cells | 10 (3 sg13g2_dfrbp_1, 3 sg13g2_nor2b_1, one each of nor3_1, nor4_1, and3_1, mux2_1) | synthesis |
| Failures | 0 | 25 C and 85 C |
| Clock edge to output at mid-rail | 213 to 272 ps | 25 C |
| Reset in sleep to SLEEP_ACT low | 313 ps | 25 C |
| Transient CPU time | 3.7 s for 4.3 us and 1800 time points | 25 C |
| Supply current, ASLEEP, clock stopped low | 19.6 nA | 85 C, mean over 3 to 4 us |

The current is taken in two windows (2 to 3 us and 3 to 4 us), which agree within 0.3%. The run fails if they differ by more than 1%. The netlist is the Yosys netlist, not the placed one, so fill cells are not included.

## Failures met

- **Loads wired backwards.** The pin order of sg13g2_inv_1 is Y, A, VDD, VSS. The first deck connected the load inverters with Y on the sequencer outputs, so they fought the flip-flops. The outputs sat between 0.85 and 1.07 V and the sequencer drew 271 uA at 85 C. The loads now have A on the outputs, and the rail test above would catch the fault.
- **Slow run.** With a 50 ps print step, ngspice also limits its time step to 50 ps, across the whole sleep. Two runs then took 4 minutes. With a 10 ns print step, the solver still refines at every source corner and transition, the figures agree with the 1 ns run to 0.01%, and both runs together take 8 s.
- **Silent glitch test.** An `if a = b` on an indexed vector never came true, so the glitch test ran nothing while the deck still passed. The deck now compares only with `eq`, `gt` and `lt`, and it was checked once with a 10 mV glitch limit, where it failed as expected.
- **CPU time.** `rusage totaltime` printed nothing inside the temperature loop, and `rusage trantime` adds up over the runs of one session. The 25 C time above is the first printed value.
