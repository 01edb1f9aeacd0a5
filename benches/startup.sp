* Haspr start-up testbench: supply ramp with reset held, sleep before the first access, wake, writes and reads, a one-edge SLEEP pulse, reads again

.include build/xschem/haspr_bitcell.spice
.include spice/haspr_column.sp
.include spice/haspr_macro.sp
.include benches/host.sp
.include benches/harness.sp
.model host_program d_source(input_file="$ROOT/benches/vectors/startup.vec")
.include benches/vectors/startup.clk
.option method=gear klu

* MACRO
* The macro's supply ramps from zero over 100 ns while the host holds reset low. The macro then
* sleeps for 200 ns from 170 ns, before its first access. Every step is held to 100 ps, so the
* sleep is kept short. A 1 us sleep at tt showed VDDP falling to 0.85 V within 3 ns of the
* clock's fall and then drifting by only 3 mV, so 200 ns reaches the same state. The periphery
* keeps the state it powered up in, which is the case that a sleep before any access adds.
vmacro vddm 0 pwl(0 0 5n 0 105n {vdd})
xmacro clk rst_n sleep ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ ready vddm 0 haspr_macro

.tran 1n 710n 0 100p
* trtol 4 in place of the 1 that the host's d_source sets, with TMAX 100 ps: only the bounded
* step carried this testbench through the supply ramp at every corner, and at trtol 7 and 5 it
* stopped after a clock edge at sf and tt (the note on start-up convergence).
.control
set xtrtol=4
save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
run
wrdata startup.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
