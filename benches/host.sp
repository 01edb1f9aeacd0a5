* Host side of the macro testbenches: input flip-flops and DOUT loads, all on the bench supply

.subckt haspr_host clk_src host_rst_n
+ d_rst_n d_sleep d_ce d_we d_addr0 d_addr1 d_addr2 d_addr3 d_din0 d_din1 d_din2 d_din3
+ d_din4 d_din5 d_din6 d_din7 d_din8 d_din9 d_din10 d_din11 d_din12 d_din13 d_din14 d_din15
+ CLK RST_N SLEEP CE WE ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3
+ DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDDB VSS

* CLOCK
* The macro and the host flops share one buffered clock, as on a chip.
xclk CLK clk_src VDDB VSS sg13g2_buf_8
ccw CLK VSS 10f

* INPUT FLOPS
* Each pin is launched on the rising edge and reaches the macro over 20 um of wire (3 fF).
xf_rst_n RST_N_h CLK d_rst_n host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_sleep SLEEP_h CLK d_sleep host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_ce CE_h CLK d_ce host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_we WE_h CLK d_we host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_addr0 ADDR0_h CLK d_addr0 host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_addr1 ADDR1_h CLK d_addr1 host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_addr2 ADDR2_h CLK d_addr2 host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_addr3 ADDR3_h CLK d_addr3 host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_din0 DIN0_h CLK d_din0 host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_din1 DIN1_h CLK d_din1 host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_din2 DIN2_h CLK d_din2 host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_din3 DIN3_h CLK d_din3 host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_din4 DIN4_h CLK d_din4 host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_din5 DIN5_h CLK d_din5 host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_din6 DIN6_h CLK d_din6 host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_din7 DIN7_h CLK d_din7 host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_din8 DIN8_h CLK d_din8 host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_din9 DIN9_h CLK d_din9 host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_din10 DIN10_h CLK d_din10 host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_din11 DIN11_h CLK d_din11 host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_din12 DIN12_h CLK d_din12 host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_din13 DIN13_h CLK d_din13 host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_din14 DIN14_h CLK d_din14 host_rst_n VDDB VSS sg13g2_dfrbpq_1
xf_din15 DIN15_h CLK d_din15 host_rst_n VDDB VSS sg13g2_dfrbpq_1
rw_rst_n RST_N_h RST_N 50
cw_rst_n RST_N VSS 3f
rw_sleep SLEEP_h SLEEP 50
cw_sleep SLEEP VSS 3f
rw_ce CE_h CE 50
cw_ce CE VSS 3f
rw_we WE_h WE 50
cw_we WE VSS 3f
rw_addr0 ADDR0_h ADDR0 50
cw_addr0 ADDR0 VSS 3f
rw_addr1 ADDR1_h ADDR1 50
cw_addr1 ADDR1 VSS 3f
rw_addr2 ADDR2_h ADDR2 50
cw_addr2 ADDR2 VSS 3f
rw_addr3 ADDR3_h ADDR3 50
cw_addr3 ADDR3 VSS 3f
rw_din0 DIN0_h DIN0 50
cw_din0 DIN0 VSS 3f
rw_din1 DIN1_h DIN1 50
cw_din1 DIN1 VSS 3f
rw_din2 DIN2_h DIN2 50
cw_din2 DIN2 VSS 3f
rw_din3 DIN3_h DIN3 50
cw_din3 DIN3 VSS 3f
rw_din4 DIN4_h DIN4 50
cw_din4 DIN4 VSS 3f
rw_din5 DIN5_h DIN5 50
cw_din5 DIN5 VSS 3f
rw_din6 DIN6_h DIN6 50
cw_din6 DIN6 VSS 3f
rw_din7 DIN7_h DIN7 50
cw_din7 DIN7 VSS 3f
rw_din8 DIN8_h DIN8 50
cw_din8 DIN8 VSS 3f
rw_din9 DIN9_h DIN9 50
cw_din9 DIN9 VSS 3f
rw_din10 DIN10_h DIN10 50
cw_din10 DIN10 VSS 3f
rw_din11 DIN11_h DIN11 50
cw_din11 DIN11 VSS 3f
rw_din12 DIN12_h DIN12 50
cw_din12 DIN12 VSS 3f
rw_din13 DIN13_h DIN13 50
cw_din13 DIN13 VSS 3f
rw_din14 DIN14_h DIN14 50
cw_din14 DIN14 VSS 3f
rw_din15 DIN15_h DIN15 50
cw_din15 DIN15 VSS 3f

* DOUT LOADS
* A kit flip-flop behind 10 fF of estimated wire on every output.
xl0 Q0 CLK DOUT0 host_rst_n VDDB VSS sg13g2_dfrbpq_1
cl0 DOUT0 VSS 10f
xl1 Q1 CLK DOUT1 host_rst_n VDDB VSS sg13g2_dfrbpq_1
cl1 DOUT1 VSS 10f
xl2 Q2 CLK DOUT2 host_rst_n VDDB VSS sg13g2_dfrbpq_1
cl2 DOUT2 VSS 10f
xl3 Q3 CLK DOUT3 host_rst_n VDDB VSS sg13g2_dfrbpq_1
cl3 DOUT3 VSS 10f
xl4 Q4 CLK DOUT4 host_rst_n VDDB VSS sg13g2_dfrbpq_1
cl4 DOUT4 VSS 10f
xl5 Q5 CLK DOUT5 host_rst_n VDDB VSS sg13g2_dfrbpq_1
cl5 DOUT5 VSS 10f
xl6 Q6 CLK DOUT6 host_rst_n VDDB VSS sg13g2_dfrbpq_1
cl6 DOUT6 VSS 10f
xl7 Q7 CLK DOUT7 host_rst_n VDDB VSS sg13g2_dfrbpq_1
cl7 DOUT7 VSS 10f
xl8 Q8 CLK DOUT8 host_rst_n VDDB VSS sg13g2_dfrbpq_1
cl8 DOUT8 VSS 10f
xl9 Q9 CLK DOUT9 host_rst_n VDDB VSS sg13g2_dfrbpq_1
cl9 DOUT9 VSS 10f
xl10 Q10 CLK DOUT10 host_rst_n VDDB VSS sg13g2_dfrbpq_1
cl10 DOUT10 VSS 10f
xl11 Q11 CLK DOUT11 host_rst_n VDDB VSS sg13g2_dfrbpq_1
cl11 DOUT11 VSS 10f
xl12 Q12 CLK DOUT12 host_rst_n VDDB VSS sg13g2_dfrbpq_1
cl12 DOUT12 VSS 10f
xl13 Q13 CLK DOUT13 host_rst_n VDDB VSS sg13g2_dfrbpq_1
cl13 DOUT13 VSS 10f
xl14 Q14 CLK DOUT14 host_rst_n VDDB VSS sg13g2_dfrbpq_1
cl14 DOUT14 VSS 10f
xl15 Q15 CLK DOUT15 host_rst_n VDDB VSS sg13g2_dfrbpq_1
cl15 DOUT15 VSS 10f
.ends
