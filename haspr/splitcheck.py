import argparse
import json
import sys

from haspr import waves

TRACES = ["clk", "sae", "bl", "blb", "dout", "q"]
SPLIT_TRACES = ["clk", "sae", "bl", "blb"]


def nearest_edge(clock_edges, wanted, period):
    edge = min(clock_edges, key=lambda t: abs(t - wanted), default=None)
    if edge is None or abs(edge - wanted) > period / 4:
        raise waves.WaveError(f"no CLK edge near {wanted:g} s")
    return edge


def split_at_sae(time, traces, edge, period, half, bit):
    """The split in mV when SAE first rises within half a period of the edge, signed so that a
    split towards the wrong value is negative, and SAE's delay from the edge; None without SAE."""
    sae = waves.first_crossing_after(time, traces["sae"], half, 1, edge, edge + period / 2)
    if sae is None:
        return None
    difference = waves.value_at(time, traces["bl"], sae) - waves.value_at(time, traces["blb"], sae)
    return (difference if bit else -difference) * 1e3, sae - edge


def column_splits(program, time, traces, vdd, column):
    """The smallest split at SAE over the reads of a macro testbench, on one column. The words
    are judged by readcheck, so a read whose SAE never rises is only counted here."""
    period = program["period"]
    half = vdd / 2
    clock_edges = waves.crossings(time, traces["clk"], half, 1)
    if not program["reads"]:
        raise waves.WaveError("the program has no reads")
    missing = 0
    worst_split = worst_address = slowest_sae = None
    for read in program["reads"]:
        if read["word"] is None:
            raise waves.WaveError(f"read of address {read['address']} before any write")
        edge = nearest_edge(clock_edges, read["edge"], period)
        found = split_at_sae(time, traces, edge, period, half, read["word"] >> column & 1)
        if found is None:
            missing += 1
            continue
        split, delay = found
        if worst_split is None or split < worst_split:
            worst_split, worst_address = split, read["address"]
        slowest_sae = delay if slowest_sae is None else max(slowest_sae, delay)
    if worst_split is None:
        raise waves.WaveError("SAE rose in no read, so no split was measured")
    return dict(sae_missing=missing, split_mv=worst_split, split_address=worst_address,
                t_sae_ns=slowest_sae * 1e9)


def check(program, time, traces, vdd):
    """Judge every read of one column and measure its bitline split when SAE rises.

    The split is BL minus BLB for a 1 and BLB minus BL for a 0, so a split of the wrong sign is
    negative. A read whose SAE never rises within half a period counts as an error.
    """
    period = program["period"]
    half = vdd / 2
    clock_edges = waves.crossings(time, traces["clk"], half, 1)
    reads = program["reads"]
    if not reads:
        raise waves.WaveError("the program has no reads")
    errors = untimed = 0
    worst_split = worst_address = slowest_sae = slowest_access = None
    previous = None
    for read in reads:
        bit = read["bit"]
        if bit not in (0, 1):
            raise waves.WaveError(f"read of address {read['address']} expects {bit!r}, not 0 or 1")
        edge = nearest_edge(clock_edges, read["edge"], period)
        captured = int(waves.value_at(time, traces["q"], read["sample"]) > half)
        errors += captured != bit

        found = split_at_sae(time, traces, edge, period, half, bit)
        if found is None:
            errors += 1
        else:
            split, delay = found
            if worst_split is None or split < worst_split:
                worst_split, worst_address = split, read["address"]
            slowest_sae = delay if slowest_sae is None else max(slowest_sae, delay)

        old = int(waves.value_at(time, traces["dout"], edge) > half) if previous is None else previous
        if old != bit:
            when = waves.first_crossing_after(time, traces["dout"], half, 1 if bit else -1, edge, edge + period)
            if when is None:
                untimed += 1
            else:
                delay = when - edge
                slowest_access = delay if slowest_access is None else max(slowest_access, delay)
        previous = bit
    if worst_split is None:
        raise waves.WaveError("SAE rose in no read, so no split was measured")
    return dict(errors=errors, reads=len(reads), untimed_bits=untimed, split_mv=worst_split,
                split_address=worst_address, t_sae_ns=slowest_sae * 1e9,
                t_access_ns=None if slowest_access is None else slowest_access * 1e9)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check the reads of the slice testbench and report the smallest bitline split at SAE.")
    parser.add_argument("program", help="JSON written by scripts/gen_read_mc.py")
    parser.add_argument("table", help="wrdata file of v(clk), SAE, BL, BLB, DOUT and the load flop's Q")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--column", type=int, choices=range(16), metavar="N",
                        help="split of column N only, from a macro program and a table of CLK, SAE, BL and BLB")
    args = parser.parse_args(argv)
    try:
        program = json.load(open(args.program))
        if args.column is not None:
            time, traces = waves.read_wrdata(args.table, SPLIT_TRACES)
            result = column_splits(program, time, traces, args.vdd, args.column)
        else:
            time, traces = waves.read_wrdata(args.table, TRACES)
            result = check(program, time, traces, args.vdd)
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"splitcheck: {error}", file=sys.stderr)
        return 2
    if args.column is not None:
        print(f"sae_missing = {result['sae_missing']}")
        print(f"split_mv = {result['split_mv']:.3f}")
        print(f"split_address = {result['split_address']}")
        print(f"t_sae_ns = {result['t_sae_ns']:.4f}")
        return 0
    print(f"errors = {result['errors']}")
    print(f"reads = {result['reads']}")
    print(f"untimed_bits = {result['untimed_bits']}")
    print(f"split_mv = {result['split_mv']:.3f}")
    print(f"split_address = {result['split_address']}")
    print(f"t_sae_ns = {result['t_sae_ns']:.4f}")
    if result["t_access_ns"] is not None:
        print(f"t_access_ns = {result['t_access_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
