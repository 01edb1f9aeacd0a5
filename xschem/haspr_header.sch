v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=VDDP}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=SLEEP_ACT}
C {ipin.sym} -300 -150 0 0 {name=p4 lab=CLAMP}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=WL[15:0]}
C {iopin.sym} -300 -90 0 0 {name=p6 lab=DOUT[15:0]}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=VSS}
C {iopin.sym} -300 -30 0 0 {name=p8 lab=VDDC}
T {PERIPHERY HEADER} 60 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MHDR l=0.25u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
ad=27.2p pd=165.44u as=30.6p ps=186.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=HEADER_GATE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VDDP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {width set by the measured VDDP droop while sixteen columns read, 50 mV at most} 60 -60 0 0 0.2 0.2 {}
T {L = 0.25 um: the lv PMOS leaks less per ohm of on-resistance here than at 0.13 um} 60 -45 0 0 0.2 0.2 {}
T {at 220 um the droop was 36 mV at ff 1.32 V 85 C and the header leaked 24.6 nA at tt 85 C} 60 -30 0 0 0.2 0.2 {}
T {160 um trades about 14 mV more droop for 7 nA less sleep current} 60 -15 0 0 0.2 0.2 {}
T {16 fingers of 10 um, VDDP on the 8 inner strips} 60 0 0 0 0.2 0.2 {}
T {HEADER DRIVER} 360 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MHB1P l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.17p pd=1.68u as=0.17p ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=SLEEP_ACT}
C {lab_pin.sym} 320 -70 0 1 {name=l7 lab=AWAKE}
C {lab_pin.sym} 320 -100 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 20 0 0 {name=MHB1N l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p pd=1.28u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -10 0 1 {name=l9 lab=AWAKE}
C {lab_pin.sym} 280 20 0 0 {name=l10 lab=SLEEP_ACT}
C {lab_pin.sym} 320 50 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 20 0 1 {name=l12 lab=VSS}
T {first stage drives only the second} 360 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=MHB2P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.34p pd=2.68u as=0.34p ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 130 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 160 0 0 {name=l14 lab=AWAKE}
C {lab_pin.sym} 320 190 0 1 {name=l15 lab=HEADER_GATE}
C {lab_pin.sym} 320 160 0 1 {name=l16 lab=VDD}
T {holds the header gate at VDD through sleep} 360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 280 0 0 {name=MHB2N l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.34p pd=2.68u as=0.34p ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 250 0 1 {name=l17 lab=HEADER_GATE}
C {lab_pin.sym} 280 280 0 0 {name=l18 lab=AWAKE}
C {lab_pin.sym} 320 310 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 280 0 1 {name=l20 lab=VSS}
T {kept weak so the header opens over about 2 ns at wake} 360 270 0 0 0.2 0.2 {}
T {this limits the inrush into the assumed 20 pF to 10 to 19 mA} 360 285 0 0 0.2 0.2 {}
T {CLAMP DRIVER} 760 -200 0 0 0.25 0.25 {}
T {clamp buffer on a supply pin of its own, VDDC, so that the sleep testbench measures the clamps apart} 700 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MCB1P l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p pd=1.28u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 720 -130 0 1 {name=l21 lab=VDDC}
C {lab_pin.sym} 680 -100 0 0 {name=l22 lab=CLAMP}
C {lab_pin.sym} 720 -70 0 1 {name=l23 lab=CLAMP_N}
C {lab_pin.sym} 720 -100 0 1 {name=l24 lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 20 0 0 {name=MCB1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p pd=0.98u as=0.051p ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 720 -10 0 1 {name=l25 lab=CLAMP_N}
C {lab_pin.sym} 680 20 0 0 {name=l26 lab=CLAMP}
C {lab_pin.sym} 720 50 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 720 20 0 1 {name=l28 lab=VSS}
T {minimum devices: the load is 32 clamp gates} 760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 160 0 0 {name=MCB2P l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.17p pd=1.68u as=0.17p ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 720 130 0 1 {name=l29 lab=VDDC}
C {lab_pin.sym} 680 160 0 0 {name=l30 lab=CLAMP_N}
C {lab_pin.sym} 720 190 0 1 {name=l31 lab=CLAMP_ON}
C {lab_pin.sym} 720 160 0 1 {name=l32 lab=VDDC}
T {turns the 32 clamps on well inside one cycle} 760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 280 0 0 {name=MCB2N l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p pd=1.28u as=0.102p ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 720 250 0 1 {name=l33 lab=CLAMP_ON}
C {lab_pin.sym} 680 280 0 0 {name=l34 lab=CLAMP_N}
C {lab_pin.sym} 720 310 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 720 280 0 1 {name=l36 lab=VSS}
T {WORDLINE CLAMPS} 1160 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MCWL[15:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p pd=0.98u as=0.051p ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1120 -30 0 1 {name=l37 lab=WL[15:0]}
C {lab_pin.sym} 1080 0 0 0 {name=l38 lab=CLAMP_ON}
C {lab_pin.sym} 1120 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l40 lab=VSS}
T {minimum size: holds a wordline against a collapsed VDDP and loads it least when off} 1160 -60 0 0 0.2 0.2 {}
T {OUTPUT CLAMPS} 1160 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MCDO[15:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p pd=0.98u as=0.051p ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1120 170 0 1 {name=l41 lab=DOUT[15:0]}
C {lab_pin.sym} 1080 200 0 0 {name=l42 lab=CLAMP_ON}
C {lab_pin.sym} 1120 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1120 200 0 1 {name=l44 lab=VSS}
T {minimum size: DOUT only needs a defined low while the output latch is unpowered} 1160 140 0 0 0.2 0.2 {}
