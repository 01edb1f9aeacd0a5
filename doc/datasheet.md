# Haspr 256-bit SRAM macro

Haspr is a single-port 6T SRAM hard macro of sixteen words of sixteen bits on IHP SG13G2, for
1.08 to 1.32 V and -20 to 85 C. It is built for a duty-cycled receiver that must keep its state
through long sleeps. In sleep the periphery is switched off behind a PMOS header, the array holds
its data on a source-biased ground (VGND, about 0.2 to 0.3 V), and the wordlines and DOUT are
clamped low. The first read is served two clock edges after SLEEP is released.

Every access starts on the rising edge of CLK. A self-timed pulse opens the wordline, a latch
sense amplifier behind PMOS isolation devices fires from a fixed delay chain, and DOUT holds the
last word read until the next read. A power-mode sequencer of kit standard cells, on the
always-on supply, drives the header, the footer's sleep switch and the clamps, and gates CE with
READY.

## Pins

| Pin | Direction | Function |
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

Every figure from the testbenches that drive the macro's pins (function, access, retention,
start-up, sleep, energy, model) and from the read slice is measured with each DOUT loaded by the
D input of one kit sg13g2_dfrbpq_1, clocked with the macro, and 10 fF of wire. The one-column
testbenches (pin timing, sense offset) load DOUT with the 10 fF alone, and the hold testbench,
whose DOUT is clamped in sleep, with nothing.

## Pin timing

Every input is taken by a latch that is transparent while CLK is low and closes on the rising
edge. The times below are from the CLK edge at the pin, at each corner, from `make pin-timing` on
91cc6e3 (`input_setup` testbench: the input latches, the timing block, the row decoders and one
extracted column, with the loads of the other fifteen columns). Each pin is driven through 50 ohm
and 3 fF with the edge rate of a kit sg13g2_dfrbpq_1 at the corner. A setup time is how long
before the edge a change must arrive to be taken. A hold time is how long after the edge the
input must stay, and a negative one means that a change arriving that long before the edge is
already ignored, because every latch delays its data by about 0.3 ns. Each figure is the worse
of a rising and a falling input, found by bisection to about 4 ps.

| Corner | Setup CE | Setup WE | Setup ADDR | Setup DIN | Hold CE | Hold WE | Hold ADDR | Hold DIN | Host flop clock-to-output | Hold slack |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | 0.214 | 0.217 | 0.279 | 0.315 | -0.123 | -0.128 | -0.140 | -0.229 | 0.193 | 0.316 |
| ss_1p08V_m20C | 0.282 | 0.286 | 0.453 | 0.440 | -0.156 | -0.164 | -0.184 | -0.327 | 0.321 | 0.477 |
| ff_1p32V_85C | 0.187 | 0.191 | 0.233 | 0.269 | -0.111 | -0.115 | -0.128 | -0.193 | 0.132 | 0.243 |
| sf_1p08V_m20C | 0.250 | 0.253 | 0.315 | 0.374 | -0.123 | -0.132 | -0.144 | -0.245 | 0.248 | 0.371 |
| fs_1p08V_85C | 0.266 | 0.273 | 0.368 | 0.397 | -0.160 | -0.168 | -0.184 | -0.306 | 0.244 | 0.405 |

Times are in ns. The host flop's clock-to-output is the faster of its rising and falling Q, with
the host's load, on the same clock net. The hold slack is that figure less the longest hold time,
and the `input_hold_slack` row holds it to at least 0.1 ns at every corner in CI. At 50 MHz the
low phase of 10 ns leaves the setup times far inside it.

## Sleep and wake

SLEEP is sampled on every rising edge. Entry takes two edges and completes whatever SLEEP does
after the first, and release takes two more before an access is served.

| Edge | Event | READY | Switches | Clamps |
|---|---|---|---|---|
| n | SLEEP sampled high; an access at n is served | falls | on | off |
| n+1 | entry completes whatever SLEEP is; CLK may stop low | low | off | on |
| m | first low sample of SLEEP after n+1 (release); an access is ignored | low | on | on |
| m+1 | periphery powered, latches settle; an access is ignored | rises | on | off |
| m+2 | first access served | high | on | off |

