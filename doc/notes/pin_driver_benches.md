# PWL-driven macro testbenches stop or misread at tt

## Symptom

The retention, sleep, energy and start-up testbenches were converted from the host of kit
flip-flops to PWL pin sources (`benches/vectors/pins.sp` and `NAME.pins`). Their first runs with
`signoff sim signoff/haspr.toml BENCH --corner tt_1p20V_25C` (schematic) gave:

| Bench | Result | CPU |
|---|---|---|
| retention | killed by its 20-minute time-out, no figure | 20.0 min |
| sleep, 25 C | ran, but the first read after wake returned 0x0000 for 0xFFFF (16 errors, no wake figure) | about 5 min |
| sleep, 85 C | "timestep too small" at 4.00017 ms, 25 ns before the end | about 5 min |
| energy | "timestep too small" at 150.7 ns, 0.7 ns after the eighth clock edge | 2.5 min |
| start-up | "timestep too small" at 57.2 ns, during the supply ramp | 1.0 min |
| start-up, clock points every 100 ps through the ramp | 0 errors, access 1.31 ns, wake 41.3 ns | 8.4 min |

Every stop named `clk`, the node next to the clock source, as the host runs named the node next
to the clock source (`xhost.xclk.net1`). None printed a singular-matrix warning. The sleep run at
25 C gave 6.43 nA in sleep (array 3.21, header 0.98, sequencer 2.08, clamps 0.06, pins 0.11) with
VGND at 241 mV at wake.

## Runs on copies of the energy deck (to 151 ns)

| Change | Result |
|---|---|
| none | stops at 150.685 ns |
| Sparse instead of KLU | stops at 150.685 ns |
| `rshunt=1e15` | stops at 150.685 ns |
| `rshunt=1e12` | reaches 151 ns, but the whole deck with it stops at 150.78 ns |
| clock source resistor 321 ohm instead of 320 | reaches 151 ns |
| clock through an `sg13g2_buf_8` | reaches 151 ns |
| `trtol=1`, whole deck | not finished after 6 min of CPU |

The states of the runs that stop and of those that pass differ by less than 0.3 mV up to the
stop, and the accepted time points are the same. The failure therefore sits on one solver step
after a fast swing of the timing chain (WLEN fell 0.68 V in one 78 ps step), and a small change
moves it rather than removes it. A shunt is no fix here. The cause is not found.

Cost: a 20 ns cycle without the host took about 17 to 20 s of CPU at tt (energy, 7.5 cycles in
126 to 150 s), against 28 s with the host. At that rate the retention testbench needs about
27 minutes for its 82 cycles before its two sleeps, over its 18-minute budget.

## Wake read of the sleep testbench

A copy of the sleep deck with a 5 us sleep at tt shows the same miss. After the release the
sequencer clears SLEEP_ACT and CLAMP, VDDP is back at 1.2 V, CE is latched high and LE toggles on
every edge, but WLEN and SAE never fire, so DOUT stays low. The host version of the program
read a word between reset and sleep. The converted program has no access before the sleep, so
the timing block enters its first sleep straight from `uic`. That difference is the first thing
to test.

## Status

The testbenches stay on the host in the committed tree. Still open: the wake read of the sleep
testbench and the stop after clock edges.

## Power-up into sleep with the host

The start-up testbench now sleeps straight after reset, before any access, then wakes, writes
rows 9, 8 and 6 and reads them back ahead of its one-edge SLEEP pulse. It keeps the host of kit
flip-flops and starts from a DC solution at zero supply. With a 1 us sleep it read every word at
tt, ss, ff and fs, and with the committed 200 ns sleep at trtol 4 at all five corners (the note
on start-up convergence gives the runs).

At tt WLEN, SAE and WDEN fire on every access after the wake, so the miss of the PWL trial does
not appear with the host. The trial's PWL pins and its start from `uic` remain the differences.
Note that VDDP falls only to 0.85 V in this sleep at tt, where the switching on the clock's fall
after entry takes its charge, and drifts by 3 mV over the rest of a microsecond. A periphery
collapsed further than that is not covered by this testbench. The sleep and retention
testbenches cover it after an access.
