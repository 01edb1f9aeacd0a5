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

## Third attempt: pins on the macro's supply

The host was replaced by PWL pin sources whose high level, and the clock's, ramp with the macro
supply, as a host on the same supply would. Runs with `signoff sim signoff/haspr.toml startup`
(schematic):

| Run | tt | ss | fs |
|---|---|---|---|
| PWL pins | stops at 57.16 ns | stops at 101.71 ns | |
| PWL pins, clock points every 100 ps through the ramp | runs to the end, 0 errors | stops at 312.70 ns | stops at 213.38 ns |

Every stop named `clk`, the node next to the clock source, and none printed a singular-matrix
warning. The singular-matrix warning of the host runs at ss named the internal gate node of a
host flip-flop's PMOS, which left with the host.

At tt the header turns on at about 54 ns: SLEEP_ACT falls, VDDP rises from 0.30 to 0.58 V in
3 ns, and every latch on VDDP resolves at once, while the solver takes 0.7 ns steps. A copy with
`rshunt=1e12` stopped at the same 57.16 ns, and a copy with TMAX 100 ps ran past 70 ns. A clock
source with flat points every 100 ps from 5 to 105 ns held the step there. With it the ramp passes at all three
corners, and the stops move to 2.7 ns (ss) and 3.4 ns (fs) after a clock edge at full supply.
That is the failure the energy testbench shows at tt (see the note on the PWL-driven
testbenches), so it is no longer a start-up problem.

We looked for a floating node in the flattened macro netlist and found none: every net reaches
a transistor channel, a resistor or a source, and no net is reached only through transistors
whose gates are tied off. A shunt on every node is therefore not in the deck.

## Fourth attempt: a bounded step

After the READY hold delay went in, the start-up testbench stopped during the ramp at fs as
well (57.77 ns, `xhost.xclk.net1`). Copies of the decks with the hold delay, run to the end:

| Change | ss | ff | fs |
|---|---|---|---|
| trtol 7 (`xtrtol`) | stops at 81.64 ns | stops at 43.44 ns | stops at 62.83 ns |
| trtol 7, `rshunt=1e12` | stops at 81.64 ns | stops at 42.57 ns | runs, 0 errors |
| trtol 7, the host's supply and reset ramping with the macro's | stops at 73.44 ns | stops at 43.09 ns | runs, 0 errors |
| trtol 7, TMAX 100 ps | runs, 0 errors | runs, 0 errors | runs, 0 errors |

The ramp passes where the step is bounded, which agrees with the third attempt (clock points
every 100 ps through the ramp), and with the host's flip-flops kept, the clock edges at full
supply pass too. The committed testbench runs at trtol 7 with TMAX 100 ps (the note on the
host's truncation tolerance); it has no shunt, and its host stays on the steady bench supply.

## Status

The PWL-driven version of the third attempt was not kept (see the note on the PWL-driven
testbenches). The committed start-up testbench drives the pins from the host with the bounded
step of the fourth attempt, and the CI run in the README gives its figures at each corner.

## Stops after clock edges, with the sleep before the first access

The program gained a sleep before its first access and five more edges (24 in all). Every run
below is `signoff sim signoff/haspr.toml startup --corner CORNER` on sixteen extracted columns,
TMAX 100 ps, with four to eight runs on the machine. CPU minutes are from `/usr/bin/time`.

| Sleep | trtol | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| 1 us | 7 | 0 errors, 22.1 min | 0 errors, 25.2 min | 0 errors, 23.4 min | stop at 1331.1 ns | 0 errors, 21.9 min |
| 1 us | 3 | | | | stop at 1291.1 ns | |
| 1 us | 5 | | | | 0 errors, 22.7 min | |
| 200 ns | 7 | | 0 errors, 13.3 min | | stop at 511.1 ns | |
| 200 ns | 5 | stop at 630.9 ns | 0 errors, 14.0 min | 0 errors, 14.3 min | 0 errors, 14.0 min | 0 errors, 13.7 min |
| 200 ns | 6 | 0 errors | 0 errors | | 0 errors | |
| 200 ns | 4 | 0 errors, 14.0 min | 0 errors, 13.8 min | 0 errors, 14.0 min | 0 errors, 13.7 min | 0 errors, 13.4 min |

Every stop is "timestep too small" about 1.1 ns after a clock edge that reads, with trouble at
`xhost.xclk.net1`, after the ramp, the sleep and the wake had passed. The stop moves with the
tolerance and the sleep's length, as the stops after clock edges did in the PWL-driven
testbenches, so we read it as the same solver failure across a read's regeneration (the note on
the cost of one clock edge) and not as a start-up problem. Its cause is not found.

The committed testbench sleeps 200 ns at trtol 4, the one setting run at all five corners with
every word correct. Access was 1.378, 2.314, 0.950, 1.776 and 1.771 ns at tt, ss, ff, sf and fs.