Wake is therefore two clock periods plus one access. READY gates CE ahead of the input latches
through a hold delay of 0.8 to 2 ns, so a change of READY acts from the edge after the one that
launched it. A reset puts the sequencer in the state it holds at m, and the first access is then
served on the second edge after RST_N is released.

![Sleep entry and release](timing.png)

The diagram is drawn from a simulation of the sequencer's RTL (`rtl/haspr_seq.sv`) in Icarus
by `scripts/timing_tb.sv`, with SLEEP high over edge n and the clock stopped low for a while
after n+1. READY, WL_BLOCK, SLEEP_ACT and CLAMP are the RTL's outputs as recorded. CE is held
high on every edge, and the testbench marks an access served when READY was high ahead of the
edge. DOUT follows the testbench's model of the output latch, which takes the word 1.35 ns after
a served read (the access time at tt) and is forced low while CLAMP is high. The time axis is
not to scale across the stopped clock.

## Results

Every figure below comes from the CI run of 2026-12-27 (`.ci/run` on a clean clone of commit
fbc84e1), unless the row says otherwise. The model rows come from `signoff sim` runs on 255fee9,
because the model bench of fbc84e1 failed on its offset block run. The macro testbenches simulate sixteen columns
extracted from the drawn layout (Magic, capacitance only) and the rest of the macro from its
schematic, with estimates only for the wires outside the columns. The column says for each
figure which netlist it comes from. The worst corner is named, and the range covers every corner
the row is run at: tt 1.20 V 25 C, ss 1.08 V -20 C, ff 1.32 V 85 C, sf 1.08 V -20 C and fs
1.08 V 85 C.

| Row | Limit | Worst | Range over the runs | Source | Status |
|---|---|---|---|---|---|
| function_typical (errors) | 0 | 0 at tt | one run, access 1.393 ns | extracted columns | met |
| retention (errors) | 0 | 0 | 0 wrong words in 32 reads at each corner; VGND 221 to 298 mV before each wake | extracted columns | met |
| startup (errors) | 0 | 0 | 0 wrong words in 5 reads at each corner, after a sleep entered before the first access | extracted columns | met |
| retention_current, tt 1.2 V 85 C | 200 nA | 74.6 nA | one run | extracted columns | met |
| retention_current_stretch | 80 nA | 74.6 nA | one run | extracted columns | met |
| retention_current_fast, ff 1.32 V 85 C | reported | 525 nA | one run | extracted columns | reported |
| wake | 50 ns | 42.51 ns at ss | 41.06 to 42.51 ns | extracted columns | met |
| access | 5 ns | 2.290 ns at ss | 0.960 to 2.290 ns | extracted columns | met |
| read_snm | 140 mV | 195.5 mV at fs | 195.5 to 268.3 mV | schematic cell | met |
| hold_margin, ss, 40 samples | 60 mV | 313.5 mV | 313.5 to 365.7 mV | extracted columns | met |
| read_mismatch, ss, 40 samples (errors) | 0 | 0 | split at SAE 276 to 447 mV | slice with extracted column 0 | met |
| read_mismatch_sf, 40 samples (errors) | 0 | 0 | split at SAE 204.2 to 356.0 mV | slice with extracted column 0 | met |
| sense_offset_sigma, sf, 40 samples | 18 mV | 16.6 mV | mean 15.9 mV, mean plus six sigma 115.5 mV | extracted column | met |
| sense_offset_mean, sf, 40 samples | 12 mV | 15.9 mV | SAT 1.613 fF, SAB 1.786 fF | extracted column | pending |
| input_hold_slack | 0.1 ns | 0.243 ns at ff | 0.243 to 0.477 ns | one extracted column | met |
| read_energy, tt | 3 pJ | 2.209 pJ | one run: 0x5555 and 0xAAAA read in turn from addresses 1 and 0, DIN held low, every DOUT toggling; DIN changing during reads and heavier DOUT loads cost more and are left out | extracted columns | met |
| read_energy_stretch, tt | 1.5 pJ | 2.209 pJ | the read_energy run and data | extracted columns | missed (stretch) |
| bitline_capacitance | 20% | 3.40% at ff | 2.97 to 3.40% | module against extracted column | met |
| model_access, `signoff sim` on 255fee9 | 15% | 2.03% at tt | 1.64 to 2.03% | model against extracted columns | met |
| model_read (errors), `signoff sim` on 255fee9 | 0 | 0 | no wrong word, no read flagged by the model | model and extracted columns | met |
| model_flag, sf (reads flagged), `signoff sim` on 255fee9 | 0 | 0 | the model-only run; 3 of 3 reads flagged with the wordline-driver fault | model | met |
| sequencer_bench (failures) | 0 | 0 | 9,639 checks | RTL and model | met |
| sequencer_reset (unknown outputs) | 0 | 0 | RTL and Yosys netlist | RTL, kit cells | met |
| sequencer_route (violations) | 0 | 0 | routed and filled | routed layout | met |
| sequencer_slack_slow, _fast | 0 ns | 0.180 ns | 0.181 ns slow, 0.180 ns fast, both hold, 5% derate | routed layout | met |

