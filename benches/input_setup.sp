* Haspr input_setup testbench: setup and hold of the input latches against the host's flops, one extracted column

.include build/xschem/haspr_bitcell.spice
.include spice/haspr_column.sp

.param with_setup=1
.include benches/input_timing.sp
.end
