* Haspr column: sixteen cells, precharge, sense amplifier, write driver and DIN latch

.subckt haspr_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE ISO OLE OLEB CLAMP WDEN LE LEB DIN DOUT VDD VDDP VGND VSS

* CELLS
xc0 bl blb WL0 q0 qb0 VDD VGND VSS haspr_bitcell
xc1 bl blb WL1 q1 qb1 VDD VGND VSS haspr_bitcell
xc2 bl blb WL2 q2 qb2 VDD VGND VSS haspr_bitcell
xc3 bl blb WL3 q3 qb3 VDD VGND VSS haspr_bitcell
xc4 bl blb WL4 q4 qb4 VDD VGND VSS haspr_bitcell
xc5 bl blb WL5 q5 qb5 VDD VGND VSS haspr_bitcell
xc6 bl blb WL6 q6 qb6 VDD VGND VSS haspr_bitcell
xc7 bl blb WL7 q7 qb7 VDD VGND VSS haspr_bitcell
xc8 bl blb WL8 q8 qb8 VDD VGND VSS haspr_bitcell
xc9 bl blb WL9 q9 qb9 VDD VGND VSS haspr_bitcell
xc10 bl blb WL10 q10 qb10 VDD VGND VSS haspr_bitcell
xc11 bl blb WL11 q11 qb11 VDD VGND VSS haspr_bitcell
xc12 bl blb WL12 q12 qb12 VDD VGND VSS haspr_bitcell
xc13 bl blb WL13 q13 qb13 VDD VGND VSS haspr_bitcell
xc14 bl blb WL14 q14 qb14 VDD VGND VSS haspr_bitcell
xc15 bl blb WL15 q15 qb15 VDD VGND VSS haspr_bitcell

* PERIPHERY
xpre bl blb PRE_N VDD haspr_precharge
xsa bl blb SAE ISO OLE OLEB CLAMP DOUT VDDP VDD VSS haspr_senseamp
xwd bl blb WDEN din_l din_lb VSS haspr_writedrv
xdin DIN VDDP LE LEB din_l din_lb VDDP VDD VSS haspr_latch

.ends
