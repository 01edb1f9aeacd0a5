v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=BL}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=BLB}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=SAE}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=ISO}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=OLE}
C {ipin.sym} -600 -450 0 0 {name=p6 lab=OLEB}
C {ipin.sym} -600 -420 0 0 {name=p7 lab=CLAMP}
C {opin.sym} -600 -390 0 0 {name=p8 lab=DOUT}
C {iopin.sym} -600 -360 0 0 {name=p9 lab=VDDP}
C {iopin.sym} -600 -330 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 -300 0 0 {name=p11 lab=VSS}
T {ISOLATION} 0 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MPIT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.17p pd=1.68u as=0.17p ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -530 0 1 {name=l12 lab=SAT}
C {lab_pin.sym} -20 -500 0 0 {name=l13 lab=ISO}
C {lab_pin.sym} 20 -470 0 1 {name=l14 lab=BL}
C {lab_pin.sym} 20 -500 0 1 {name=l15 lab=VDD}
T {passes the small split near VDD, off once SAE fires} 40 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MPIC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.17p pd=1.68u as=0.17p ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -530 0 1 {name=l16 lab=SAB}
C {lab_pin.sym} 280 -500 0 0 {name=l17 lab=ISO}
C {lab_pin.sym} 320 -470 0 1 {name=l18 lab=BLB}
C {lab_pin.sym} 320 -500 0 1 {name=l19 lab=VDD}
T {CROSS-COUPLED LATCH} 600 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MPLT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p pd=1.28u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -530 0 1 {name=l20 lab=SAT}
C {lab_pin.sym} 580 -500 0 0 {name=l21 lab=SAB}
C {lab_pin.sym} 620 -470 0 1 {name=l22 lab=VDDP}
C {lab_pin.sym} 620 -500 0 1 {name=l23 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=MPLC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p pd=1.28u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 -530 0 1 {name=l24 lab=SAB}
C {lab_pin.sym} 880 -500 0 0 {name=l25 lab=SAT}
C {lab_pin.sym} 920 -470 0 1 {name=l26 lab=VDDP}
C {lab_pin.sym} 920 -500 0 1 {name=l27 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -350 0 0 {name=MNLT l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.204p pd=1.88u as=0.102p ps=1.54u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -380 0 1 {name=l28 lab=SAT}
C {lab_pin.sym} 580 -350 0 0 {name=l29 lab=SAB}
C {lab_pin.sym} 620 -320 0 1 {name=l30 lab=TAIL}
C {lab_pin.sym} 620 -350 0 1 {name=l31 lab=VSS}
T {twice minimum length for offset, wide for a 0.2 ns resolve} 640 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -350 0 0 {name=MNLC l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.204p pd=1.88u as=0.102p ps=1.54u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 -380 0 1 {name=l32 lab=SAB}
C {lab_pin.sym} 880 -350 0 0 {name=l33 lab=SAT}
C {lab_pin.sym} 920 -320 0 1 {name=l34 lab=TAIL}
C {lab_pin.sym} 920 -350 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -200 0 0 {name=MNTAIL l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.408p pd=3.08u as=0.408p ps=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 770 -230 0 1 {name=l36 lab=TAIL}
C {lab_pin.sym} 730 -200 0 0 {name=l37 lab=SAE}
C {lab_pin.sym} 770 -170 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 770 -200 0 1 {name=l39 lab=VSS}
T {OUTPUT LATCH} 1200 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=MPXT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p pd=1.28u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -530 0 1 {name=l40 lab=DUM}
C {lab_pin.sym} 1180 -500 0 0 {name=l41 lab=SAT}
C {lab_pin.sym} 1220 -470 0 1 {name=l42 lab=VDDP}
C {lab_pin.sym} 1220 -500 0 1 {name=l43 lab=VDD}
T {dummy inverter balances the load on SAT} 1240 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -350 0 0 {name=MNXT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p pd=0.98u as=0.051p ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -380 0 1 {name=l44 lab=DUM}
C {lab_pin.sym} 1180 -350 0 0 {name=l45 lab=SAT}
C {lab_pin.sym} 1220 -320 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1220 -350 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -500 0 0 {name=MPXC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p pd=1.28u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 -530 0 1 {name=l48 lab=X}
C {lab_pin.sym} 1480 -500 0 0 {name=l49 lab=SAB}
C {lab_pin.sym} 1520 -470 0 1 {name=l50 lab=VDDP}
C {lab_pin.sym} 1520 -500 0 1 {name=l51 lab=VDD}
T {inverts SAB, so X follows the stored bit} 1540 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -350 0 0 {name=MNXC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p pd=0.98u as=0.051p ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 -380 0 1 {name=l52 lab=X}
C {lab_pin.sym} 1480 -350 0 0 {name=l53 lab=SAB}
C {lab_pin.sym} 1520 -320 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1520 -350 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -350 0 0 {name=MNOT l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.068p pd=1.08u as=0.068p ps=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1820 -380 0 1 {name=l56 lab=OL}
C {lab_pin.sym} 1780 -350 0 0 {name=l57 lab=OLE}
C {lab_pin.sym} 1820 -320 0 1 {name=l58 lab=X}
C {lab_pin.sym} 1820 -350 0 1 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -500 0 0 {name=MPOT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p pd=1.28u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1820 -530 0 1 {name=l60 lab=OL}
C {lab_pin.sym} 1780 -500 0 0 {name=l61 lab=OLEB}
C {lab_pin.sym} 1820 -470 0 1 {name=l62 lab=X}
C {lab_pin.sym} 1820 -500 0 1 {name=l63 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -500 0 0 {name=MPOS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p pd=1.28u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2120 -530 0 1 {name=l64 lab=OLN}
C {lab_pin.sym} 2080 -500 0 0 {name=l65 lab=OL}
C {lab_pin.sym} 2120 -470 0 1 {name=l66 lab=VDDP}
C {lab_pin.sym} 2120 -500 0 1 {name=l67 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -350 0 0 {name=MNOS l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.068p pd=1.08u as=0.068p ps=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2120 -380 0 1 {name=l68 lab=OLN}
C {lab_pin.sym} 2080 -350 0 0 {name=l69 lab=OL}
C {lab_pin.sym} 2120 -320 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 2120 -350 0 1 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -560 0 0 {name=MPK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.051p pd=0.98u as=0.021p ps=0.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 -590 0 1 {name=l72 lab=kp}
C {lab_pin.sym} 2380 -560 0 0 {name=l73 lab=OLN}
C {lab_pin.sym} 2420 -530 0 1 {name=l74 lab=VDDP}
C {lab_pin.sym} 2420 -560 0 1 {name=l75 lab=VDD}
T {keeper at minimum, off while transparent} 2440 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -470 0 0 {name=MPK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.021p pd=0.58u as=0.051p ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 -500 0 1 {name=l76 lab=OL}
C {lab_pin.sym} 2380 -470 0 0 {name=l77 lab=OLE}
C {lab_pin.sym} 2420 -440 0 1 {name=l78 lab=kp}
C {lab_pin.sym} 2420 -470 0 1 {name=l79 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -350 0 0 {name=MNK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p pd=0.98u as=0.021p ps=0.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 -380 0 1 {name=l80 lab=OL}
C {lab_pin.sym} 2380 -350 0 0 {name=l81 lab=OLEB}
C {lab_pin.sym} 2420 -320 0 1 {name=l82 lab=kn}
C {lab_pin.sym} 2420 -350 0 1 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -260 0 0 {name=MNK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.021p pd=0.58u as=0.051p ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 -290 0 1 {name=l84 lab=kn}
C {lab_pin.sym} 2380 -260 0 0 {name=l85 lab=OLN}
C {lab_pin.sym} 2420 -230 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 2420 -260 0 1 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -350 0 0 {name=MNRST l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p pd=1.28u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2720 -380 0 1 {name=l88 lab=OL}
C {lab_pin.sym} 2680 -350 0 0 {name=l89 lab=CLAMP}
C {lab_pin.sym} 2720 -320 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 2720 -350 0 1 {name=l91 lab=VSS}
T {holds DOUT low through the held cycle, beats the keeper} 2740 -360 0 0 0.2 0.2 {}
T {DOUT DRIVER} 3000 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -500 0 0 {name=MPDO l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.408p pd=3.08u as=0.408p ps=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3020 -530 0 1 {name=l92 lab=DOUT}
C {lab_pin.sym} 2980 -500 0 0 {name=l93 lab=OLN}
C {lab_pin.sym} 3020 -470 0 1 {name=l94 lab=VDDP}
C {lab_pin.sym} 3020 -500 0 1 {name=l95 lab=VDD}
T {drives a kit flip-flop and 10 fF of wire} 3040 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -350 0 0 {name=MNDO l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.204p pd=1.88u as=0.204p ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3020 -380 0 1 {name=l96 lab=DOUT}
C {lab_pin.sym} 2980 -350 0 0 {name=l97 lab=OLN}
C {lab_pin.sym} 3020 -320 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 3020 -350 0 1 {name=l99 lab=VSS}
