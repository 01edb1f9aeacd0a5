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

Every figure below comes from a `signoff sim` run of the named testbench on the schematic
(xschem leaf cells with estimated wire loads, the macro in hand-written SPICE, the sequencer as
kit standard-cell transistors). No layout exists yet, so no figure is extracted. Rows not yet met
or not built are in `signoff/pending`.

| Row | Limit | Corner | Figure | Testbench run |
|---|---|---|---|---|
RESULTS_TABLE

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
| `retention` | 5 | 88.5 and 2 | 46 min | RETENTION_CPU |
| `sleep` | 6 | 15.5 and 1 | 9.5 min | 9.5 min (ff, fs, sf) |
| `access` | 5 | 12.5 | 6 min | 5.3 min (ff) |
| `energy` | 1 | 17.5 | 8 min | 8 min (tt) |
| `startup` | 5 | 19.5 | 9 min | 7.5 min (tt), 7.1 min (fs) |
| `read_mc` | 40 | 22.5 on the one-column slice | | about 5 min (ss) |
| `hold` | 40 | one settled array, then a DC sweep | | about 1.5 min (ss) |
| `snm` | 5 | DC sweep of one cell | | under 1 s |

That comes to about 640 CPU minutes, so the CI run cannot reach its 30-minute aim on eight
cores, and a single retention run alone takes about 46 minutes. CI_WALL
