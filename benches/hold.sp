* Haspr hold margin: an opened cell on the VGND of the array settled in sleep

.include build/xschem/haspr_bitcell.spice
.include spice/haspr_column.sp
.include benches/hold_array.sp
.include benches/vectors/sleep.ic
* trtol 1, the value ngspice takes in the testbenches with a host: at its default of 7, five of
* the 40 samples on the extracted columns stopped with "timestep too small" at VDDP; at 1 all
* five run, and sample 1 gives the same margin in 1.1 times the CPU time (the note on the hold
* testbench on extracted columns).
.option method=gear reltol=1e-4 klu trtol=1

* ARRAY IN SLEEP
varray vdda 0 {vdd}
vsleep sleep_act 0 {vdd}
vclamp clamp 0 {vdd}
xcore sleep_act clamp vdda vgnd 0 haspr_sleep_array

* OPENED CELL
* The cell has supplies of its own and holds on a copy of the settled VGND, because the
* crowbar current of an opened loop would lift the real VGND through the diode.
vcell vdd 0 {vdd}
vhold vhold 0 0
vin in 0 0
xtrue qt in vdd 0 vdd vhold 0 haspr_halfcell
xcomp qc in vdd 0 vdd vhold 0 haspr_halfcell

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vgnd vdd qt qc

* SETTLE
* uic starts the sleep with VGND, VDDP and the bitlines at VSS, as the macro enters it. A DC
* solution of the sleeping array is no shortcut: it failed to converge in one of the first two
* mismatch samples at ss (gmin and source stepping both failed).
* TSTEP 1 ns sets a first step short enough for the jump of every node from its initial value
* (with TSTEP 100 us the first step was 6 us and did not converge); TMAX 100 us lets the solver
* stride through the sleep. With the extracted columns VGND (about 0.35 pF) still moved 0.7 mV/ms
* at 2.5 ms (ss, nominal), so the run goes to 4 ms.
tran 1n 4m 0 100u uic
meas tran vgnd_end find v(vgnd) at=4m
meas tran vgnd_early find v(vgnd) at=3.5m
let vgnd_mv = vgnd_end * 1e3
let vgnd_slope_mv_per_ms = (vgnd_end - vgnd_early) * 2e3
let supply = v(vdd)[length(v(vdd)) - 1]
print vgnd_mv vgnd_slope_mv_per_ms

* BUTTERFLY
* The array is switched off for the sweep, but every point still solves it. 2 mV steps halve
* the run against 1 mV and moved the margin by 0.03 mV (ss, nominal, schematic).
if abs(vgnd_slope_mv_per_ms) < 1
  alter vhold dc = vgnd_end
  alter varray dc = 0
  alter vsleep dc = 0
  alter vclamp dc = 0
  dc vin 0 $&supply 2m
  wrdata hold_butterfly.txt v(qt) v(qc)
else
  echo Error: VGND has not settled, the hold margin is not taken
end
.endc

.end
