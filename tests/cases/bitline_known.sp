* Bitline case: a flat column in the extracted form, with hand-checkable junctions and capacitors
.subckt haspr_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE ISO OLE OLEB CLAMP WDEN LE LEB DIN DOUT VDD VDDP VGND VSS

* BITLINE
* as=0 makes the kit wrapper use its own estimate for all four figures
X0 bl WL0 q0 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.034p as=0 pd=0.74u ps=0
X1 bl WL1 q1 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=2 ad=0.05p as=0.05p pd=1.3u ps=1.3u
X2 bl ISO xsa_sat VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
X3 blb ISO xsa_sab VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SENSE NODE
X4 xsa_sat xsa_sab xsa_tail VSS sg13_lv_nmos w=0.6u l=0.26u ad=0.204p as=0.102p pd=1.88u ps=1.54u
X5 DOUT xsa_sat VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* WIRES
C0 bl VSS 2f
C1 bl WL0 0.5f
C2 bl xsa_sat 0.3f
C3 xsa_sat VSS 0.7f
C4 blb VSS 2f

* STORAGE NODES
R0 q0 VSS 1g
R1 q1 VSS 1g
R2 q2 VSS 1g
R3 q3 VSS 1g
R4 q4 VSS 1g
R5 q5 VSS 1g
R6 q6 VSS 1g
R7 q7 VSS 1g
R8 q8 VSS 1g
R9 q9 VSS 1g
R10 q10 VSS 1g
R11 q11 VSS 1g
R12 q12 VSS 1g
R13 q13 VSS 1g
R14 q14 VSS 1g
R15 q15 VSS 1g
R16 qb0 VSS 1g
R17 qb1 VSS 1g
R18 qb2 VSS 1g
R19 qb3 VSS 1g
R20 qb4 VSS 1g
R21 qb5 VSS 1g
R22 qb6 VSS 1g
R23 qb7 VSS 1g
R24 qb8 VSS 1g
R25 qb9 VSS 1g
R26 qb10 VSS 1g
R27 qb11 VSS 1g
R28 qb12 VSS 1g
R29 qb13 VSS 1g
R30 qb14 VSS 1g
R31 qb15 VSS 1g
.ends
