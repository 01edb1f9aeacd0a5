import argparse
import math
import sys
from pathlib import Path

FIGURES = {"read": "read_snm_mv", "hold": "hold_margin_mv"}
MIN_POINTS = 10


class ButterflyError(ValueError):
    pass


def read_butterfly(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns (sweep, true_out, complement_out) as lists of volts. The columns are
    taken in that order after a header line of three names.
    """
    path = Path(path)
    if not path.is_file():
        raise ButterflyError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise ButterflyError(f"{path}: empty file")

    header = lines[0].split()
    if len(header) != 3 or any(_is_number(name) for name in header):
        raise ButterflyError(f"{path}:1: expected a header of three vector names, got {lines[0]!r}")

    columns = ([], [], [])
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise ButterflyError(f"{path}:{number}: expected 3 columns, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ButterflyError(f"{path}:{number}: not a number in {line!r}") from None
        for column, value in zip(columns, values):
            column.append(value)
    if not columns[0]:
        raise ButterflyError(f"{path}: no data rows")
    return columns


def lobes(sweep, true_out, complement_out):
    """Largest embedded square of each lobe, in volts, as (q1_lobe, q0_lobe).

    The q1 lobe holds Q high and QB low. A lobe that does not exist comes out
    zero or negative.
    """
    count = len(sweep)
    if len(true_out) != count or len(complement_out) != count:
        raise ButterflyError(
            f"curves of unequal length: sweep {count}, true {len(true_out)}, complement {len(complement_out)}")
    if count < MIN_POINTS:
        raise ButterflyError(f"only {count} points in the sweep")
    for value in (*sweep, *true_out, *complement_out):
        if not math.isfinite(value):
            raise ButterflyError("a value in the butterfly is not finite")
    if any(b <= a for a, b in zip(sweep, sweep[1:])):
        raise ButterflyError("the sweep is not strictly increasing")

    # CURVES AS FUNCTIONS OF c = QB - Q
    true_c = [x - y for x, y in zip(sweep, true_out)]
    true_x = list(sweep)
    complement_c = [x - y for x, y in zip(reversed(complement_out), reversed(sweep))]
    complement_x = list(reversed(complement_out))
    for name, c in (("true", true_c), ("complement", complement_c)):
        if any(b <= a for a, b in zip(c, c[1:])):
            raise ButterflyError(f"the {name} curve is not a falling transfer characteristic")

    low = max(true_c[0], complement_c[0])
    high = min(true_c[-1], complement_c[-1])
    if high <= low:
        raise ButterflyError("the two curves do not overlap")

    # SQUARE SIDE ALONG EVERY DIAGONAL
    # In the (QB, Q) plane the complement curve is mirrored about the diagonal.
    # A lobe's largest square has opposite corners on the two curves along a
    # line QB - Q = c, so its side is the horizontal gap there. The gap is
    # piecewise linear, so its extremes lie on the breakpoints.
    grid = sorted({low, high, *(c for c in true_c + complement_c if low < c < high)})
    gaps = [_interpolate(true_c, true_x, c) - _interpolate(complement_c, complement_x, c) for c in grid]

    # SPLIT AT THE METASTABLE POINT
    # The q1 lobe lies at lower c than the q0 lobe. Splitting where the smaller
    # lobe is largest, and then the larger, finds the metastable crossing of a
    # bistable cell and gives zero or less when the curves cross only once.
    left = list(gaps)
    for index in range(1, len(left)):
        left[index] = max(left[index - 1], left[index])
    right = [-gap for gap in gaps]
    for index in range(len(right) - 2, -1, -1):
        right[index] = max(right[index + 1], right[index])
    split = max(range(len(gaps)), key=lambda index: (min(left[index], right[index]), left[index] + right[index]))
    return left[split], right[split]


def margin(sweep, true_out, complement_out):
    q1_lobe, q0_lobe = lobes(sweep, true_out, complement_out)
    return min(q1_lobe, q0_lobe), q1_lobe, q0_lobe


def _interpolate(xs, ys, x):
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    fraction = (x - xs[low]) / (xs[high] - xs[low])
    return ys[low] + fraction * (ys[high] - ys[low])


def _millivolts(volts):
    return f"{volts * 1e3 + 0.0:.2f}"


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haspr.snm")
    commands = parser.add_subparsers(dest="command", required=True)
    butterfly = commands.add_parser("butterfly", help="margin of a butterfly written by wrdata")
    butterfly.add_argument("file")
    butterfly.add_argument("--mode", choices=sorted(FIGURES), default="read")
    arguments = parser.parse_args(argv)

    try:
        sweep, true_out, complement_out = read_butterfly(arguments.file)
        smallest, q1_lobe, q0_lobe = margin(sweep, true_out, complement_out)
    except ButterflyError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 2

    # A missing eye is still printed, so that the limit rejects it.
    if smallest <= 0:
        print(f"snm: no eye in {arguments.file}, margin {_millivolts(smallest)} mV", file=sys.stderr)
    print(f"{FIGURES[arguments.mode]} = {_millivolts(smallest)}")
    print(f"{arguments.mode}_lobe_q1_mv = {_millivolts(q1_lobe)}")
    print(f"{arguments.mode}_lobe_q0_mv = {_millivolts(q0_lobe)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
