"""Hold and setup times of the input latches from the steps of the input_hold testbench."""

import argparse
import sys

CLASSES = ("ce", "we", "addr", "din")
KINDS = ("hold", "setup")
DIRECTIONS = ("rise", "fall")


class StepError(ValueError):
    pass


def read_steps(path):
    tcq = {}
    steps = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                if fields[0] == "tcq" and len(fields) == 3 and fields[1] in DIRECTIONS:
                    tcq[fields[1]] = float(fields[2])
                elif fields[0] == "step" and len(fields) == 8:
                    key = (CLASSES[int(fields[1])], KINDS[int(fields[2])], DIRECTIONS[int(fields[3])])
                    passed = float(fields[5])
                    if passed not in (0.0, 1.0):
                        raise ValueError(fields[5])
                    steps.setdefault(key, []).append((float(fields[4]), passed == 1.0))
                else:
                    raise ValueError(line.strip())
            except (ValueError, IndexError) as error:
                raise StepError(f"{path}:{number}: cannot read '{line.strip()}' ({error})")
    for direction in DIRECTIONS:
        if direction not in tcq:
            raise StepError(f"{path}: no clock-to-output time for the {direction} of the host flop")
    return tcq, steps


def boundary(kind, series):
    """The earliest passing hold launch after every failure, or the latest passing setup launch
    before every failure, in ns from the clock edge."""
    passed = [launch for launch, ok in series if ok]
    failed = [launch for launch, ok in series if not ok]
    if not passed or not failed:
        raise StepError(f"the {kind} steps do not bracket the boundary "
                        f"({len(passed)} passed, {len(failed)} failed)")
    if kind == "hold":
        after = [launch for launch in passed if launch > max(failed)]
        if not after:
            raise StepError("no passing hold launch is later than every failing one")
        return min(after)
    before = [launch for launch in passed if launch < min(failed)]
    if not before:
        raise StepError("no passing setup launch is earlier than every failing one")
    return max(before)


def figures(tcq, steps, kinds=KINDS):
    """Hold and setup time of each class (worst direction), clock-to-output and slack in ns."""
    if "hold" not in kinds:
        raise StepError("the slack needs the hold steps")
    result = {}
    detail = []
    for name in CLASSES:
        for kind in kinds:
            worst = None
            for direction in DIRECTIONS:
                series = steps.get((name, kind, direction))
                if not series:
                    raise StepError(f"no {kind} steps for a {direction} of {name}")
                try:
                    launch = boundary(kind, series)
                except StepError as error:
                    raise StepError(f"{name} {direction}: {error}")
                # a setup time counts before the edge
                time = launch if kind == "hold" else -launch
                detail.append((name, kind, direction, time))
                if worst is None or time > worst:
                    worst = time
            result[f"{kind}_{name}_ns"] = worst
    result["tcq_ns"] = min(tcq.values())
    result["slack_ns"] = result["tcq_ns"] - max(result[f"hold_{name}_ns"] for name in CLASSES)
    return result, detail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("steps", help="input_hold.dat written by the testbench")
    parser.add_argument("--kinds", default="hold,setup", help="hold, or hold,setup")
    args = parser.parse_args(argv)
    kinds = tuple(args.kinds.split(","))
    if any(kind not in KINDS for kind in kinds):
        parser.error(f"unknown kind in '{args.kinds}'")
    try:
        tcq, steps = read_steps(args.steps)
        result, detail = figures(tcq, steps, kinds)
    except (OSError, StepError) as error:
        print(f"input_hold: {error}", file=sys.stderr)
        return 1
    for name, kind, direction, time in detail:
        print(f"{name} {kind} on a {direction}: {time:.4f} ns")
    print(f"host flop rise {tcq['rise']:.4f} ns, fall {tcq['fall']:.4f} ns")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
