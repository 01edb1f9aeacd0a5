# One diode cannot raise VGND to 0.3 V

## Cause

The weakest diode the kit allows is already too strong for 0.3 V at tt, 1.2 V and 85 C. With the 40 um switch off beside it, a minimum diode (W 0.15 um, L 0.13 um) settles VGND at 0.252 V, and the chosen diode gives only 0.28 V even without the switch. These size comparisons come from the DC balance run in the sizing record, and the final figure from the settling transient.

- A longer channel makes it worse, because the lv NMOS threshold falls as L grows. At L 0.18 um VGND drops to 0.213 V.
- Width barely matters below 0.3 um, where the narrow-width rise in threshold cancels the extra width. VGND is 0.252, 0.258 and 0.251 V at W 0.15, 0.20 and 0.30 um, and falls above that (0.199 V at 1.2 um).
- The off switch sinks 8.8 nA at tt, 85 C, next to the 20 nA of the array, and pulls VGND down by about 20 mV.

## Fix

- We kept one diode at W 0.20 um, L 0.13 um, the size with the highest VGND, and accept 0.258 V at tt, 1.2 V, 85 C.
- The cost is small. The array draws 19.9 nA at 0.258 V and would draw about 17 nA at 0.3 V, both well inside its 45 nA share of the retention current.
- The gain is hold margin. VGND stays between 0.22 and 0.30 V at all five corners, because the diode and the cell leakage track each other in temperature, and the hold margin at ss, 1.08 V, -20 C is 350 mV.
- A higher VGND would need a stack of two diodes, a different topology that we have not simulated.

The figures are from the footer sizing runs (plain ngspice on the xschem netlists of the bitcell and the footer, schematic), described in the note on footer, header and cell margin runs.
