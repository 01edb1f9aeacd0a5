v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=LE}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=LEB}
C {opin.sym} -400 -180 0 0 {name=p5 lab=Q}
C {opin.sym} -400 -150 0 0 {name=p6 lab=QB}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VDDP}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=VSS}
T {INPUT NAND} -20 -420 0 0 0.25 0.25 {}
T {the pin reaches gates only, so a driven pin cannot feed VDDP in sleep} -20 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.051p pd=0.94u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -350 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 -320 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 -290 0 1 {name=l3 lab=X0}
C {lab_pin.sym} 20 -320 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -320 0 0 {name=MPE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.051p pd=0.94u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 -350 0 1 {name=l5 lab=VDDP}
C {lab_pin.sym} 180 -320 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 220 -290 0 1 {name=l7 lab=X0}
C {lab_pin.sym} 220 -320 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p pd=1.28u as=0.051p ps=0.94u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=X0}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=D}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=nstack}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p pd=0.94u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 -230 0 1 {name=l13 lab=nstack}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 220 -170 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l16 lab=VSS}
T {stacked pair twice minimum to match the PMOS pull-up} 240 -190 0 0 0.2 0.2 {}
T {PASS GATE} 400 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MNT l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.068p pd=1.08u as=0.068p ps=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 -230 0 1 {name=l17 lab=S}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=LE}
C {lab_pin.sym} 420 -170 0 1 {name=l19 lab=X}
C {lab_pin.sym} 420 -200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -320 0 0 {name=MPT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p pd=1.28u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 -350 0 1 {name=l21 lab=X}
C {lab_pin.sym} 380 -320 0 0 {name=l22 lab=LEB}
C {lab_pin.sym} 420 -290 0 1 {name=l23 lab=S}
C {lab_pin.sym} 420 -320 0 1 {name=l24 lab=VDD}
T {STORAGE AND KEEPER} 600 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -320 0 0 {name=MPS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.17p pd=1.68u as=0.085p ps=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -350 0 1 {name=l25 lab=VDDP}
C {lab_pin.sym} 580 -320 0 0 {name=l26 lab=S}
C {lab_pin.sym} 620 -290 0 1 {name=l27 lab=Q}
C {lab_pin.sym} 620 -320 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p pd=1.28u as=0.051p ps=0.94u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -230 0 1 {name=l29 lab=Q}
C {lab_pin.sym} 580 -200 0 0 {name=l30 lab=S}
C {lab_pin.sym} 620 -170 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 -200 0 1 {name=l32 lab=VSS}
T {Q drives eight decoder gates and QB} 640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -360 0 0 {name=MPK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.051p pd=0.98u as=0.0255p ps=0.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 -390 0 1 {name=l33 lab=VDDP}
C {lab_pin.sym} 780 -360 0 0 {name=l34 lab=Q}
C {lab_pin.sym} 820 -330 0 1 {name=l35 lab=kp}
C {lab_pin.sym} 820 -360 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -280 0 0 {name=MPK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.051p pd=0.98u as=0.0255p ps=0.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 -310 0 1 {name=l37 lab=kp}
C {lab_pin.sym} 780 -280 0 0 {name=l38 lab=LE}
C {lab_pin.sym} 820 -250 0 1 {name=l39 lab=S}
C {lab_pin.sym} 820 -280 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -180 0 0 {name=MNK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p pd=0.98u as=0.0255p ps=0.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 -210 0 1 {name=l41 lab=S}
C {lab_pin.sym} 780 -180 0 0 {name=l42 lab=LEB}
C {lab_pin.sym} 820 -150 0 1 {name=l43 lab=kn}
C {lab_pin.sym} 820 -180 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MNK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p pd=0.98u as=0.0255p ps=0.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 -130 0 1 {name=l45 lab=kn}
C {lab_pin.sym} 780 -100 0 0 {name=l46 lab=Q}
C {lab_pin.sym} 820 -70 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=l48 lab=VSS}
T {clocked keeper at minimum size, off while transparent} 840 -240 0 0 0.2 0.2 {}
T {COMPLEMENT OUTPUT} 1000 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -320 0 0 {name=MPB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.272p pd=2.28u as=0.136p ps=1.94u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 -350 0 1 {name=l49 lab=VDDP}
C {lab_pin.sym} 980 -320 0 0 {name=l50 lab=Q}
C {lab_pin.sym} 1020 -290 0 1 {name=l51 lab=QB}
C {lab_pin.sym} 1020 -320 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MNB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.136p pd=1.48u as=0.068p ps=1.14u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 -230 0 1 {name=l53 lab=QB}
C {lab_pin.sym} 980 -200 0 0 {name=l54 lab=Q}
C {lab_pin.sym} 1020 -170 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 -200 0 1 {name=l56 lab=VSS}
T {QB drives eight decoder gates} 1040 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -550 0 0 {name=MPH1 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p pd=1.28u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -580 0 1 {name=l501 lab=VDDP}
C {lab_pin.sym} -20 -550 0 0 {name=l502 lab=X0}
C {lab_pin.sym} 20 -520 0 1 {name=l503 lab=X1}
C {lab_pin.sym} 20 -550 0 1 {name=l504 lab=VDD}
T {slow pair delays the data about 0.3 ns, so a host flop launched on the same edge cannot reach the pass gate before it closes} 40 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=MNH1 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p pd=0.98u as=0.051p ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -480 0 1 {name=l505 lab=X1}
C {lab_pin.sym} -20 -450 0 0 {name=l506 lab=X0}
C {lab_pin.sym} 20 -420 0 1 {name=l507 lab=VSS}
C {lab_pin.sym} 20 -450 0 1 {name=l508 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -550 0 0 {name=MPH2 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p pd=1.28u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 -580 0 1 {name=l509 lab=VDDP}
C {lab_pin.sym} 180 -550 0 0 {name=l510 lab=X1}
C {lab_pin.sym} 220 -520 0 1 {name=l511 lab=X}
C {lab_pin.sym} 220 -550 0 1 {name=l512 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -450 0 0 {name=MNH2 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p pd=0.98u as=0.051p ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 -480 0 1 {name=l513 lab=X}
C {lab_pin.sym} 180 -450 0 0 {name=l514 lab=X1}
C {lab_pin.sym} 220 -420 0 1 {name=l515 lab=VSS}
C {lab_pin.sym} 220 -450 0 1 {name=l516 lab=VSS}
