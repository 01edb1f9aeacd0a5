v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=P0}
C {ipin.sym} -600 -570 0 0 {name=p2 lab=P1}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=P2}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=P3}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=WLEN}
C {opin.sym} -600 -450 0 0 {name=p6 lab=WL}
C {iopin.sym} -600 -420 0 0 {name=p7 lab=VDDP}
C {iopin.sym} -600 -390 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p9 lab=VSS}
T {NOR4 DECODE} 0 -750 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPD0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.084p pd=1.48u as=0.204p ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -630 0 1 {name=l10 lab=VDDP}
C {lab_pin.sym} -20 -600 0 0 {name=l11 lab=P0}
C {lab_pin.sym} 20 -570 0 1 {name=l12 lab=a1}
C {lab_pin.sym} 20 -600 0 1 {name=l13 lab=VDD}
T {series stack of four, so twice the NMOS width} 40 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MPD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.084p pd=1.48u as=0.084p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -530 0 1 {name=l14 lab=a1}
C {lab_pin.sym} -20 -500 0 0 {name=l15 lab=P1}
C {lab_pin.sym} 20 -470 0 1 {name=l16 lab=a2}
C {lab_pin.sym} 20 -500 0 1 {name=l17 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.084p pd=1.48u as=0.084p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -430 0 1 {name=l18 lab=a2}
C {lab_pin.sym} -20 -400 0 0 {name=l19 lab=P2}
C {lab_pin.sym} 20 -370 0 1 {name=l20 lab=a3}
C {lab_pin.sym} 20 -400 0 1 {name=l21 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPD3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p pd=1.88u as=0.084p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -330 0 1 {name=l22 lab=a3}
C {lab_pin.sym} -20 -300 0 0 {name=l23 lab=P3}
C {lab_pin.sym} 20 -270 0 1 {name=l24 lab=DEC}
C {lab_pin.sym} 20 -300 0 1 {name=l25 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MND0 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.034p pd=0.74u as=0.034p ps=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -180 0 1 {name=l26 lab=DEC}
C {lab_pin.sym} 280 -150 0 0 {name=l27 lab=P0}
C {lab_pin.sym} 320 -120 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 320 -150 0 1 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=MND1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.034p pd=0.74u as=0.034p ps=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 520 -180 0 1 {name=l30 lab=DEC}
C {lab_pin.sym} 480 -150 0 0 {name=l31 lab=P1}
C {lab_pin.sym} 520 -120 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 520 -150 0 1 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -150 0 0 {name=MND2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.034p pd=0.74u as=0.034p ps=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 720 -180 0 1 {name=l34 lab=DEC}
C {lab_pin.sym} 680 -150 0 0 {name=l35 lab=P2}
C {lab_pin.sym} 720 -120 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 720 -150 0 1 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=MND3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.034p pd=0.74u as=0.034p ps=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 -180 0 1 {name=l38 lab=DEC}
C {lab_pin.sym} 880 -150 0 0 {name=l39 lab=P3}
C {lab_pin.sym} 920 -120 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 920 -150 0 1 {name=l41 lab=VSS}
T {WORDLINE GATE} 1200 -750 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=MPGD l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.136p pd=1.48u as=0.136p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -530 0 1 {name=l42 lab=VDDP}
C {lab_pin.sym} 1180 -500 0 0 {name=l43 lab=DEC}
C {lab_pin.sym} 1220 -470 0 1 {name=l44 lab=WLB}
C {lab_pin.sym} 1220 -500 0 1 {name=l45 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=MPGE l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.136p pd=1.48u as=0.136p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 -530 0 1 {name=l46 lab=VDDP}
C {lab_pin.sym} 1380 -500 0 0 {name=l47 lab=WLEN}
C {lab_pin.sym} 1420 -470 0 1 {name=l48 lab=WLB}
C {lab_pin.sym} 1420 -500 0 1 {name=l49 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -350 0 0 {name=MNGD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.17p pd=1.68u as=0.07p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1320 -380 0 1 {name=l50 lab=WLB}
C {lab_pin.sym} 1280 -350 0 0 {name=l51 lab=DEC}
C {lab_pin.sym} 1320 -320 0 1 {name=l52 lab=mg}
C {lab_pin.sym} 1320 -350 0 1 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -250 0 0 {name=MNGE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.07p pd=1.28u as=0.17p ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1320 -280 0 1 {name=l54 lab=mg}
C {lab_pin.sym} 1280 -250 0 0 {name=l55 lab=WLEN}
C {lab_pin.sym} 1320 -220 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 1320 -250 0 1 {name=l57 lab=VSS}
T {WORDLINE DRIVER} 1700 -750 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -500 0 0 {name=MPWL l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.544p pd=3.88u as=1.088p ps=7.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1720 -530 0 1 {name=l58 lab=VDDP}
C {lab_pin.sym} 1680 -500 0 0 {name=l59 lab=WLB}
C {lab_pin.sym} 1720 -470 0 1 {name=l60 lab=WL}
C {lab_pin.sym} 1720 -500 0 1 {name=l61 lab=VDD}
T {32 access gates and 28 fF of extracted wordline across sixteen columns; the gate ahead keeps its size, because WLEN is a narrow pulse shared by all sixteen rows} 1740 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -350 0 0 {name=MNWL l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.204p pd=1.88u as=0.408p ps=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1720 -380 0 1 {name=l62 lab=WL}
C {lab_pin.sym} 1680 -350 0 0 {name=l63 lab=WLB}
C {lab_pin.sym} 1720 -320 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1720 -350 0 1 {name=l65 lab=VSS}
