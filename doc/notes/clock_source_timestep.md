# Sleep testbench stopped on the first clock edges at ss

## Symptom

`signoff sim signoff/haspr.toml sleep --corner ss_1p08V_m20C` stopped with "timestep too
small" at 69.95 ns, the start of the fourth clock edge, in both its runs (-20 C and 85 C), with
trouble at the host clock buffer's input stage (`xhost.xclk.net1`). The access testbench, with
the same host and harness, ran at the same corner.

## Runs

Copies of the failing deck, each run to 110 ns:

| Change | Result |
|---|---|
| none | stops at 69.95 ns |
| no `.probe` of the pin currents | stops at 29.95 ns |
| `reltol=1e-4` | reaches 110 ns |
| 200 ohm and 2 fF between the bridge and the clock buffer | stops at 69.95 ns, trouble at the new node |
| `.tran 1n ... 0 10u` (TSTEP 1 ns, TMAX kept at 10 us) | stops at 69.95 ns |
| clock from a PWL voltage source, the bridge left out | reaches 110 ns |

## Cause

The access testbench runs with TSTEP 1 ns, which caps the step at 1 ns. The sleep testbench
needs TSTEP 10 us to stride through 4 ms of sleep, so the step grows to several ns between
edges. The clock came from an XSPICE `dac_bridge`, whose edge the solver meets with that long
step; at ss and -20 C it could not cut the step back through the edge. The failure moved with the
node next to the bridge, not with the devices.

## Fix

The host clock is a PWL voltage source written by `scripts/gen_vectors.py` beside each
testbench's vectors (`benches/vectors/NAME.clk`), with the same 100 ps edges at the same times.
A native source gives the solver a breakpoint at every corner of the edge. The data pins keep
their bridges. A tighter relative tolerance also passed, but costs about 2.8 times the CPU time
(see the note on simulation cost).
