# Femtofarad assertions that could not fail

## Cause

The first budget tests compared capacitances with `pytest.approx` at its defaults. Its default absolute tolerance is 1e-12, which is a thousand times larger than every figure the module returns in farads, so any femtofarad value compared equal to any other. We found it by planting slips in a copy of the module: a budget that ignored the device count still passed every test. The continuity test of the linearized branch was hollow for the same reason.

## Fix

- Every comparison in `tests/test_depletion.py` goes through a local `approx` with the absolute tolerance set to zero, so only the relative tolerance applies.
- The continuity test works on C0 = 1, so that the rounding of its finite-difference slopes stays well below the 1e-7 relative tolerance.
- Each planted slip (device count, bias sign, drain and source swapped, milli read as mega, the linearized branch's exponent, the wire's fringe, the AC scaling, the PMOS bias direction, the parts swapped in the fit) now fails at least one test.
