# Sleep testbench stopped on the first clock edges at ss

## Symptom

`signoff sim signoff/haspr.toml sleep --corner ss_1p08V_m20C` stopped with "timestep too
small" at 69.95 ns, the start of the fourth clock edge, in both its runs (-20 C and 85 C), with
trouble at the host clock buffer's input stage (`xhost.xclk.net1`). The access testbench, with
the same host and harness, ran at the same corner.

## Runs

Copies of the failing deck (schematic), each run to 110 ns in plain ngspice:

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

## Second failure: inside the sleep at fs

With the PWL clock, the retention testbench at fs, 1.08 V and 85 C stopped with "timestep too
small" 10.5 us into the first sleep, again with trouble on the clock net, although the clock was
still. At ss, -20 C the first try of the same testbench stopped on the first edge after its
first sleep.

Copies of the fs deck, run to 15 us:

| Change | Result |
|---|---|
| none | stops at 10.5 us |
| TMAX 1 us | stops at 8.4 us, trouble at `clk` |
| TMAX 100 ns | reaches 15 us |

We read this as latches in the periphery losing their state one after another while VDDP
collapses behind the off header. Each flip is fast against the slow decay around it, and a step
of several microseconds lands on it from far away. The clock net carries the timing block's
input inverter, which sits on VDDP. A TMAX of 100 ns through the whole run would add about
80,000 steps to the retention testbench.

The PWL clock now holds its level through every sleep on points 100 ns apart for the first
10 us and then 1% of the time since the last edge apart, about 700 points a sleep, and has
points 1 us, 100 ns, 10 ns and 1 ns ahead of the first edge after it. Every point is a solver
breakpoint, so the step stays near 1% of the time spent asleep.
