# Haspr

Haspr is a 256-bit single-port 6T SRAM hard macro on IHP SG13G2 at 1.2 V, sixteen words of sixteen
bits. It keeps a duty-cycled receiver's state through sleep on a source-biased array ground, with
the periphery switched off, and serves the first read two cycles after release. Its bitline and
virtual-ground capacitance are budgeted from the junction depletion law, fitted to the kit's own
devices at each corner.

```
     ADDR[3:0] CE WE   DIN[15:0]              CLK RST_N SLEEP
          |             |                       |
 +--------v---------+   |            +----------v---------+
 | input latches    |<--+---- READY  | power-mode         |
 | (CE gated by     |   |            | sequencer, kit     |
 | READY), NOR      |   |            | cells on VDD       |
 | decoder, WL      |   |            +--+--------+-----+--+
 | drivers, timing  |   |     SLEEP_ACT |  CLAMP |     | SLEEP_ACT
 +----+------+------+   |               v        v     v
   WL[15:0] PRE_N SAE   |     +------------------+  +-----------------+
      |      |  ISO OLE |     | PMOS header VDDP,|  | footer: diode   |
 +----v------v---v---v--v-+   | WL and DOUT      |  | NMOS and sleep  |
 | 16 columns: 16 cells,  |   | clamps           |  | switch          |
 | precharge, latch sense |   +------------------+  +--------+--------+
 | amplifier with PMOS    |                                  |
 | isolation, NMOS write  +------------- VGND ---------------+
 | driver, DIN latch      |
 +-----------+------------+
             DOUT[15:0]
```

## Results

Every figure below comes from the CI run of 2026-12-25 (`.ci/run` on a clean clone of commit
9d056f3), unless the row says otherwise. The macro testbenches simulate sixteen columns
extracted from the drawn layout (Magic, capacitance only). The rest of the macro (input latches,
decoder, timing, footer, header, and the sequencer in kit cells) is simulated from its schematic,
with estimates only for the wires outside the columns. The worst corner is named, and the range
covers every corner the row is run at. Rows not met or not built are in `signoff/pending`.

| Row | Limit | Worst | Range over the runs | Netlist | Status |
|---|---|---|---|---|---|
| function_typical (errors) | 0 | 0 at tt | one run, access 1.346 ns | extracted columns | met |
| retention (errors) | 0 | 0 in every read | 0 wrong words at all five corners; ss refused because VGND had not settled in 4 ms | extracted columns | open at ss in this run; sleeps are 6 ms since |
| startup (errors) | 0 | 8 wrong bits at fs | 0 at tt and sf; ss and ff stop in the solver | extracted columns | open: at fs the write on the ignored edge m+1 lands |
| retention_current, tt 1.2 V 85 C | 200 nA | 74.4 nA | one run | extracted columns | met |
| retention_current_stretch | 80 nA | 74.4 nA | one run | extracted columns | met |
| retention_current_fast, ff 1.32 V 85 C | reported | 525 nA | one run | extracted columns | reported |
| wake | 50 ns | 42.43 ns at ss | 41.02 to 42.43 ns; no figure at fs | extracted columns | open: at fs the access on the ignored edge m+1 is served |
| access | 5 ns | 2.261 ns at ss | 0.937 to 2.261 ns, every write and read correct | extracted columns | met |
| read_snm | 140 mV | 195.5 mV at fs | 195.5 to 268.3 mV | schematic cell | met |
| hold_margin, ss 40 samples | 60 mV | 313.5 mV (sample 37) | 313.5 to 365.7 mV in 35 samples; 5 samples stopped in the solver | extracted columns | open: 5 samples give no figure |
| read_mismatch, ss 40 samples (errors) | 0 | 0 | 0 in every sample; split at SAE 231 to 424 mV | slice with extracted column 0 | met |
| read_energy, tt | 3 pJ | 2.176 pJ | one run | extracted columns | met |
| read_energy_stretch, tt | 1.5 pJ | 2.176 pJ | one run | extracted columns | missed (stretch) |
| bitline_capacitance (column configuration) | 20% | 3.40% at ff | 2.97 to 3.40% | extracted column | met |
| model_access | 15% | none | | | open: the model is not built |
| sequencer_bench, _reset, _route, _slack_slow, _slack_fast | | none | | | open: the model bench and the sequencer's flow are not built |

