# Cost of one clock edge

Every macro testbench pays for the same clock edge: the clock buffer, the timing block, the input
latches and sixteen extracted columns, about 12,200 circuit equations without the host and
14,900 with it. The retention testbench paid for 77 edges and two 6 ms sleeps in 41 to 44
minutes a run (CI run of b945019), against a cap of 25 minutes, so we profiled one edge before
changing the retention and sleep testbenches.

## Profile

The deck is the retention deck as `signoff sim signoff/haspr.toml retention --corner
tt_1p20V_25C` writes it at commit 7418ed5 (sixteen extracted columns, the rest from
schematics, host of kit flip-flops, trtol 3), with a
short program in place of the retention program, so that reads are included: the inverse of the
first pattern preloaded, three reset edges and one idle edge, writes to rows 0 to 2 and reads of
rows 0 to 3, eleven edges in 240 ns. Every copy saves only the nodes that the post-script reads
and was run in plain ngspice on one thread with `rusage all` and `/usr/bin/time -v`. Two copies
ran at once beside other work on the machine, so CPU time varies by about 15 % between copies
that take exactly the same steps. Iterations and time points compare better. Every copy that ran
to the end read its four words correctly.

| Setting | CPU | Points (rejected) | Iterations | Peak memory | Result |
|---|---|---|---|---|---|
| as built: host flip-flops and XSPICE program, trtol 3 | 291 s | 1,537 (445) | 8,833 | 369 MB | 0 errors, access 1.364 ns |
| PWL pins, no input flip-flops, no XSPICE device, trtol 7 | 177 s | 1,057 (215) | 6,781 | 308 MB | 0 errors, access 1.337 ns |
| as the last, clock buffer replaced by 100 ohm | 183 s | 950 (175) | 6,338 | 307 MB | 0 errors, access 1.337 ns |
| pins from the `dac_bridge` outputs, no input flip-flops, trtol 7 | 206 s | 1,057 (215) | 6,806 | 307 MB | 0 errors, access 1.337 ns |

The copies with PWL pins drop the XSPICE program and the 25 input flip-flops of the host (800
transistors). Each pin is a PWL source behind 2 kohm, about a kit flip-flop's output resistance
from the slope of its Liberty transition table, and the host's 20 um of wire. The clock buffer
and the sixteen DOUT load flip-flops stay. Each pin switches on the clock's falling corners,
where the clock source already sets breakpoints, half a period after the edge on which the host
flip-flop would have launched it. The bridge copy drives the same pins from the `dac_bridge`
outputs at the same times and takes exactly the same steps as the PWL copy, so the XSPICE
devices cost nothing once the truncation tolerance is the same.

The profile made earlier on the first eleven edges of the retention program (writes only) gave
the same picture: trtol 7 saved 20 %, the clock buffer replaced by a resistor 5 %, saving only
the written nodes cut memory from 534 to 369 MB and no time, and trapezoidal integration or
`reltol=2e-3` at trtol 7 stopped.

## Time points by phase of the edge

Accepted time points of two copies, averaged over the edges of each kind. The phases are counted
from the clock edge: its ramp and the start of the access pulse (to 0.7 ns), the sense chain and
regeneration (0.7 to 1.6 ns), DOUT (1.6 to 3 ns), the rest of the high phase, the falling edge
with the latches opening and precharge (10 to 15 ns), and the rest of the low phase.

| Edge | Copy | Ramp and pulse | Sense | DOUT | Rest of high | Falling edge | Rest of low | Cycle |
|---|---|---|---|---|---|---|---|---|
| reset | as built, trtol 3 | 31 | 11 | 8 | 3 | 49 | 2 | 104 |
| reset | PWL pins, trtol 7 | 23 | 6 | 6 | 3 | 34 | 2 | 74 |
| write | as built, trtol 3 | 35 | 13 | 24 | 12 | 52 | 2 | 137 |
| write | PWL pins, trtol 7 | 23 | 8 | 12 | 9 | 36 | 2 | 89 |
| read | as built, trtol 3 | 34 | 22 | 23 | 11 | 51 | 23 | 164 |
| read | PWL pins, trtol 7 | 24 | 15 | 13 | 8 | 36 | 16 | 112 |

