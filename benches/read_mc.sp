* Haspr read_mc testbench: both values read from a preloaded column with the fixed sense delay on the slice

.include build/xschem/haspr_bitcell.spice
.include spice/haspr_column.sp
.include spice/haspr_slice.sp
.include benches/vectors/read_mc.ic
.model host_program d_source(input_file="$ROOT/benches/vectors/read_mc.vec")
.model host_dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.option method=gear klu

* STIMULUS
ahost [dclk dg_rst_n dg_sleep dg_ce dg_we dg_addr0 dg_addr1 dg_addr2 dg_addr3 dg_din0] host_program
abridge [dclk dg_rst_n dg_sleep dg_ce dg_we dg_addr0 dg_addr1 dg_addr2 dg_addr3 dg_din0]
+ [clk_src d_rst_n d_sleep d_ce d_we d_addr0 d_addr1 d_addr2 d_addr3 d_din0] host_dac
vhrst host_rst_n 0 pwl(0 0 1n 0 1.1n {vdd})

* HOST
* The host of the macro testbenches cut down to the pins that the slice has.
vbench vddb 0 {vdd}
xclk clk clk_src vddb 0 sg13g2_buf_8
ccw clk 0 10f
* The macro testbenches clock 31 more host flops on this net, so their clock pins are added to
* keep the edge at the macro pin as slow as there. 3.56 fF a flop is the gate charge of the
* sg13g2_dfrbpq_1 clock pin over a full swing at ss.
cclk_host clk 0 110f
xf_rst_n rst_n_h clk d_rst_n host_rst_n vddb 0 sg13g2_dfrbpq_1
xf_sleep sleep_h clk d_sleep host_rst_n vddb 0 sg13g2_dfrbpq_1
xf_ce ce_h clk d_ce host_rst_n vddb 0 sg13g2_dfrbpq_1
xf_we we_h clk d_we host_rst_n vddb 0 sg13g2_dfrbpq_1
xf_addr0 addr0_h clk d_addr0 host_rst_n vddb 0 sg13g2_dfrbpq_1
xf_addr1 addr1_h clk d_addr1 host_rst_n vddb 0 sg13g2_dfrbpq_1
xf_addr2 addr2_h clk d_addr2 host_rst_n vddb 0 sg13g2_dfrbpq_1
xf_addr3 addr3_h clk d_addr3 host_rst_n vddb 0 sg13g2_dfrbpq_1
xf_din0 din0_h clk d_din0 host_rst_n vddb 0 sg13g2_dfrbpq_1
rw_rst_n rst_n_h rst_n 50
cw_rst_n rst_n 0 3f
rw_sleep sleep_h sleep 50
cw_sleep sleep 0 3f
rw_ce ce_h ce 50
cw_ce ce 0 3f
rw_we we_h we 50
cw_we we 0 3f
rw_addr0 addr0_h addr0 50
cw_addr0 addr0 0 3f
rw_addr1 addr1_h addr1 50
cw_addr1 addr1 0 3f
rw_addr2 addr2_h addr2 50
cw_addr2 addr2 0 3f
rw_addr3 addr3_h addr3 50
cw_addr3 addr3 0 3f
rw_din0 din0_h din0 50
cw_din0 din0 0 3f
xl0 q0 clk dout0 host_rst_n vddb 0 sg13g2_dfrbpq_1
cl0 dout0 0 10f

* SLICE
vmacro vddm 0 {vdd}
xslice clk rst_n sleep ce we addr0 addr1 addr2 addr3 din0 dout0 ready vddm 0 haspr_slice

* uic starts from the preload, as in the macro testbenches. A DC solution failed on one of four
* mismatch samples at ss. The run stops once the load flop has taken the last word.
.tran 1n 90n uic
.control
save v(clk) v(xslice.sae) v(xslice.xcol0.bl) v(xslice.xcol0.blb) v(dout0) v(q0)
run
wrdata read_mc.dat v(clk) v(xslice.sae) v(xslice.xcol0.bl) v(xslice.xcol0.blb) v(dout0) v(q0)
.endc
.end
