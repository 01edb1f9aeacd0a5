# The host program lowers the truncation tolerance of every macro testbench

## Symptom

Every macro testbench prints "Reducing trtol to 1 for xspice 'A' devices": the host program is
an XSPICE `d_source` with `dac_bridge` outputs, and with any such device in a deck ngspice lowers
the transient truncation tolerance from its default 7 to 1 for the whole circuit. The longest
CI runs (retention, 85 to 91 minutes each in the CI run of commit 9d056f3) pay for that on
every transistor of sixteen extracted columns, not only on the host.

## Runs

Two copies of the access testbench's deck at tt on sixteen extracted columns (the deck that
`signoff sim signoff/haspr.toml access --corner tt_1p20V_25C` writes), run with plain ngspice
side by side with one to three other ngspice runs on the machine; the second copy has
`set xtrtol=7` ahead of `run`, which restores the default:

| trtol | Wall time | Access | Clock to SAE | Split at SAE | VDDP droop |
|---|---|---|---|---|---|
| 1 | 8 min 59 s | 1.349 ns | 0.773 ns | 347.9 mV | 34.1 mV |
| 7 | 5 min 11 s | 1.369 ns | 0.798 ns | 343.6 mV | 33.1 mV |

Both read every word correctly. The looser tolerance moves sub-nanosecond edges by about 20 ps
(1.4 % of the access time, 3 % of the sense delay) and costs 0.58 of the time.

## Retention at trtol 7

The first `signoff sim signoff/haspr.toml retention --corner ss_1p08V_m20C` with `xtrtol=7`
stopped with "timestep too small" at 152.86 ns, 2.8 ns after a clock edge at full supply, at
the host clock buffer's first stage (`xhost.xclk.net1`): the stop that the PWL-driven
testbenches met after clock edges (the note on PWL-driven testbenches), which had no XSPICE
device and so ran at trtol 7. The start-up testbench at ss, ff and fs stopped during the supply
ramp with and without it.

Copies of that retention deck run to 400 ns (19.5 cycles), four side by side:

| Setting | CPU time | Result |
|---|---|---|
| trtol 1 | 805 s | runs |
| trtol 3 | 542 s | runs |
| trtol 5 | 464 s | runs |
| trtol 7, TMAX 100 ps | 572 s | runs |

Copies of the start-up deck with trtol 7 and TMAX 100 ps ran to the end at ss, ff and fs with
every word correct (access 2.33, 0.95 and 1.77 ns, wake 42.48, 41.03 and 41.90 ns), where
every other setting tried stopped in the ramp (the note on start-up convergence).

Flat points of the clock source every 100 ps while the clock runs were tried in place of TMAX,
because they would bound the step without bounding it across a sleep. Every such point is a
breakpoint, after which ngspice restarts at first order with a tenth of the step, and the
start-up testbench with them had used more CPU at tt and sf after 17.5 minutes than the TMAX
copies needed for the whole run (8.5 minutes); they were not kept.

## Fix

- start-up, which does not sleep: `xtrtol=7` and TMAX 100 ps.
- function keeps trtol 1: with `xtrtol=7` and TMAX 100 ps it stopped with "timestep too small"
  0.41 ns after its start from the preload (`uic`), at the host clock buffer, in the CI run of
  commit 097a23c. Start-up starts from a DC solution instead.
- retention and sleep: `xtrtol=3`, which ran the retention deck's first 19.5 cycles at ss in
  0.67 of the time of trtol 1, since no TMAX may bound the step across a sleep.
- access, energy and read_mc, whose figures are sub-nanosecond edges, charge and the split at
  SAE, keep trtol 1.

Each testbench says so in a comment. In the CI run of commit eaf4446 every retention, sleep and
start-up run reached its end at all five corners with every word correct; a retention run took
54 to 56 minutes against 85 to 91 at trtol 1, and the whole CI run 87 minutes against 109. The
README's CPU table is from that run.

## Function at trtol 3

The function testbench ran at trtol 1 for 26.3 minutes in the CI run of b945019, over the
25-minute cap for one run. It was then cut to the edges its row needs (sixteen writes and
sixteen reads, 36 edges) and set to trtol 3:

| Deck | Result (`signoff sim`, tt, four to six other runs on the machine) |
|---|---|
| trtol 3, array at VSS on both sides under `uic` | "timestep too small" at 0.43 ns, at `xhost.xclk.net1` |
| trtol 3, array preloaded with the inverse of every word | 0 errors in 16 reads, access 1.364 ns (1.346 ns at trtol 1), 18.8 CPU minutes, 372 MB |

As in the retention testbench, the cold array was the trouble, so the function testbench now
preloads the inverse words and every write flips every cell. The cut left out a write of row 3
followed by reads of rows 12 and 3. The first read (row 0) still comes straight after the write
of row 15, and the access testbench reads each of its writes straight back at every corner.

## Where each testbench stands

In the CI run of 9f568f8 the start-up testbench, which now sleeps 200 ns before its first
access, ran at trtol 4 with TMAX 100 ps (the note on start-up convergence), the function
testbench at trtol 3 from its preload, retention and sleep at trtol 3, and access, energy,
read_mc and the model bench's transistor access at trtol 1.
