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

## Cause (not yet confirmed by probing)

CE reaches its input latch through a NAND with READY, and the latch closes when LE falls after
the clock edge. READY is launched by a kit flip-flop on the same edge m+1. If READY rises
before LE has closed the latch (and before the delay inverters behind the NAND hold it off),
CE passes and the access on m+1 is served. At fs the kit flip-flop is fast and the latch
enable, which carries about 100 fF of extracted line, closes late. This is the input hold race
of the latches, with READY in place of a host pin. The run wrote only DOUT and the load
flip-flops, so READY and LE at edge m+1 have not been probed yet.

## Fix

Not made in this issue: a fix changes the latch timing at every corner and needs the whole CI
run again. The row stays on the pending list with this figure. The next step is to probe READY,
LE and the CE latch at m+1 at fs, then make the READY that gates CE change only after the latch has
closed, with margin at fs, and rerun start-up, function and access at every corner.
