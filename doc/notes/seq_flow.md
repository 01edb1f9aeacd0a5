# Sequencer through the stock flow

The sequencer is placed and routed by the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2). `make seq-flow` runs `flow/seq_flow.sh`, which starts a fresh run in `build/flow/` and stops at the final report with a routed, filled layout. The routed netlist then becomes the SPICE subcircuit `haspr_seq` in `build/seq/haspr_seq_final.spice` (`make seq-final-spice`), with the same ports as the Yosys one.

## Setup

The flow starts from the Yosys netlist that `rtl/seq.mk` writes, not from the RTL. We checked the stock synthesis on `rtl/haspr_seq.sv`. It maps all four registers to sg13g2_dfrbpq_1, puts inverters behind the registers that reset high, and keeps READY and WL_BLOCK in separate flip-flops, which is the netlist that `seq_register_outputs.md` moved away from.

| Setting | Value |
|---|---|
| Corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, both timed in one session |
| Clock | CLK, 20 ns (50 MHz), 0.1 ns setup and 0.05 ns hold uncertainty |
| Derates | 1.05 late, 0.95 early, on cells and nets |
| Port budgets | SLEEP and RST_N arrive 0.3 to 6 ns after the edge, outputs are due 6 ns before it |
| Drivers and loads | sg13g2_buf_4 on inputs, 13 fF on outputs |
| Repair margins | 0.1 ns for setup and hold |
| Fill | sg13g2_fill_1 and sg13g2_fill_2, placed before detailed routing |
| Threads | NUM_CORES = 2, OR_SEED = 1 |

Port buffers are off, so every output still comes straight from a flip-flop pin. The stock metrics give one worst slack over both corners, so `flow/corners.tcl` writes `6_corners.rpt` after the final report. It holds the worst setup and hold slack of each corner on the extracted parasitics, the derates as the timer holds them, and the worst paths. `python3 -m haspr.flowreport build/flow` reads it, together with the detailed router's DRC report, and checks both against the flow's own metrics.

Two runs from clean gave the same DEF and netlist, byte for byte.

## Results

| Figure | Value |
|---|---|
| Route violations | 0 |
| Worst slack, slow corner | 0.181 ns (hold) |
| Worst slack, fast corner | 0.180 ns (hold) |
| Setup slack, slow and fast | 13.18 ns and 13.60 ns |
| Antenna diodes | 0 |
| Die | 97.7 µm square, 258 µm² of logic cells |

No setup or hold repair was needed at any stage. The routed netlist has the ten cells of the Yosys netlist and three sg13g2_buf_1 in the clock tree. The 974 fill cells hold no devices and are left out of the SPICE netlist.

## Sleep current

We ran `benches/seq_spice_check.sp` on both netlists (`make seq-final-check`). Both pass every state and glitch check at 25 C and 85 C. The current is taken at tt, 1.2 V and 85 C, with the clock stopped low in ASLEEP. Both netlists are kit-cell schematics without wire parasitics, which carry no leakage.

| Netlist | Cells | Sleep current | Drift |
|---|---|---|---|
| Yosys | 10 | 19.59 nA | 0.26 % |
| Routed, stock clock tree | 14 | 24.55 nA | 0.21 % |
| Routed, as built | 13 | 22.16 nA | 0.23 % |

## Run time

The whole flow took 45 to 67 s of wall time and 54 to 68 s of CPU time (user and system) over six runs, the longer ones while other simulations loaded the machine. The last run took 44.7 s wall and 53.7 s CPU.

## Problems met

- **Grid on a small core.** At 25 % utilisation the core was 30 µm across, and the platform grid stopped with PDN-0185 because its TopMetal1 straps did not fit. The utilisation is now 6 %, and fill takes the rest of the core.
- **Clock tree leakage.** The stock tree built three sg13g2_buf_2 and an sg13g2_inv_1 dummy load for three registers, which added 5.0 nA in sleep. CTS now gets sg13g2_buf_1 only and no dummy load, which saves 2.4 nA. Wider clusters and no clustering both still gave three buffers.
- **Open pin in the netlist writer.** Yosys gives a cell the directions of its connected pins only, so the dummy load's open output was refused. The writer now takes the missing directions from the kit cells that Yosys reads from Liberty.
- **Physical cells.** `6_final.v` leaves out every physical-only master, and a decap cell is one of them. The flow also writes `6_final_cells.v` with every instance, and the writer drops only cells whose kit subcircuit is empty.

## Open

- The three clock buffers carry 2.6 nA of the 22.2 nA. A tree of one buffer would need a clock net built outside the stock flow.
- The die is set by the platform grid's rings and straps, not by the logic. The macro will want its own grid for this block.
- An antenna diode in a later route would need the kit diode models in every deck that includes the routed netlist. The netlist header says so when one is present.
- The port budgets are our estimate of the host's timing.
