# Start-up at fs: a write on an ignored edge lands

## Symptom

In the CI run of 2026-12-25 the start-up testbench at fs (1.08 V, 85 C) ran to its end for the
first time; before, the solver had stopped during the supply ramp. It read 8 wrong bits. The
testbench writes 0xA5C3 to row 9 and 0x5A3C to row 6, reads both, raises SLEEP for one edge,
writes on the three edges that must be ignored (0x3C5A to row 9, 0xC3A5 to row 6, 0x0FF0 to
row 9), and reads both rows at the first served edge. Row 9 read 0x0FF0: the write on the last
ignored edge (m+1, where READY rises) was served. Row 6 read correctly, so the writes on n+1
and m were ignored. tt and sf read correctly; ss and ff stopped in the solver.

The sleep testbench at fs in the same CI run shows the same edge served: DOUT rose to 0xFFFF
(row 0) within the cycle after edge m+1, where it must still be clamped low, so the read at m+2
found no edge to time and the wake figure is missing (17 untimed bits, no wrong word). tt, ss,
ff and sf kept DOUT low through m+1.

## Cause

CE reaches its input latch through a NAND with READY, and the latch closes when LE falls after
the clock edge. A plain ngspice rerun of the CI's fs deck to 300 ns with probes showed, at edge
m+1 (CLK at the pin crossing half supply at 290.14 ns):

| Signal | Crosses half supply |
|---|---|
| READY rises | 290.43 ns |
| CLAMP falls | 290.64 ns |
| LE falls | 290.97 ns |
| ce_l rises | 291.06 ns |
| WLEN rises, wordline 9 rises | 291.54 ns, 291.79 ns |

READY, launched by a kit flip-flop on the same edge, rises 0.55 ns before LE closes the latch,
and the delay inverters behind the NAND do not hold it off that long, so ce_l rises and the
access on m+1 is served. LE falls 0.83 ns after the edge here (0.68 ns at edge n+1), because
it carries about 100 fF of extracted line. This is the input hold race of the latches, with
READY in place of a host pin.

## Fix

Two inverters at L 1.5 um (`spice/haspr_macro.sp`, "READY hold delay", and the same in the
one-column slice) now sit between READY and the CE latch's enable input. In a scratch deck of
the pair alone, driving 2 fF from a 100 ps edge, they delay READY by 0.82 ns (ff, -20 C) to
1.95 ns (fs, 85 C), so the READY that gates CE changes after LE has closed the latch on the edge
that launched it, at both the entry edge n (served) and m+1 (ignored). Setup keeps the rest of
the 10 ns low phase.

Run after the fix: `signoff sim signoff/haspr.toml sleep --corner fs_1p08V_85C` (extracted
columns) reads 0 wrong words with no untimed bit, DOUT clamped through m+1, wake 41.88 ns,
access 1.74 ns, 79.8 nA in sleep. The start-up testbench at fs then stopped in the solver
during the supply ramp (the note on start-up convergence). In the CI run of commit eaf4446
(extracted columns) start-up read 0 wrong words at all five corners, and the sleep testbench
kept DOUT clamped through m+1 at every corner, wake 41.04 to 42.46 ns.
