# Kit cell models in Icarus

The gate-level testbench runs the Yosys netlist of the sequencer on the kit's Verilog cell models, with the same bench as the RTL.

## Failure

Icarus 13 stops on `sg13g2_stdcell.v` with "sorry: ifnone with an edge-sensitive path is not supported" at every `ifnone` path in the specify blocks, and writes no image. Compiling with `-gspecify` fails as well.

## Fix

The build copies the model file into `build/seq` and drops each `ifnone` line together with the path below it (one `sed` line in `rtl/seq.mk`). Every path delay in the kit models is zero, so the copy keeps the function. Without `-gspecify`, Icarus makes the delayed signals of `$setuphold` plain copies of the original signals, which the flip-flop models need in order to clock at all.

The gate-level run is therefore zero-delay. It checks function, reset, unknown outputs and glitches on the outputs, and it says nothing about timing.
