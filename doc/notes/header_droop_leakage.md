# Header droop and leakage cannot both be met

## Cause

The header must droop less than about 50 mV under the assumed periphery load and leak at most 30 nA at tt, 1.2 V, 85 C. For a given lv PMOS length, the product of on-resistance and off current does not depend on width. Its best value comes at L 0.25 to 0.3 um, about 0.69 uA times ohm with the on-resistance at fs, 1.08 V, 85 C and the leakage at tt, 1.2 V, 85 C.

- With 20 pF on VDDP, a 5 mA pulse for 1 ns and 0.75 mA between pulses, 50 mV of droop needs about 8.5 ohm at fs, 1.08 V, 85 C. That is 660 um at L 0.25 um, which leaks 84 nA.
- At 30 nA the header has 24 ohm at fs, 85 C, and it droops 91 to 124 mV across the corners.
- A stack of two PMOS did no better. With both figures at tt, 85 C its best product is 0.56 uA times ohm (L 0.2 um) against 0.58 for one device (L 0.3 um), because the intermediate node settles only 30 mV below VDD.
- Note that the lv PMOS leaks less as L grows (0.48 nA/um at 0.13 um, 0.13 nA/um at 0.25 um, tt, 85 C), the reverse of the lv NMOS.

## Fix

- We sized the header for the leakage budget, which feeds the retention current row directly, at 220 um and L 0.25 um (28.3 nA).
- The assumed load is pessimistic. A 1 ns pulse of 5 mA carries 5 pC, twice the 2.5 pC that the 3 pJ read energy limit allows a whole access at 1.2 V, and 1 mA at 50 MHz is eight times that limit.
- The droop must be checked again with the real periphery. If it is too large, the choice is between a wider header (440 um: 56 nA, 68 mV at fs, 85 C; 660 um: 84 nA, 46 mV) and decoupling on VDDP, which leaks nothing in sleep because VDDP is then collapsed.

The figures are from the header runs in the note on footer, header and cell margin runs (plain ngspice on the header's xschem netlist with an assumed load, schematic).

Later, with the periphery built, the access testbench measured the droop under the real load, and the header was cut to 160 um (see the note on retention current against the 80 nA stretch goal).
