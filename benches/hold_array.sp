* Haspr array held in sleep: sixteen columns on the real footer and header clamps

.subckt haspr_sleep_array SLEEP_ACT CLAMP VDD VGND VSS

* POWER SWITCHES
xhdr VDD VDDP SLEEP_ACT CLAMP wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ VSS VDD haspr_header
xftr VGND SLEEP_ACT VDD VSS haspr_footer

* COLUMNS
* A collapsed periphery leaves every column control at VSS, so precharge stays on and SAE,
* ISO, WDEN and the latch enables are low. CLAMP comes from the always-on sequencer.
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ VSS VSS VSS VSS VSS CLAMP VSS VSS VSS VSS dout0 VDD VDDP VGND VSS haspr_column
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ VSS VSS VSS VSS VSS CLAMP VSS VSS VSS VSS dout1 VDD VDDP VGND VSS haspr_column
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ VSS VSS VSS VSS VSS CLAMP VSS VSS VSS VSS dout2 VDD VDDP VGND VSS haspr_column
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ VSS VSS VSS VSS VSS CLAMP VSS VSS VSS VSS dout3 VDD VDDP VGND VSS haspr_column
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ VSS VSS VSS VSS VSS CLAMP VSS VSS VSS VSS dout4 VDD VDDP VGND VSS haspr_column
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ VSS VSS VSS VSS VSS CLAMP VSS VSS VSS VSS dout5 VDD VDDP VGND VSS haspr_column
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ VSS VSS VSS VSS VSS CLAMP VSS VSS VSS VSS dout6 VDD VDDP VGND VSS haspr_column
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ VSS VSS VSS VSS VSS CLAMP VSS VSS VSS VSS dout7 VDD VDDP VGND VSS haspr_column
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ VSS VSS VSS VSS VSS CLAMP VSS VSS VSS VSS dout8 VDD VDDP VGND VSS haspr_column
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ VSS VSS VSS VSS VSS CLAMP VSS VSS VSS VSS dout9 VDD VDDP VGND VSS haspr_column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ VSS VSS VSS VSS VSS CLAMP VSS VSS VSS VSS dout10 VDD VDDP VGND VSS haspr_column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ VSS VSS VSS VSS VSS CLAMP VSS VSS VSS VSS dout11 VDD VDDP VGND VSS haspr_column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ VSS VSS VSS VSS VSS CLAMP VSS VSS VSS VSS dout12 VDD VDDP VGND VSS haspr_column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ VSS VSS VSS VSS VSS CLAMP VSS VSS VSS VSS dout13 VDD VDDP VGND VSS haspr_column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ VSS VSS VSS VSS VSS CLAMP VSS VSS VSS VSS dout14 VDD VDDP VGND VSS haspr_column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ VSS VSS VSS VSS VSS CLAMP VSS VSS VSS VSS dout15 VDD VDDP VGND VSS haspr_column

* WIRE LOADS
* The lines inside the columns are extracted with them. Outside, as in the core: VGND 7.2 fF to
* the footer and VDDP 19 fF to the header and through the decoder.
cvgnd VGND VSS 7.2f
cvddp VDDP VSS 19f
.ends
