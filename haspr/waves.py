"""Reading ngspice wrdata tables and timing their edges."""
import math

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file written as `wrdata FILE v(a) v(b) ...`: pairs of time and value.
    Returns the time axis and a dict of named traces; every pair must share one time axis."""
    try:
        text = open(path).read()
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1 and not any(ch.isdigit() for ch in fields[0][:1]):
                continue  # the header that wrdata writes with `set wr_vecnames`
            raise WaveError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != 2 * len(names):
            raise WaveError(f"{path}:{number}: {len(values)} columns, expected {2 * len(names)}")
        rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: non-finite values")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    traces = {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
    return time, traces


def crossings(time, trace, level, direction):
    """Times where the trace crosses level going up (+1) or down (-1), linearly interpolated."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = trace > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for i in index:
        rising = bool(above[i + 1])
        if rising != (direction == 1):
            continue
        span = trace[i + 1] - trace[i]
        fraction = (level - trace[i]) / span
        times.append(time[i] + fraction * (time[i + 1] - time[i]))
    return times


def value_at(time, trace, when):
    if when < time[0] or when > time[-1]:
        raise WaveError(f"sample at {when:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, trace))


def first_crossing_after(time, trace, level, direction, start, stop=math.inf):
    for when in crossings(time, trace, level, direction):
        if start <= when <= stop:
            return when
    return None
