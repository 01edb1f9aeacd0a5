# VGND not settled after 4 ms on the extracted columns

## Symptom

In the CI run of 2026-12-25 the sleep testbench at ss (1.08 V, -20 C) was refused by its check:
VGND had not settled at wake. VGND rose from 270.0 mV at 3 ms to 281.2 mV at 3.5 ms and
287.3 mV at 4 ms, about 12 mV/ms at the end of the sleep against the 5 mV/ms allowed. The same
testbench had settled within 4 ms on the schematic.

## Cause

The drawn column carries 21 fF of VGND wire, so sixteen columns put about 0.34 pF on VGND where
the schematic had estimated 70 fF. VGND charges from the array's leakage, which is smallest at
-20 C, so the settling time grew with the capacitance. The steps above fit a time constant of
about 0.8 ms.

## Fix

Every settled sleep of the testbenches is 6 ms (`--sleep` of `scripts/gen_vectors.py`), which
leaves about 1 mV/ms at ss by that time constant. The hold testbench settles over 4 ms, where its
array had moved 0.05 mV/ms (ss, nominal sample).
