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
rail of sixteen columns with its coupling to their periphery.

## Sixth attempt: trtol 1

The hold testbench has no XSPICE device, so it ran at ngspice's default truncation tolerance
of 7, where the host testbenches run at 1 (the note on the host's truncation tolerance). The
same CI decks with `trtol=1` added, run with plain ngspice:

| Sample | Hold margin | VGND after 4 ms |
|---|---|---|
| 5 | 342.54 mV | 298.0 mV |
| 11 | 346.70 mV | 291.7 mV |
| 14 | 339.35 mV | 303.6 mV |
| 27 | 349.00 mV | 287.4 mV |
| 28 | 357.40 mV | 272.1 mV |

Sample 1, which ran before, gives 349.86 mV with either tolerance, in 43.4 s of CPU against
39.4 s.

## Fix

The testbench sets `trtol=1`, with a comment. In the CI run of commit eaf4446 all 40 samples
ran, with hold margins of 313.47 to 365.69 mV (limit 60 mV); the row left the pending list.
