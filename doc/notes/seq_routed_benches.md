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

## Diagnosis

The start-up testbench at ss, 1.08 V and -20 C (trtol 7, TMAX 100 ps, sixteen extracted columns)
is the cheapest failing case. `signoff sim signoff/haspr.toml startup --corner ss_1p08V_m20C`
with the routed netlist stopped at 191.47 ns after 5.2 minutes, with a step of 1.25e-22 s. The
same deck with the Yosys netlist read every word (access 2.326 ns, wake 42.48 ns) in 8.6
minutes. Copies of the routed deck run in plain ngspice showed the following.

- With TSTART 185 ns and `rusage all`, the last time point took 1414 Newton iterations, which is
  14 tries of 101 iterations, each one at the iteration limit. The step went from 100 ps down by
  eighths to the floor of 1e-21 s, and the last cut gave 1.25e-22 s. The step collapses through
  Newton failure, not through truncation error.
- With `set ngdebug`, ngspice reported the solution as NaN on those tries ("non-convergence,
  node xhost.xclk.net1 is nan").
- The last accepted point lies 1.47 ns after the rising clock edge of the first read. SAE had
  just fired (SAEB fell from 0.89 to 0.02 V over the last three steps), and in the last 100 ps
  step every sense amplifier's tail moved 0.16 V, ISO 0.32 V, OLE 0.23 V, WLEN 0.37 V and the
  timing chain's `wd[3]` 0.73 V. The host's clock buffer had settled more than 1.2 ns earlier.

In the ngspice source (`src/spicelib/analysis/dctran.c`, `src/maths/ni/niiter.c`), a try that
fails leaves its last iterate as the first guess of the next try, and the convergence test names
the first node in matrix order that moved too far, without naming a node that is NaN. The kit's
PSP models are compiled through OSDI, which evaluates them at that guess without the predictor
that the built-in models apply (`src/osdi/osdiload.c`). We read the stop as one Newton try that
fails while the sense amplifiers regenerate across a long step, after which no shorter step
recovers from its guess. The host's nodes come first in the matrix, so the message names the host
although the macro is at fault. The routed netlist changes the steps by a little, and, as with the
1 ohm change of the clock source resistor in the note on the PWL-driven testbenches, that moves
the failing step onto a read that the Yosys netlist happens to pass.

## Attempts on the start-up deck

Copies of the failing deck (ss, routed netlist, trtol 7, TMAX 100 ps), run in plain ngspice to
the end. Times are minutes of one core (CPU time, or the wall time of a `signoff sim` run),
with other runs sharing the machine.

| Change | Result | Minutes |
|---|---|---|
| none, Yosys netlist (`signoff sim`, for reference) | 0 errors, access 2.326 ns, wake 42.48 ns | 8.6 |
| none | stops at 191.47 ns | 5.2 |
| trapezoidal integration | stops at 331.52 ns, 1.47 ns after the clock edge of the fourth read | 8.6 |
| iteration limit 300 (`itl4`) | stops at 191.47 ns | 6.5 |
| iteration limit 1000 | not finished after 9 minutes, stopped | |
| `chgtol=1e-15` | 0 errors, access 2.243 ns, wake 42.40 ns | 14.8 |
| `chgtol=1e-16` | not finished after 15.5 minutes, stopped | |
| flat clock points 0.6, 1.0, 1.4 and 1.8 ns after every rising edge | 0 errors, access 2.284 ns, wake 42.43 ns, 4723 time points against 4452 | 8.9 |

More iterations do not help, which agrees with a guess that no longer converges. The default
charge tolerance of 1e-14 C hides the truncation error of nodes of a few femtofarads, so at trtol
7 only TMAX bounds the step across a read. A smaller `chgtol` lets the truncation error shorten
the step there, but it costs 72 % more. Each flat point of the clock source is a breakpoint, after
which ngspice restarts at first order with a tenth of the step, and four of them cost 3.5 %.

## Attempt: clock points across every read

The clock sources of the retention and start-up testbenches were given flat points 0.6, 1.0, 1.4
and 1.8 ns after every rising edge (a list of offsets in `scripts/gen_vectors.py` that the clock writer added
after each rising edge of the retention and start-up programs, not kept). The waveform and its edges are unchanged, and the host's
flip-flops and the shared clock buffer stay. SAE fires about 0.8 ns after the clock at tt and
1.3 ns at ss. Runs with the routed netlist (`signoff sim`, sixteen extracted columns):

| Testbench, corner | Result | Time points | Minutes |
|---|---|---|---|
| retention, tt_1p20V_25C | 0 errors in 32 reads, access 1.360 ns, wake 41.47 ns | 19228 | 41.2 |
| retention, sf_1p08V_m20C | stops at 12.00151 ms, 1.15 ns after the rising edge of the last read | 18708 to the stop | 40.0 |
| retention, ss_1p08V_m20C | 0 errors in 32 reads, access 2.284 ns, wake 42.42 ns | 19142 | 40.8 |
| start-up, tt_1p20V_25C | 0 errors in 4 reads, access 1.359 ns, wake 41.46 ns | 4813 | 9.8 |
| start-up, ss_1p08V_m20C | 0 errors in 4 reads, access 2.284 ns, wake 42.43 ns | 4723 | 9.6 |
| start-up, ff_1p32V_85C | 0 errors in 4 reads, access 0.944 ns, wake 41.01 ns | 4906 | 10.3 |
| start-up, sf_1p08V_m20C | 0 errors in 4 reads, access 1.760 ns, wake 41.88 ns | 4748 | 9.6 |
| start-up, fs_1p08V_85C | 0 errors in 4 reads, access 1.756 ns, wake 41.88 ns | 4715 | 9.2 |

Minutes are the wall time of each run, one core each, with two or three of these runs and other
work on the machine, so the time points compare better than the minutes. The same start-up deck
with the Yosys netlist and no clock points took 4527 time points and 8.8 minutes at tt (access
1.363 ns, wake 41.46 ns) and 4452 points and 8.6 minutes at ss, so the points cost 6 % more time
points there. No retention run with the Yosys netlist was made for comparison. In the CI run of
de2c2cf, with eight runs on eight cores, a retention run took 47.8 to 50.5 minutes.

At sf the last accepted point lay 100 ps after the clock point at 1.05 ns, where the step had
grown back from 7 ps to 55 ps, so the failing try was a step of about 100 ps. A copy of the sf
deck with seven points (every 0.2 ns from 0.6 to 1.8 ns) stopped earlier, at 6.00077 ms, in the
read of row 14 after the first sleep, after 25.4 minutes of CPU. Its last points lay 1.050,
1.057, 1.071, 1.098 and 1.153 ns after the edge, the same pattern, and the failing try was again
about 100 ps long, this time up to the point at 1.25 ns. The points shorten the step where they
sit but do not bound it between them, so they move the stop rather than remove it.

## Status

Three attempts are recorded here, and none runs every testbench on the routed netlist:

1. The routed netlist as written, in the CI run of 6ab4c9f: three retention runs and one
   start-up run stop.
2. Solver settings on the start-up deck at ss: trapezoidal integration and larger iteration
   limits still stop, and a charge tolerance of 1e-15 C runs to the end at 72 % more CPU time,
   which the CI run cannot carry.
3. Flat clock points across every read: start-up at all five corners and retention at tt and ss
   run with every word correct, and retention at sf still stops (best figure of the three).

The macro testbenches keep the Yosys netlist, as in the passing CI run of eaf4446, while the flow
still runs in the build and `seq_flow` reads its reports. Every stop we examined (start-up at ss,
plain and with trapezoidal integration, and both retention stops at sf) is a try of about 100 ps
across the regeneration of a read, 1.15 to 1.5 ns after the clock edge at the slow corners. A fix
has to bound the step there, not only restart it, at every corner and within a few percent of
CPU time. Flat clock points 50 ps apart across the read would bound it, but by our estimate they
would add about 100 time points to each cycle of a retention run, which now takes about 230.
The cost of a clock edge must come down first. Simulating the routed netlist in every testbench
stays on the pending list.
