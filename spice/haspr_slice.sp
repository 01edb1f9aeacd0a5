* Haspr one-column slice: the macro's own control path with column 0 and loads for columns 1 to 15

* The fifteen missing columns are represented as loads, with figures taken at ss, 1.08 V and -20 C:
* - gate loads: ngspice gate charge of each kit device over a 0 to VDD gate ramp, terminals at
*   their read levels, times fifteen
* - junction loads: the depletion-law budget (build/depletion/ss_1p08V_m20C.json)
* - read current: a lumped read path for each row (ng=15 devices of the cell's own sizes)
* - sense amplifiers and precharge: lumped copies of their devices on a pair of lumped bitlines,
*   so VDDP carries the amplifiers' current and the control lines see real gates
* - wire loads: the drawn column's extracted capacitance of each line (Magic, capacitance only),
*   times fifteen, and the macro's estimates for the wires outside the columns
.subckt haspr_slice CLK RST_N SLEEP CE WE ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DOUT0 READY VDD VSS

* POWER MODES
* The header clamps DOUT[15:1] of columns that are not here, so those drains sit on VSS.
xseq CLK RST_N SLEEP READY wl_block sleep_act clamp VDD VSS haspr_seq
xhdr VDD VDDP sleep_act clamp wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS DOUT0
+ VSS VDD haspr_header
xftr VGND sleep_act VDD VSS haspr_footer

* INPUT LATCHES
* READY hold delay, as in the macro
XMPR1 ready_d1 READY VDDP VDD sg13_lv_pmos w=0.3u l=1.5u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNR1 ready_d1 READY VSS VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPR2 ready_d ready_d1 VDDP VDD sg13_lv_pmos w=0.3u l=1.5u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNR2 ready_d ready_d1 VSS VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlce CE ready_d le leb ce_l ce_lb VDDP VDD VSS haspr_latch
xlwe WE VDDP le leb we_l we_lb VDDP VDD VSS haspr_latch
xla0 ADDR0 VDDP le leb a0 ab0 VDDP VDD VSS haspr_latch
xla1 ADDR1 VDDP le leb a1 ab1 VDDP VDD VSS haspr_latch
xla2 ADDR2 VDDP le leb a2 ab2 VDDP VDD VSS haspr_latch
xla3 ADDR3 VDDP le leb a3 ab3 VDDP VDD VSS haspr_latch

* TIMING
xtim CLK ce_l we_l we_lb clamp le leb pre_n wlen sae iso ole oleb wden VDDP VDD VSS haspr_timing

* ROW DECODER
xr0 a0 a1 a2 a3 wlen wl0 VDDP VDD VSS haspr_rowdec
xr1 ab0 a1 a2 a3 wlen wl1 VDDP VDD VSS haspr_rowdec
xr2 a0 ab1 a2 a3 wlen wl2 VDDP VDD VSS haspr_rowdec
xr3 ab0 ab1 a2 a3 wlen wl3 VDDP VDD VSS haspr_rowdec
xr4 a0 a1 ab2 a3 wlen wl4 VDDP VDD VSS haspr_rowdec
xr5 ab0 a1 ab2 a3 wlen wl5 VDDP VDD VSS haspr_rowdec
xr6 a0 ab1 ab2 a3 wlen wl6 VDDP VDD VSS haspr_rowdec
xr7 ab0 ab1 ab2 a3 wlen wl7 VDDP VDD VSS haspr_rowdec
xr8 a0 a1 a2 ab3 wlen wl8 VDDP VDD VSS haspr_rowdec
xr9 ab0 a1 a2 ab3 wlen wl9 VDDP VDD VSS haspr_rowdec
xr10 a0 ab1 a2 ab3 wlen wl10 VDDP VDD VSS haspr_rowdec
xr11 ab0 ab1 a2 ab3 wlen wl11 VDDP VDD VSS haspr_rowdec
xr12 a0 a1 ab2 ab3 wlen wl12 VDDP VDD VSS haspr_rowdec
xr13 ab0 a1 ab2 ab3 wlen wl13 VDDP VDD VSS haspr_rowdec
xr14 a0 ab1 ab2 ab3 wlen wl14 VDDP VDD VSS haspr_rowdec
xr15 ab0 ab1 ab2 ab3 wlen wl15 VDDP VDD VSS haspr_rowdec

* READ COLUMN
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae iso ole oleb clamp wden le leb DIN0 DOUT0 VDD VDDP VGND VSS haspr_column

* READ CURRENT OF COLUMNS 1 TO 15
* Each row has one lumped half-cell that discharges a lumped bitline (lbl) into VGND, so VGND and
* the footer carry sixteen cell currents in every read as in the macro. Its devices are fifteen
* fingers of the cell's PG and PD with fifteen times their junctions; the PD gate is held on VDD
* because in every column exactly one side of the selected cell reads a 0. The pull-up is off and
* is left out.
xlg0 lbl wl0 lq0 VSS sg13_lv_nmos w=3.0u l=0.13u ng=15 m=1 ad=0.51p as=1.02p pd=11.1u ps=16.2u
xld0 lq0 VDD VGND VSS sg13_lv_nmos w=6.3u l=0.13u ng=15 m=1 ad=2.142p as=1.071p pd=22.8u ps=17.7u
xlg1 lbl wl1 lq1 VSS sg13_lv_nmos w=3.0u l=0.13u ng=15 m=1 ad=0.51p as=1.02p pd=11.1u ps=16.2u
xld1 lq1 VDD VGND VSS sg13_lv_nmos w=6.3u l=0.13u ng=15 m=1 ad=2.142p as=1.071p pd=22.8u ps=17.7u
xlg2 lbl wl2 lq2 VSS sg13_lv_nmos w=3.0u l=0.13u ng=15 m=1 ad=0.51p as=1.02p pd=11.1u ps=16.2u
xld2 lq2 VDD VGND VSS sg13_lv_nmos w=6.3u l=0.13u ng=15 m=1 ad=2.142p as=1.071p pd=22.8u ps=17.7u
xlg3 lbl wl3 lq3 VSS sg13_lv_nmos w=3.0u l=0.13u ng=15 m=1 ad=0.51p as=1.02p pd=11.1u ps=16.2u
xld3 lq3 VDD VGND VSS sg13_lv_nmos w=6.3u l=0.13u ng=15 m=1 ad=2.142p as=1.071p pd=22.8u ps=17.7u
xlg4 lbl wl4 lq4 VSS sg13_lv_nmos w=3.0u l=0.13u ng=15 m=1 ad=0.51p as=1.02p pd=11.1u ps=16.2u
xld4 lq4 VDD VGND VSS sg13_lv_nmos w=6.3u l=0.13u ng=15 m=1 ad=2.142p as=1.071p pd=22.8u ps=17.7u
xlg5 lbl wl5 lq5 VSS sg13_lv_nmos w=3.0u l=0.13u ng=15 m=1 ad=0.51p as=1.02p pd=11.1u ps=16.2u
xld5 lq5 VDD VGND VSS sg13_lv_nmos w=6.3u l=0.13u ng=15 m=1 ad=2.142p as=1.071p pd=22.8u ps=17.7u
xlg6 lbl wl6 lq6 VSS sg13_lv_nmos w=3.0u l=0.13u ng=15 m=1 ad=0.51p as=1.02p pd=11.1u ps=16.2u
xld6 lq6 VDD VGND VSS sg13_lv_nmos w=6.3u l=0.13u ng=15 m=1 ad=2.142p as=1.071p pd=22.8u ps=17.7u
xlg7 lbl wl7 lq7 VSS sg13_lv_nmos w=3.0u l=0.13u ng=15 m=1 ad=0.51p as=1.02p pd=11.1u ps=16.2u
xld7 lq7 VDD VGND VSS sg13_lv_nmos w=6.3u l=0.13u ng=15 m=1 ad=2.142p as=1.071p pd=22.8u ps=17.7u
xlg8 lbl wl8 lq8 VSS sg13_lv_nmos w=3.0u l=0.13u ng=15 m=1 ad=0.51p as=1.02p pd=11.1u ps=16.2u
xld8 lq8 VDD VGND VSS sg13_lv_nmos w=6.3u l=0.13u ng=15 m=1 ad=2.142p as=1.071p pd=22.8u ps=17.7u
xlg9 lbl wl9 lq9 VSS sg13_lv_nmos w=3.0u l=0.13u ng=15 m=1 ad=0.51p as=1.02p pd=11.1u ps=16.2u
xld9 lq9 VDD VGND VSS sg13_lv_nmos w=6.3u l=0.13u ng=15 m=1 ad=2.142p as=1.071p pd=22.8u ps=17.7u
xlg10 lbl wl10 lq10 VSS sg13_lv_nmos w=3.0u l=0.13u ng=15 m=1 ad=0.51p as=1.02p pd=11.1u ps=16.2u
xld10 lq10 VDD VGND VSS sg13_lv_nmos w=6.3u l=0.13u ng=15 m=1 ad=2.142p as=1.071p pd=22.8u ps=17.7u
xlg11 lbl wl11 lq11 VSS sg13_lv_nmos w=3.0u l=0.13u ng=15 m=1 ad=0.51p as=1.02p pd=11.1u ps=16.2u
xld11 lq11 VDD VGND VSS sg13_lv_nmos w=6.3u l=0.13u ng=15 m=1 ad=2.142p as=1.071p pd=22.8u ps=17.7u
xlg12 lbl wl12 lq12 VSS sg13_lv_nmos w=3.0u l=0.13u ng=15 m=1 ad=0.51p as=1.02p pd=11.1u ps=16.2u
xld12 lq12 VDD VGND VSS sg13_lv_nmos w=6.3u l=0.13u ng=15 m=1 ad=2.142p as=1.071p pd=22.8u ps=17.7u
xlg13 lbl wl13 lq13 VSS sg13_lv_nmos w=3.0u l=0.13u ng=15 m=1 ad=0.51p as=1.02p pd=11.1u ps=16.2u
xld13 lq13 VDD VGND VSS sg13_lv_nmos w=6.3u l=0.13u ng=15 m=1 ad=2.142p as=1.071p pd=22.8u ps=17.7u
xlg14 lbl wl14 lq14 VSS sg13_lv_nmos w=3.0u l=0.13u ng=15 m=1 ad=0.51p as=1.02p pd=11.1u ps=16.2u
xld14 lq14 VDD VGND VSS sg13_lv_nmos w=6.3u l=0.13u ng=15 m=1 ad=2.142p as=1.071p pd=22.8u ps=17.7u
xlg15 lbl wl15 lq15 VSS sg13_lv_nmos w=3.0u l=0.13u ng=15 m=1 ad=0.51p as=1.02p pd=11.1u ps=16.2u
xld15 lq15 VDD VGND VSS sg13_lv_nmos w=6.3u l=0.13u ng=15 m=1 ad=2.142p as=1.071p pd=22.8u ps=17.7u
* Fifteen fingers of each precharge device and of the equalizer. The side that stays high (lbh)
* carries the other bitline of each column.
xlpre lbl pre_n VDD VDD sg13_lv_pmos w=9.0u l=0.13u ng=15 m=1 ad=3.06p as=1.53p pd=28.2u ps=23.1u
xlpreh lbh pre_n VDD VDD sg13_lv_pmos w=9.0u l=0.13u ng=15 m=1 ad=3.06p as=1.53p pd=28.2u ps=23.1u
xleq lbh pre_n lbl VDD sg13_lv_pmos w=4.5u l=0.13u ng=15 m=1 ad=1.53p as=1.53p pd=19.2u ps=19.2u
* Rest of fifteen bitlines: 5.04 fF of junction by the depletion-law budget at ss and 10.95 fF of
* extracted wire a column, less what the lumped devices carry: on lbl the 16 PG drains (2.39 fF),
* the precharge drain (0.53 fF), the isolation drain (0.45 fF) and the equalizer (0.28 fF), 12.34 fF
* a column; on lbh the same without the PG drains, 14.73 fF a column.
clbl lbl VSS 185.2f
clbh lbh VSS 221.0f

* SENSE AMPLIFIERS OF COLUMNS 1 TO 15
* One amplifier with fifteen fingers of each device of haspr_senseamp, reading lbl against lbh, so
* VDDP carries fifteen amplifiers' current and SAE, ISO, OLE, OLEB and CLAMP see real gates. A
* grounded gate charge on SAE fired it 16 ps later than sixteen columns do at sf.
xlsit lbl iso lsat VDD sg13_lv_pmos w=7.5u l=0.13u ng=15 m=1 ad=2.55p as=2.55p pd=25.2u ps=25.2u
xlsic lbh iso lsab VDD sg13_lv_pmos w=7.5u l=0.13u ng=15 m=1 ad=2.55p as=2.55p pd=25.2u ps=25.2u
xlslt VDDP lsab lsat VDD sg13_lv_pmos w=4.5u l=0.13u ng=15 m=1 ad=1.53p as=1.53p pd=19.2u ps=19.2u
xlslc VDDP lsat lsab VDD sg13_lv_pmos w=4.5u l=0.13u ng=15 m=1 ad=1.53p as=1.53p pd=19.2u ps=19.2u
xlsnt lsat lsab ltail VSS sg13_lv_nmos w=9.0u l=0.26u ng=15 m=1 ad=3.06p as=1.53p pd=28.2u ps=23.1u
xlsnc lsab lsat ltail VSS sg13_lv_nmos w=9.0u l=0.26u ng=15 m=1 ad=3.06p as=1.53p pd=28.2u ps=23.1u
* The tail is fifteen devices: one tail of fifteen fingers fired SAE 11 ps earlier at sf, so its
* gate is not fifteen gates to the model.
xlstail1 ltail sae VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xlstail2 ltail sae VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xlstail3 ltail sae VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xlstail4 ltail sae VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xlstail5 ltail sae VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xlstail6 ltail sae VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xlstail7 ltail sae VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xlstail8 ltail sae VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xlstail9 ltail sae VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xlstail10 ltail sae VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xlstail11 ltail sae VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xlstail12 ltail sae VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xlstail13 ltail sae VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xlstail14 ltail sae VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xlstail15 ltail sae VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xlsxt VDDP lsat ldum VDD sg13_lv_pmos w=4.5u l=0.13u ng=15 m=1 ad=1.53p as=1.53p pd=19.2u ps=19.2u
xlsxtn ldum lsat VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=15 m=1 ad=0.765p as=0.765p pd=14.7u ps=14.7u
xlsxc VDDP lsab lx VDD sg13_lv_pmos w=4.5u l=0.13u ng=15 m=1 ad=1.53p as=1.53p pd=19.2u ps=19.2u
xlsxcn lx lsab VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=15 m=1 ad=0.765p as=0.765p pd=14.7u ps=14.7u
xlsot lol ole lx VSS sg13_lv_nmos w=3.0u l=0.13u ng=15 m=1 ad=1.02p as=1.02p pd=16.2u ps=16.2u
xlsotp lx oleb lol VDD sg13_lv_pmos w=4.5u l=0.13u ng=15 m=1 ad=1.53p as=1.53p pd=19.2u ps=19.2u
xlsos VDDP lol loln VDD sg13_lv_pmos w=4.5u l=0.13u ng=15 m=1 ad=1.53p as=1.53p pd=19.2u ps=19.2u
xlsosn loln lol VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=15 m=1 ad=1.02p as=1.02p pd=16.2u ps=16.2u
xlsk1 VDDP loln lkp VDD sg13_lv_pmos w=2.25u l=0.13u ng=15 m=1 ad=0.765p as=0.315p pd=14.7u ps=8.7u
xlsk2 lkp ole lol VDD sg13_lv_pmos w=2.25u l=0.13u ng=15 m=1 ad=0.315p as=0.765p pd=8.7u ps=14.7u
xlsk3 lol oleb lkn VSS sg13_lv_nmos w=2.25u l=0.13u ng=15 m=1 ad=0.765p as=0.315p pd=14.7u ps=8.7u
xlsk4 lkn loln VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=15 m=1 ad=0.315p as=0.765p pd=8.7u ps=14.7u
xlsrst lol clamp VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=15 m=1 ad=1.53p as=1.53p pd=19.2u ps=19.2u
xlsdo VDDP loln ldout VDD sg13_lv_pmos w=18u l=0.13u ng=15 m=1 ad=6.12p as=6.12p pd=46.2u ps=46.2u
xlsdon ldout loln VSS VSS sg13_lv_nmos w=9.0u l=0.13u ng=15 m=1 ad=3.06p as=3.06p pd=28.2u ps=28.2u
* The 10 fF that the macro testbenches hang on each DOUT pin. The lumped amplifier reads the same
* value in every read, so its output does not toggle and the load flops' pins are left out.
cldout ldout VSS 150f

* GATE LOADS OF COLUMNS 1 TO 15
* Figures per column from the gate-charge runs at ss (fF): PG 0.289 with its source low and
* 0.243 with it high, precharge 0.792, equalizer 0.388, tail 1.901, isolation 0.658 each,
* NMOS 0.20 um 0.323, NMOS 0.15 um 0.244, PMOS 0.30 um 0.388, PMOS 0.15 um 0.186,
* output latch reset 0.480, write enable 1.149 each.
* A wordline sees one PG of each cell with its source high; the lumped PG carries the other.
clw0 wl0 VSS 3.65f
clw1 wl1 VSS 3.65f
clw2 wl2 VSS 3.65f
clw3 wl3 VSS 3.65f
clw4 wl4 VSS 3.65f
clw5 wl5 VSS 3.65f
clw6 wl6 VSS 3.65f
clw7 wl7 VSS 3.65f
clw8 wl8 VSS 3.65f
clw9 wl9 VSS 3.65f
clw10 wl10 VSS 3.65f
clw11 wl11 VSS 3.65f
clw12 wl12 VSS 3.65f
clw13 wl13 VSS 3.65f
clw14 wl14 VSS 3.65f
clw15 wl15 VSS 3.65f
* PRE_N, SAE, ISO, OLE, OLEB and CLAMP drive the lumped devices above. LE drives an NMOS of
* 0.20 um and a PMOS of 0.15 um in each DIN latch, LEB a PMOS of 0.30 um and an NMOS of 0.15 um.
clle le VSS 7.64f
clleb leb VSS 9.48f
clwden wden VSS 34.5f
* VGND: 32 PD sources a column by the budget (11.58 fF at 0 V), less the 16 that the lumped PDs
* carry (0.362 fF each), is 5.79 fF a column.
clvgnd VGND VSS 86.8f

* WIRE LOADS
* Lines across columns 1 to 15, extracted per column (fF): wordline 1.78, PRE_N 1.25, SAE 1.28,
* ISO 1.36, OLE 5.20, OLEB 5.39, LE 5.36, LEB 5.45, CLAMP 2.33, WDEN 1.45, VGND 21.07, VDDP 12.02.
* Outside the columns, as in the macro: address lines 5.3 fF, VGND 7.2 fF and VDDP 19 fF.
cw0 wl0 VSS 26.7f
cw1 wl1 VSS 26.7f
cw2 wl2 VSS 26.7f
cw3 wl3 VSS 26.7f
cw4 wl4 VSS 26.7f
cw5 wl5 VSS 26.7f
cw6 wl6 VSS 26.7f
cw7 wl7 VSS 26.7f
cw8 wl8 VSS 26.7f
cw9 wl9 VSS 26.7f
cw10 wl10 VSS 26.7f
cw11 wl11 VSS 26.7f
cw12 wl12 VSS 26.7f
cw13 wl13 VSS 26.7f
cw14 wl14 VSS 26.7f
cw15 wl15 VSS 26.7f
cpren pre_n VSS 18.7f
csae sae VSS 19.2f
ciso iso VSS 20.4f
cole ole VSS 78.0f
coleb oleb VSS 80.8f
cle le VSS 80.4f
cleb leb VSS 81.8f
cclamp clamp VSS 35.0f
cwden wden VSS 21.8f
cwlen wlen VSS 5.3f
ca0 a0 VSS 5.3f
cab0 ab0 VSS 5.3f
ca1 a1 VSS 5.3f
cab1 ab1 VSS 5.3f
ca2 a2 VSS 5.3f
cab2 ab2 VSS 5.3f
ca3 a3 VSS 5.3f
cab3 ab3 VSS 5.3f
cvgnd VGND VSS 323f
cvddp VDDP VSS 199f
.ends
