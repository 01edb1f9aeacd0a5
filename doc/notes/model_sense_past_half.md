# Model sense run with a split past half the supply

## Symptom

`make sweeps` at commit 8501112 gave a figure at 34 of its 35 points. The point fs at 1.32 V and
85 C stopped in the model bench with "neither sense node falls after SAE".

## Cause

The sense run puts the model's split on the bitlines and times the amplifier from SAE to the
falling sense node, both at half the supply. At fs and 1.32 V the model's split is 647 mV, more
than half of 1.32 V, so the low sense node is already below 660 mV when SAE rises and never
crosses it afterwards. The amplifier had nothing left to resolve, and the measurement read that
as no decision. At 1.2 V the same corner resolved in 1.1 ps, with a 579 mV split.

## Fix

The sense run's measurement takes the resolve time as zero when either sense node is below half
the supply at SAE, and counts the output delay from SAE (`haspr/model_bench.py`, with a test in
both orders). The five CI corners have splits of 296 to 513 mV and are not affected. The point
was rerun at commit 9beb811: 1.101 ns of access with a 647 mV split, no read flagged
(`signoff sim signoff/haspr.toml model_sweep --corner fs_1p08V_85C --at vdd=1.32`, model).
