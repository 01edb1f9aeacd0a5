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
eaf4446, with an empty HOME), unless the row says otherwise; the commits after it change only
comments and documentation. The macro testbenches simulate sixteen columns extracted from the drawn layout
(Magic, capacitance only). The rest of the macro (input latches, decoder, timing, footer,
header, and the sequencer in kit cells) is simulated from its schematic, with estimates only for
the wires outside the columns. The worst corner is named, and the range covers every corner the
row is run at. Rows not met or not built are in `signoff/pending`.

| Row | Limit | Worst | Range over the runs | Netlist | Status |
|---|---|---|---|---|---|
| function_typical (errors) | 0 | 0 at tt | one run, access 1.346 ns | extracted columns | met |
| retention (errors) | 0 | 0 | 0 wrong words in 32 reads at each of the five corners; VGND settled at 221 to 298 mV before each wake | extracted columns | met |
| startup (errors) | 0 | 0 | 0 wrong words in 4 reads at each of the five corners; the write on the ignored edge m+1 is ignored | extracted columns | met |
| retention_current, tt 1.2 V 85 C | 200 nA | 74.5 nA | one run | extracted columns | met |
| retention_current_stretch | 80 nA | 74.5 nA | one run | extracted columns | met |
| retention_current_fast, ff 1.32 V 85 C | reported | 525 nA | one run | extracted columns | reported |
| wake | 50 ns | 42.46 ns at ss | 41.04 to 42.46 ns | extracted columns | met |
| access | 5 ns | 2.259 ns at ss | 0.937 to 2.259 ns, every write and read correct | extracted columns | met |
| read_snm | 140 mV | 195.5 mV at fs | 195.5 to 268.3 mV | schematic cell | met |
| hold_margin, ss 40 samples | 60 mV | 313.5 mV (sample 37) | 313.5 to 365.7 mV in all 40 samples | extracted columns | met |
| read_mismatch, ss 40 samples (errors) | 0 | 0 | 0 in every sample; split at SAE 246 to 484 mV | slice with extracted column 0 | met |
| read_energy, tt | 3 pJ | 2.176 pJ | one run | extracted columns | met |
| read_energy_stretch, tt | 1.5 pJ | 2.176 pJ | one run | extracted columns | missed (stretch) |
| bitline_capacitance (column configuration) | 20% | 3.40% at ff | 2.97 to 3.40% | extracted column | met |
| model_access | 15% | none | | | open: the model is not built |
| sequencer_bench, _reset, _route, _slack_slow, _slack_fast | | none | | | open: the model bench and the sequencer's flow are not built |

That run ended SIGNOFF PASS for the column's configuration and SIGNOFF OPEN for the macro's, with
only the rows of the model, the sequencer's bench and flow, the two later faults, the
replica-bitline read and the datasheet open (`signoff/pending`).

Two changes since the CI run of commit 9d056f3 (which ended SIGNOFF FAIL) made the start-up,
wake and hold rows run at every corner and sample:

- READY reaches the CE latch through two long-channel inverters that hold it back 0.8 to 2 ns,
  so at fs the access on the ignored edge m+1 is no longer served (the note on start-up at fs).
