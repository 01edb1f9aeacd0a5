# Footer, header and cell margin runs

These are the sizing runs behind `haspr_footer`, `haspr_header` and the cell margins. Every figure is from a schematic simulation in plain ngspice with the kit's `cornerMOSlv.lib` section loaded by `.lib`, on the xschem netlists of `haspr_halfcell`, `haspr_bitcell`, `haspr_footer` and `haspr_header`. None of them is a signoff run. The scratch decks were generated and are not kept in the project.

## Footer

The footer contains a diode-connected NMOS (W 0.20 um, L 0.13 um) and a sleep switch (W 40 um in 8 fingers, L 0.13 um) from VGND to VSS, and one inverter on VDD that drives the switch gate from SLEEP_ACT.

### Active mode

Run `read16`: one row of 16 cells reads with its bitlines held at VDD by a source, so the read current is the steady maximum. The other 240 cells hold data on the same VGND, and SLEEP_ACT is low. The limit is 30 mV.

| Corner | Read current (16 cells) | VGND |
|---|---|---|
| ff, 1.32 V, 85 C | 1.36 mA | 21.9 mV |
| ff, 1.32 V, -20 C | 1.53 mA | 20.1 mV |
| tt, 1.20 V, 25 C | 0.94 mA | 14.7 mV |
| ss, 1.08 V, -20 C | 0.51 mA | 9.5 mV |
| sf, 1.08 V, -20 C | 0.59 mA | 10.5 mV |
| fs, 1.08 V, 85 C | 0.72 mA | 14.5 mV |

One cell reads 88.8 uA at ff, 1.32 V, 85 C. A 35 um switch gave 25.0 mV there and 30 um gave 29.2 mV. We kept 40 um so that wiring resistance in VGND, which the schematic does not have, has some room.

### Diode size

Run `footer_balance`: a DC sweep of VGND with the leakage of one bitcell, scaled by 256, set against the current of a candidate diode and the off switch. The crossing only ranks the sizes, because the settled figures below come from transients.

| Diode W x L | tt, 1.2 V, 85 C | ss, 1.08 V, -20 C | ff, 1.32 V, 85 C |
|---|---|---|---|
| 0.15 x 0.13 um | 0.252 V | 0.299 V | 0.284 V |
| 0.15 x 0.18 um | 0.213 V | 0.266 V | 0.236 V |
| 0.20 x 0.13 um | 0.258 V | 0.297 V | 0.298 V |
| 0.30 x 0.13 um | 0.251 V | 0.285 V | 0.294 V |
| 0.50 x 0.13 um | 0.233 V | 0.267 V | 0.277 V |
| 1.20 x 0.13 um | 0.199 V | 0.237 V | 0.241 V |

With the switch reduced to 1 um the 0.20 um diode gives 0.280 V at tt, 85 C, so the off switch costs about 20 mV there.

### Sleep

Run `array_sleep`: 256 bitcells in 16 rows on one VGND and the footer, bitlines tied to VDD, wordlines at VSS, a checkerboard preloaded by `.ic` with VGND starting at 0 V and SLEEP_ACT high. The transient has no TMAX and runs in chunks that double in length, and it stops when the mean slope of VGND over the last chunk falls below 1 V/s (1 mV/ms). The array current is that of the cells' VDD plus the bitline source. The driver current is the footer inverter alone.

| Corner | Settled VGND | Within 1 mV after | Array current | Driver current |
|---|---|---|---|---|
| tt, 1.20 V, 25 C | 0.243 V | 0.17 ms | 1.86 nA | 23 pA |
| tt, 1.20 V, 85 C | 0.258 V | 20 us | 19.9 nA | 0.31 nA |
| ss, 1.08 V, -20 C | 0.297 V | 2.8 ms | 64 pA | 0.06 pA |
| ff, 1.32 V, 85 C | 0.298 V | 2 us | 207 nA | 2.5 nA |
| sf, 1.08 V, -20 C | 0.300 V | 0.7 ms | 0.32 nA | 8 pA |
| fs, 1.08 V, 85 C | 0.221 V | 19 us | 29.2 nA | 89 pA |

Note that at ss and -20 C VGND takes about 3 ms of simulated time to settle from 0 V, longer than the 0.1 to 1 ms first estimated. The run costs about 6 s of CPU.

Run `array_sleep_mc`: the same run at ss, 1.08 V, -20 C on `mos_ss_mismatch`, seeds 1 to 40 (`rndseed`). Settled VGND has a mean of 0.301 V, a standard deviation of 13.7 mV, and lies between 0.268 and 0.332 V.

### Wake

Run `array_wake`: the same array preloaded at the settled VGND of its corner, SLEEP_ACT falling at 1 ns with a 0.1 ns edge. VGND is under 30 mV 0.29 to 0.71 ns after the 50% point of SLEEP_ACT, and under 10 mV 0.32 to 0.77 ns after it (fastest at ff, 1.32 V, 85 C, slowest at ss, 1.08 V, -20 C).

## Hold margin

Run `hold`: the scratch copy of `benches/snm.sp` with the wordline at VSS and VGND forced by a source to the settled value, margin from `python3 -m haspr.snm butterfly --mode hold`.

| Corner | VGND | Hold margin |
|---|---|---|
| ss, 1.08 V, -20 C | 0 V | 477 mV |
| ss, 1.08 V, -20 C | 0.297 V | 350 mV |
| ss, 1.08 V, -20 C | 0.332 V | 334 mV |
| ss, 1.08 V, -20 C | 0.450 V | 277 mV |
| sf, 1.08 V, -20 C | 0.300 V | 324 mV |
| fs, 1.08 V, 85 C | 0.221 V | 345 mV |

