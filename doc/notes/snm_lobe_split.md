# Butterfly lobes need the metastable point

## Cause

The first version took the larger gap of each sign between the true curve and the mirrored complement curve over the whole butterfly. For a pair of inverters with a gain below one, which have a single crossing and no eye, both gaps were 300 mV and the cell passed. The regions between such curves lie on the wrong side of the crossing and are not lobes.

Splitting the butterfly where the smaller lobe is largest fixed that case, but the first split found had the smaller lobe complete and the larger one cut short. With inverters switching at 0.5 and 0.4 V the q1 lobe read 400 mV instead of 500 mV. The margin itself was right, so only the unequal-lobe test caught it.

## Fix

- The q1 lobe is taken at values of QB - Q below the split and the q0 lobe above it.
- The split maximizes the smaller lobe first and the sum of the two lobes second, which places it at the metastable crossing of a bistable cell.
- Curves with no eye now give zero or a negative margin, which is printed under the figure's name and reported as no eye, so the limit rejects it.

The voltages above are from the synthetic curves in the tests of `haspr.snm`, not from a simulation.
