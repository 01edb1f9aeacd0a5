v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=Q}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=QB}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=BIT}
C {ipin.sym} -300 -150 0 0 {name=p4 lab=WL}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -90 0 0 {name=p6 lab=VGND}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=VSS}
T {PULL-UP} 60 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPU l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.051p pd=0.98u as=0.0255p ps=0.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=Q}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
T {minimum width, so the access device wins a write at sf} 60 -110 0 0 0.2 0.2 {}
T {PULL-DOWN} 60 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MPD l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.1428p pd=1.52u as=0.0714p ps=1.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -10 0 1 {name=l5 lab=Q}
C {lab_pin.sym} -20 20 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 20 50 0 1 {name=l7 lab=VGND}
C {lab_pin.sym} 20 20 0 1 {name=l8 lab=VSS}
T {cell ratio 2.1 over the access device for read stability} 60 10 0 0 0.2 0.2 {}
T {source on VGND, body on VSS: body-biased off in sleep} 60 30 0 0 0.2 0.2 {}
T {ACCESS} 360 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MPG l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.034p pd=0.74u as=0.068p ps=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=BIT}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=WL}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=Q}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VSS}
T {bitline drain is half of a contact shared with the mirrored cell} 360 -110 0 0 0.2 0.2 {}
