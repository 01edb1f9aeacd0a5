* Haspr macro: 16 words of 16 bits, source-biased array ground, switched periphery

* The core keeps the supplies of the header (VDDH), the clamp buffer (VDDC) and the sequencer
* (VDDS) apart from the array's VDD, so a testbench can split the sleep current by block. The
* macro ties them.
.subckt haspr_core CLK RST_N SLEEP CE WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ READY VDD VDDH VDDC VDDS VSS

* POWER MODES
xseq CLK RST_N SLEEP READY wl_block sleep_act clamp VDDS VSS haspr_seq
xhdr VDDH VDDP sleep_act clamp wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ VSS VDDC haspr_header
xftr VGND sleep_act VDD VSS haspr_footer

* READY HOLD DELAY
* READY leaves a kit flip-flop about 0.3 ns after the clock edge, while LE, carrying about
* 100 fF of extracted line, closes the CE latch up to 0.83 ns after it (fs, 85 C). Two inverters
* at L 1.5 um hold the READY that gates CE back by 0.8 ns (ff, -20 C) to 2.0 ns (fs, 85 C), so
* it changes only after the latch has closed on the edge that launched it: the access on the
* entry edge n is served and the one on m+1 ignored. Setup has the 10 ns low phase. On VDDP, so
* they draw nothing in sleep.
XMPR1 ready_d1 READY VDDP VDD sg13_lv_pmos w=0.3u l=1.5u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNR1 ready_d1 READY VSS VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPR2 ready_d ready_d1 VDDP VDD sg13_lv_pmos w=0.3u l=1.5u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNR2 ready_d ready_d1 VSS VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* INPUT LATCHES
* CE is gated by the delayed READY ahead of its latch, so the timing block only ever sees
* latched signals.
xlce CE ready_d le leb ce_l ce_lb VDDP VDD VSS haspr_latch
xlwe WE VDDP le leb we_l we_lb VDDP VDD VSS haspr_latch
xla0 ADDR0 VDDP le leb a0 ab0 VDDP VDD VSS haspr_latch
xla1 ADDR1 VDDP le leb a1 ab1 VDDP VDD VSS haspr_latch
xla2 ADDR2 VDDP le leb a2 ab2 VDDP VDD VSS haspr_latch
xla3 ADDR3 VDDP le leb a3 ab3 VDDP VDD VSS haspr_latch

* TIMING
xtim CLK ce_l we_l we_lb clamp le leb pre_n wlen sae iso ole oleb wden VDDP VDD VSS haspr_timing

* ROW DECODER
* A row's NOR inputs are the complements of its address bits, low only when all match.
xr0 a0 a1 a2 a3 wlen wl0 VDDP VDD VSS haspr_rowdec
xr1 ab0 a1 a2 a3 wlen wl1 VDDP VDD VSS haspr_rowdec
xr2 a0 ab1 a2 a3 wlen wl2 VDDP VDD VSS haspr_rowdec
xr3 ab0 ab1 a2 a3 wlen wl3 VDDP VDD VSS haspr_rowdec
xr4 a0 a1 ab2 a3 wlen wl4 VDDP VDD VSS haspr_rowdec
xr5 ab0 a1 ab2 a3 wlen wl5 VDDP VDD VSS haspr_rowdec
xr6 a0 ab1 ab2 a3 wlen wl6 VDDP VDD VSS haspr_rowdec
xr7 ab0 ab1 ab2 a3 wlen wl7 VDDP VDD VSS haspr_rowdec
xr8 a0 a1 a2 ab3 wlen wl8 VDDP VDD VSS haspr_rowdec
xr9 ab0 a1 a2 ab3 wlen wl9 VDDP VDD VSS haspr_rowdec
xr10 a0 ab1 a2 ab3 wlen wl10 VDDP VDD VSS haspr_rowdec
xr11 ab0 ab1 a2 ab3 wlen wl11 VDDP VDD VSS haspr_rowdec
xr12 a0 a1 ab2 ab3 wlen wl12 VDDP VDD VSS haspr_rowdec
xr13 ab0 a1 ab2 ab3 wlen wl13 VDDP VDD VSS haspr_rowdec
xr14 a0 ab1 ab2 ab3 wlen wl14 VDDP VDD VSS haspr_rowdec
xr15 ab0 ab1 ab2 ab3 wlen wl15 VDDP VDD VSS haspr_rowdec

* COLUMNS
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae iso ole oleb clamp wden le leb DIN0 DOUT0 VDD VDDP VGND VSS haspr_column
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae iso ole oleb clamp wden le leb DIN1 DOUT1 VDD VDDP VGND VSS haspr_column
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae iso ole oleb clamp wden le leb DIN2 DOUT2 VDD VDDP VGND VSS haspr_column
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae iso ole oleb clamp wden le leb DIN3 DOUT3 VDD VDDP VGND VSS haspr_column
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae iso ole oleb clamp wden le leb DIN4 DOUT4 VDD VDDP VGND VSS haspr_column
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae iso ole oleb clamp wden le leb DIN5 DOUT5 VDD VDDP VGND VSS haspr_column
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae iso ole oleb clamp wden le leb DIN6 DOUT6 VDD VDDP VGND VSS haspr_column
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae iso ole oleb clamp wden le leb DIN7 DOUT7 VDD VDDP VGND VSS haspr_column
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae iso ole oleb clamp wden le leb DIN8 DOUT8 VDD VDDP VGND VSS haspr_column
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae iso ole oleb clamp wden le leb DIN9 DOUT9 VDD VDDP VGND VSS haspr_column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae iso ole oleb clamp wden le leb DIN10 DOUT10 VDD VDDP VGND VSS haspr_column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae iso ole oleb clamp wden le leb DIN11 DOUT11 VDD VDDP VGND VSS haspr_column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae iso ole oleb clamp wden le leb DIN12 DOUT12 VDD VDDP VGND VSS haspr_column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae iso ole oleb clamp wden le leb DIN13 DOUT13 VDD VDDP VGND VSS haspr_column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae iso ole oleb clamp wden le leb DIN14 DOUT14 VDD VDDP VGND VSS haspr_column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae iso ole oleb clamp wden le leb DIN15 DOUT15 VDD VDDP VGND VSS haspr_column

* WIRE LOADS
* The columns abut, so the wordlines, column controls, VGND and the column rails that cross them
* are drawn and extracted with the column. What remains are the wires outside the columns, at the
* kit's Magic figures of 0.15 fF/um for a minimum line between two neighbours and 0.1 fF/um for a
* rail: address lines run 35 um down the decoder, VGND runs 72 um of Metal2 along the array's
* edge to the footer, and VDDP the same 72 um to the header and 120 um through the decoder and
* timing block.
cwlen wlen VSS 5.3f
ca0 a0 VSS 5.3f
cab0 ab0 VSS 5.3f
ca1 a1 VSS 5.3f
cab1 ab1 VSS 5.3f
ca2 a2 VSS 5.3f
cab2 ab2 VSS 5.3f
ca3 a3 VSS 5.3f
cab3 ab3 VSS 5.3f
cvgnd VGND VSS 7.2f
cvddp VDDP VSS 19f
.ends

.subckt haspr_macro CLK RST_N SLEEP CE WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ READY VDD VSS
xcore CLK RST_N SLEEP CE WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ READY VDD VDD VDD VDD VSS haspr_core
.ends
