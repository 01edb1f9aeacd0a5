# Extracted column: lines across the array heavier than estimated

## Symptom

The first macro runs on sixteen extracted columns failed. The access testbench at tt gave 32
wrong bits, and SAE did not fire in four of its five reads. The read_mc slice at ss (nominal
sample) still read correctly, but its split at SAE fell from 715 mV on the schematic column to
147 mV, and its access time grew from 1.61 to 2.83 ns.

## Cause

The schematic had estimated the lines that cross the columns from a 2.6 um pitch and Metal1
alone. The drawn column is 4.50 um wide, and its lines come out of Magic much heavier (per
column, capacitance only):

| Line | Estimate (fF) | Extracted (fF) |
|---|---|---|
| wordline | 0.42 | 1.78 |
| OLE, OLEB | 0.47 | 5.20, 5.39 |
| LE, LEB | 0.47 | 5.36, 5.45 |

OLE runs beside OLEB and LE beside LEB, and 2.15 fF of each line is coupling to its complement,
which switches the other way. Across sixteen columns each latch enable therefore carried about
100 fF where its driver had been sized for about 20 fF. LE fell late enough after the clock that
the input latches took the host's next-cycle values (the hold race of the input latches), and
the output latch's pass gate opened slowly. The wordline (28 fF of wire and 32 access gates)
rose more slowly, so the fixed sense chain found less split.

## Fix

- The clock inverter, the LEB NAND, the LE inverter and the OLE and OLEB inverters of the timing
  block are two to three times wider (two or three fingers).
- The wordline driver is doubled (3.2 um PMOS, 1.2 um NMOS in two fingers). On the slice at ss
  the split at SAE rose from 155 to 219 mV and the access time fell to 2.03 ns.
- The wire estimates that the extraction now covers were removed from the macro, the slice and
  the hold array. The slice's loads for columns 1 to 15 use the extracted figures.

A first try also doubled the wordline gate ahead of the driver. WLEN drives that gate in all
sixteen rows, and it is a pulse only a few inverter delays wide, so the heavier WLEN never
crossed threshold before the wordline-off term ended it, and no wordline rose. That gate keeps
its size.

All runs here are `signoff sim` runs (access at tt, read_mc at ss without mismatch) and plain
ngspice reruns of the read_mc deck with probes, on the extracted column.
