* Haspr column: sixteen cells, precharge, sense amplifier, write driver and DIN latch

.subckt haspr_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE ISO OLE OLEB CLAMP WDEN LE LEB DIN DOUT VDD VDDP VGND VSS

* CELLS
xc0 bl blb WL0 VDD VGND VSS haspr_bitcell
xc1 bl blb WL1 VDD VGND VSS haspr_bitcell
xc2 bl blb WL2 VDD VGND VSS haspr_bitcell
xc3 bl blb WL3 VDD VGND VSS haspr_bitcell
xc4 bl blb WL4 VDD VGND VSS haspr_bitcell
xc5 bl blb WL5 VDD VGND VSS haspr_bitcell
xc6 bl blb WL6 VDD VGND VSS haspr_bitcell
xc7 bl blb WL7 VDD VGND VSS haspr_bitcell
xc8 bl blb WL8 VDD VGND VSS haspr_bitcell
xc9 bl blb WL9 VDD VGND VSS haspr_bitcell
xc10 bl blb WL10 VDD VGND VSS haspr_bitcell
xc11 bl blb WL11 VDD VGND VSS haspr_bitcell
xc12 bl blb WL12 VDD VGND VSS haspr_bitcell
xc13 bl blb WL13 VDD VGND VSS haspr_bitcell
xc14 bl blb WL14 VDD VGND VSS haspr_bitcell
xc15 bl blb WL15 VDD VGND VSS haspr_bitcell

* PERIPHERY
xpre bl blb PRE_N VDD haspr_precharge
xsa bl blb SAE ISO OLE OLEB CLAMP DOUT VDDP VDD VSS haspr_senseamp
xwd bl blb WDEN din_l din_lb VSS haspr_writedrv
xdin DIN VDDP LE LEB din_l din_lb VDDP VDD VSS haspr_latch

* WIRE LOADS
* Bitlines are 30 um of Metal2 (16 cells of 1.8 um and 1 um into the periphery) at 0.15 fF/um,
* the kit's Magic extraction figures for a minimum-width line between two neighbours.
cbl bl VSS 4.5f
cblb blb VSS 4.5f
.ends
