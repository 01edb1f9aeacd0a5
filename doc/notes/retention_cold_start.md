# Retention testbench stopped at its first time point at ff

In the CI run (`signoff run`, schematic) the retention testbench at ff, 1.32 V and 85 C stopped with "timestep too small"
at 0.46 ns, with trouble at the host clock buffer, before any clock edge. The other corners ran.

The testbench started with `uic` and no preload, so all 256 cells began with both storage nodes
at VSS under a full supply and resolved together in the first few hundred picoseconds, along
with every latch of the periphery. A copy of the deck with TSTEP cut from 10 us to 1 ns (TMAX
kept at 10 us) stopped at the same instant. With the array preloaded as well, the copy ran past
60 ns.

The retention testbench now preloads the inverse of its first pattern (`retention.ic`, written
by `scripts/gen_vectors.py`), so the first sixteen writes also flip every cell, and keeps the
short first step.
