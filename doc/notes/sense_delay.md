# Sense delay: bitlines 1.1 V apart at SAE

## Symptom

The first cut fired SAE from six inverters of 0.35 um length after the access pulse, and turned
the read wordline off from the end of that chain. In the access testbench the bitlines were 1.1 V
apart when SAE fired at ss, and 1.36 V at ff on the one-column slice, where a sense amplifier
needs about a tenth of that. Every read therefore waited for a split it did not need, and the
bitline swung almost to ground before precharge.

## Cause

The chain was sized for margin against the wordline path with no figure for the sense
amplifier's offset behind it. A 0.35 um inverter is about three times slower than a minimum one,
so SAE came 1.7 ns after the clock at ss while the wordline was up after about 0.5 ns.

## Offset of the sense amplifier

The `sa_offset` testbench holds both bitlines on sources, fires SAE and ISO as the timing block
does, and finds by bisection the split at which the output turns, for one mismatch sample a run.
Forty samples at each corner (`signoff sim signoff/haspr.toml sa_offset --corner C --samples 40`,
schematic amplifier):

| Corner | Sigma (mV) |
|---|---|
| tt_1p20V_25C | 17.3 |
| ss_1p08V_m20C | 17.9 |
| ff_1p32V_85C | 15.5 |
| sf_1p08V_m20C | 17.8 |
| fs_1p08V_85C | 17.1 |

The mean is -6.9 mV at fs over the forty samples, and the amplifier without mismatch reads
-6.2 mV at tt. The layout's sense nodes differ by 0.18 fF of wire (SAT 1.61 fF, SAB 1.79 fF,
extracted), which this testbench does not include.

Six sigma plus the mean is about 115 mV, which is the least split the chain must leave at SAE.

## Fix

- The sense chain is eight minimum inverters (0.13 um), so it tracks the decoder and wordline
  driver, which are built of minimum devices too. It was six on the schematic column, and grew
  to eight on the extracted column (below).
- In a read the wordline turns off from the chain's sixth stage, so it falls as SAE fires and the
  bitlines stop near the split that was sensed. A write keeps the full write pulse, now ten
  stages of 0.35 um so the write wordline stays as wide as before.
- The access testbench prints the split at SAE for column 0 beside the access time.

Candidates tried on the one-column slice (plain ngspice, 6 fF of bitline wire estimate) before
the choice: four stages of 0.13 um left 181 to 228 mV at sf, too close to the offset; four of
0.20 um left 550 mV at sf and 926 mV at ff; two of 0.35 um about 775 mV at sf. Six of 0.13 um
left 373 to 378 mV at sf, the corner where the chain is fastest against the cell.

## Before and after

Access testbench at every corner with the six-stage chain, on the schematic with the column's
bitline wire left out (`signoff sim signoff/haspr.toml access`, all reads correct in every run):

| Corner | Access before (ns) | Access after (ns) | Split at SAE after (mV) |
|---|---|---|---|
| tt_1p20V_25C | 1.440 | 0.976 | 813 |
| ss_1p08V_m20C | 2.149 | 1.614 | 715 |
| ff_1p32V_85C | 1.113 | 0.681 | 924 |
| sf_1p08V_m20C | 1.734 | 1.238 | 498 |
| fs_1p08V_85C | 1.868 | 1.268 | 876 |

Read energy at tt on the energy testbench with the host, same netlists: 1.273 pJ before and
1.259 pJ after. The splits above are large because these runs carry no bitline wire.

## On the extracted column

With sixteen extracted columns (about 19 fF on each bitline in all) the six-stage chain left
77 mV at SAE at sf, below the 115 mV that the offset asks. Two more minimum stages add about
60 ps. On the one-column slice at sf (plain ngspice reruns of the read_mc deck, nominal sample)
eight minimum stages gave 278 to 282 mV, six stages of 0.16 um 305 to 348 mV and six of 0.20 um
493 to 497 mV, against 90 to 149 mV for six minimum stages. Eight minimum stages were kept.

Access testbench on the extracted columns (`signoff sim signoff/haspr.toml access`, all reads
correct in every run):

| Corner | Six stages: access (ns) | split (mV) | Eight stages: access (ns) | split (mV) |
|---|---|---|---|---|
| tt_1p20V_25C | 1.304 | 180 | 1.349 | 348 |
| ss_1p08V_m20C | 2.180 | 168 | 2.261 | 318 |
| ff_1p32V_85C | 0.905 | 224 | 0.937 | 388 |
| sf_1p08V_m20C | 1.678 | 77 | 1.735 | 217 |
| fs_1p08V_85C | 1.683 | 207 | 1.744 | 389 |
