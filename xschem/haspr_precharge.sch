v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=BL}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=BLB}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=VDD}
T {PRECHARGE AND EQUALIZER} 0 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPBL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p pd=1.88u as=0.102p ps=1.54u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=PRE_N}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=BL}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VDD}
T {restores a full-swing bitline within 0.5 ns} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPBLB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p pd=1.88u as=0.102p ps=1.54u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=PRE_N}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=BLB}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VDD}
T {same as the true side} 340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPEQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p pd=1.28u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -130 0 1 {name=l13 lab=BL}
C {lab_pin.sym} 580 -100 0 0 {name=l14 lab=PRE_N}
C {lab_pin.sym} 620 -70 0 1 {name=l15 lab=BLB}
C {lab_pin.sym} 620 -100 0 1 {name=l16 lab=VDD}
T {equalizer only trims the last mismatch} 640 -110 0 0 0.2 0.2 {}
T {sources on VDD, so the bitlines stay precharged when VDDP collapses in sleep} 0 50 0 0 0.2 0.2 {}
