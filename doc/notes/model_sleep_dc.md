# Model bench: the sleeping array's DC solution fell onto metastable cells

## Symptom

The model bench takes VGND and the retention current of the array, header, clamps and pins from
one DC solution of the core in sleep, with the sequencer's outputs held at their sleep levels.
The first runs at tt (1.2 V, 25 C) gave an array current of 2.4 uA and VGND at 562 mV, against
3.2 nA and 241 mV from the sleep testbench at the same corner. Every cell sat at its metastable
point, both storage nodes near 0.9 V.

## Cause

The preload was given as `.nodeset` on both storage nodes of every cell. ngspice's direct Newton
step from that guess did not converge on the whole core, and dynamic gmin stepping, which then
took over, starts from its own solution and lands on the symmetric point. There, 256 cells each
draw about 10 nA of crowbar current through the footer's diode, which lifts VGND far enough to
keep the solution self-consistent. A further `.nodeset` on VGND and VDDP, 1 nA pushed into each
high node, and an `.ic`-started transient (which stopped at its first time point on VDDP) did not
help.

## Fix

100 nA from the array's own supply into the high node of every cell (`state_holders` in the
model bench) picks the stored state. It returns through the cell's conducting PMOS, so the
array's supply current is unchanged, and the high node sits about 1 mV above VDD. The same run
then gave 3.21 nA and 241 mV, the sleep testbench's figures, and header, clamp and pin currents of
0.98, 0.06 and 0.11 nA. A DC solution cannot pick the sequencer's state either, so the sequencer
gets a run of its own (clocked into sleep, then its leakage with the clock stopped).

## Second failure: the periphery's collapsed supply

With the holders, the same DC solution took 74 s at sf and tt but 7.5 minutes at ss, and on a
copy with the wordline driver's PMOS at its default size it had not converged after 17 minutes at
sf. Source stepping and `rshunt=1e15` failed as well. The cause is the switched periphery: with
the header off, VDDP and every node behind it float at a level set by leakage alone.

The sleep run now holds VDDP at 0 V. The same patched copy then converged in 139 s, and ss in
139 s (both with nine runs sharing the eight cores). VGND at ss came out the same (293.06 mV),
while the array's current rose from 0.13 to 0.56 nA, because the junctions between the VDD
wells and the collapsed periphery see the whole supply, and the header's off current doubled. The
model's retention current is therefore an upper bound on the periphery's share, and the sleep
testbench stays the figure for the retention rows.

