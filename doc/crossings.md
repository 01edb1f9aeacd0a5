# Crossings outside the five corners

The specification holds from 1.08 to 1.32 V and from -20 to 85 C. The five corners pair slow
devices with the cold end and fast devices with the hot end, so two crossings are run once,
outside CI, with `make crossings`: the access testbench (with its writes) and the read butterfly
at slow devices, 1.08 V and 85 C, and at fast devices, 1.32 V and -20 C. Passives keep their
corner (wcs at ss, bcs at ff).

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
No other row was run at the crossings.
