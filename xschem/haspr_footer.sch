v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=VGND}
C {ipin.sym} -300 -210 0 0 {name=p2 lab=SLEEP_ACT}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -150 0 0 {name=p4 lab=VSS}
T {SLEEP SWITCH} 60 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSW l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
ad=6.8p pd=42.72u as=8.5p ps=53.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VGND}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ACTIVE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {VGND 22 mV above VSS with 16 cells reading at ff 1.32 V 85 C (1.36 mA)} 60 -60 0 0 0.2 0.2 {}
T {8 fingers of 5 um, drain on the 4 inner strips} 60 -40 0 0 0.2 0.2 {}
T {RETENTION DIODE} 360 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MDIODE l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.068p pd=1.08u as=0.068p ps=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VGND}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=VGND}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {minimum length: a longer lv NMOS has a lower threshold and sinks more} 360 -60 0 0 0.2 0.2 {}
T {VGND settles near 0.26 V at tt 1.2 V 85 C beside the off switch} 360 -40 0 0 0.2 0.2 {}
T {0.22 to 0.30 V over the corners, highest at -20 C, hold margin 350 mV at ss} 360 -20 0 0 0.2 0.2 {}
T {SWITCH DRIVER} 660 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MDRVP l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.17p pd=1.68u as=0.17p ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l10 lab=SLEEP_ACT}
C {lab_pin.sym} 620 -70 0 1 {name=l11 lab=ACTIVE}
C {lab_pin.sym} 620 -100 0 1 {name=l12 lab=VDD}
T {VGND back under 10 mV within 0.8 ns of wake, 0.3 nA off in sleep} 660 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 0 {name=MDRVN l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p pd=1.28u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -10 0 1 {name=l13 lab=ACTIVE}
C {lab_pin.sym} 580 20 0 0 {name=l14 lab=SLEEP_ACT}
C {lab_pin.sym} 620 50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 20 0 1 {name=l16 lab=VSS}
T {holds the switch gate at VSS for the whole sleep} 660 10 0 0 0.2 0.2 {}
