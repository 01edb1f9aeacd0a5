* Sense node case: a flat column in the extracted form, with hand-checkable capacitors
.subckt haspr_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE ISO OLE OLEB CLAMP WDEN LE LEB DIN DOUT VDD VDDP VGND VSS

* DEVICES
X0 bl ISO xsa_sat VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0 ps=0 w=0.5u l=0.13u pre_layout=0
X1 blb ISO xsa_sab VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X2 xsa_sat xsa_sab xsa_tail VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0.102p ps=1.54u w=0.6u l=0.26u

* WIRES
* SAT: 0.5 + 0.25 + 0.2 + 0.1 = 1.05 fF, SAB: 0.9 + 0.2 + 0.8 = 1.9 fF
C0 xsa_sat VSS 0.5f
C1 bl xsa_sat 0.25f
C2 xsa_sat xsa_sab 0.2f
C3 ISO xsa_sat 1e-16
C4 VDDP xsa_sab 0.9f
C5 xsa_sab blb 0.8f
C6 xsa_tail VSS 5f
C7 bl VSS 10f
C8 xsa_sat xsa_sat 3f
.ends
