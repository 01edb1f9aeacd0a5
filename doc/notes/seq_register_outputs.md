# Sequencer outputs behind an inverter

The sequencer keeps its state code equal to its output word {WL_BLOCK, SLEEP_ACT, CLAMP}, so that every output can come straight from a flip-flop pin. WL_BLOCK and CLAMP reset high, and READY resets low.

## Failure

The first synthesis mapped every register to sg13g2_dfrbpq_1, the smallest kit flip-flop with an asynchronous reset. That cell has no Q_N pin and can only reset low, so Yosys built each register that resets high as a reset-low flip-flop with an inverter on D and another on Q. WL_BLOCK and CLAMP were then driven by an sg13g2_inv_1 behind the register. The RTL and the gate-level benches could not see this, because the function was still right.

## Fix

- We tell `dfflibmap` not to use sg13g2_dfrbpq_*. It then takes sg13g2_dfrbp_1, whose Q_N pin drives WL_BLOCK and CLAMP directly.
- The netlist writer refuses any netlist in which an output port is driven by something other than the Q or Q_N pin of a clocked cell. Its tests put an inverter and a latch in that place.
- With the inverters gone, the READY and WL_BLOCK registers had the same D logic. `opt_merge -share_all` merges them (plain `opt_merge` leaves library cells alone), so one sg13g2_dfrbp_1 drives READY from Q and WL_BLOCK from Q_N.

## Effect on sleep current

Both rows come from the transistor check in `benches/seq_spice_check.sp` at tt, 1.2 V and 85 C, with the clock stopped low in ASLEEP. The netlist is the Yosys netlist in kit cells, without the fill that the place-and-route flow adds.

| Netlist | Cells | Flip-flops | Sleep current |
|---|---|---|---|
| one register for each output | 12 | 4 | 23.5 nA |
| READY merged with WL_BLOCK | 10 | 3 | 19.6 nA |