That run ended SIGNOFF FAIL, on three rows that were not yet on the pending list: retention
and wake at ss (VGND not settled after 4 ms) and five hold samples that stopped in the solver.
The sleeps have been 6 ms long since, and the hold row and the wake row at fs are on the pending
list with the notes that explain them. The final commit has not been through a whole CI run in
this session.

Read energy rose from 1.37 pJ on the schematic column to 2.18 pJ on the extracted columns. The
latch enables LE, LEB, OLE and OLEB each carry about 100 fF of extracted line across the sixteen
columns, half of it coupling to the complementary line, and every bitline 11 fF of wire (the note
on extracted column loads).

The wake figure at ss (42.43 ns) comes from a rerun of the sleep testbench with 6 ms sleeps
(`signoff sim signoff/haspr.toml sleep --corner ss_1p08V_m20C,sf_1p08V_m20C`), because in the
CI run its VGND had not settled after 4 ms and the check refused the run (the note on VGND
settling). The sleeps are 6 ms long from commit 22ebe2a on.

The sleep testbench splits the retention current at tt, 1.2 V and 85 C by block: array 37.1 nA,
header and its driver 18.8 nA, clamp buffer 0.3 nA, sequencer 18.1 nA, input pins 0.15 nA. VGND
settles at 221 to 298 mV over the corners before every wake. While sixteen columns read, VDDP
droops at most 48 mV behind the header and VGND bounces at most 14 mV (access testbench, ff).
The access testbench prints the bitline split at SAE for column 0: 217 mV at sf, the corner where
the sense chain is fastest against the cell, against about 115 mV for six sigma of the sense
amplifier's offset plus its mean (the sense-delay note).

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | Rising edge starts every access, 50 MHz. It may stop low in sleep. |
| RST_N | input | Asynchronous reset of the sequencer, active low |
| SLEEP | input | Sleep request, sampled on the rising edge |
| CE | input | Access enable, sampled on the rising edge |
| WE | input | Write when high, read when low |
| ADDR[3:0] | input | Word address |
| DIN[15:0] | input | Write data |
| DOUT[15:0] | output | Read data, held until the next read, low in sleep and in the cycle after release |
| READY | output | High while accesses are served |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Sleep and wake

| Edge | Event | READY | Switches | Clamps |
|---|---|---|---|---|
| n | SLEEP sampled high; an access at n is served | falls | on | off |
| n+1 | entry completes whatever SLEEP is; CLK may stop low | low | off | on |
| m | first low sample of SLEEP after n+1 (release); an access is ignored | low | on | on |
| m+1 | periphery powered, latches settle; an access is ignored | rises | on | off |
| m+2 | first access served | high | on | off |

Wake is therefore two clock periods plus one access.

## Drawn column

One column (sixteen cells, precharge and isolation, sense amplifier, write driver, DIN latch,
output latch and driver) is drawn by `layout/haspr_column.tcl` in Magic and placed sixteen times
in the macro testbenches. The cell is 4.50 by 1.46 um and is mirrored along the bitline, so
neighbouring rows share their bitline, VDD and VGND contacts. Substrate taps land on VSS lines in
Metal2 along both edges of the column, never on VGND. The column is 4.50 by 47.62 um; signoff
reports 228.1 um2 because the VSS vias on the edges, shared with the neighbour, reach 0.145 um
past each side.

![The drawn column, turned sideways: cells on the left, periphery on the right](doc/haspr_column.png)

`signoff run signoff/haspr_column.toml` in the CI run of 2026-12-25: zero DRC errors in the
kit's KLayout deck, LVS match, capacitance-only extraction (113 fF of wiring), and the planted
layout fault (the shared bitline contacts of rows 0 and 1 left out) caught by LVS. Our own
LU.b and wide-metal spacing script reports no violation (`make rules`).

The bitline row compares the depletion-law module (drawn junction areas and perimeters from the
extracted netlist, extracted wire, the sense amplifier behind its isolation devices, at the
precharge bias) with the same bitline measured in ngspice on the extracted column:

| Corner | Junctions (fF) | Wire (fF) | Sense side (fF) | Module (fF) | Measured (fF) | Error |
|---|---|---|---|---|---|---|
| tt_1p20V_25C | 4.88 | 10.75 | 2.63 | 18.27 | 18.88 | -3.2% |
| ss_1p08V_m20C | 5.04 | 10.75 | 2.66 | 18.46 | 19.02 | -3.0% |
| ff_1p32V_85C | 4.74 | 10.75 | 2.61 | 18.10 | 18.74 | -3.4% |
| sf_1p08V_m20C | 4.97 | 10.75 | 2.63 | 18.35 | 18.94 | -3.1% |
| fs_1p08V_85C | 4.95 | 10.75 | 2.66 | 18.35 | 18.94 | -3.1% |

