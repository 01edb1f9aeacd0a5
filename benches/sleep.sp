* Haspr sleep testbench: preloaded pattern, settled sleep, current by block, wake and read

.include build/xschem/haspr_bitcell.spice
.include spice/haspr_column.sp
.include spice/haspr_macro.sp
.include benches/host.sp
.include benches/harness.sp
.include benches/vectors/sleep.ic
.model host_program d_source(input_file="$ROOT/benches/vectors/sleep.vec")
.include benches/vectors/sleep.clk
.option method=gear klu

* MACRO SUPPLIES
* The core's four supplies have sources of their own, so the sleep current splits by block.
varray vdda 0 {vdd}
vheader vddh 0 {vdd}
vclamps vddc 0 {vdd}
vseq vdds 0 {vdd}
xcore clk rst_n sleep ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ ready vdda vddh vddc vdds 0 haspr_core
* Current into every input pin, which the host supplies; it counts as sleep current.
.probe i(xcore,1) i(xcore,2) i(xcore,3) i(xcore,4) i(xcore,5) i(xcore,6) i(xcore,7) i(xcore,8) i(xcore,9) i(xcore,10) i(xcore,11) i(xcore,12)
.probe i(xcore,13) i(xcore,14) i(xcore,15) i(xcore,16) i(xcore,17) i(xcore,18) i(xcore,19) i(xcore,20) i(xcore,21) i(xcore,22) i(xcore,23) i(xcore,24) i(xcore,25)

* uic starts from the preload and the supply, because a DC solution of the whole macro costs
* more than the run itself.
.tran 10u 6.00027m uic
* trtol 3 in place of the 1 that the host's d_source sets: this testbench checks data, sleep
* currents and the wake time, at 7 it stopped after a clock edge, and no TMAX may bound the step
* across a sleep (the note on the host's truncation tolerance).
.control
set xtrtol=3
save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xcore.vgnd) i(varray) i(vheader) i(vclamps) i(vseq)
run
wrdata sleep.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata sleep_vgnd.dat v(xcore.vgnd)
* Current window: the last 100 us of the sleep, which ends at the release edge (6.00015 ms).
meas tran i_array avg i(varray) from=5.90015m to=6.00013m
meas tran i_header avg i(vheader) from=5.90015m to=6.00013m
meas tran i_clamps avg i(vclamps) from=5.90015m to=6.00013m
meas tran i_sequencer avg i(vseq) from=5.90015m to=6.00013m
let pin_current = xcore:clk#branch + xcore:rst_n#branch + xcore:sleep#branch + xcore:ce#branch + xcore:we#branch + xcore:addr0#branch + xcore:addr1#branch + xcore:addr2#branch + xcore:addr3#branch
let pin_current = pin_current + xcore:din0#branch + xcore:din1#branch + xcore:din2#branch + xcore:din3#branch + xcore:din4#branch + xcore:din5#branch + xcore:din6#branch + xcore:din7#branch + xcore:din8#branch + xcore:din9#branch + xcore:din10#branch + xcore:din11#branch + xcore:din12#branch + xcore:din13#branch + xcore:din14#branch + xcore:din15#branch
meas tran i_pins avg pin_current from=5.90015m to=6.00013m
let i_array_na = -i_array * 1e9
let i_header_na = -i_header * 1e9
let i_clamps_na = -i_clamps * 1e9
let i_sequencer_na = -i_sequencer * 1e9
let i_pins_na = i_pins * 1e9
let i_sleep_na = i_array_na + i_header_na + i_clamps_na + i_sequencer_na + i_pins_na
print i_sleep_na i_array_na i_header_na i_clamps_na i_sequencer_na i_pins_na
.endc
.end
