# read_mc: a DC start of the slice failed on one sample

## Symptom

The read_mc testbench spent 8.5 cycles a sample (170 ns) on three reset edges, an idle edge, two
reads and an idle edge, all at trtol 1. To cut it, the slice was started from its DC solution
with reset held and the column preloaded, with one reset edge at 2 ns. With
`signoff sim signoff/haspr.toml read_mc --corner ss_1p08V_m20C --samples 4 -j 2` (schematic
slice with extracted column 0), sample 2 gave no value. Dynamic gmin stepping, true gmin
stepping and source stepping all failed on the operating point, with singular-matrix warnings
on internal nodes of kit devices in the column and the row decoder. Samples 1, 3 and 4 read
both words.

## Fix

The slice keeps its `uic` start from the preload. The program holds reset from the start, has
one reset edge at 4 ns and one release edge, reads rows 15 and 0, and the run stops 1 ns after
the load flop takes the last word (90 ns a sample). The same four samples at ss:

| Program | Errors | Split at SAE | CPU for four samples |
|---|---|---|---|
| three reset edges, 170 ns | 0 | 246 to 338 mV | 300 s |
| one reset edge, 90 ns | 0 | 253 to 351 mV | 230 s |

Both ran two at a time beside three other workers' runs, so the CPU figures compare only with
each other. The first ns after a `uic` start costs more than the idle cycles that were cut, so
the saving is a quarter and not a half.