The limit is 20%. The fits' per-width potential sits at its search bound at every corner, which
the module reports beside the fit.

## Using it

Two commands do all the set-up on a fresh machine of this kind (the kit, ngspice, xschem, Yosys,
Icarus, Magic, Netgen, KLayout and `signoff` come with the machine image):

    make function     # builds every netlist and runs the typical-corner function testbench
    make test         # installs the Python test packages and passes the tests

`signoff` is the project's sign-off tool and is needed to run any testbench:
`signoff run signoff/haspr.toml` runs every row at every corner, which `.ci/run` does on every
landing, after `signoff run signoff/haspr_column.toml` for the drawn column. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list. `make crossings` runs the access and butterfly testbenches at the two crossings outside the
corners (recorded in `doc/crossings.md`).

## Layout of the repository

| Folder | Content |
|---|---|
| `xschem/` | leaf cells: half-cell and bitcell, latch, precharge, write driver, sense amplifier, row decoder, timing, footer, header |
| `spice/` | the column and the macro (hand-written), and the one-column slice of the `read_mc` testbench |
| `layout/` | the Magic script that draws the column |
| `rtl/` | the power-mode sequencer in SystemVerilog and its build |
| `haspr/` | Python: the depletion-law module, the SPICE reader, the noise-margin, read and bitline-split checks |
| `benches/` | ngspice testbenches, the host harness and generated stimulus in `vectors/` |
| `scripts/` | synthesis, the sequencer's netlist writer, the stimulus generators, our own layout rules, the layout plot |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | Python tests, their inputs, and the planted faults (`tests/faults/`) |
| `doc/` | design review table, design notes, the crossings and the column's layout plot |

## CPU time

The figures are the time of each ngspice run in the CI run of 2026-12-25, read from the times of
the files in its run folder. Eight runs shared the eight cores, so each run's time is its CPU
time on one loaded core. A macro cycle then costs about 53 s. Alone on the machine the access
deck costs 32 s a cycle, with the schematic column and with the extracted one alike (its first
90 ns at tt: 145 s and 147 s by ngspice's `rusage`), so the extraction adds no cost and the load
adds about two thirds. Every macro testbench keeps the host of kit flip-flops. PWL-driven pins
cost 17 to 20 s a cycle at tt against 28 s with the host (energy testbench, two runs in
parallel), but those testbenches stopped in the solver after clock edges and were not kept (the
note on PWL-driven testbenches).

| Testbench | Runs in CI | Content a run | Minutes a run, measured | Run-minutes |
|---|---|---|---|---|
| `retention` | 5 | 88.5 cycles and two 4 ms sleeps | 85 to 91 | 441 |
| `sleep` | 6 | 13.5 cycles and one 4 ms sleep | 14.0 to 16.5 | 91 |
| `access` | 5 | 15.5 cycles, writes and reads | 11.8 to 16.0 | 71 |
| `read_mc` | 40 | 8.5 cycles on the one-column slice | 1.5 to 1.6 | 64 |
| `startup` | 5 | 19.5 cycles from the supply ramp | 13.3 (tt); 1.7 to 3.7 where the solver stopped | 44 |
| `function` | 1 | 40.5 cycles | 35.6 | 36 |
| `hold` | 40 | one settled array, then a DC sweep | 0.4 to 0.8 | 27 |
| `energy` | 1 | 17.5 cycles, alone at the end of the run | 10.9 | 11 |
| `snm` | 5 | DC sweep of one cell | under 0.1 | 0.1 |
| column configuration | 1 | DRC, LVS, extraction, `bitline` at five corners | 0.8 in all | 0.8 |

That comes to about 784 run-minutes, 98 minutes over eight cores, and the five
retention runs alone take 85 to 91 minutes each. The whole `.ci/run` on a clean clone took
109 (6,531 s) minutes of wall time (build and tests 3 minutes); two to three of our own simulations
shared the machine for 30 of those minutes. Both the aim of 30 minutes and the target of 45
are missed, and every macro testbench run except read_mc, hold and snm exceeds the 20-minute
limit for one run.

After that run the sleeps grew to 6 ms (VGND at ss had not settled) and the retention pattern
took the distinct one-hot words in, which removes 10 of its cycles; by the cost of a cycle and
of a sleep above, a retention run then takes about 80 minutes.
