# The per-width term is nearly straight

## Cause

The per-width term holds the gate overlap, the fringe and the kit's gate-edge junction. Against reverse bias it falls almost linearly (about 15% over 1.4 V for NMOS, 25% for PMOS) instead of following a junction's curve. The depletion law fits such a curve only with a large potential and a large grading coefficient, and the search drove the potential to its upper bound.

## Fix

- The per-width term keeps the law's form, with CW, PW and MJW fitted like the others and PW bounded to 10 V. At most corners PW sits at that bound. PW and MJW are then fitting coefficients, not a built-in potential.
- The fit error over the three sweep geometries stays below 0.3% at every corner, so the bound costs little.
- Three check geometries that the fit does not use (the cell's own drain shapes, 0.2 and 0.42 um wide with a shared half contact, and a minimum 0.15 um device) are swept beside them. The law predicts them within 0.5% for NMOS and 1.2% for PMOS. Each corner file records these errors.

## Limit

The term is measured with the gate on the device's own rail, so the device is off. A conducting device on the node (half of the pull-downs on VGND, whose gates sit at VDD) also adds its gate-to-channel capacitance, which the budget does not hold. The VGND figure is therefore a lower bound.

The fit and check errors come from `make depletion`, which sweeps the kit's device models in ngspice at every corner (single devices, no layout).

## Reporting

We keep the law's form for the per-width term rather than fitting it as a constant. A constant cannot follow the term's fall over the sweep, and at the typical corner it is off by up to 8.6% for NMOS and 15% for PMOS at the ends of the sweep. At the NMOS precharge bias of 1.2 V reverse a constant reads 6.2% high, and the term carries about two thirds of a cell drain's capacitance there, so the cell drains alone would move by about 4%. The bounded fit stays within 0.3%.

Instead, each corner file lists under `at_search_bound` the potentials that the search left at its bound, and `python3 -m haspr.depletion fit` and the bitline bench print a note naming them. At the typical corner these are `nmos_PW` and `pmos_PW`.
