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

Every figure below comes from the CI run of 2026-12-25 (`signoff run signoff/haspr.toml` in
`.ci/run` on a clean clone), on the schematic: xschem leaf cells with estimated wire loads, the
macro in hand-written SPICE, and the sequencer as kit standard-cell transistors. No layout
exists yet, so no figure is extracted. The worst corner is named, and the range covers every
corner the row is run at. Rows not met or not built are in `signoff/pending`.

| Row | Limit | Worst | Range over the runs | Status |
|---|---|---|---|---|
| function_typical (errors) | 0 | 0 at tt | one run | met |
| retention (errors) | 0 | 0 | 0 at all five corners | met |
| startup (errors) | 0 | no figure at ss and fs | 0 at tt, ff and sf | open: the simulation stops during the supply ramp at ss and fs |
| retention_current, tt 1.2 V 85 C | 200 nA | 75.2 nA | one run | met |
| retention_current_stretch | 80 nA | 75.2 nA | one run | met |
| retention_current_fast, ff 1.32 V 85 C | reported | 530 nA | one run | reported |
| wake | 50 ns | 42.33 ns at ss | 41.21 to 42.33 ns | met |
| access | 5 ns | 2.15 ns at ss | 1.11 to 2.15 ns | met |
| read_snm | 140 mV | 195.5 mV at fs | 195.5 to 268.3 mV | met |
| hold_margin, ss 40 samples | 60 mV | 316.3 mV (sample 14) | 316.3 to 364.9 mV | met |
| read_mismatch, ss 40 samples (errors) | 0 | 0 | 0 in every sample; bitline split at SAE 1105 to 1127 mV | met |
| read_energy, tt | 3 pJ | 1.371 pJ | one run | met |
| read_energy_stretch, tt | 1.5 pJ | 1.371 pJ | one run | met |
| bitline_capacitance | 20% | none | | open: needs the drawn column |
| model_access | 15% | none | | open: the model is not built |
| sequencer_bench, _reset, _route, _slack_slow, _slack_fast | | none | | open: the model bench and the sequencer's flow are not built |

The sleep testbench splits the retention current at tt, 1.2 V and 85 C by block: array 38.0 nA,
header and its driver 18.6 nA, clamp buffer 0.3 nA, sequencer 18.1 nA, input pins 0.15 nA. VGND
settles at 221 to 300 mV over the corners before every wake. While sixteen columns read, VDDP
droops at most 47 mV behind the header and VGND bounces at most 19 mV (access testbench, ff).
The bitlines are 1.1 V apart when SAE fires at ss, so the fixed sense delay is far longer than a
read needs; the replica-bitline read that is to shorten it is not built yet.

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

## Using it

Two commands do all the set-up on a fresh machine of this kind (the kit, ngspice, xschem, Yosys,
Icarus and `signoff` come with the machine image):

    make function     # builds every netlist and runs the typical-corner function testbench
    make test         # installs the Python test packages and passes the tests

`signoff` is the project's sign-off tool and is needed to run any testbench:
`signoff run signoff/haspr.toml` runs every row at every corner, which `.ci/run` does on every
landing. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list.

## Layout of the repository

| Folder | Content |
|---|---|
| `xschem/` | leaf cells: half-cell and bitcell, latch, precharge, write driver, sense amplifier, row decoder, timing, footer, header |
| `spice/` | the column and the macro (hand-written), and the one-column slice of the `read_mc` testbench |
| `rtl/` | the power-mode sequencer in SystemVerilog and its build |
| `haspr/` | Python: the depletion-law module, the SPICE reader, the noise-margin, read and bitline-split checks |
| `benches/` | ngspice testbenches, the host harness and generated stimulus in `vectors/` |
| `scripts/` | synthesis, the sequencer's netlist writer, the stimulus generators |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |

## CPU time

Every testbench of the macro costs about the same per clock cycle, so we timed a cycle and a
sleep once and sized the testbenches from them. The figures are ngspice CPU seconds on one
thread of this machine (AMD EPYC, eight cores), read from the process table while `signoff sim`
ran each testbench on 2026-12-25.

| Unit | CPU time | Measured on |
|---|---|---|
| one 20 ns macro cycle | 28 s | `function` at tt: 46.5 cycles in 1,310 s |
| one settled 4 ms sleep | about 140 s | `sleep` at ff, fs and sf: 560 to 575 s, less its 15.5 cycles |

| Testbench | Runs in CI | Cycles and sleeps a run | CPU a run, estimated | CPU a run, measured |
|---|---|---|---|---|
| `function` | 1 | 46.5 | 22 min | 22 min (tt) |
| `retention` | 5 | 88.5 and 2 | 46 min | 39 to 49 min (CI, all five ended between two readings of the process table), 62 min (ss, before the solver pacing) |
| `sleep` | 6 | 15.5 and 1 | 9.5 min | 9.5 min (ff, fs, sf) |
| `access` | 5 | 12.5 | 6 min | 5.3 min (ff) |
| `energy` | 1 | 17.5 | 8 min | 8 min (tt) |
| `startup` | 5 | 19.5 | 9 min | 7.5 min (tt), 7.1 min (fs) |
| `read_mc` | 40 | 22.5 on the one-column slice | | about 5 min (ss) |
| `hold` | 40 | one settled array, then a DC sweep | | about 1.5 min (ss) |
| `snm` | 5 | DC sweep of one cell | | under 1 s |

That comes to about 640 CPU minutes, so the CI run cannot reach its 30-minute aim on eight
cores, and a single retention run alone takes about 46 minutes. The CI run of 2026-12-25 on a
clean clone took 73 minutes of wall time (4,391 s), of which the sign-off took 4,355 s.
