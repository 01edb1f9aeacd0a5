v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist haspr_halfcell"
template="name=X1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 37.5 -32.5 42.5 -27.5 {name=Q dir=inout}
B 5 -42.5 -32.5 -37.5 -27.5 {name=QB dir=inout}
B 5 37.5 -12.5 42.5 -7.5 {name=BIT dir=inout}
B 5 -42.5 -12.5 -37.5 -7.5 {name=WL dir=in}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -22.5 37.5 -17.5 42.5 {name=VGND dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=VSS dir=inout}
T {@name} -35 -55 0 0 0.2 0.2 {}
T {halfcell} -30 0 0 0 0.2 0.2 {}
