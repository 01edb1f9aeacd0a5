"""Checks the words a testbench read back against the program that wrote them, and times them.

Each read is judged twice: the word the load flip-flops hold a quarter period after the next
edge must equal the expected word, and every DOUT bit that changes must cross half the supply
within the period. Access time is taken from the macro's CLK pin to the last DOUT bit to cross.
The first read after a sleep is also timed from its release edge, which gives the wake time. Its
bits are timed from the low level that the clamps hold DOUT at, whatever was read before.
Every sleep must end with VGND settled: its drift over the last fifth of the sleep, scaled to a
rate, must stay below SETTLED_V_PER_S, or the run is refused. A sleep that the program marks
"settled": false (the start-up testbench's short sleep, which tests the power modes and not
retention) is left out of that rule.
"""
import argparse
import json
import sys

from haspr import waves

BITS = 16
SETTLED_V_PER_S = 5.0  # 0.5 mV in 100 us


def trace_names():
    return ["clk"] + [f"dout{bit}" for bit in range(BITS)] + [f"q{bit}" for bit in range(BITS)]


def word_at(time, traces, prefix, when, vdd):
    word = 0
    for bit in range(BITS):
        if waves.value_at(time, traces[f"{prefix}{bit}"], when) > vdd / 2:
            word |= 1 << bit
    return word


def check(program, time, traces, vdd):
    period = program["period"]
    half = vdd / 2
    errors = untimed = 0
    worst = wake = None
    previous = None
    clock_edges = waves.crossings(time, traces["clk"], half, 1)
    for read in program["reads"]:
        expected = read["word"]
        if expected is None:
            raise waves.WaveError(f"read of address {read['address']} before any write")
        captured = word_at(time, traces, "q", read["sample"], vdd)
        errors += bin(captured ^ expected).count("1")
        edge = min(clock_edges, key=lambda t: abs(t - read["edge"]), default=None)
        if edge is None or abs(edge - read["edge"]) > period / 4:
            raise waves.WaveError(f"no CLK edge near {read['edge']:g} s")
        if read.get("release") is not None:
            before = 0  # DOUT is clamped low in sleep and through the held cycle
        elif previous is None:
            before = word_at(time, traces, "dout", edge, vdd)
        else:
            before = previous
        last = None
        for bit in range(BITS):
            old, new = before >> bit & 1, expected >> bit & 1
            if old == new:
                continue
            when = waves.first_crossing_after(time, traces[f"dout{bit}"], half, 1 if new else -1,
                                              edge, edge + period)
            if when is None:
                untimed += 1
                continue
            delay = when - edge
            worst = delay if worst is None else max(worst, delay)
            last = when if last is None else max(last, when)
        if read.get("release") is not None:
            if last is None:
                untimed += 1
            else:
                delay = last - read["release"]
                wake = delay if wake is None else max(wake, delay)
        previous = expected
    return dict(errors=errors, reads=len(program["reads"]), untimed_bits=untimed,
                t_access_ns=None if worst is None else worst * 1e9,
                wake_ns=None if wake is None else wake * 1e9)


def settling_sleeps(program):
    return [sleep for sleep in program.get("sleeps", []) if sleep.get("settled", True)]


def settled_vgnd(program, time, vgnd):
    """VGND at the end of each sleep, in mV, and whether every sleep had settled."""
    levels, settled = [], True
    for sleep in settling_sleeps(program):
        start, stop = sleep["start"], sleep["stop"]
        tail = start + 0.8 * (stop - start)
        end = waves.value_at(time, vgnd, stop)
        drift = end - waves.value_at(time, vgnd, tail)
        rate = abs(drift) / (stop - tail)
        levels.append(end * 1e3)
        settled = settled and rate < SETTLED_V_PER_S
    return levels, settled


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("program", help="JSON written by scripts/gen_vectors.py")
    parser.add_argument("table", help="wrdata file of v(clk), DOUT[15:0] and the load flops' Q[15:0]")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vgnd", help="wrdata file of v(vgnd), for testbenches that sleep")
    args = parser.parse_args(argv)
    try:
        program = json.load(open(args.program))
        time, traces = waves.read_wrdata(args.table, trace_names())
        result = check(program, time, traces, args.vdd)
        levels, settled = None, True
        if settling_sleeps(program):
            if not args.vgnd:
                raise ValueError("the program sleeps, so --vgnd is needed")
            vtime, vtrace = waves.read_wrdata(args.vgnd, ["vgnd"])
            levels, settled = settled_vgnd(program, vtime, vtrace["vgnd"])
    except (OSError, ValueError, KeyError) as error:
        print(f"readcheck: {error}", file=sys.stderr)
        return 2
    print(f"errors = {result['errors']}")
    print(f"reads = {result['reads']}")
    print(f"untimed_bits = {result['untimed_bits']}")
    if result["t_access_ns"] is not None:
        print(f"t_access_ns = {result['t_access_ns']:.4f}")
    if result["wake_ns"] is not None:
        print(f"wake_ns = {result['wake_ns']:.4f}")
    if levels:
        print(f"vgnd_wake_mv = {max(levels):.2f}")
        if not settled:
            print("readcheck: VGND had not settled at wake", file=sys.stderr)
            return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
