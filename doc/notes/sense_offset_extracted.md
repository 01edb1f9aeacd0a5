# Sense offset on the extracted column

The sense chain is sized for a split of 120 mV at SAE, the sense amplifier's mean offset plus six
sigma. That budget came from a testbench that held both bitlines on ideal sources and ramped SAE
and ISO from PWL sources on the schematic amplifier (sense delay note, section "Offset of the
sense amplifier"). The `sa_offset` testbench now finds the offset on one extracted column in a
read, and two rows hold its mean and sigma at sf over 40 samples.

## Testbench

- One `haspr_column`, which signoff replaces by the extracted netlist (capacitance only). VDDP is
  tied to VDD and VGND to ground, so the header and footer are left out.
- The timing block drives PRE_N, SAE, ISO, OLE, OLEB, LE, LEB, WDEN and CLAMP, with CE_L high,
  WE_L low, WE_LB high and CLAMP low. CLK comes from a kit sg13g2_buf_8 loaded with 10 fF of wire
  and the clock pins of the host's 41 flops (146 fF), as in the macro testbenches.
- Every control line carries the gate and wire loads of the other fifteen columns, copied from the
  slice.
- The bitlines are the column's own and are precharged by its own precharge. Cell 0 holds a 0 on
  the BL side and cell 1 a 1, and only their wordlines are driven, from sources. All other
  wordlines are low.
- A signed parameter p sets the read pulse. For p > 0, WL0 is pulsed for p seconds and BL falls,
  and for p < 0, WL1 is pulsed for -p and BLB falls. The edges are 30 ps. A pulse shorter than one
  edge is lowered instead of narrowed, so the split goes to zero smoothly with p.
- A first run without a pulse gives the sign of the offset and the times. The pulse starts when
  PRE_N is half way up, and every pulse ends at least 100 ps before SAE is half way up. Each run
  stops 300 ps after OLE falls, and the decision is read from DOUT, which the output latch holds.
- Twelve bisection steps follow, with `alterparam` and `reset`, so every step of a run sees the
  same mismatch sample. The figure is BL minus BLB at SAE's half-way point, averaged over the two
  ends of the final bracket. The sign is as before: a positive offset means BL must be above BLB
  by that much to read a 1.
- If the flip is not inside the window, no figure is printed and the row fails.
- The post script `haspr.sensecap` reads the run's extracted column and prints the capacitance of
  the sense nodes (`sat_ff`, `sab_ff`).

A run costs about 26 s of CPU at sf (1025 CPU seconds and 522 s of wall time for 40 samples on
two cores) and about 29 s at tt, each including signoff's own set-up.

## Figures

| Testbench, sf, 40 samples | Mean (mV) | Sigma (mV) | Least (mV) | Greatest (mV) | Mean + 6 sigma (mV) |
|---|---|---|---|---|---|
| Ideal bitline sources, schematic amplifier | not recorded | 17.8 | | | |
| One extracted column in a read | 16.29 | 16.15 | -13.72 | 52.23 | 113.2 |

The extracted column figures come from `signoff sim signoff/haspr.toml sa_offset --corner
sf_1p08V_m20C --samples 40 -j 2` with the testbench of commit f7b32b5. The ideal-source figures
are those of the note on the sense delay, which gives a mean of -6.9 mV at fs and -6.2 mV at tt
without mismatch, and about 115 mV for the mean plus six sigma.

Without mismatch (`--samples 0`) the same testbench reads:

| Corner | Netlist | Offset (mV) | PRE_N to SAE (ps) |
|---|---|---|---|
| tt_1p20V_25C | extracted | 13.89 | 311 |
| ss_1p08V_m20C | extracted | 14.90 | 518 |
| ff_1p32V_85C | extracted | 11.28 | 216 |
| sf_1p08V_m20C | extracted | 14.26 | 375 |
| fs_1p08V_85C | extracted | 12.23 | 417 |
| sf_1p08V_m20C | schematic (`--schematic`) | -1.74 | 374 |

The window is from PRE_N to SAE, each at half the supply. The schematic run prints no sense node
capacitance, because the post script finds no `xsa_sat` in the schematic column and fails.

The extracted sense nodes are SAT 1.613 fF and SAB 1.786 fF (sum of the extracted capacitors on
`xsa_sat` and `xsa_sab`).

The sigma row is met and the mean row is missed. Mean plus six sigma is 113 mV, inside the 120 mV
that the sense chain leaves, so the budget as a whole still holds. The rows split it into 12 mV of
mean and 18 mV of sigma, and the mean takes more than its share.

## Failure: mean offset above 12 mV

### Symptom

The first 40-sample run at sf (testbench of commit ef429e6, pulse starting at 90% of PRE_N) gave
a mean of 16.26 mV and a sigma of 16.12 mV, against the 12 mV allowed for the mean. Without mismatch the extracted
column read 14.1 mV at sf and 13.9 mV at tt, while the same testbench on the schematic column
read -1.7 mV at sf.

### Cause

The layout loads SAB more than SAT. The largest difference is the wire coupling of each sense node
to the output of the inverter it drives. SAB has 281 aF to the output of its inverter (`xsa_x`),
and SAT only 73 aF to the output of the dummy inverter (`xsa_dum`). That output swings against the
sense node, so its coupling counts about twice. The tail adds 59 aF on SAT and 30 aF on SAB. The slower
SAB needs BL to start higher to read a 1, which is a positive offset.

Diagnostic runs at sf without mismatch, plain ngspice on the deck that signoff wrote for a
nominal run of the testbench of commit ef429e6 (extracted column), with one capacitor added at
the top level:

| Change | Offset (mV) |
|---|---|
| none | 14.10 |
| 0.173 fF from SAT to ground, so both sense nodes carry the same total | 3.17 |
| 0.208 fF from SAT to the dummy inverter's output, matching SAB to its inverter | 1.71 |

### Fix

The fix is in the drawn column. The sense amplifier's output inverter and its dummy must couple
equally to their sense nodes (the same wiring on both sides, or a shield between SAB and
`xsa_x`). The column is not changed here, and the row stays failed until it is.

## Accuracy of the testbench

- The bisection runs with a 20 ps step. On the nominal sf deck a 5 ps step gave 14.105 mV, 20 ps
  gave 14.101 mV and 1 ps gave 14.124 mV.
- Starting the pulse at half of PRE_N instead of 90% moved the nominal sf figure from 14.10 to
  14.26 mV. A pulse that ends close to SAE reads high, because the sense nodes lag
  the bitlines through the isolation devices. Against 14.08 mV with the pulse early, a pulse
  ending 60 ps before SAE gave 14.85 mV and one ending 20 ps before gave 21.85 mV. The testbench
  therefore ends every pulse at least 100 ps before SAE.
