# Model bench: edges taken from the settling and a DOUT preset undone

## Symptom

Two failures met while the model bench was built, both in its own runs (`signoff sim
signoff/haspr.toml model`, outside CI):

- At ff and fs the control run reported SAE 0.47 and 0.90 ns into the run, before the clock edge
  at 10 ns, and the bench refused the corner because precharge seemed still on at SAE.
- At ss no sense run saw DOUT move after SAE: the `.ic` that set DOUT's starting level was
  undone at once, and DOUT took the read value before SAE fired.

## Cause

- The control run starts from `uic`, and SAE glitches while the core settles. The first rising
  crossing of the whole run was the glitch.
- DOUT is driven from the output latch. An `.ic` on DOUT alone fixes the driver's output for the
  initial solution but not the latch, which then drives DOUT to its own state.

## Fix

- Every control edge is taken from the run's table in Python, as the first crossing after the
  clock's own (`control_edges`, with tests). A wordline that never reaches half the supply is
  given the run's end, so the cell develops nothing, which is what the planted wordline-driver
  fault needs to be judged rather than crash the bench.
- The sense runs preset the output latch's own nodes (`xsa_ol`, `xsa_oln`) and run both starting
  levels; exactly two of the four runs must move DOUT after SAE.
