* Bitline case: plain capacitors, a resistive path to a sense node and a leak, for the measurement
.subckt haspr_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SAE ISO OLE OLEB CLAMP WDEN LE LEB DIN DOUT VDD VDDP VGND VSS
Cground bl VSS 6f
Ccouple bl WL0 1f
Riso bl xsa_sat 5k
Csense xsa_sat VSS 2f
Rleak bl VSS 1g
Cblb blb VSS 5f
Rblb blb VSS 1g
Rdout DOUT VSS 1meg
Rq0 q0 VSS 1g
Rqb0 qb0 VSS 1g
Rq1 q1 VSS 1g
Rqb1 qb1 VSS 1g
Rq2 q2 VSS 1g
Rqb2 qb2 VSS 1g
Rq3 q3 VSS 1g
Rqb3 qb3 VSS 1g
Rq4 q4 VSS 1g
Rqb4 qb4 VSS 1g
Rq5 q5 VSS 1g
Rqb5 qb5 VSS 1g
Rq6 q6 VSS 1g
Rqb6 qb6 VSS 1g
Rq7 q7 VSS 1g
Rqb7 qb7 VSS 1g
Rq8 q8 VSS 1g
Rqb8 qb8 VSS 1g
Rq9 q9 VSS 1g
Rqb9 qb9 VSS 1g
Rq10 q10 VSS 1g
Rqb10 qb10 VSS 1g
Rq11 q11 VSS 1g
Rqb11 qb11 VSS 1g
Rq12 q12 VSS 1g
Rqb12 qb12 VSS 1g
Rq13 q13 VSS 1g
Rqb13 qb13 VSS 1g
Rq14 q14 VSS 1g
Rqb14 qb14 VSS 1g
Rq15 q15 VSS 1g
Rqb15 qb15 VSS 1g
.ends
