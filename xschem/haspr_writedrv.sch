v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=BL}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=BLB}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=WDEN}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=D}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=DB}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=VSS}
T {BITLINE PULL-DOWNS} 0 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNBLE l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.272p pd=2.28u as=0.112p ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -130 0 1 {name=l7 lab=BL}
C {lab_pin.sym} -20 -100 0 0 {name=l8 lab=WDEN}
C {lab_pin.sym} 20 -70 0 1 {name=l9 lab=nbl}
C {lab_pin.sym} 20 -100 0 1 {name=l10 lab=VSS}
T {stack discharges 30 fF in 0.2 ns at sf} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNBLD l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.112p pd=1.88u as=0.136p ps=1.94u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=nbl}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=DB}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MNBBE l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.272p pd=2.28u as=0.112p ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -130 0 1 {name=l15 lab=BLB}
C {lab_pin.sym} 280 -100 0 0 {name=l16 lab=WDEN}
C {lab_pin.sym} 320 -70 0 1 {name=l17 lab=nbb}
C {lab_pin.sym} 320 -100 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNBBD l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.112p pd=1.88u as=0.136p ps=1.94u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -30 0 1 {name=l19 lab=nbb}
C {lab_pin.sym} 280 0 0 0 {name=l20 lab=D}
C {lab_pin.sym} 320 30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l22 lab=VSS}
T {enable device on the bitline side, so an idle column puts one off junction on the bitline} 0 100 0 0 0.2 0.2 {}
