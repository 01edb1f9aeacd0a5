# Macro simulation cost

The whole macro with its host (about 3,700 PSP devices) was first run with `.option method=gear
reltol=1e-4` and a DC operating point, as the kit's tool notes suggest against "timestep too
small". One 20 ns cycle then cost about 40 s of CPU, which put the retention testbench alone past
the CI budget.

Profiling a 110 ns run of the access testbench at tt (`rusage all`) showed two causes:

- The operating point took 60 s: the direct Newton solve failed and dynamic gmin stepping ran
  492 iterations over the whole macro.
- Gear at a relative tolerance of 1e-4 took 2,624 time points where trapezoidal integration at
  the default tolerance took 822, for the same access time to within 1 ps.

Fix:

- Testbenches start with `uic` from their `.ic` preload and the supply, which removes the DC
  solution (77 s against 137 s for the same run).
- The relative tolerance is left at its default. Gear is kept, because trapezoidal integration
  stopped with "timestep too small" at the first clock edge after a 1.5 ms sleep (tt, 85 C),
  when the header turns on into the collapsed periphery.
- Device evaluation remains about 95% of the time, so the remaining cost scales with the number
  of cycles a testbench runs.

The timings are from plain ngspice runs of the access testbench's deck at tt on the schematic,
measured with `rusage`.
