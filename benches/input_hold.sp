* Haspr input_hold testbench: hold of the input latches against the host's flops, one extracted column

.include build/xschem/haspr_bitcell.spice
.include spice/haspr_column.sp

* Setup is left to the input_setup testbench, outside CI, because it doubles the run.
.param with_setup=0
.include benches/input_timing.sp
.end