The falling edge costs more than the rising one, even on reset edges that access nothing: the
latches open, LE and LEB swing about 100 fF each, and the DOUT flip-flops' master latches move.
After each corner of the clock source ngspice restarts at first order with a tenth of the smaller
of the last step and the distance to the next breakpoint. The second corner of each 100 ps ramp
therefore restarts from 2.4 ps, and the step needs about five points to grow back to the 100 ps
that the circuit allows, so about 20 of the 75 to 165 points of a cycle go to the four corners
of the clock. The rest follows the circuit: the step stays
between 50 and 150 ps for about 3 ns after either edge.

## Iterations

An accepted point took 5.7 iterations as built and 6.4 with PWL pins at trtol 7, or 4.5 and 5.3
a try, counting the rejected tries (a fifth to a quarter of all tries). The kit's PSP models are
compiled through OSDI and evaluated from the previous solution, without the predictor of the
built-in models, so every try needs several iterations whatever the tolerance. A looser
tolerance saves points, not iterations a point. `set ngdebug` named no node with a NaN solution
in the first 45 ns of the as-built copy, and no copy printed a singular matrix.

Pausing the run at every phase boundary (`stop when time > T`, `rusage all`, `resume`), to read
iterations by phase, stopped the as-built copy with "timestep too small" at 29.95 ns, on the
second rising corner, and the PWL copy at trtol 7 at 19.95 ns, both at the clock buffer's first
stage. The same copies without the pauses run to the end, so a resumed transient does not take
the same steps and pauses cannot be used to profile this deck.

## Full runs

Whole retention runs with `signoff sim signoff/haspr.toml retention --corner CORNER -j 1`
(sixteen extracted columns), two at a time beside other work, timed with `/usr/bin/time -v`.
The program in them preloads the first pattern, accesses the macro once, sleeps, reads every
row, writes the inverse into every row, sleeps and reads every row again: 62 edges in place of
77. None of these programs was kept, and the PWL pins were not committed.

| Program | Pins, trtol | Access before the first sleep | Corner | Result | CPU | Peak memory |
|---|---|---|---|---|---|---|
| 62 edges | PWL, 7 | read of row 15 | ss_1p08V_m20C | "timestep too small" at 6.00021 ms, 4,439 points | 7.3 min | 310 MB |
| 62 edges | PWL, 3 | read of row 15 | ss_1p08V_m20C | "timestep too small" at 6.00027 ms, 5,231 points | 9.7 min | 312 MB |
| 62 edges | PWL, 3 | read of row 15 | ff_1p32V_85C | stopped by us unfinished | 25.7 min | 312 MB |
| 62 edges | host, 3 | read of row 15 | ss_1p08V_m20C | "timestep too small" at 6.00021 ms, 4,846 points | 9.9 min | 372 MB |
| 62 edges | host, 3 | write of row 15 with its preloaded word | ss_1p08V_m20C | "timestep too small" at 12.001 ms, 13,899 points | 34.0 min | 380 MB |
| 62 edges | host, 3 | write of row 15 with its preloaded word | ff_1p32V_85C | 0 errors in 32 reads, access 0.950 ns, wake 41.03 ns, VGND 298.3 mV at wake, 15,852 points | 36.8 min | 381 MB |

Every stop lies in the first six reads after a wake (the release edges are at 6.00015 and
12.00087 ms) and names the clock buffer's first stage, the first node of the matrix. The
host and the PWL pins stop alike, so the stop does not come from the pins: it is the failure of
one Newton try across a read's regeneration that the note on the routed sequencer describes,
which a small change of the step history moves onto another read. With the host and the
original program (sixteen writes before the first sleep) the same tolerance ran at every corner
in CI. Writing row 15 with its preloaded word in place of the read before the first sleep
carried the run through the first wake and moved the stop to the reads after the second one.
The ff run of that tree reached its end, and its post-script was run by hand on the run's
own program, because the working tree had been returned to the 77-edge program before the run ended.
Even with 62 edges it took 36.8 minutes, far over the cap.