Run `hold_mc`: 40 seeds on `mos_ss_mismatch` at 1.08 V and -20 C. At VGND 0.297 V the smallest margin is 325 mV (mean 343 mV, standard deviation 5.1 mV). At 0.332 V, the highest VGND of `array_sleep_mc`, the smallest is 306 mV. The cell and the footer samples of these two runs are independent, so the sample-by-sample figure is left to the hold bench. Both stay far above the 60 mV limit and the 120 mV aim.

## Header and clamps

The header is one PMOS (W 220 um in 22 fingers, L 0.25 um) from VDD to VDDP, driven through two inverters from SLEEP_ACT. Each of the 16 wordlines and 16 DOUT bits has a minimum NMOS clamp to VSS, gated through two inverters from CLAMP.

Run `pmos_length`: a 10 um lv PMOS at L 0.13 to 0.4 um, on-resistance at 50 mV across it with the gate at VSS, off current with the gate at VDD and the drain at VSS.

| L | On-resistance, fs, 1.08 V, 85 C | Off current, tt, 1.2 V, 85 C |
|---|---|---|
| 0.13 um | 276 ohm | 4.77 nA |
| 0.20 um | 435 ohm | 1.71 nA |
| 0.25 um | 535 ohm | 1.29 nA |
| 0.30 um | 631 ohm | 1.08 nA |
| 0.40 um | 822 ohm | 0.85 nA |

The product is lowest at 0.25 to 0.3 um, and we took 0.25 um for the smaller gate.

The periphery does not exist yet. The runs assume 20 pF on VDDP and, for the droop, a 5 mA pulse for 1 ns every 20 ns on top of 0.75 mA, so that the mean is 1 mA at 50 MHz.

Run `header_leak`: SLEEP_ACT and CLAMP high, VDDP held at 0 V by a source, currents read at the end of a 5 us transient. The header figure is the current into VDDP, and the rest of the VDD current is that of the two drivers and the clamps.

| Corner | Header | Drivers and clamps |
|---|---|---|
| tt, 1.20 V, 25 C | 1.54 nA | 0.12 nA |
| tt, 1.20 V, 85 C | 28.3 nA | 1.00 nA |
| ss, 1.08 V, -20 C | 39 pA | 7 pA |
| ff, 1.32 V, 85 C | 110 nA | 6.9 nA |
| sf, 1.08 V, -20 C | 0.39 nA | 41 pA |
| fs, 1.08 V, 85 C | 14.1 nA | 1.12 nA |

Reruns on copies of the netlist without the clamps, and then without the clamp driver, split the tt, 85 C figure into 0.69 nA for the header driver, 0.26 nA for the clamp driver and 0.05 nA for the 32 clamps (at ff, 1.32 V, 85 C: 4.45, 2.17 and 0.32 nA). With the footer driver the clamps and all switch drivers take 1.3 nA at tt, 1.2 V, 85 C against their 20 nA budget.

Runs `header_wake` and `header_droop`: VDDP starts at 0 V and SLEEP_ACT falls at 2 ns with a 0.1 ns edge. Recovery is taken from the 50% point of SLEEP_ACT to VDDP within 50 mV of VDD. Droop is VDD less the lowest VDDP in the third pulse.

| Corner | Recovery | Inrush peak | Droop |
|---|---|---|---|
| tt, 1.20 V, 25 C | 3.13 ns | 14.6 mA | 101 mV |
| tt, 1.20 V, 85 C | 3.35 ns | 13.5 mA | 108 mV |
| ss, 1.08 V, -20 C | 4.15 ns | 10.0 mA | 113 mV |
| ff, 1.32 V, 85 C | 2.64 ns | 18.9 mA | 91 mV |
| sf, 1.08 V, -20 C | 3.62 ns | 11.6 mA | 100 mV |
| fs, 1.08 V, 85 C | 3.92 ns | 9.9 mA | 124 mV |

The droop misses the 50 mV aim. The header note on droop and leakage gives the reason and the widths that would meet it.

Run `clamp`: CLAMP rises at 2 ns with the wordlines and DOUT preset to VDD and loaded with 2 fF and 10 fF. The clamp gate is at mid-supply 0.08 to 0.15 ns after the 50% point of CLAMP, a wordline is under 50 mV after 0.14 to 0.30 ns and DOUT after 0.28 to 0.53 ns.

## Read static noise margin

Run `snm`: `benches/snm.sp` with the corner's `.lib`, `.param vdd` and `.temp` put in front and the half-cell netlist included, then `python3 -m haspr.snm butterfly snm_read.txt`. The limit is 140 mV at every corner and the aim 180 mV at tt.

| Corner | Read SNM | Q1 lobe | Q0 lobe |
|---|---|---|---|
| tt_1p20V_25C | 255.6 mV | 255.6 mV | 255.6 mV |
| ss_1p08V_m20C | 257.3 mV | 257.3 mV | 257.3 mV |
| ff_1p32V_85C | 228.8 mV | 228.8 mV | 228.8 mV |
| sf_1p08V_m20C | 268.3 mV | 268.3 mV | 268.3 mV |
| fs_1p08V_85C | 195.5 mV | 195.5 mV | 195.5 mV |

A brute-force search for the largest square in each lobe of the tt butterfly, on a 2 mV grid, gave 255.3 mV and agrees with the module.
