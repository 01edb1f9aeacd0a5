# Hold testbench on the extracted columns: five samples stop at VDDP

## Symptom

In the CI run of 2026-12-25 the hold testbench ran its 40 mismatch samples at ss, 1.08 V and
-20 C on sixteen extracted columns. Samples 5, 11, 14, 27 and 28 stopped with "timestep too
small" at `xcore.vddp`, between 40 and 75 ns into the settling run, and gave no figure. The
other 35 gave hold margins of 313.5 to 365.7 mV (limit 60 mV) with VGND settled.

## Attempts

Each was a plain ngspice rerun of the CI's own deck for the sample, with its seed:

| Change | Samples that then ran |
|---|---|
| TSTEP 0.1 ns in place of 1 ns | 5, 11, 14, 27 (28 still stopped) |
| TSTEP 0.01 ns | 28 still stopped |
| TSTEP 0.2 ns | 5, 14, 27, 28 (11 still stopped) |
| TSTEP 0.1 ns and the default relative tolerance | 27, 28 (5, 11, 14 stopped) |
| 1 GOhm from VDDP to VSS | none of 5, 11, 14, 28 |

No change ran all five, and a small change moves the stop from one sample to another, as in the
start-up and PWL-driven testbenches. VDDP sits behind the off header and carries the extracted
rail of sixteen columns with its coupling to their periphery. The cause is not found, the
testbench keeps TSTEP 1 ns, and the row is on the pending list with the 35 figures.
