# Start-up testbench stops during the supply ramp at ss and fs

## Symptom

In `signoff run` (schematic) the start-up testbench gave no figure at two corners. ngspice stopped with
"timestep too small" (1.25e-21 s) while the macro supply was still ramping, both times with
trouble at the host clock buffer's input stage (`xhost.xclk.net1`):

| Corner | Stop |
|---|---|
| ss, 1.08 V, -20 C | 94.24 ns |
| fs, 1.08 V, 85 C | 68.44 ns |

An earlier `signoff sim` run at fs passed with the 220 um header. The failure repeats exactly on
a copy of each deck, so it is not a scheduling effect.

## Attempts

Copies of both decks, run to 120 ns:

| Attempt | ss | fs |
|---|---|---|
| 1. `reltol=1e-4` | stops at 94.28 ns | reaches 120 ns |
| 2. backward Euler (`maxord=1`) | "too many iterations without convergence" | stops at 68.85 ns |

The stop barely moves with the integration method or the tolerance, and the step reaches the
solver's floor, so the Newton solution itself fails at that instant. We read that as a device
evaluation that is discontinuous at a bias met only while the macro supply is partly up and the
host clock, on the full bench supply, drives the macro's CLK pin. The clock input sees the
timing block's inverter on VDDP and the sequencer's kit cells on VDD. The cause is not found
yet.

## Status

The row stays on the pending list. The next attempt is to find the device by bisecting the
loads on the clock net at ss (the timing block's input inverter first), and then to try a
start-up in which the host supply ramps with the macro's.
