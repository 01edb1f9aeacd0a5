# Preloaded VGND collapses at time zero

## Cause

The first wake run preset VGND to its settled sleep value but left the low storage nodes of the cells at 0 V in the `.ic` lines. When the transient released the nodes, the low nodes of all 256 cells shared charge with VGND through the conducting pull-downs, and VGND fell from 0.258 V to 0.08 V within 6 ps, before SLEEP_ACT had moved. The switch then appeared to discharge VGND much faster than it does.

## Fix

- Any bench that starts in sleep with VGND preset must also preset the low node of every cell to the same VGND value, and the high node to VDD.
- With that change VGND held its preset value until SLEEP_ACT fell, and the recovery under 10 mV took 0.32 to 0.77 ns across the corners.
- Benches that start VGND at 0 V, like the sleep settling run, can keep the low nodes at 0 V.