## Sleep testbench

The sleep testbench keeps its host and trtol 3 and saves only what its post-script and
measures read. Its runs with `signoff sim signoff/haspr.toml sleep --corner
CORNER -j 1`, each of 12 edges and one 6 ms sleep:

| Corner | Errors | Access | Wake | VGND at wake | Sleep current | Points | Minutes |
|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | 0 in 3 reads | 1.377 ns | 41.49 ns | 241.3 mV | 6.44 nA | 5,154 | 8.7 |
| tt_1p20V_25C at 85 C | 0 in 3 reads | 1.392 ns | 41.51 ns | 258.0 mV | 74.50 nA | 5,133 | 7.9 |
| ff_1p32V_85C | 0 in 3 reads | 0.948 ns | 41.04 ns | 298.3 mV | 525.3 nA | 5,137 | 8.1 |

The minutes are wall time on a shared core, read from the run folders. The two tt runs took 16.5
minutes of CPU together and peaked at 371 MB. At 85 C the current splits into array 37.12 nA,
header 18.85 nA, sequencer 18.07 nA, clamps 0.31 nA and pins 0.15 nA, so every measure still
finds its vectors. The currents match the CI run of b945019 (74.5 and 525 nA) and the times
its 8.9 to 9.5 minutes, as expected, because the save list does not change the steps.

## Conclusion

- The lever on the edge is the truncation tolerance. At trtol 7 and without the input
  flip-flops an edge takes about a third fewer time points and 40 % less CPU than as built, of
  which the earlier profile puts 20 % on the tolerance alone. The XSPICE program costs nothing
  by itself: driven at the same times, its bridges and PWL sources take the same steps. It
  matters only because ngspice lowers the tolerance for the whole circuit when it is present.
- The input flip-flops of the host are 2,700 of the 14,900 equations. Dropping them is worth
  doing with the tolerance, not as a lever of its own (PWL pins at trtol 3 still took 25.7
  minutes at ff without reaching the end).
- Neither can be used yet. Every run that changed the step history of the retention testbench
  (PWL pins, trtol 7, or only the preloaded program) stopped at ss in a read after a wake. The
  per-edge cost can only fall once the step across a read's regeneration is bounded at every
  corner. ngspice bounds the step only through TMAX, which the sleeps forbid, or through
  breakpoints, which the note on the routed sequencer found to move the stop. A testbench that
  splits the run at the sleeps, or a bounded step while the clock runs, is the next thing to try.
- The four corners of each clock cycle cost about 20 points. A clock with fewer corners would
  save at most that, and a PULSE source sets the same breakpoints as the PWL one (not run).
- The clock source paces each 6 ms sleep with about 700 points. They grow as the logarithm of
  the sleep's length, so a shorter sleep saves little: 2 ms would save about 110 points a
  sleep, about 1 % of a run. It would not be settled either. In the two runs that wrote row 15 before the first sleep, VGND
  had settled at ff (298.3 mV, no drift after 0.5 ms), but at ss it still rose at 15 V/s over
  the last fifth of a 4 ms sleep and 4.3 V/s of a 5 ms one, against the post-script's 5 V/s,
  and 1.05 V/s at 6 ms (292.6 mV). The sleeps stay at 6 ms.

The committed testbenches keep the host, trtol 3 and the 77-edge retention program, and save
only the vectors that their post-script and measures read. The runs above with the host peaked at
372 to 380 MB, where a retention run that saved every node passed 2.2 GB in its first 23 minutes
(the tool notes). Saving fewer vectors does not change the steps, so the time of a run stays
where it was, over the 25-minute cap. No run of the committed retention testbench was made.