The locked mismatch rows draw forty samples with a fixed seed at ss, 1.08 V and -20 C, and the
project's own rows forty at sf. The hold margin
is that of a cell opened on the VGND of the whole array settled in sleep, and the read rows fire
SAE from the fixed sense delay.

While sixteen columns read, VDDP droops at most 46 mV behind the header and VGND bounces at
most 15 mV (access testbench, ff).

## Sense margin

The sense chain is sized so that a cell three sigma below nominal still splits the bitlines by
the sense amplifier's mean offset plus six sigma at sf, where the chain is fastest against the
cell. The split is that of column 0 in the access testbench (sixteen extracted columns), and the
offset that of one extracted column in a read (`sa_offset`). The splits come from `signoff sim`
on 78eaf26, which the CI run of fbc84e1 repeated.

| Corner | Split at SAE (mV) | Offset without mismatch (mV) |
|---|---|---|
| tt_1p20V_25C | 441.0 | 13.9 |
| ss_1p08V_m20C | 370.7 | 14.9 |
| ff_1p32V_85C | 490.3 | 11.3 |
| sf_1p08V_m20C | 291.3 | 14.3 |
| fs_1p08V_85C | 472.8 | 12.2 |

The offsets without mismatch were run on f7b32b5, before the chain moved to 0.14 um. At sf, 40
mismatch samples give an offset of 15.9 mV on average with a sigma of 16.6 mV (mean plus six
sigma 115.5 mV, CI run of fbc84e1), and the one-column slice splits 204.2 to 356.0 mV at SAE over 40 samples (mean
272.3 mV, sigma 33.5 mV). The split less the offset is 6.9 sigma from zero. The mean offset comes
from unequal wiring on the two sense nodes of the drawn amplifier (SAT 1.61 fF, SAB 1.79 fF), and
stays pending against its 12 mV row until the amplifier is redrawn.

Two crossings outside the five corners were run once, outside CI, with the same sense chain: slow
devices at 1.08 V and 85 C gave 2.223 ns and 238.8 mV of read SNM, and fast devices at 1.32 V
and -20 C gave 0.882 ns and 265.5 mV. Neither is worse than the corners. At the hot crossings at
1.08 V (slow and fast devices, 85 C) the hold margin was 287.5 mV at least over 40 samples, wake
42.42 ns at most, every read correct and the split at SAE 291.5 mV at least over 40 samples, and
the retention current 447.7 nA with fast devices (`doc/crossings.md`).

## Behavioural model

`model/haspr_model.sv` is a real-number SystemVerilog model of the whole macro, with the
sequencer's RTL inside it. The access pulse starts the sense chain and the row decoder together,
so the model's access time is

    access = clock-to-pulse + pulse-to-SAE + resolve + output

