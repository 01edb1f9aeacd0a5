* Haspr function testbench: sixteen address-unique words written and read back

.include build/xschem/haspr_bitcell.spice
.include spice/haspr_column.sp
.include spice/haspr_macro.sp
.include benches/host.sp
.include benches/harness.sp
.include benches/vectors/function.ic
.model host_program d_source(input_file="$ROOT/benches/vectors/function.vec")
.include benches/vectors/function.clk
.option method=gear klu

* MACRO
* The macro has its own supply source, so its current is measured apart from the host.
vmacro vddm 0 {vdd}
xmacro clk rst_n sleep ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ ready vddm 0 haspr_macro

* Sixteen writes back to back, then sixteen reads.
* uic starts from the preload and the supply, because a DC solution of the whole macro costs
* more than the run itself.
.tran 1n 740n uic
* trtol 3 in place of the 1 that the host's d_source sets, as in the retention testbench, which
* also starts from uic and a preload (the note on the host's truncation tolerance).
.control
set xtrtol=3
* Only the nodes that the check reads
save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
run
wrdata function.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
