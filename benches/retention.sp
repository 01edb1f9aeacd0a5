* Haspr retention testbench: checkerboard and inverse through a settled sleep, then one-hot rows

.include build/xschem/haspr_bitcell.spice
.include spice/haspr_column.sp
.include spice/haspr_macro.sp
.include benches/host.sp
.include benches/harness.sp
.model host_program d_source(input_file="$ROOT/benches/vectors/retention.vec")
.include benches/vectors/retention.clk
.include benches/vectors/retention.ic
.option method=gear klu

* MACRO
* The macro has its own supply source, so its current is measured apart from the host.
vmacro vddm 0 {vdd}
xmacro clk rst_n sleep ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ ready vddm 0 haspr_macro

* uic starts from the preload and the supply, because a DC solution of the whole macro costs
* more than the run itself. TSTEP 1 ns keeps the first step short, and TMAX 10 us lets
* the solver stride across the sleeps between the clock source's pacing points.
.tran 1n 12.00157m 0 10u uic
* trtol 3 in place of the 1 that the host's d_source sets: this testbench checks data, sleep
* currents and the wake time, at 7 it stopped after a clock edge, and no TMAX may bound the step
* across a sleep (the note on the host's truncation tolerance).
.control
set xtrtol=3
save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.xcore.vgnd)
run
wrdata retention.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata retention_vgnd.dat v(xmacro.xcore.vgnd)
.endc
.end
