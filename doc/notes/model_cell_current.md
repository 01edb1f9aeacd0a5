# Model bench: the cell's read current from a DC solution was wrong

## Symptom

The first model runs took the cell's read current from a DC solution of one extracted column
with the read wordline up and both bitlines held at VDD. At tt it gave 11.3 uA with the low
storage node at 20 mV, and at sf 50 pA with both storage nodes at 0.56 V. The model's split at
SAE came out at 86 mV at tt and 0 at sf, and the model flagged every read at sf as failed, while
the transistor access testbench read every word at every corner.

## Cause

A cell with its wordline up and both bitlines at VDD has three DC solutions, and `.nodeset` on
its storage nodes did not hold ngspice to the stored one. At sf it settled on the metastable
point, and at tt on a solution that is not the read state (the low node barely lifted). 100 nA
pushed into the high node, as in the sleep run, did not move the sf solution.

## Fix

The cell run is a transient from the stored state (`.ic` with `uic`), with the wordline rising
over 100 ps and the current averaged over the last 200 ps of 1 ns. At tt it gives 61.2 uA with
the low node at 126 mV, the usual read bump for a cell ratio of 2.1, and 38.4 uA at sf. The run
refuses a result in which the read cell has lost its value.

The model's split at SAE is then 465 mV at tt and 296 mV at sf, against 101 to 113 mV over the corners for
the mean and six sigma of the sense amplifier's offset. It is larger than the split that the
access testbench measures at SAE (about 350 mV at tt), because the model counts the full cell
current from the wordline's midpoint, while the wordline is still rising there.

The cell run now replays the control run's wordline and integrates the charge up to SAE, which
brings the model's split to 313 mV at tt and 178 mV at sf (the note "Model bench: the model was
4.5 to 5.9 percent fast").
