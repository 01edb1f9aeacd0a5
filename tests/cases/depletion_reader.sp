* Depletion reader case: nested subcircuits, continuation lines and SI suffixes
.param wpre=0.5u

** halfcell as xschem writes it
.subckt haspr_halfcell Q QB BIT WL VDD VGND VSS
*.PININFO Q:B QB:B BIT:B WL:I VDD:B VGND:B VSS:B
XMPU Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.0255p pd=0.98u ps=0.64u
XMPD Q QB VGND VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1 ad=0.1428p as=0.0714p pd=1.52u ps=1.18u
XMPG BIT WL Q VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1 ad=0.034p as=0.068p pd=0.74u ps=1.08u
.ends

.subckt cell BL BLB WL VDD VGND VSS
XT Q QB BL WL VDD VGND VSS haspr_halfcell
XC QB Q BLB WL VDD VGND VSS haspr_halfcell
.ends

.subckt pair BL BLB WL0 WL1 PRE_N VDD VGND VSS
X0 BL BLB WL0 VDD VGND VSS cell
X1 BL BLB WL1 VDD VGND VSS cell

* PRECHARGE AND EQUALIZER
XPRE BL PRE_N VDD VDD sg13_lv_pmos w={wpre} l=130n ng=1 m=1
+ ad=170f as=0.17p
+ pd=1.68u ps=1680n
XEQ BL PRE_N BLB VDD sg13_lv_pmos w=0.3u l=0.00013m ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drain on BL, source on BLB

* LOADS
Cwire BL 0 2.2f
Rleak VGND VSS 10k
.ends
