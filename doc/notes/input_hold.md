# Input hold against the host flops

## Symptom

The input_hold testbench (`benches/input_hold.sp`) times every input latch against the host's own
flops. It contains the control latches, the timing block, the sixteen row decoders and one extracted
column, with the loads of the other fifteen columns from the one-column slice. Pins are PWL
sources behind the host's 50 ohm and 3 fF, and the clock comes through a kit sg13g2_buf_8 with
the clock load of 40 host flops. Two kit sg13g2_dfrbpq_1 on the same clock give the host's
clock-to-output. For each class of pin (CE, WE, ADDR, DIN) and each direction, a bisection in the
control block finds the earliest launch after the edge that leaves the latched value and its
outcome alone (hold), and the latest launch before the edge that is captured with the right
wordline or pulse (setup). `haspr/input_hold.py` takes the worst direction of each class and
prints slack_ns, the faster flop edge less the longest hold.

The first runs, `signoff sim signoff/haspr.toml input_hold --corner C -j 1` on commit 0a6d5fa
(timing block and latches from the schematic, extracted column), gave a slack below the 0.1 ns
of the input_hold_slack row at both corners run. Times are in ns from the clock edge at the pin.

| Corner | tcq | Hold CE | Hold WE | Hold ADDR | Hold DIN | Setup CE | Setup WE | Setup ADDR | Setup DIN | Slack |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.192 | 0.145 | 0.085 | 0.075 | -0.015 | 0.145 | 0.140 | 0.265 | 0.260 | 0.047 |
| fs | 0.243 | 0.205 | 0.115 | 0.110 | -0.010 | 0.200 | 0.195 | 0.375 | not reached | 0.038 |

The fs run was stopped by its 10-minute limit during the last DIN setup bisection, after every
hold bisection had finished. The other three corners were not run on this commit.

## Cause

Every worst hold came from a rising pin. A rising pin pulls the NAND output of the latch low,
and a falling level passes the NMOS half of the pass gate, which LE closes. LE was the inverse
of LEB, three stages after the pin. In a plain ngspice run of the testbench's first step alone
(a plain read of row 0) at fs, LEB rose 0.33 ns after the edge but LE fell only 0.57 ns after it, because it carries about 100 fF
of line and latch gates. A falling pin needs the PMOS half, which LEB had already closed, so its
hold was -0.075 ns or less in every class.

The DIN latch, the drawn copy inside the column, held 0.09 to 0.12 ns better than the ADDR
latches. We did not look into why.

## Fix

The LE inverter of the timing block is now a NOR of LEB and the clock pin. An NMOS of 2.4 um
driven from the pin pulls LE low one stage after the edge, and the PMOS of the pin sits in
series with the old pull-up, so LE still rises after LEB falls. The rest of the timing block,
the latches and the column are unchanged. In the same plain read at fs, LE now falls 0.16 ns after
the edge, LEB rises 0.34 ns after it (0.01 ns later, from the pin's extra load) and wordline 0
rises 0.780 ns after it against 0.778 ns before.

After the fix, hold is negative in every class and direction at every corner. Setup grew where
the NMOS half had set it (CE on a rising pin, from -0.17 to 0.27 ns at fs), and the longest
setup is 0.47 ns (ADDR at ss), against a 10 ns low phase. The bisection
brackets were widened to -1.2 to 0.88 ns (hold) and -1.28 to 0.4 ns (setup), nine steps each,
about 4 ps. `.option rshunt=1e12` was added because the operating point at sf was singular at
the output latch node of the sense amplifier, and the run gave no figure.

Runs of `signoff sim signoff/haspr.toml input_hold --corner C -j 1` on commit 02c79c9, extracted
column. An earlier fs run with the same timing netlist but without rshunt gave the same figures.

| Corner | tcq | Hold CE | Hold WE | Hold ADDR | Hold DIN | Setup CE | Setup WE | Setup ADDR | Setup DIN | Slack |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.193 | -0.123 | -0.128 | -0.140 | -0.229 | 0.214 | 0.217 | 0.286 | 0.315 | 0.316 |
| ss | 0.321 | -0.156 | -0.164 | -0.184 | -0.327 | 0.283 | 0.286 | 0.473 | 0.440 | 0.477 |
| ff | 0.132 | -0.111 | -0.115 | -0.128 | -0.193 | 0.187 | 0.191 | 0.240 | 0.269 | 0.243 |
| sf | 0.248 | -0.123 | -0.128 | -0.144 | -0.245 | 0.250 | 0.253 | 0.325 | 0.374 | 0.371 |
| fs | 0.245 | -0.160 | -0.168 | -0.184 | -0.306 | 0.266 | 0.273 | 0.384 | 0.397 | 0.405 |

The worst hold is now a falling pin at every corner and the CE latch holds least, so ff, where
the host flop is fastest, has the least slack. The falling pin's hold also improved (from -0.075
to -0.160 ns for CE at fs), most likely because the NMOS half had passed part of a rising level
until LE fell.

Each corner costs 11 to 14 CPU minutes, beside three other workers' runs. Of about 5 s a step,
some 2.5 s is the operating point, which needs dynamic gmin stepping at every corner.

The access testbench, `signoff sim signoff/haspr.toml access --corner C -j 1` (sixteen extracted
columns), still reads every word. The runs before the fix used the timing netlist of commit
0a6d5fa and those after it the netlist of 02c79c9.

| Corner | Timing block | Errors | Access | SAE | Split at SAE | VDDP droop |
|---|---|---|---|---|---|---|
| sf | before | 0 | 1.739 ns | 0.971 ns | 217.5 mV | 25.2 mV |
| sf | after | 0 | 1.732 ns | 0.966 ns | 219.5 mV | 24.8 mV |
| fs | before | 0 | 1.744 ns | 1.019 ns | 389.1 mV | 29.9 mV |
| fs | after | 0 | 1.743 ns | 1.015 ns | 389.9 mV | 29.6 mV |

The other macro testbenches were not run on the new timing block.
