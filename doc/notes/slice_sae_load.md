# read_mc: the slice fired SAE late, not on a lighter VDDP

## Symptom

At sf the one-column slice split 242 to 257 mV at SAE where the access testbench, on sixteen
extracted columns, split 217 to 234 mV on column 0 (with the checkerboard vectors of cdcdbcf).
At ss the slice split 352 mV against 321 mV. The slice stood in for the macro in the only mismatch read, so it read with more margin than the
macro has.

## Runs

We ran the read_mc testbench without samples and the access testbench at sf, all with extra
`save` lines in scratch copies of the decks (schematic slice with extracted column 0, and the
macro on sixteen extracted columns). The slice before is that of cdcdbcf, the slice after that of
6085675, and the macro ran the vectors of 9af784e. The table gives the times from the CLK edge at
the macro pin in ps, on the reads of column 0.

| | Slice before | Macro | Slice after |
|---|---|---|---|
| ACC | 359 | 362 to 363 | 359 |
| ACC to A1 (sense chain) | 337 to 341 | 343 to 347 | 338 to 340 |
| A1 to SAEB | 118 to 119 | 118 to 119 | 118 to 119 |
| SAEB to SAE | 157 | 139 to 141 | 142 to 143 |
| Wordline at half supply | 795 to 799 | 802 to 805 | 795 to 799 |
| SAE | 971 to 975 | 965 to 968 | 958 to 960 |
| Wordline to SAE | 172 to 179 | 163 to 166 | 159 to 165 |

VDDP was no higher in the slice. Its lowest level between the edge and SAE was 1.0595 to
1.0601 V against 1.0611 to 1.0626 V in the macro, and its mean over the same time was 1.071 V in
both. The wordline path, from ACC through WLEN to the wordline, took the same time in both to
2 ps.

## Cause

The missing current on VDDP was not the cause. The fifteen missing amplifiers draw little before
SAE, and their current after SAE does not reach the split. The difference was in the last stage of
the SAE driver, which was 16 ps slower in the slice. There the tails of columns 1 to 15 were a
grounded capacitor of 28.5 fF, fifteen times the gate charge of one tail over a full gate ramp.
The real tails take less charge by the time SAE crosses half the supply, probably because their
drains still sit near VDD less a threshold, so the capacitor overstated the load. At about
2.3 mV a ps the 6 to 16 ps longer window gave the 15 to 30 mV.

## Fix

The slice now carries a lumped sense amplifier of columns 1 to 15 (every device of the amplifier
at fifteen fingers) on VDDP, reading a lumped bitline (lbl) against a lumped complement bitline
(lbh). lbh has its own precharge device, and an equalizer joins lbl and lbh. The grounded
capacitors on SAE, ISO, OLE, OLEB, CLAMP and PRE_N are removed, and the bitline capacitors are
reduced by the junctions that the new devices carry.

A single tail device of fifteen fingers fired SAE 11 ps earlier than fifteen separate tails
(947 against 958 ps at sf), so the tail is fifteen repeated instances. The other lumped devices
keep ng=15. Of their gates only PRE_N switches before SAE, about 190 ps ahead of the wordline, so
it sets no part of the split.

Split at SAE on column 0, without samples:

| Corner | Slice before | Macro (access) | Slice after |
|---|---|---|---|
| sf_1p08V_m20C | 241.8 (bit 1), 257.3 (bit 0) | 223.0 to 228.3 | 211.6 (bit 1), 223.6 (bit 0) |
| ss_1p08V_m20C | 352.3 (bit 1), 364.5 (bit 0) | 320.9 | 304.9 (bit 1), 324.4 (bit 0) |

The macro's figures come from the access testbench with the walk of the late-capture note, and
its smallest split over seven reads is given at ss. The slice's figures come from the scratch
read_mc decks. The committed read_mc testbench on 6085675 prints the same smallest splits
(211.6 mV at sf, 304.9 mV at ss). The slice's read of a 1 (row 15, its first read)
is now 11 mV under the macro's smallest split at sf and 16 mV under it at ss, so the slice errs
on the low side. Its wordline to SAE window is still up to 4 ps shorter than the macro's, because
its sense chain (ACC to A1) runs about 6 ps faster, and its row 15 wordline rises 4 ps after row 0's,
which the macro does not show. We have not traced either.

## Mismatch runs

`signoff sim signoff/haspr.toml read_mc --corner C --samples 40` on 6085675 (schematic slice with
extracted column 0, fixed seeds):

| Corner | Errors | Split at SAE (mV) | Sigma (mV) | SAE (ns) | Wall |
|---|---|---|---|---|---|
| sf_1p08V_m20C | 0 in 40 | 143.0 to 332.7 | 34.8 | 0.939 to 1.003 | 35 min, one run at a time |
| ss_1p08V_m20C | 0 in 40 | 210.4 to 441.3 | 44.2 | 1.212 to 1.302 | 19 min, two at a time |

Before the fix the 40 samples at ss split 246 to 484 mV, as the fourth design review gives it (we
did not rerun them). The smallest split at sf is 23 mV above the 120 mV of the read_split_sf row,
which stands for six sigma of the amplifier's offset plus its mean.
