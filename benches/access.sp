* Haspr access testbench: both values written and read on every column of a preloaded pattern

.include build/xschem/haspr_bitcell.spice
.include spice/haspr_column.sp
.include spice/haspr_macro.sp
.include benches/host.sp
.include benches/harness.sp
.include benches/vectors/access.ic
.model host_program d_source(input_file="$ROOT/benches/vectors/access.vec")
.include benches/vectors/access.clk
.option method=gear klu

* MACRO
* The macro has its own supply source, so its current is measured apart from the host.
vmacro vddm 0 {vdd}
xmacro clk rst_n sleep ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ ready vddm 0 haspr_macro

* uic starts from the preload and the supply, because a DC solution of the whole macro costs
* more than the run itself.
.tran 1n 376n uic
.control
* Only the nodes that the measures and the checks read
save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(vddm) v(xmacro.xcore.vddp) v(xmacro.xcore.vgnd) v(xmacro.xcore.sae) v(xmacro.xcore.xcol0.bl) v(xmacro.xcore.xcol0.blb)
run
* Supply integrity while sixteen columns write and read: VDDP droop behind the header, VGND
* bounce on the switch.
meas tran vddp_low min v(xmacro.xcore.vddp) from=90n to=350n
meas tran vgnd_high max v(xmacro.xcore.vgnd) from=90n to=350n
let vddp_droop_mv = (v(vddm)[0] - vddp_low) * 1e3
let vgnd_bounce_mv = vgnd_high * 1e3
print vddp_droop_mv vgnd_bounce_mv
wrdata access_split.dat v(clk) v(xmacro.xcore.sae) v(xmacro.xcore.xcol0.bl) v(xmacro.xcore.xcol0.blb)
wrdata access.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
