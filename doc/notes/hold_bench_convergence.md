# Hold testbench: the sleeping array would not start

The hold testbench settles the sixteen columns, the footer and the header in sleep, then opens
one cell at the settled VGND and sweeps it. Its first three forms failed in the first two
mismatch samples at ss, 1.08 V and -20 C (`signoff sim signoff/haspr.toml hold --corner
ss_1p08V_m20C --samples 2`).

| Form | Result |
|---|---|
| DC operating point, then the transient | sample 1: gmin stepping, source stepping and the transient operating point all failed; sample 2: VGND 149 mV |
| `uic`, supplies on at once, TSTEP 100 us | both samples: "timestep too small" at the initial time point, at VDDP |
| `uic`, supplies ramped over 1 us | both samples: "timestep too small" at 0.31 us, at VDDP |
| `uic`, supplies on at once, TSTEP 1 ns and TMAX 100 us | sample 1: VGND 290 mV, settled (0 mV/ms over the last ms); hold margin 345.5 mV |

## Cause

With TSTEP 100 us and no TMAX, ngspice's first step is a tenth of the smaller of TSTEP and a
hundredth of the run, 6 us here. Every node of the periphery jumps from 0 V at once, and VDDP,
which the off header leaves on leakage alone, could not be solved over so long a first step.
Ramping the supplies left VDDP with even less conductance while every device was below
threshold. The DC solution is no way round it: it failed outright in one sample and in the other
converged to a VGND half that of the settled transient, so it is not the state the macro reaches.

## Fix

The transient keeps `uic` and the supplies on at once, with TSTEP 1 ns (a first step of 0.1 ns)
and TMAX 100 us. The estimated 40 fF VDDP wire load, which the macro lacked, was added to the
macro and to this array at the same time.
