# Six-digit sweep readings

## Cause

The first sweep decks printed each capacitance with `echo`, which writes six significant digits whatever `numdgt` is set to. The perimeter term is a few percent of a device's drain capacitance, so its separation from the other two terms kept only three or four good digits.

## Fix

The bias loop writes each point with `wrdata` under `set appendwrite` and `set numdgt=12`. The rows file keeps twelve digits, and the module checks that it holds exactly one row for each bias point, with the bias column matching the sweep.
