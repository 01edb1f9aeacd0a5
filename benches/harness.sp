* Macro testbench harness: host program and host flops on the bench supply

* STIMULUS
* The host program is a d_source table; the bridges give it 100 ps edges into the host flops.
* The clock comes from the testbench's own PWL source (vectors/NAME.clk) instead of a bridge:
* behind a bridge the solver failed on the clock edge at ss and -20 C (see the design note on
* the clock source). The table keeps its clock column, which is left unread here.
ahost [dclk dg_rst_n dg_sleep dg_ce dg_we dg_addr0 dg_addr1 dg_addr2 dg_addr3 dg_din0 dg_din1 dg_din2 dg_din3 dg_din4 dg_din5 dg_din6 dg_din7 dg_din8 dg_din9 dg_din10 dg_din11 dg_din12 dg_din13 dg_din14 dg_din15] host_program
abridge [dg_rst_n dg_sleep dg_ce dg_we dg_addr0 dg_addr1 dg_addr2 dg_addr3 dg_din0 dg_din1 dg_din2 dg_din3 dg_din4 dg_din5 dg_din6 dg_din7 dg_din8 dg_din9 dg_din10 dg_din11 dg_din12 dg_din13 dg_din14 dg_din15]
+ [d_rst_n d_sleep d_ce d_we d_addr0 d_addr1 d_addr2 d_addr3 d_din0 d_din1 d_din2 d_din3 d_din4 d_din5 d_din6 d_din7 d_din8 d_din9 d_din10 d_din11 d_din12 d_din13 d_din14 d_din15] host_dac
.model host_dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
vhrst host_rst_n 0 pwl(0 0 1n 0 1.1n {vdd})

* HOST
vbench vddb 0 {vdd}
xhost clk_src host_rst_n
+ d_rst_n d_sleep d_ce d_we d_addr0 d_addr1 d_addr2 d_addr3 d_din0 d_din1 d_din2 d_din3 d_din4 d_din5 d_din6 d_din7 d_din8 d_din9 d_din10 d_din11 d_din12 d_din13 d_din14 d_din15
+ clk rst_n sleep ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vddb 0 haspr_host
