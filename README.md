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

Every figure below comes from the CI run of 2026-12-27 (`.ci/run` on a clean clone of commit
fbc84e1, with an empty HOME), unless the row says otherwise. In that run the model bench failed
before its first figure, because its offset block run read the new `sa_offset` deck (fixed in
255fee9), so the model rows come from `signoff sim` runs on 255fee9. The macro testbenches simulate
sixteen columns extracted from the drawn layout (Magic, capacitance only). The rest of the macro
(input latches, decoder, timing, footer, header, and the sequencer in kit cells from Yosys) is
simulated from its schematic, with estimates only for the wires outside the columns. signoff's
own table labels these rows "on the schematic", because their decks hold schematic blocks beside
the extracted columns. The worst
corner is named, and the range covers every corner the row is run at. The testbenches that drive
the macro's pins (function, access, retention, start-up, sleep, energy, model) and the read slice
load each DOUT with the D input of one kit sg13g2_dfrbpq_1, clocked with the macro, and 10 fF of
wire, and their figures hold for that load. Rows not met or not built are in `signoff/pending`.

| Row | Limit | Worst | Range over the runs | Netlist | Status |
|---|---|---|---|---|---|
| function_typical (errors) | 0 | 0 at tt | one run, access 1.393 ns | extracted columns | met |
| retention (errors) | 0 | 0 | 0 wrong words in 32 reads at each of the five corners; VGND settled at 221 to 298 mV before each wake | extracted columns | met |
| startup (errors) | 0 | 0 | 0 wrong words in 5 reads at each of the five corners, after a sleep entered before the first access; the write on the ignored edge m+1 is ignored | extracted columns | met |
| retention_current, tt 1.2 V 85 C | 200 nA | 74.6 nA | one run | extracted columns | met |
| retention_current_stretch | 80 nA | 74.6 nA | one run | extracted columns | met |
| retention_current_fast, ff 1.32 V 85 C | reported | 525 nA | one run | extracted columns | reported |
| wake | 50 ns | 42.51 ns at ss | 41.06 to 42.51 ns | extracted columns | met |
| access | 5 ns | 2.290 ns at ss | 0.960 to 2.290 ns, every write and read of the walk correct | extracted columns | met |
| read_snm | 140 mV | 195.5 mV at fs | 195.5 to 268.3 mV | schematic cell | met |
| hold_margin, ss 40 samples | 60 mV | 313.5 mV (sample 37) | 313.5 to 365.7 mV in all 40 samples | extracted columns | met |
| read_mismatch, ss 40 samples (errors) | 0 | 0 | 0 in every sample; split at SAE 276 to 447 mV | slice with extracted column 0 | met |
| read_mismatch_sf, 40 samples (the project's own row) | 0 | 0 | 0 in every sample | slice with extracted column 0 | met |
| read_split_sf, 40 samples (the project's own stretch row) | 120 mV | 204.2 mV | 204.2 to 356.0 mV | slice with extracted column 0 | met (stretch) |
| sense_offset_sigma, sf 40 samples (the project's own row) | 18 mV | 16.6 mV | SAT 1.613 fF, SAB 1.786 fF | extracted column | met |
| sense_offset_mean, sf 40 samples (the project's own row) | 12 mV | 15.9 mV | mean plus six sigma 115.5 mV | extracted column | pending |
| input_hold_slack (the project's own row) | 0.1 ns | 0.243 ns at ff | 0.243 to 0.477 ns | one extracted column | met |
| read_energy, tt | 3 pJ | 2.209 pJ | one run: 0x5555 and 0xAAAA read in turn from addresses 1 and 0, DIN held low, every DOUT toggling; DIN changing during reads and heavier DOUT loads cost more and are left out | extracted columns | met |
| read_energy_stretch, tt | 1.5 pJ | 2.209 pJ | the read_energy run and data | extracted columns | missed (stretch) |
| bitline_capacitance (column configuration) | 20% | 3.40% at ff | 2.97 to 3.40% | extracted column | met |
| model_access, `signoff sim` on 255fee9 | 15% | 2.03% at tt | 1.64 to 2.03%, the model faster at every corner | model against extracted columns | met |
| model_read (the project's own row), `signoff sim` on 255fee9 | 0 | 0 | no wrong word on the transistors, no read flagged by the model | model and extracted columns | met |
| model_flag, sf (the project's own row), `signoff sim` on 255fee9 | 0 | 0 | no read flagged by the model-only run; 3 of 3 with the wordline-driver fault | model | met |
| sequencer_bench (failures) | 0 | 0 | 9,639 checks around the model | RTL and model | met |
| sequencer_reset (unknown outputs) | 0 | 0 | RTL and Yosys netlist | RTL, kit cells | met |
| sequencer_route (violations) | 0 | 0 | stock flow, routed and filled | routed layout | met |
| sequencer_slack_slow, _fast | 0 ns | 0.180 ns at fast | 0.181 ns slow, 0.180 ns fast (hold), 5% derate | routed layout | met |

That run ended SIGNOFF PASS for the column's configuration and SIGNOFF FAIL for the macro's, in
5,603 s. The macro failed on the model bench alone: its offset block run read the rewritten
`sa_offset` deck, whose include of the schematic bitcell it could not find, so model_access,
model_read and model_flag gave no value, and the wordline-driver fault could catch nothing. The
model bench now keeps the ideal-source offset deck of its own (`benches/model_offset.sp`), as in
the CI run of 9f568f8. Every other row was met or stood on the pending list. The fix was run
with `signoff sim` (the model bench at five corners, `model_flag` at sf on the clean tree and on
the patched copy), and no whole CI run was made of it. The pending list holds the project's own
rows: the routed sequencer in the macro testbenches, after three recorded attempts, the
replica-bitline read, and the mean sense offset.

Three of the four planted faults are caught in that run (signoff's faults check): the cell's pull-down at the access device's width
(read SNM), the shared bitline contacts of rows 0 and 1 left out (LVS of the column), and release
going straight to serving (the sequencer's bench). The fourth, the wordline driver's PMOS left at
the schematic editor's default of 0.15 um, could catch nothing there, because `model_flag` gave
no value on the clean tree. Run by hand on 255fee9 (`signoff sim`, model_flag at sf on a patched
copy), it flags 3 of 3 reads, against 0 on the clean tree. With that slip the wordline reaches half the supply
3.46 ns after the access pulse at sf, long after SAE (0.573 ns), and the model's own read-fail
flag marks every read (the `model_flag` row at sf, from the model-only run, in which no
transistor read counts).

The macro testbenches simulate the sequencer as Yosys writes it. In the CI run of 6ab4c9f they
simulated the netlist routed by the stock flow instead: every row passed except three retention
runs and one start-up run, where ngspice stopped with "timestep too small". The message names
the host's clock buffer, but the failing step is a Newton try across a read's regeneration in
the macro, and the routed netlist only moves the steps onto a read that fails (the note on the
routed sequencer, with three attempts). The sleep testbench ran on the routed netlist at
every corner, with 77.12 nA at tt, 1.2 V and 85 C (sequencer 20.6 nA, against 18.1 nA from
Yosys) and 543 nA at ff.

The behavioural model (`model/haspr_model.sv`) takes its access time as clock-to-pulse plus
pulse-to-SAE plus resolve plus output, and lets the bitline develop for pulse-to-SAE less
pulse-to-wordline. The `model` bench finds every term at each corner from its own block runs on
the extracted columns, behind the header and footer and with the clock loaded as in the macro
testbenches, runs the model in Icarus, and times one transistor access. The cell current is the
weakest column's charge from the access pulse to SAE over the develop time (the note on the
model's bias). The figures come from `signoff sim` on 255fee9:

| Corner | Transistors (ns) | Model (ns) | Error | Model's split at SAE (mV) | Offset, mean and six sigma (mV) |
|---|---|---|---|---|---|
| tt_1p20V_25C | 1.378 | 1.350 | -2.03% | 406 | 112 |
| ss_1p08V_m20C | 2.285 | 2.242 | -1.88% | 325 | 111 |
| ff_1p32V_85C | 0.959 | 0.943 | -1.64% | 482 | 101 |
| sf_1p08V_m20C | 1.768 | 1.733 | -1.97% | 249 | 113 |
| fs_1p08V_85C | 1.772 | 1.738 | -1.89% | 442 | 110 |

Read energy rose from 1.37 pJ on the schematic column to 2.21 pJ on the extracted columns (CI run of
fbc84e1). The
latch enables LE, LEB, OLE and OLEB each carry about 100 fF of extracted line across the sixteen
columns, half of it coupling to the complementary line, and every bitline 11 fF of wire (the note
on extracted column loads).

In the CI run of fbc84e1 the sleep testbench splits the retention current at tt, 1.2 V and 85 C
by block: array 37.2 nA, header and its driver 18.9 nA, clamp buffer 0.3 nA, sequencer 18.1 nA,
input pins 0.14 nA. VGND settles at 221 to 298 mV over the corners before every wake. While
sixteen columns read, VDDP droops at most 46 mV behind the header and VGND bounces at most 15 mV
(access testbench, ff).

### Sense margin

The sense chain is sized so that a cell three sigma below nominal still splits the bitlines by
the sense amplifier's mean offset plus six sigma, 120 mV, at sf. The offset is measured on one
extracted column in a read (`sa_offset`), and the split on column 0 of the macro (access
testbench) and on the one-column slice over 40 samples (read_mc). The figures come from
`signoff sim` runs on 78eaf26, which has the same netlists and testbenches as the CI run.

| Corner | Split at SAE, access (mV) | Offset without mismatch (mV) |
|---|---|---|
| tt_1p20V_25C | 441.0 | 13.9 |
| ss_1p08V_m20C | 370.7 | 14.9 |
| ff_1p32V_85C | 490.3 | 11.3 |
| sf_1p08V_m20C | 291.3 | 14.3 |
| fs_1p08V_85C | 472.8 | 12.2 |

The offsets without mismatch come from the same testbench on f7b32b5, before the chain change.
At sf, 40 samples of the offset give a mean of 15.9 mV and a sigma of 16.6 mV in the CI run of
fbc84e1, so the mean plus six sigma is 115.5 mV. The 40 read_mc samples at sf split 204.2 to 356.0 mV (mean 272.3 mV, sigma
33.5 mV), and three sigma below the mean is 172 mV. The split less the offset, as one
distribution, is 6.9 sigma from zero. The chain was lengthened from 0.13 to 0.14 um for that
margin, which cost 24 to 33 ps of access in the access testbench (the note on the sense margin at sf).

The mean offset comes from the drawn sense amplifier, where SAB couples 281 aF to its
inverter's output and SAT 73 aF to the dummy's (the note on the sense offset on the extracted
column). The `sense_offset_mean` row, 12 mV, is pending until the amplifier is redrawn. signoff
has no mean-plus-six-sigma statistic, so the 120 mV is split into a mean of 12 mV and a sigma
of 18 mV, and the sigma row is met.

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

The datasheet gives the setup and hold time of every input class at every corner (`make
pin-timing` on 91cc6e3, one extracted column). The longest setup is 0.453 ns (ADDR at ss), every
hold time is negative, and the hold slack against a kit flip-flop's clock-to-output on the same
clock is 0.243 ns at ff, the least of the five corners.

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

`signoff run signoff/haspr_column.toml` in the CI run of 9f568f8: zero DRC errors in the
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
list. `make crossings` runs the access and butterfly testbenches at two crossings outside the
corners, and the hold margin, sleep and read_mc testbenches at the hot low-supply crossings
(recorded in `doc/crossings.md`). `make pin-timing` runs the setup and hold testbench at the
five corners, for the datasheet's pin timing. `make sweeps` runs the behavioural model's block runs
over VDD and temperature at every corner (outside CI, about 35 runs, tables in `doc/sweeps/`
with the run that made them, which came before the block runs moved behind the header), and `make plots` draws the datasheet's curves. `make all` takes the sequencer through the kit's stock OpenROAD
flow (`make seq-flow`), whose reports `seq_flow` reads; the macro testbenches simulate the
Yosys netlist. The datasheet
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

The figures are the time of each run in the CI run of 2026-12-27 on commit fbc84e1, read from
the times of the files in its run folder. Eight runs shared the eight cores, so each run's time
is its CPU time on one loaded core. In that run the model bench and `model_flag` failed within
four minutes (see Results), so their rows give the CI run of 9f568f8, whose model bench had the
same offset deck as 255fee9. Every macro testbench keeps the host of kit flip-flops, whose
XSPICE program makes ngspice lower the truncation tolerance to 1, and each testbench sets the
tolerance it needs (the note on the host's truncation tolerance). Every testbench saves only the
nodes that it reads. The last column is the largest resident size that `/usr/bin/time` gave for
`signoff sim` runs of the same testbench while this was built, at the corners named.

| Testbench | Runs in CI | Content a run | trtol | Minutes a run, measured | Run-minutes | Peak memory a run, `signoff sim` |
|---|---|---|---|---|---|---|
| `retention` | 5 | 77 clock edges and two 6 ms sleeps | 3 | 46.2 to 48.1 | 236 | 372 to 381 MB (ss, ff) |
| `startup` | 5 | 24 clock edges from the supply ramp, a 200 ns sleep before the first access | 4, TMAX 100 ps | 14.5 to 19.5 | 85 | 375 MB (five corners) |
| `model` (command) | 5 | block runs (control path, cell charge and sense runs on sixteen extracted columns behind the header, 40 offset samples, sleep, sequencer), the model in Icarus, one transistor access of 7 clock edges | 1 | 14.1 to 15.6 (9f568f8) | 74 | not measured |
| `sleep` | 6 | 12 clock edges and one 6 ms sleep | 3 | 7.9 to 10.6 | 56 | 371 MB (tt, ff) |
| `access` | 5 | 18 clock edges, the walk of writes and reads | 1 | 13.3 to 14.5 | 70 | 371 MB (sf) |
| `read_mc` | 80, 40 at ss and 40 at sf | 4.5 cycles on the one-column slice | 1 | 0.8 to 1.4 | 92 | 112 MB (ss, four samples) |
| `input_hold` | 5 | 72 hold steps of 4.6 ns, each from an operating point | default | 7.2 to 7.7 | 37 | not measured |
| `sa_offset` | 40, at sf | a timing read and 12 bisection reads of one extracted column | default | 0.4 to 0.7 | 22 | not measured |
| `hold` | 40 | one settled array, then a DC sweep | 1 | 0.7 to 0.8 | 31 | not measured |
| `function` | 1 | 36 clock edges from a preload | 3 | 22.4 | 22 | 372 MB (tt) |
| `model_flag` (command) | 1, at sf | the block runs and the model, no transistor access | 1 | 11.1 (9f568f8) | 11 | not measured |
| `energy` | 1 | 16 clock edges | 1 | 10.7 | 11 | 371 MB (tt) |
| fault: wordline driver at the editor's default | 1, at sf | `model_flag` on the patched copy | 1 | 10.8 (9f568f8) | 11 | not measured |
| `snm`, and its fault | 10 | DC sweep of one cell | DC | under 0.1 | 0.2 | |
| `seq_bench`, `seq_reset`, `seq_flow`, the logic fault | 4 | Icarus, and the flow's reports | | under 0.1 | 0.2 | |
| column configuration | 1 | DRC, LVS, extraction, `bitline` at five corners, the layout fault | default | under 1 in all | 1 | |
| sequencer flow in the build | 1 | the kit's stock OpenROAD flow, two threads | | about 1 | 1 | |

In the CI run of fbc84e1, `ps` sampled every 5 s (so a shorter peak could be missed) found at
most 375 MB in one ngspice process and 3.13 GB in all of them together. The kernel's peak for
the whole CI job, page cache included, was 3.38 GB (its memory cgroup), within the budget of
16 GB for all runs together. Before every testbench saved only what it reads,
one retention run passed 2.2 GB.

That comes to about 760 run-minutes, 95 minutes over eight cores. The whole `.ci/run` of
dadd1ac (the code of 255fee9, with only documents changed since) took 72 minutes (4,301 s) on a
clean clone with an empty HOME: 62 minutes for the macro's rows and 8 for its faults, ending
SIGNOFF PASS for the column and SIGNOFF OPEN for the macro, whose one open row is on the pending
list. The time of each run in it was not read, and at most 576 run-minutes fit in 72 minutes on
eight cores, so the table's minutes, from fbc84e1 (whose whole run took 93 minutes, 5,603 s,
with the model bench failing early), are high for that run. Its peak memory was not measured.
The last sense-margin and input-hold work added about 150 run-minutes: input hold 37,
the read mismatch at sf about 46, the offset 22, and the access walk 26 more than before. Still
missed, with these figures:

- the target of 45 minutes of wall time and the aim of 30 (72 minutes in the CI run of dadd1ac),
- the budget of about 330 run-minutes (about 760),
- the cap of 25 minutes for one run, by the five retention runs (46 to 48 minutes).

The retention runs are 31% of the run-minutes. The note on the cost of one clock edge gives the
profile: the lever on an edge is the truncation tolerance, but every change of the retention
testbench's step history (trtol 7, PWL pins in place of the host, or a 62-edge program) stopped
at ss in a read after a wake, so retention keeps its 77 edges at trtol 3. The model bench grew
from 8 to 15 minutes a run when its block runs moved behind the header, and the start-up run
from 8.5 to 15 minutes with its sleep before the first access, while the model's fault fell
from five runs (48 run-minutes) to one.

`make sweeps` is outside CI: 35 runs of the model bench's block runs, about 7 minutes each with
three at a time, before the block runs moved behind the header. The same block runs took 11.1
minutes at sf in the CI run of 9f568f8 (`model_flag`).
