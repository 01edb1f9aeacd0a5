# Crossings outside the five corners

The specification holds from 1.08 to 1.32 V and from -20 to 85 C. The five corners pair slow
devices with the cold end and fast devices with the hot end, so the crossings are run once,
outside CI, with `make crossings`: the access testbench (with its writes) and the read butterfly
at slow devices, 1.08 V and 85 C, and at fast devices, 1.32 V and -20 C, and the shortest
testbenches of the array at the hot low-supply crossings below. Passives keep their corner (wcs
at ss, bcs at ff).

The runs below were made on 2026-12-25 with the commit that fires SAE from eight minimum
inverters. The access testbench simulates sixteen extracted columns and the rest of the macro on
the schematic; the butterfly is the schematic cell.

| Crossing | Access (ns) | Split at SAE (mV) | Read errors | Read SNM (mV) | VDDP droop (mV) | VGND bounce (mV) |
|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C | 2.223 | 309 | 0 in 5 reads | 238.8 | 25.5 | 7.4 |
| ff, 1.32 V, -20 C | 0.882 | 378 | 0 in 5 reads | 265.5 | 43.6 | 12.9 |

Both crossings meet the access limit of 5 ns and the read SNM limit of 140 mV, and every write
and read of the access testbench was correct, so the input hold race against the host's
flip-flops held at fast devices and -20 C. Neither crossing is worse than the corners: access is
slowest at ss and -20 C (2.261 ns) and the read SNM is lowest at fs (the CI run in the README).
No other row was run at these two crossings.

## Hot low-supply crossings

The hold margin, the sleep testbench and read_mc also run at the two hot crossings at 1.08 V,
where drive current is lowest and leakage highest: slow devices at 1.08 V and 85 C, and fast
devices at 1.08 V and 85 C. The hold margin and read_mc draw 40 samples with the fixed seeds of
CI. The hold margin opens a schematic cell on the VGND of the extracted array, the sleep
testbench simulates the macro on sixteen extracted columns, and read_mc the one-column slice
with extracted column 0.

The hold margin and sleep runs were made on d277546, with the chain at 0.13 um and the old LE
driver, which no figure of a sleeping array depends on. read_mc ran on 6e0bc50, with the chain
at 0.14 um.

| Crossing | Hold margin, 40 samples (mV) | VGND in sleep (mV) | Retention current (nA) | Wake (ns) | Sleep reads | read_mc errors, 40 samples | Split at SAE (mV) |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C | 329.6 to 371.5 | 207 to 276 | 9.8 | 42.42 | 0 errors in 3 | 0 | 291.5 to 444.1 |
| ff, 1.08 V, 85 C | 287.5 to 322.1 | 250 to 333 | 447.7 | 41.47 | 0 errors in 3 | 0 | 307.9 to 447.5 |

The VGND range is that of the 40 hold samples. Every figure meets its row's limit where the row
applies at that corner: the hold margin (at least 60 mV), wake (at most 50 ns) and the read
mismatch (0 errors). The retention current limit of 200 nA is set at the typical corner alone,
so the 447.7 nA at fast devices, 1.08 V and 85 C is recorded, not judged. It lies below the
525 nA of the ff corner at 1.32 V. Both hot crossings split more at SAE than sf at -20 C (204.2 mV
at least over its 40 samples), where the cell is weakest against the chain. The read SNM at fast devices, 1.08 V and 85 C was 203.9 mV.

The crossing of passives against transistors (slow devices with bcs passives, fast with wcs)
was not run, because signoff sets the passives with the corner and `--at` cannot change them.