and the wordline path sets only how long the cell has to split the bitlines:

    develop = max(0, pulse-to-SAE - pulse-to-wordline)
    split   = min(VDD, cell current x develop / bitline capacitance)

A read fails, and drives DOUT unknown, when the split is below the sense amplifier's offset,
taken as the mean and six sigma of 40 mismatch samples. In sleep the model gives VGND and the
retention current of the array, header, clamps, sequencer and pins.

The `model` bench finds every parameter at each corner from block runs on the same netlists as
the transistor benches, then runs the model in Icarus and one transistor access (reads of two
complementary words on the macro with sixteen extracted columns), and compares the two:

| Parameter | Block run |
|---|---|
| clock-to-pulse, pulse-to-SAE, pulse-to-wordline | clock buffer with the clock pins of the testbenches' 41 host flip-flops, timing block, row decoders and wordline drivers on sixteen extracted columns behind the header and footer, one read |
| cell current | sixteen extracted columns behind the header and footer, the control run's wordline replayed, bitlines held at VDD; the weakest column's charge from the access pulse to SAE over the develop time |
| bitline capacitance | the depletion-law module on the extracted column at the precharge bias |
| offset | the schematic sense amplifier, 40 fixed-seed mismatch samples, bisection on the split |
| resolve, output | sixteen extracted columns behind the header with the model's split on their bitlines, SAE, isolation and the latch enables replayed from the control run, each DOUT loaded by a kit flip-flop and 10 fF |
| VGND, array, header, clamp and pin currents | the core in sleep, DC, with the switched periphery held at 0 V |
| sequencer current | the Yosys netlist of the sequencer clocked into sleep |

Model bench at each corner, `signoff sim` on 255fee9 (transistor access on sixteen extracted columns):

| Corner | Transistors (ns) | Model (ns) | Error | Model's split at SAE (mV) | Offset, mean and six sigma (mV) |
|---|---|---|---|---|---|
| tt_1p20V_25C | 1.378 | 1.350 | -2.03% | 406 | 112 |
| ss_1p08V_m20C | 2.285 | 2.242 | -1.88% | 325 | 111 |
| ff_1p32V_85C | 0.959 | 0.943 | -1.64% | 482 | 101 |
| sf_1p08V_m20C | 1.768 | 1.733 | -1.97% | 249 | 113 |
| fs_1p08V_85C | 1.772 | 1.738 | -1.89% | 442 | 110 |

The model is 1.6 to 2.0% fast at every corner. Before its block runs saw the header, the
clock's full load and the wordline's rise it was 4.5 to 5.9% fast (the note on the model's
bias). Its split at sf (249 mV) is below the 291 mV that the access testbench measures at SAE,
since the charge is taken only up to SAE. Its offset parameter still comes from ideal bitline
sources on the schematic amplifier (113 mV at sf), against 115.5 mV on the extracted column.

## Retention current by block

The sleep testbench splits the supply current at tt, 1.2 V and 85 C, with the clock stopped, by
block (extracted columns, CI run of fbc84e1):

| Block | Current (nA) |
|---|---|
| array on VGND | 37.2 |
| header and its driver | 18.9 |
| sequencer | 18.1 |
| clamp buffer | 0.3 |
| input pins | 0.14 |
| whole macro | 74.6 |

The array and the sequencer's kit cells are the larger parts. At ff, 1.32 V and 85 C the whole
macro draws 525 nA.

## Curves

![Read butterfly at the five corners, schematic cell](butterfly.png)

The read butterfly of the schematic cell, with the wordline and both bitlines at VDD, from
`signoff sim signoff/haspr.toml snm` at each corner (run folders `build/signoff/sheet_snm_*`).
The margins are those of the CI run: 195.5 mV at fs is the lowest and 268.3 mV at sf the highest.

![Bitline capacitance against bias](bitline_capacitance.png)