- Each testbench sets ngspice's truncation tolerance for what it measures: start-up runs at
  trtol 7 with TMAX 100 ps, which carries it through the supply ramp at every corner;
  retention and sleep at trtol 3; hold at trtol 1, where five samples had stopped at its
  default of 7; access, energy, read_mc and function keep the trtol 1 that the host's XSPICE
  program sets (the note on the host's truncation tolerance). At tt the looser tolerance moved
  the access time by 1.4%.

Read energy rose from 1.37 pJ on the schematic column to 2.18 pJ on the extracted columns. The
latch enables LE, LEB, OLE and OLEB each carry about 100 fF of extracted line across the sixteen
columns, half of it coupling to the complementary line, and every bitline 11 fF of wire (the note
on extracted column loads).

The sleep testbench splits the retention current at tt, 1.2 V and 85 C by block: array 37.1 nA,
header and its driver 18.9 nA, clamp buffer 0.3 nA, sequencer 18.1 nA, input pins 0.15 nA. VGND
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

Wake is therefore two clock periods plus one access. READY gates CE ahead of the input latches
through a hold delay of 0.8 to 2 ns, so a change of READY acts from the edge after the one that
launched it.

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
corners (recorded in `doc/crossings.md`). `make sweeps` runs the behavioural model's block runs
over VDD and temperature at every corner (outside CI, tables in `doc/sweeps/`), and `make plots`
draws the datasheet's curves. `make all` takes the sequencer through the kit's stock OpenROAD
flow (`make seq-flow`), whose routed netlist every macro testbench then simulates. The datasheet
is `doc/datasheet.md`.

## Layout of the repository

| Folder | Content |
|---|---|
| `xschem/` | leaf cells: half-cell and bitcell, latch, precharge, write driver, sense amplifier, row decoder, timing, footer, header |
| `spice/` | the column and the macro (hand-written), and the one-column slice of the `read_mc` testbench |
| `layout/` | the Magic script that draws the column |
| `rtl/` | the power-mode sequencer in SystemVerilog, its benches' build and the reset test |
| `model/` | the real-number behavioural model of the macro and its sweeps |
| `flow/` | the sequencer's pass through the kit's stock OpenROAD flow |
| `haspr/` | Python: the depletion-law module, the SPICE reader, the noise-margin, read and bitline-split checks, the model bench, the flow's report reader |
| `benches/` | ngspice testbenches, the host harness and generated stimulus in `vectors/` |
| `scripts/` | synthesis, the sequencer's netlist writers, the stimulus generators, our own layout rules, the plots and the sweep tables |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | Python tests, their inputs, and the planted faults (`tests/faults/`) |
| `doc/` | the datasheet and its plots, design review table, design notes, the crossings and the model sweeps |

## CPU time

The figures are the time of each ngspice run in the CI run of 2026-12-25 on commit eaf4446,
read from the times of the files in its run folder. Eight runs shared the eight cores, so each
run's time is its CPU time on one loaded core; the last run of an earlier CI run (energy, alone)
shared the machine with this one's build and tests for its first 4 minutes. Every macro
testbench keeps the host of kit flip-flops, whose XSPICE program makes ngspice lower the
truncation tolerance to 1; each testbench now sets the tolerance it needs (the note on the
host's truncation tolerance). PWL-driven pins were not kept (the note on PWL-driven testbenches).

| Testbench | Runs in CI | Content a run | trtol | Minutes a run, measured | Run-minutes |
|---|---|---|---|---|---|
| `retention` | 5 | 77 clock edges and two 6 ms sleeps | 3 | 54.1 to 55.9 | 274 |
| `sleep` | 6 | 12 clock edges and one 6 ms sleep | 3 | 10.9 to 11.9 | 68 |
| `access` | 5 | 14 clock edges, writes and reads | 1 | 11.1 to 12.6 | 59 |
| `read_mc` | 40 | 8.5 cycles on the one-column slice | 1 | 1.6 to 2.1 | 70 |
| `startup` | 5 | 18 clock edges from the supply ramp | 7, TMAX 100 ps | 11.1 to 11.5 | 57 |
| `function` | 1 | 40 clock edges | 1 | 34.6 | 35 |
| `hold` | 40 | one settled array, then a DC sweep | 1 | 0.7 to 1.1 | 34 |
| `energy` | 1 | 16 clock edges, alone at the end of the run | 1 | 11.1 | 11 |
| `snm` | 5 | DC sweep of one cell | DC | under 0.1 | 0.1 |
| column configuration | 1 | DRC, LVS, extraction, `bitline` at five corners | default | under 1 in all | 1 |
| `model` (command), budget | 5 | block runs (control path on sixteen extracted columns, cell, 40 offset samples, four sense runs, sleep, sequencer), the model in Icarus, one transistor access of 7 clock edges | 1 | 11 to 18 outside CI | 65 |
| fault: wordline driver at the editor's default, budget | 5 | the model bench on the patched copy | 1 | 11 to 18 outside CI | 65 |
| `seq_bench`, `seq_reset`, the logic fault, budget | 3 | Icarus | | under 1 | 2 |
| sequencer flow in the build, budget | 1 | the kit's stock OpenROAD flow, two threads | | about 1 | 1 |

The rows marked as a budget are new since that run and carry the times of their runs outside CI
(`signoff sim` on this machine, several runs sharing the cores). With them the sum is about 740
run-minutes, 93 minutes over eight cores, and the whole `.ci/run` is expected to take 100 to 110
minutes, inside the hard stop of 120 but far beyond the aim. Without the new rows it came to about 608 run-minutes, 76 minutes over eight cores, and the five retention
runs take 54 to 56 minutes each. The whole `.ci/run` on a clean clone took 87 minutes (5,201 s) of wall time
(build and tests included), against 109 minutes for the CI run of commit 9d056f3 with
every testbench at trtol 1. Both the aim of 30 minutes and the target of 45 are missed, and the
retention and function runs exceed the 20-minute limit for one run.
