v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -570 0 0 {name=p2 lab=CE_L}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=WE_L}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=WE_LB}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=CLAMP}
C {opin.sym} -600 -450 0 0 {name=p6 lab=LE}
C {opin.sym} -600 -420 0 0 {name=p7 lab=LEB}
C {opin.sym} -600 -390 0 0 {name=p8 lab=PRE_N}
C {opin.sym} -600 -360 0 0 {name=p9 lab=WLEN}
C {opin.sym} -600 -330 0 0 {name=p10 lab=SAE}
C {opin.sym} -600 -300 0 0 {name=p11 lab=ISO}
C {opin.sym} -600 -270 0 0 {name=p12 lab=OLE}
C {opin.sym} -600 -240 0 0 {name=p13 lab=OLEB}
C {opin.sym} -600 -210 0 0 {name=p14 lab=WDEN}
C {iopin.sym} -600 -180 0 0 {name=p15 lab=VDDP}
C {iopin.sym} -600 -150 0 0 {name=p16 lab=VDD}
C {iopin.sym} -600 -120 0 0 {name=p17 lab=VSS}
T {CLOCK BUFFER} 0 -1650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1500 0 0 {name=MPC1 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.408p pd=3.08u as=0.816p ps=6.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -1530 0 1 {name=l18 lab=VDDP}
C {lab_pin.sym} -20 -1500 0 0 {name=l19 lab=CLK}
C {lab_pin.sym} 20 -1470 0 1 {name=l20 lab=CLKB}
C {lab_pin.sym} 20 -1500 0 1 {name=l21 lab=VDD}
T {the pin reaches gates only} 40 -1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1400 0 0 {name=MNC1 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.204p pd=1.88u as=0.408p ps=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -1430 0 1 {name=l22 lab=CLKB}
C {lab_pin.sym} -20 -1400 0 0 {name=l23 lab=CLK}
C {lab_pin.sym} 20 -1370 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 20 -1400 0 1 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1500 0 0 {name=MPC2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.408p pd=3.08u as=0.408p ps=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 -1530 0 1 {name=l26 lab=VDDP}
C {lab_pin.sym} 180 -1500 0 0 {name=l27 lab=CLKB}
C {lab_pin.sym} 220 -1470 0 1 {name=l28 lab=CLKI}
C {lab_pin.sym} 220 -1500 0 1 {name=l29 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1400 0 0 {name=MNC2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.204p pd=1.88u as=0.204p ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 -1430 0 1 {name=l30 lab=CLKI}
C {lab_pin.sym} 180 -1400 0 0 {name=l31 lab=CLKB}
C {lab_pin.sym} 220 -1370 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 220 -1400 0 1 {name=l33 lab=VSS}
T {PULSE WIDTH CHAIN} 400 -1650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1500 0 0 {name=MPW[12:0] l=0.45u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p pd=1.28u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 -1530 0 1 {name=l34 lab=VDDP}
C {lab_pin.sym} 380 -1500 0 0 {name=l35 lab=pw[12:1],CLKI}
C {lab_pin.sym} 420 -1470 0 1 {name=l36 lab=CLKDB,pw[12:1]}
C {lab_pin.sym} 420 -1500 0 1 {name=l37 lab=VDD}
T {thirteen long-channel stages set the access pulse to about 2 ns at tt} 440 -1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1400 0 0 {name=MNW[12:0] l=0.45u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p pd=0.98u as=0.051p ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 -1430 0 1 {name=l38 lab=CLKDB,pw[12:1]}
C {lab_pin.sym} 380 -1400 0 0 {name=l39 lab=pw[12:1],CLKI}
C {lab_pin.sym} 420 -1370 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 420 -1400 0 1 {name=l41 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1500 0 0 {name=MPR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p pd=1.28u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -1530 0 1 {name=l42 lab=VDDP}
C {lab_pin.sym} 580 -1500 0 0 {name=l43 lab=CLAMP}
C {lab_pin.sym} 620 -1470 0 1 {name=l44 lab=CLAMPB}
C {lab_pin.sym} 620 -1500 0 1 {name=l45 lab=VDD}
T {CLAMP comes from the always-on sequencer} 640 -1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1400 0 0 {name=MNR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p pd=0.98u as=0.051p ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -1430 0 1 {name=l46 lab=CLAMPB}
C {lab_pin.sym} 580 -1400 0 0 {name=l47 lab=CLAMP}
C {lab_pin.sym} 620 -1370 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 620 -1400 0 1 {name=l49 lab=VSS}
T {ACCESS PULSE} 800 -1650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1500 0 0 {name=MPA1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.136p pd=1.48u as=0.136p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 -1530 0 1 {name=l50 lab=VDDP}
C {lab_pin.sym} 780 -1500 0 0 {name=l51 lab=CLKI}
C {lab_pin.sym} 820 -1470 0 1 {name=l52 lab=ACCB}
C {lab_pin.sym} 820 -1500 0 1 {name=l53 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1500 0 0 {name=MPA2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.136p pd=1.48u as=0.136p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 -1530 0 1 {name=l54 lab=VDDP}
C {lab_pin.sym} 980 -1500 0 0 {name=l55 lab=CLKDB}
C {lab_pin.sym} 1020 -1470 0 1 {name=l56 lab=ACCB}
C {lab_pin.sym} 1020 -1500 0 1 {name=l57 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1500 0 0 {name=MPA3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.136p pd=1.48u as=0.136p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -1530 0 1 {name=l58 lab=VDDP}
C {lab_pin.sym} 1180 -1500 0 0 {name=l59 lab=CE_L}
C {lab_pin.sym} 1220 -1470 0 1 {name=l60 lab=ACCB}
C {lab_pin.sym} 1220 -1500 0 1 {name=l61 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -1500 0 0 {name=MPA4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.136p pd=1.48u as=0.136p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 -1530 0 1 {name=l62 lab=VDDP}
C {lab_pin.sym} 1380 -1500 0 0 {name=l63 lab=CLAMPB}
C {lab_pin.sym} 1420 -1470 0 1 {name=l64 lab=ACCB}
C {lab_pin.sym} 1420 -1500 0 1 {name=l65 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1350 0 0 {name=MNA1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.272p pd=2.28u as=0.112p ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 -1380 0 1 {name=l66 lab=ACCB}
C {lab_pin.sym} 980 -1350 0 0 {name=l67 lab=CLKI}
C {lab_pin.sym} 1020 -1320 0 1 {name=l68 lab=na1}
C {lab_pin.sym} 1020 -1350 0 1 {name=l69 lab=VSS}
T {stack of four at twice the width of a single gate} 1040 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1250 0 0 {name=MNA2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.112p pd=1.88u as=0.112p ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 -1280 0 1 {name=l70 lab=na1}
C {lab_pin.sym} 980 -1250 0 0 {name=l71 lab=CLKDB}
C {lab_pin.sym} 1020 -1220 0 1 {name=l72 lab=na2}
C {lab_pin.sym} 1020 -1250 0 1 {name=l73 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1150 0 0 {name=MNA3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.112p pd=1.88u as=0.112p ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 -1180 0 1 {name=l74 lab=na2}
C {lab_pin.sym} 980 -1150 0 0 {name=l75 lab=CE_L}
C {lab_pin.sym} 1020 -1120 0 1 {name=l76 lab=na3}
C {lab_pin.sym} 1020 -1150 0 1 {name=l77 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1050 0 0 {name=MNA4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.112p pd=1.88u as=0.272p ps=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 -1080 0 1 {name=l78 lab=na3}
C {lab_pin.sym} 980 -1050 0 0 {name=l79 lab=CLAMPB}
C {lab_pin.sym} 1020 -1020 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1020 -1050 0 1 {name=l81 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1250 0 0 {name=MPA5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.408p pd=3.08u as=0.408p ps=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -1280 0 1 {name=l82 lab=VDDP}
C {lab_pin.sym} 1180 -1250 0 0 {name=l83 lab=ACCB}
C {lab_pin.sym} 1220 -1220 0 1 {name=l84 lab=ACC}
C {lab_pin.sym} 1220 -1250 0 1 {name=l85 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1150 0 0 {name=MNA5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.204p pd=1.88u as=0.204p ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -1180 0 1 {name=l86 lab=ACC}
C {lab_pin.sym} 1180 -1150 0 0 {name=l87 lab=ACCB}
C {lab_pin.sym} 1220 -1120 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1220 -1150 0 1 {name=l89 lab=VSS}
T {SENSE AND WRITE DELAY CHAINS} 1600 -1650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1500 0 0 {name=MPS[7:0] l=0.14u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p pd=1.28u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 -1530 0 1 {name=l90 lab=VDDP}
C {lab_pin.sym} 1580 -1500 0 0 {name=l91 lab=sd[7:1],ACC}
C {lab_pin.sym} 1620 -1470 0 1 {name=l92 lab=A1,sd[7:1]}
C {lab_pin.sym} 1620 -1500 0 1 {name=l93 lab=VDD}
T {fixed sense delay: eight inverters at 0.14 um, so a cell three sigma weak still splits 120 mV at sf} 1640 -1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1400 0 0 {name=MNS[7:0] l=0.14u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p pd=0.98u as=0.051p ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 -1430 0 1 {name=l94 lab=A1,sd[7:1]}
C {lab_pin.sym} 1580 -1400 0 0 {name=l95 lab=sd[7:1],ACC}
C {lab_pin.sym} 1620 -1370 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 1620 -1400 0 1 {name=l97 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -1500 0 0 {name=MPT[9:0] l=0.35u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p pd=1.28u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1820 -1530 0 1 {name=l98 lab=VDDP}
C {lab_pin.sym} 1780 -1500 0 0 {name=l99 lab=wd[9:1],A1}
C {lab_pin.sym} 1820 -1470 0 1 {name=l100 lab=A2,wd[9:1]}
C {lab_pin.sym} 1820 -1500 0 1 {name=l101 lab=VDD}
T {ten long stages set the write wordline's width} 1840 -1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -1400 0 0 {name=MNT[9:0] l=0.35u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p pd=0.98u as=0.051p ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1820 -1430 0 1 {name=l102 lab=A2,wd[9:1]}
C {lab_pin.sym} 1780 -1400 0 0 {name=l103 lab=wd[9:1],A1}
C {lab_pin.sym} 1820 -1370 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 1820 -1400 0 1 {name=l105 lab=VSS}
T {SENSE ENABLE} 0 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -850 0 0 {name=MPE1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.136p pd=1.48u as=0.136p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -880 0 1 {name=l106 lab=VDDP}
C {lab_pin.sym} -20 -850 0 0 {name=l107 lab=A1}
C {lab_pin.sym} 20 -820 0 1 {name=l108 lab=SAEB}
C {lab_pin.sym} 20 -850 0 1 {name=l109 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -850 0 0 {name=MPE2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.136p pd=1.48u as=0.136p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 -880 0 1 {name=l110 lab=VDDP}
C {lab_pin.sym} 180 -850 0 0 {name=l111 lab=WE_LB}
C {lab_pin.sym} 220 -820 0 1 {name=l112 lab=SAEB}
C {lab_pin.sym} 220 -850 0 1 {name=l113 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -700 0 0 {name=MNE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.17p pd=1.68u as=0.07p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 -730 0 1 {name=l114 lab=SAEB}
C {lab_pin.sym} 80 -700 0 0 {name=l115 lab=A1}
C {lab_pin.sym} 120 -670 0 1 {name=l116 lab=ne}
C {lab_pin.sym} 120 -700 0 1 {name=l117 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -600 0 0 {name=MNE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.07p pd=1.28u as=0.17p ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 -630 0 1 {name=l118 lab=ne}
C {lab_pin.sym} 80 -600 0 0 {name=l119 lab=WE_LB}
C {lab_pin.sym} 120 -570 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 120 -600 0 1 {name=l121 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -700 0 0 {name=MPE3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.68p pd=4.68u as=0.68p ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -730 0 1 {name=l122 lab=VDDP}
C {lab_pin.sym} 280 -700 0 0 {name=l123 lab=SAEB}
C {lab_pin.sym} 320 -670 0 1 {name=l124 lab=SAE}
C {lab_pin.sym} 320 -700 0 1 {name=l125 lab=VDD}
T {sixteen tails of 1.2 um} 340 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=MNE3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.34p pd=2.68u as=0.34p ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -630 0 1 {name=l126 lab=SAE}
C {lab_pin.sym} 280 -600 0 0 {name=l127 lab=SAEB}
C {lab_pin.sym} 320 -570 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 320 -600 0 1 {name=l129 lab=VSS}
T {ISOLATION CONTROL} 500 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -850 0 0 {name=MPI1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.136p pd=1.48u as=0.136p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 520 -880 0 1 {name=l130 lab=VDDP}
C {lab_pin.sym} 480 -850 0 0 {name=l131 lab=A1}
C {lab_pin.sym} 520 -820 0 1 {name=l132 lab=ISOB}
C {lab_pin.sym} 520 -850 0 1 {name=l133 lab=VDD}
T {a gate of its own, so the isolation can be moved apart from SAE} 540 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -850 0 0 {name=MPI2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.136p pd=1.48u as=0.136p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 720 -880 0 1 {name=l134 lab=VDDP}
C {lab_pin.sym} 680 -850 0 0 {name=l135 lab=WE_LB}
C {lab_pin.sym} 720 -820 0 1 {name=l136 lab=ISOB}
C {lab_pin.sym} 720 -850 0 1 {name=l137 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -700 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.17p pd=1.68u as=0.07p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -730 0 1 {name=l138 lab=ISOB}
C {lab_pin.sym} 580 -700 0 0 {name=l139 lab=A1}
C {lab_pin.sym} 620 -670 0 1 {name=l140 lab=ni}
C {lab_pin.sym} 620 -700 0 1 {name=l141 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.07p pd=1.28u as=0.17p ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -630 0 1 {name=l142 lab=ni}
C {lab_pin.sym} 580 -600 0 0 {name=l143 lab=WE_LB}
C {lab_pin.sym} 620 -570 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 620 -600 0 1 {name=l145 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=MPI3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.544p pd=3.88u as=0.544p ps=3.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 -730 0 1 {name=l146 lab=VDDP}
C {lab_pin.sym} 780 -700 0 0 {name=l147 lab=ISOB}
C {lab_pin.sym} 820 -670 0 1 {name=l148 lab=ISO}
C {lab_pin.sym} 820 -700 0 1 {name=l149 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=MNI3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.272p pd=2.28u as=0.272p ps=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 -630 0 1 {name=l150 lab=ISO}
C {lab_pin.sym} 780 -600 0 0 {name=l151 lab=ISOB}
C {lab_pin.sym} 820 -570 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 820 -600 0 1 {name=l153 lab=VSS}
T {OUTPUT LATCH ENABLE} 1000 -1000 0 0 0.25 0.25 {}
T {OLE and OLEB each carry about 100 fF across sixteen columns, half of it from their coupling to each other (extracted)} 1300 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -850 0 0 {name=MPO1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.136p pd=1.48u as=0.136p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 -880 0 1 {name=l154 lab=VDDP}
C {lab_pin.sym} 980 -850 0 0 {name=l155 lab=A1}
C {lab_pin.sym} 1020 -820 0 1 {name=l156 lab=OLN3}
C {lab_pin.sym} 1020 -850 0 1 {name=l157 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -850 0 0 {name=MPO2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.136p pd=1.48u as=0.136p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -880 0 1 {name=l158 lab=VDDP}
C {lab_pin.sym} 1180 -850 0 0 {name=l159 lab=ACC}
C {lab_pin.sym} 1220 -820 0 1 {name=l160 lab=OLN3}
C {lab_pin.sym} 1220 -850 0 1 {name=l161 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -850 0 0 {name=MPO3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.136p pd=1.48u as=0.136p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 -880 0 1 {name=l162 lab=VDDP}
C {lab_pin.sym} 1380 -850 0 0 {name=l163 lab=WE_LB}
C {lab_pin.sym} 1420 -820 0 1 {name=l164 lab=OLN3}
C {lab_pin.sym} 1420 -850 0 1 {name=l165 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -700 0 0 {name=MNO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.204p pd=1.88u as=0.084p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1120 -730 0 1 {name=l166 lab=OLN3}
C {lab_pin.sym} 1080 -700 0 0 {name=l167 lab=A1}
C {lab_pin.sym} 1120 -670 0 1 {name=l168 lab=no1}
C {lab_pin.sym} 1120 -700 0 1 {name=l169 lab=VSS}
T {closes at the end of the pulse, before SAE and ISO fall} 1140 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -600 0 0 {name=MNO2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.084p pd=1.48u as=0.084p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1120 -630 0 1 {name=l170 lab=no1}
C {lab_pin.sym} 1080 -600 0 0 {name=l171 lab=ACC}
C {lab_pin.sym} 1120 -570 0 1 {name=l172 lab=no2}
C {lab_pin.sym} 1120 -600 0 1 {name=l173 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -500 0 0 {name=MNO3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.084p pd=1.48u as=0.204p ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1120 -530 0 1 {name=l174 lab=no2}
C {lab_pin.sym} 1080 -500 0 0 {name=l175 lab=WE_LB}
C {lab_pin.sym} 1120 -470 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 1120 -500 0 1 {name=l177 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -700 0 0 {name=MPO4 l=0.13u w=3.6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.816p pd=6.16u as=0.816p ps=6.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1320 -730 0 1 {name=l178 lab=VDDP}
C {lab_pin.sym} 1280 -700 0 0 {name=l179 lab=OLN3}
C {lab_pin.sym} 1320 -670 0 1 {name=l180 lab=OLE}
C {lab_pin.sym} 1320 -700 0 1 {name=l181 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -600 0 0 {name=MNO4 l=0.13u w=1.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.408p pd=3.76u as=0.408p ps=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1320 -630 0 1 {name=l182 lab=OLE}
C {lab_pin.sym} 1280 -600 0 0 {name=l183 lab=OLN3}
C {lab_pin.sym} 1320 -570 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 1320 -600 0 1 {name=l185 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -700 0 0 {name=MPO5 l=0.13u w=3.6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.816p pd=6.16u as=0.816p ps=6.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 -730 0 1 {name=l186 lab=VDDP}
C {lab_pin.sym} 1480 -700 0 0 {name=l187 lab=OLE}
C {lab_pin.sym} 1520 -670 0 1 {name=l188 lab=OLEB}
C {lab_pin.sym} 1520 -700 0 1 {name=l189 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -600 0 0 {name=MNO5 l=0.13u w=1.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.408p pd=3.76u as=0.408p ps=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 -630 0 1 {name=l190 lab=OLEB}
C {lab_pin.sym} 1480 -600 0 0 {name=l191 lab=OLE}
C {lab_pin.sym} 1520 -570 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 1520 -600 0 1 {name=l193 lab=VSS}
T {WORDLINE ENABLE} 1700 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -850 0 0 {name=MPL1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p pd=1.88u as=0.084p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1720 -880 0 1 {name=l194 lab=VDDP}
C {lab_pin.sym} 1680 -850 0 0 {name=l195 lab=sd[6]}
C {lab_pin.sym} 1720 -820 0 1 {name=l196 lab=wp}
C {lab_pin.sym} 1720 -850 0 1 {name=l197 lab=VDD}
T {AOI22: in a read, off from two stages before A1, so the wordline falls as SAE fires} 1740 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -850 0 0 {name=MPL2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p pd=1.88u as=0.084p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1920 -880 0 1 {name=l198 lab=VDDP}
C {lab_pin.sym} 1880 -850 0 0 {name=l199 lab=WE_LB}
C {lab_pin.sym} 1920 -820 0 1 {name=l200 lab=wp}
C {lab_pin.sym} 1920 -850 0 1 {name=l201 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -750 0 0 {name=MPL3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.084p pd=1.48u as=0.204p ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1720 -780 0 1 {name=l202 lab=wp}
C {lab_pin.sym} 1680 -750 0 0 {name=l203 lab=A2}
C {lab_pin.sym} 1720 -720 0 1 {name=l204 lab=WLOFFB}
C {lab_pin.sym} 1720 -750 0 1 {name=l205 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -750 0 0 {name=MPL4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.084p pd=1.48u as=0.204p ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1920 -780 0 1 {name=l206 lab=wp}
C {lab_pin.sym} 1880 -750 0 0 {name=l207 lab=WE_L}
C {lab_pin.sym} 1920 -720 0 1 {name=l208 lab=WLOFFB}
C {lab_pin.sym} 1920 -750 0 1 {name=l209 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -600 0 0 {name=MNL1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.136p pd=1.48u as=0.056p ps=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1820 -630 0 1 {name=l210 lab=WLOFFB}
C {lab_pin.sym} 1780 -600 0 0 {name=l211 lab=sd[6]}
C {lab_pin.sym} 1820 -570 0 1 {name=l212 lab=nl1}
C {lab_pin.sym} 1820 -600 0 1 {name=l213 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -500 0 0 {name=MNL2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.056p pd=1.08u as=0.136p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1820 -530 0 1 {name=l214 lab=nl1}
C {lab_pin.sym} 1780 -500 0 0 {name=l215 lab=WE_LB}
C {lab_pin.sym} 1820 -470 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 1820 -500 0 1 {name=l217 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -600 0 0 {name=MNL3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.136p pd=1.48u as=0.056p ps=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2020 -630 0 1 {name=l218 lab=WLOFFB}
C {lab_pin.sym} 1980 -600 0 0 {name=l219 lab=A2}
C {lab_pin.sym} 2020 -570 0 1 {name=l220 lab=nl2}
C {lab_pin.sym} 2020 -600 0 1 {name=l221 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -500 0 0 {name=MNL4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.056p pd=1.08u as=0.136p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2020 -530 0 1 {name=l222 lab=nl2}
C {lab_pin.sym} 1980 -500 0 0 {name=l223 lab=WE_L}
C {lab_pin.sym} 2020 -470 0 1 {name=l224 lab=VSS}
C {lab_pin.sym} 2020 -500 0 1 {name=l225 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -850 0 0 {name=MPL5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.136p pd=1.48u as=0.136p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2220 -880 0 1 {name=l226 lab=VDDP}
C {lab_pin.sym} 2180 -850 0 0 {name=l227 lab=ACC}
C {lab_pin.sym} 2220 -820 0 1 {name=l228 lab=WLENB}
C {lab_pin.sym} 2220 -850 0 1 {name=l229 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -850 0 0 {name=MPL6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.136p pd=1.48u as=0.136p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 -880 0 1 {name=l230 lab=VDDP}
C {lab_pin.sym} 2380 -850 0 0 {name=l231 lab=WLOFFB}
C {lab_pin.sym} 2420 -820 0 1 {name=l232 lab=WLENB}
C {lab_pin.sym} 2420 -850 0 1 {name=l233 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -700 0 0 {name=MNL5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.17p pd=1.68u as=0.07p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2320 -730 0 1 {name=l234 lab=WLENB}
C {lab_pin.sym} 2280 -700 0 0 {name=l235 lab=ACC}
C {lab_pin.sym} 2320 -670 0 1 {name=l236 lab=nl3}
C {lab_pin.sym} 2320 -700 0 1 {name=l237 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -600 0 0 {name=MNL6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.07p pd=1.28u as=0.17p ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2320 -630 0 1 {name=l238 lab=nl3}
C {lab_pin.sym} 2280 -600 0 0 {name=l239 lab=WLOFFB}
C {lab_pin.sym} 2320 -570 0 1 {name=l240 lab=VSS}
C {lab_pin.sym} 2320 -600 0 1 {name=l241 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -700 0 0 {name=MPL7 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.544p pd=3.88u as=0.544p ps=3.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2520 -730 0 1 {name=l242 lab=VDDP}
C {lab_pin.sym} 2480 -700 0 0 {name=l243 lab=WLENB}
C {lab_pin.sym} 2520 -670 0 1 {name=l244 lab=WLEN}
C {lab_pin.sym} 2520 -700 0 1 {name=l245 lab=VDD}
T {sixteen wordline gates} 2540 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -600 0 0 {name=MNL7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.272p pd=2.28u as=0.272p ps=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2520 -630 0 1 {name=l246 lab=WLEN}
C {lab_pin.sym} 2480 -600 0 0 {name=l247 lab=WLENB}
C {lab_pin.sym} 2520 -570 0 1 {name=l248 lab=VSS}
C {lab_pin.sym} 2520 -600 0 1 {name=l249 lab=VSS}
T {WRITE ENABLE} 0 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MPD1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.136p pd=1.48u as=0.136p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -280 0 1 {name=l250 lab=VDDP}
C {lab_pin.sym} -20 -250 0 0 {name=l251 lab=ACC}
C {lab_pin.sym} 20 -220 0 1 {name=l252 lab=WDENB}
C {lab_pin.sym} 20 -250 0 1 {name=l253 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=MPD2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.136p pd=1.48u as=0.136p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 -280 0 1 {name=l254 lab=VDDP}
C {lab_pin.sym} 180 -250 0 0 {name=l255 lab=WE_L}
C {lab_pin.sym} 220 -220 0 1 {name=l256 lab=WDENB}
C {lab_pin.sym} 220 -250 0 1 {name=l257 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.17p pd=1.68u as=0.07p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 -130 0 1 {name=l258 lab=WDENB}
C {lab_pin.sym} 80 -100 0 0 {name=l259 lab=ACC}
C {lab_pin.sym} 120 -70 0 1 {name=l260 lab=nd}
C {lab_pin.sym} 120 -100 0 1 {name=l261 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.07p pd=1.28u as=0.17p ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 -30 0 1 {name=l262 lab=nd}
C {lab_pin.sym} 80 0 0 0 {name=l263 lab=WE_L}
C {lab_pin.sym} 120 30 0 1 {name=l264 lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l265 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPD3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.68p pd=4.68u as=0.68p ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -130 0 1 {name=l266 lab=VDDP}
C {lab_pin.sym} 280 -100 0 0 {name=l267 lab=WDENB}
C {lab_pin.sym} 320 -70 0 1 {name=l268 lab=WDEN}
C {lab_pin.sym} 320 -100 0 1 {name=l269 lab=VDD}
T {32 driver gates of 0.8 um} 340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MND3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.34p pd=2.68u as=0.34p ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -30 0 1 {name=l270 lab=WDEN}
C {lab_pin.sym} 280 0 0 0 {name=l271 lab=WDENB}
C {lab_pin.sym} 320 30 0 1 {name=l272 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l273 lab=VSS}
T {PRECHARGE CONTROL} 500 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -250 0 0 {name=MPP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p pd=1.88u as=0.084p ps=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 520 -280 0 1 {name=l274 lab=VDDP}
C {lab_pin.sym} 480 -250 0 0 {name=l275 lab=ACC}
C {lab_pin.sym} 520 -220 0 1 {name=l276 lab=pp}
C {lab_pin.sym} 520 -250 0 1 {name=l277 lab=VDD}
T {precharge stays off until the isolation has reconnected} 540 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=MPP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.084p pd=1.48u as=0.204p ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 520 -180 0 1 {name=l278 lab=pp}
C {lab_pin.sym} 480 -150 0 0 {name=l279 lab=ISO}
C {lab_pin.sym} 520 -120 0 1 {name=l280 lab=PREB}
C {lab_pin.sym} 520 -150 0 1 {name=l281 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MNP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p pd=1.28u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 720 -130 0 1 {name=l282 lab=PREB}
C {lab_pin.sym} 680 -100 0 0 {name=l283 lab=ACC}
C {lab_pin.sym} 720 -70 0 1 {name=l284 lab=VSS}
C {lab_pin.sym} 720 -100 0 1 {name=l285 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MNP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p pd=1.28u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 -130 0 1 {name=l286 lab=PREB}
C {lab_pin.sym} 880 -100 0 0 {name=l287 lab=ISO}
C {lab_pin.sym} 920 -70 0 1 {name=l288 lab=VSS}
C {lab_pin.sym} 920 -100 0 1 {name=l289 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MPP3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.816p pd=5.48u as=0.816p ps=5.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1120 -130 0 1 {name=l290 lab=VDDP}
C {lab_pin.sym} 1080 -100 0 0 {name=l291 lab=PREB}
C {lab_pin.sym} 1120 -70 0 1 {name=l292 lab=PRE_N}
C {lab_pin.sym} 1120 -100 0 1 {name=l293 lab=VDD}
T {24 um of precharge gates} 1140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.408p pd=3.08u as=0.408p ps=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1120 -30 0 1 {name=l294 lab=PRE_N}
C {lab_pin.sym} 1080 0 0 0 {name=l295 lab=PREB}
C {lab_pin.sym} 1120 30 0 1 {name=l296 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l297 lab=VSS}
T {LATCH ENABLE} 1300 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -250 0 0 {name=MPN1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.34p pd=2.68u as=0.68p ps=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1320 -280 0 1 {name=l901 lab=VDDP}
C {lab_pin.sym} 1280 -250 0 0 {name=l902 lab=CLKB}
C {lab_pin.sym} 1320 -220 0 1 {name=l903 lab=LEB}
C {lab_pin.sym} 1320 -250 0 1 {name=l904 lab=VDD}
T {NAND of CLKB and ACCB: only two stages from the pin, so the latches close before a host flop's output moves. LE and LEB carry about 100 fF each (extracted)} 1340 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -250 0 0 {name=MPN2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.34p pd=2.68u as=0.68p ps=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 -280 0 1 {name=l905 lab=VDDP}
C {lab_pin.sym} 1480 -250 0 0 {name=l906 lab=ACCB}
C {lab_pin.sym} 1520 -220 0 1 {name=l907 lab=LEB}
C {lab_pin.sym} 1520 -250 0 1 {name=l908 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MNN1 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.408p pd=3.08u as=0.816p ps=6.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 -130 0 1 {name=l909 lab=LEB}
C {lab_pin.sym} 1380 -100 0 0 {name=l910 lab=CLKB}
C {lab_pin.sym} 1420 -70 0 1 {name=l911 lab=nn}
C {lab_pin.sym} 1420 -100 0 1 {name=l912 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNN2 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.408p pd=3.08u as=0.816p ps=6.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 -30 0 1 {name=l913 lab=nn}
C {lab_pin.sym} 1380 0 0 0 {name=l914 lab=ACCB}
C {lab_pin.sym} 1420 30 0 1 {name=l915 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l916 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=MPN4 l=0.13u w=3.6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.816p pd=6.16u as=0.816p ps=6.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1720 -230 0 1 {name=l917 lab=VDDP}
C {lab_pin.sym} 1680 -200 0 0 {name=l918 lab=LEB}
C {lab_pin.sym} 1720 -170 0 1 {name=l919 lab=lep}
C {lab_pin.sym} 1720 -200 0 1 {name=l920 lab=VDD}
T {NOR of LEB and the pin: LE falls one stage after the clock edge, well before LEB rises} 1740 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=MPN5 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.408p pd=3.08u as=0.816p ps=6.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1720 -130 0 1 {name=l925 lab=lep}
C {lab_pin.sym} 1680 -100 0 0 {name=l926 lab=CLK}
C {lab_pin.sym} 1720 -70 0 1 {name=l927 lab=LE}
C {lab_pin.sym} 1720 -100 0 1 {name=l928 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MNN4 l=0.13u w=1.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.408p pd=3.76u as=0.408p ps=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1720 -30 0 1 {name=l921 lab=LE}
C {lab_pin.sym} 1680 0 0 0 {name=l922 lab=LEB}
C {lab_pin.sym} 1720 30 0 1 {name=l923 lab=VSS}
C {lab_pin.sym} 1720 0 0 1 {name=l924 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=MNN5 l=0.13u w=2.4u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.544p pd=4.36u as=0.544p ps=4.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1920 -30 0 1 {name=l929 lab=LE}
C {lab_pin.sym} 1880 0 0 0 {name=l930 lab=CLK}
C {lab_pin.sym} 1920 30 0 1 {name=l931 lab=VSS}
C {lab_pin.sym} 1920 0 0 1 {name=l932 lab=VSS}