The bitline of the drawn column, with the sense node behind the conducting isolation device,
evaluated over bias by the depletion-law module. Each corner uses its own fits of the kit's
devices and the junction areas and perimeters of the extracted netlist, and the wire of the
extraction is added at its fixed value. The circles are the same bitline measured in ngspice on
the extracted column at the precharge level, where the module reads 3.0 to 3.4% low. The data
come from `signoff sim signoff/haspr_column.toml bitline` at each corner (run folders
`build/signoff/sheet_bitline_*`), which repeat the CI run's figures:

| Corner | Junctions (fF) | Wire (fF) | Sense side (fF) | Module (fF) | Measured (fF) | Error |
|---|---|---|---|---|---|---|
| tt_1p20V_25C | 4.88 | 10.75 | 2.63 | 18.27 | 18.88 | -3.2% |
| ss_1p08V_m20C | 5.04 | 10.75 | 2.66 | 18.46 | 19.02 | -3.0% |
| ff_1p32V_85C | 4.74 | 10.75 | 2.61 | 18.10 | 18.74 | -3.4% |
| sf_1p08V_m20C | 4.97 | 10.75 | 2.63 | 18.35 | 18.94 | -3.1% |
| fs_1p08V_85C | 4.95 | 10.75 | 2.66 | 18.35 | 18.94 | -3.1% |

The capacitance falls by less than 4% from 0 V to VDD, because the wire is more than half of it.
The module leaves out the gates on the bitline and the sense node (four of them).

![Access time against VDD and temperature, model](access_sweep.png)

![Retention current against temperature, model](retention_sweep.png)

Both plots are model figures from `make sweeps`, which runs the model bench's block runs and the
model at every corner, over VDD at the corner's own temperature and over temperature at its own
VDD (35 runs at 29 distinct points, tables in `doc/sweeps/`, with the Yosys netlist of the sequencer). The run was
started at commit 8501112, before the block runs were moved behind the header with the clock's
full load, so the sweeps show the model as it was then, 4.5 to 5.9% fast at the five corners
(the note on the model's bias). Its point at fs and 1.32 V stopped on the sense run's measurement and
was rerun after the fix at commit 9beb811 (the note on the model's sense run past half the
supply). No read is flagged as failed at any point.

| Figure (model) | Lowest | Highest |
|---|---|---|
| access | 0.840 ns (ff, 1.32 V, -20 C) | 2.129 ns (ss, 1.08 V, -20 C) |
| split at SAE | 296 mV (sf, 1.08 V, -20 C) | 647 mV (fs, 1.32 V, 85 C) |
| retention current | 0.90 nA (ss, 1.08 V, -20 C) | 536 nA (ff, 1.32 V, 85 C) |
| retention current, tt, 1.2 V, 85 C | 79.3 nA | |

Access falls by 30 to 41% from 1.08 to 1.32 V and moves by less than 7% over temperature, so
supply, not temperature, sets the speed. The retention current rises eight- to thirteenfold from
25 to 85 C. The model's sleep run holds the switched periphery at 0 V (see the known
limits), so its sleep figures are upper bounds on the header's and periphery's share: at tt,
1.2 V and 85 C it gives 79.3 nA against 74.5 nA from the sleep testbench. At fs it puts the
array at 11.4 nA at -20 C against 5.5 nA at 25 C. The sleep testbench has not run at fs and
-20 C, so that rise is not confirmed on the transistors.

## Drawn column

One column (sixteen cells, precharge and isolation, sense amplifier, write driver, DIN latch,
output latch and driver) is drawn by `layout/haspr_column.tcl` in Magic and placed sixteen times
in the macro testbenches. The cell is 4.50 by 1.46 um and is mirrored along the bitline, so
neighbouring rows share their bitline, VDD and VGND contacts.

![The drawn column, turned sideways: cells on the left, periphery on the right](haspr_column.png)

| Figure | Value |
|---|---|
| pitch | 4.50 um |
| height | 47.62 um |
| area at the pitch | 214.3 um2 |
| bounding box | 4.79 by 47.62 um, 228.1 um2 |
| sixteen columns at the pitch | 72.0 by 47.62 um, 3,429 um2 |

