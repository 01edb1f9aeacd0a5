# Model bench: the model was 4.5 to 5.9 percent fast

## Symptom

The model's access time was shorter than the transistor access at every corner, and its split at
SAE was larger than the one that the access testbench measures. The runs below are
`signoff sim signoff/haspr.toml model --corner X` on a clone of commit 7418ed5 (model against the
transistor access on sixteen extracted columns), one corner at a time:

| Corner | Model (ns) | Transistors (ns) | Error | Model's split at SAE (mV) |
|---|---|---|---|---|
| tt_1p20V_25C | 1.278 | 1.347 | -5.11% | 465 |
| ss_1p08V_m20C | 2.129 | 2.256 | -5.64% | 408 |
| ff_1p32V_85C | 0.893 | 0.935 | -4.46% | 510 |
| sf_1p08V_m20C | 1.642 | 1.733 | -5.26% | 296 |
| fs_1p08V_85C | 1.643 | 1.746 | -5.90% | 513 |

These agree with the CI run of b945019 to the last printed digit.

## Cause

The block runs did not see the macro's supplies and loads:

- The macro's clock pin is driven by the host's `sg13g2_buf_8`, which also clocks 41 kit
  flip-flops (25 input and 16 DOUT flops). The control run loaded it with 10 fF only, so its edge
  was fast and the clock-to-pulse delay short.
- The cell run held VDDP at VDD and VGND at 0 V with ideal sources, and only two columns read.
  In the macro sixteen cells pull their current into VGND through the footer at once.
- The sense run had one column on an ideal VDDP, where the macro fires sixteen amplifiers and
  output drivers from the header.
- The model took the cell's full read current from the wordline's midpoint to SAE, while the
  wordline is still rising over much of that time.

## Fix

- The control run clocks 41 `sg13g2_dfrbpq_1` instances from the buffered clock, as the macro
  benches do.
- The cell run and the sense runs have the header and the footer, awake, with the wire loads of
  VDDP and VGND as in the core. The sense runs carry sixteen columns, odd columns on the other
  side of the split and at the other DOUT level, so every DOUT toggles together as in a read of
  the checkerboard.
- The cell run replays the control run's read wordline, with every bitline of the sixteen
  columns held at VDD, and integrates the difference of the low and high bitline currents from
  the access pulse to SAE. The least charge over the columns, divided by the model's develop time
  (SAE less the wordline's midpoint), is the model's `I_CELL_UA`, so the model's split at SAE is
  that charge over the bitline capacitance. When the wordline's midpoint comes after SAE the
  model's develop time is zero and `I_CELL_UA` is written as 0.
- With sixteen columns a sense run costs about 2.4 minutes at tt, so the run with BL low decides
  which DOUT level toggles and BLB low is run only from that level (three runs in place of four,
  two when the first toggles).

## Result

The same command on the changed bench (tt and sf at commit ade1ee2, the others at 21107ee and
c7d9eb8, which change only the model's defaults and a time-out):

| Corner | Model (ns) | Transistors (ns) | Error | Model's split at SAE (mV) |
|---|---|---|---|---|
| tt_1p20V_25C | 1.324 | 1.347 | -1.70% | 313 |
| ss_1p08V_m20C | 2.211 | 2.256 | -2.01% | 265 |
| ff_1p32V_85C | 0.921 | 0.935 | -1.46% | 369 |
| sf_1p08V_m20C | 1.702 | 1.733 | -1.80% | 178 |
| fs_1p08V_85C | 1.705 | 1.746 | -2.35% | 355 |

The model is still 1.5 to 2.4 percent fast at every corner, within the row's 15 percent and its
5 percent goal. Most of the change is the clock load (clock to pulse 0.229 to 0.269 ns at tt,
0.307 to 0.358 ns at sf) and the smaller split, which slows the sense amplifier's resolve (42 to
57 ps at tt, 90 to 105 ps at sf). The sixteen amplifiers behind the header moved the output
delay by less than 10 ps. The split now lies close to the access testbench's own figure at SAE
(308 mV at tt and 185 mV at sf in the fourth design review's rerun of the access deck). At sf
the split stands 9.6 sigma of the offset above its mean, down from 16.2, against the six sigma
that the sense delay was sized for.

The bench's wall time grew from 8 to 11 minutes a corner to 15 to 20, most of it in the
sixteen-column sense runs (one thread, shared machine).
