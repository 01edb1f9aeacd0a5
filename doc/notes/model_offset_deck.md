# Model bench: the offset block run lost its deck

## Symptom

In the CI run of fbc84e1 the model bench and `model_flag` stopped within four minutes at every
corner with "Could not find include file build/xschem/haspr_bitcell.spice" in the first offset
sample. model_access, model_read and model_flag gave no value, so the macro's configuration
ended SIGNOFF FAIL, and the wordline-driver fault could catch nothing because its row failed on
the clean tree too.

## Cause

The model bench builds its offset block run from the body of `benches/sa_offset.sp`, behind the
header and netlist that signoff gives the command. This issue rewrote that deck to read one
extracted column, with includes of the bitcell and the column of its own. signoff replaces those
in a deck it runs, but the model bench pasted them into its own deck, where the relative path
does not resolve in the run folder. No test built the model's offset deck, and the model bench
was not run by hand after the change.

## Fix

The model bench keeps the ideal-source deck it ran before, as `benches/model_offset.sp`. The new
`sa_offset` testbench costs about 26 s a sample, which is 17 minutes for the model's 40 samples
at every corner, so moving the model's offset parameter onto the extracted column waits for a
cheaper deck. A test now builds the offset deck and checks that it includes only the header and
netlist it is given.

The fix was run with `signoff sim` on 255fee9 (the model bench at five corners, `model_flag` at
sf on the clean tree and on the copy with the wordline-driver fault). No whole CI run was made
of it.
