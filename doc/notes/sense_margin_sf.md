# Sense margin at sf: the chain lengthened to 0.14 um

## Symptom

The sense chain is sized so that a cell three sigma below nominal still leaves 120 mV at SAE at
sf, the mean plus six sigma of the amplifier's offset. The first 40-sample read at sf on the
mended slice (`signoff sim signoff/haspr.toml read_mc --corner sf_1p08V_m20C --samples 40` on
6085675, schematic slice with extracted column 0, chain of eight inverters at 0.13 um) read every
word, but its split at SAE was 207.8 mV on average with a sigma of 34.8 mV. Three sigma below the
mean is 103.4 mV, 17 mV short of the 120 mV. The smallest of the 40 samples split 143.0 mV.

The offset on the extracted column at sf (the note on the sense offset on the extracted column)
has a mean of 16.3 mV and a sigma of 16.2 mV. Taken as one distribution, the split less the
offset was then 191.5 mV on average with a sigma of 38.4 mV, five sigma.

## Cause

The chain was sized on the one-column slice before its SAE load was mended (the note on the
slice's late SAE). The old slice fired SAE 6 to 16 ps late, and with about 2.3 mV a picosecond the
chain looked 15 to 30 mV longer than it is in the macro.

## Fix

Every inverter of the chain went from 0.13 to 0.14 um. The whole chain slows, so the wordline,
which turns off from its sixth stage, stays up as long before SAE as it did, and the split grows
by the extra time. Candidates at sf without samples, on the slice of 33ca2ec (with the new LE
driver), read_mc testbench:

| Chain length | Smallest split at SAE (mV) | SAE (ns) | Access (ns) |
|---|---|---|---|
| 0.13 um | 216.0 | 0.963 | 1.622 |
| 0.14 um | 282.8 | 0.998 | 1.658 |
| 0.15 um | 333.5 | 1.027 | 1.686 |

The split's sigma grows with its mean, because it comes from the cell current. Scaled that way,
0.14 um puts three sigma below the mean near 138 mV at sf and 0.15 um near 164 mV. We chose
0.14 um, the smaller step that clears 120 mV, for 36 ps of access.

## After

The access testbench on 78eaf26 (`signoff sim signoff/haspr.toml access --corner C -j 1`,
sixteen extracted columns, the walk vectors of the note on late captures), against the runs of
the same vectors on the 0.13 um chain and the old LE driver (9af784e):

| Corner | Access before (ns) | Access after (ns) | Split at SAE before (mV) | Split at SAE after (mV) | Errors after |
|---|---|---|---|---|---|
| tt_1p20V_25C | 1.349 | 1.377 | 357.9 | 441.0 | 0 |
| ss_1p08V_m20C | 2.257 | 2.290 | 320.9 | 370.7 | 0 |
| ff_1p32V_85C | 0.936 | 0.960 | 375.9 | 490.3 | 0 |
| sf_1p08V_m20C | 1.735 | 1.768 | 223.0 | 291.3 | 0 |
| fs_1p08V_85C | 1.747 | 1.773 | 386.1 | 472.8 | 0 |

The LE driver of the note on the input hold race moved access by at most 7 ps at sf and fs, so
most of the change is the chain's.

The 40 samples at sf on 78eaf26 (`signoff sim signoff/haspr.toml read_mc --corner sf_1p08V_m20C
--samples 40`, schematic slice with extracted column 0) read every word. The split at SAE was
272.3 mV on average with a sigma of 33.5 mV, and 204.2 to 356.0 mV over the samples. Three sigma
below the mean is 172.0 mV, 52 mV above the 120 mV. The sigma did not grow with the mean, so the
scaled estimate above was pessimistic. With the offset as one distribution, the split less the
offset is 256.0 mV on average with a sigma of 37.2 mV, 6.9 sigma.
