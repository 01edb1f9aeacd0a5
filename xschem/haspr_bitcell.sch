v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=WL}
C {iopin.sym} -300 -165 0 0 {name=p7 lab=Q}
C {iopin.sym} -300 -150 0 0 {name=p8 lab=QB}
C {iopin.sym} -300 -135 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VGND}
C {iopin.sym} -300 -90 0 0 {name=p6 lab=VSS}
T {TRUE SIDE} -60 -90 0 0 0.25 0.25 {}
C {haspr_halfcell.sym} 0 0 0 0 {name=T}
C {lab_pin.sym} 40 -30 0 1 {name=l1 lab=Q}
C {lab_pin.sym} -40 -30 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 40 -10 0 1 {name=l3 lab=BL}
C {lab_pin.sym} -40 -10 0 0 {name=l4 lab=WL}
C {lab_pin.sym} 0 -40 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -20 40 0 0 {name=l6 lab=VGND}
C {lab_pin.sym} 20 40 0 1 {name=l7 lab=VSS}
T {COMPLEMENT SIDE} 240 -90 0 0 0.25 0.25 {}
C {haspr_halfcell.sym} 300 0 0 0 {name=C}
C {lab_pin.sym} 340 -30 0 1 {name=l8 lab=QB}
C {lab_pin.sym} 260 -30 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 340 -10 0 1 {name=l10 lab=BLB}
C {lab_pin.sym} 260 -10 0 0 {name=l11 lab=WL}
C {lab_pin.sym} 300 -40 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 280 40 0 0 {name=l13 lab=VGND}
C {lab_pin.sym} 320 40 0 1 {name=l14 lab=VSS}
T {two halves, so a bench can open the loop on these very devices} -60 100 0 0 0.2 0.2 {}