The bounding box was read with KLayout from the GDS that `make layout` writes from the Magic
script. It is 0.29 um wider than the pitch because the VSS vias on the column's edges are shared
with the neighbour and reach 0.145 um past each side. The input latches, decoder, timing block,
footer, header and sequencer are not drawn yet, so the macro's area is not known.

The column passes the kit's KLayout deck with no error, LVS matches, and the extraction holds
113 fF of wiring (CI run of 9f568f8).

## Sequencer

The power-mode sequencer is three kit flip-flops and seven gates from Yosys, on the always-on
supply. The kit's stock OpenROAD flow places, routes and fills it (`make seq-flow`, part of the
build) with slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty timed together and a 5% derate,
and fills with sg13g2_fill_1 and sg13g2_fill_2 only, because the kit's decap fill leaks by gate
tunnelling. The flow adds three sg13g2_buf_1 of clock tree.

| Figure | Value |
|---|---|
| route and design-rule violations | 0 |
| worst slack, slow corner | 0.181 ns (hold; setup 13.18 ns) |
| worst slack, fast corner | 0.180 ns (hold; setup 13.60 ns) |
| die | 97.7 um square, set by the platform's power grid; 258 um2 of cells |
| sleep current at tt, 1.2 V, 85 C, kit-cell schematics | 19.6 nA from Yosys, 22.2 nA routed |

The slacks and violations come from the flow's own reports in the CI run of 9f568f8
(`seq_flow`). The routed netlist was simulated in every macro testbench in the CI run of 6ab4c9f:
the sleep testbench gave 77.12 nA for the whole macro at tt, 1.2 V and 85 C, but three
retention runs and one start-up run stopped in the solver, so the macro testbenches keep the
Yosys netlist.

## Known limits

- Read energy is 2.21 pJ at tt (CI run of fbc84e1), which meets the 3 pJ limit and misses the 1.5 pJ stretch goal.
  The figure is the macro's supply energy averaged over ten reads of 0x5555 and 0xAAAA in turn
  from addresses 1 and 0, with DIN held low and every DOUT toggling on every read, each DOUT
  loaded as under the pin table. It leaves out DIN that changes during reads, which costs energy
  in every read whatever WE is, because the DIN latches of all sixteen columns are transparent
  while CLK is low, and it leaves out DOUT loads heavier than the testbench's. Both cost more
  than the figure gives.
  It rose from 1.37 pJ on the schematic column because each latch enable (LE, LEB, OLE, OLEB)
  carries about 100 fF of extracted line across the sixteen columns, half of it coupling to its
  complement, and every bitline 11 fF of wire.
- SAE fires from a fixed chain of eight inverters of 0.14 um, not from the bitlines. The access
  testbench measures 291 mV of split at SAE at sf, where the chain is fastest against the cell,
  and the model's block runs give 249 mV there, against 115.5 mV for the mean and six sigma of
  the sense amplifier's offset on the extracted column. The chain does not track the cell across
  corners (291 to 490 mV).
- The mean offset of the drawn sense amplifier is 15.9 mV at sf, above the 12 mV of its row,
  because its two sense nodes are wired unequally. It waits for the redrawn sense path.
- A replica-bitline self-timed read is later work.
- The CI run of dadd1ac took 72 minutes on eight cores, against an aim of 30 and a target of 45
  minutes. Its runs' times were not read; by the times of the CI run of fbc84e1 they come to
  about 760 run-minutes, against a budget of 330.
  The five retention runs take 46 to 48 minutes each, beyond the cap of 25 minutes for one run.
- The macro testbenches simulate the sequencer as Yosys writes it. With the routed netlist, the
  sleep testbench ran at every corner, but ngspice stopped in retention and start-up runs on a
  Newton try across a read's regeneration. Clock points across every read carried start-up at
  every corner and retention at tt and ss through, and retention at sf still stopped.
- The model's sleep run holds the switched periphery at 0 V, because left to find its own level
  it converged too slowly at the cold corners. Its retention current is therefore an upper bound
  on the header's and the periphery's share, and the sleep testbench is the figure for the
  retention rows.
