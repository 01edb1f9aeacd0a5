import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
LATE_DERATE = 1.05
EARLY_DERATE = 0.95
METRIC_TOLERANCE_NS = 0.001  # the corner report is printed to 0.1 ps
DRC_METRIC = "detailedroute__route__drc_errors"
SLACK_METRICS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}

CORNER_LINE = re.compile(r"^corner\s+(\S+)\s+(\S+)\s+worst_slack_ns\s+(\S+)\s*$")
DERATE_LINE = re.compile(r"^derate\s+(.*\S)\s*$")
VIOLATION_LINE = re.compile(r"^\s*violation type:\s*\S")
VIOLATION_DETAIL = re.compile(r"^\s+(srcs:|bbox\s*=|comment:|congestion information:)")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise ReportError(f"cannot read {path}: {err}")


def read_metrics(path):
    try:
        data = json.loads(read_text(path))
    except ValueError as err:
        raise ReportError(f"{path} is not JSON: {err}")
    if not isinstance(data, dict):
        raise ReportError(f"{path} holds no metrics table")
    return data


def metric(data, key, path):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: metric {key} is missing or not a number ({value!r})")
    return value


# DETAILED ROUTING
# A clean route leaves an empty report, so the router's own count in its
# metrics must agree before an empty file is read as zero.
def count_violations(report_path, metrics_path):
    count = 0
    inside = False
    for number, line in enumerate(read_text(report_path).splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION_LINE.match(line):
            count += 1
            inside = True
        elif inside and VIOLATION_DETAIL.match(line):
            continue
        else:
            raise ReportError(f"{report_path}:{number}: unexpected line: {line.strip()}")

    reported = metric(read_metrics(metrics_path), DRC_METRIC, metrics_path)
    if reported != count:
        raise ReportError(f"{report_path} lists {count} violations, {metrics_path} counts {reported}")
    return count


# SLACK PER CORNER
def parse_derates(options_list, path):
    found = {}
    for options in options_list:
        words = options.split()
        try:
            value = float(words[-1])
        except (IndexError, ValueError):
            raise ReportError(f"{path}: derate without a factor: {options}")
        flags = set(words[:-1])
        for edge in ("-late", "-early"):
            if edge in flags or not flags & {"-late", "-early"}:
                kinds = flags & {"-cell_delay", "-net_delay", "-cell_check"}
                found.setdefault(edge, []).append((kinds, value))

    # A derate must cover both cell and net delays, by one plain line or by
    # one line for each.
    for edge, bound in (("-late", LATE_DERATE), ("-early", EARLY_DERATE)):
        entries = found.get(edge, [])
        for kind in ("-cell_delay", "-net_delay"):
            values = [value for kinds, value in entries if not kinds or kind in kinds]
            if not values:
                raise ReportError(f"{path}: no {edge} derate on {kind[1:]}s")
            short = [value for value in values if (value < bound if edge == "-late" else value > bound)]
            if short:
                raise ReportError(f"{path}: {edge} derate {short[0]} is short of {bound}")


def read_slacks(report_path, metrics_path):
    slacks = {}
    derates = []
    for number, line in enumerate(read_text(report_path).splitlines(), 1):
        if line.startswith("corner"):
            match = CORNER_LINE.match(line)
            if not match:
                raise ReportError(f"{report_path}:{number}: unparsed slack line: {line.strip()}")
            corner, check, text = match.groups()
            if corner not in CORNERS or check not in CHECKS:
                raise ReportError(f"{report_path}:{number}: unknown corner or check: {line.strip()}")
            if (corner, check) in slacks:
                raise ReportError(f"{report_path}:{number}: {corner} {check} given twice")
            try:
                value = float(text)
            except ValueError:
                raise ReportError(f"{report_path}:{number}: slack {text!r} is not a number")
            # OpenSTA gives an infinite slack where no path is constrained.
            if not math.isfinite(value) or abs(value) > 1e6:
                raise ReportError(f"{report_path}:{number}: {corner} {check} has no constrained path")
            slacks[corner, check] = value
        elif line.startswith("derate"):
            match = DERATE_LINE.match(line)
            if not match:
                raise ReportError(f"{report_path}:{number}: unparsed derate line: {line.strip()}")
            derates.append(match.group(1))

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{report_path}: no slack for {', '.join(missing)}")
    if not derates:
        raise ReportError(f"{report_path}: no derate section")
    parse_derates(derates, report_path)

    # The stock metrics take the worst over both corners, which the two
    # corners here must reproduce.
    metrics = read_metrics(metrics_path)
    for check, key in SLACK_METRICS.items():
        stock = metric(metrics, key, metrics_path)
        worst = min(slacks[corner, check] for corner in CORNERS)
        if abs(stock - worst) > METRIC_TOLERANCE_NS:
            raise ReportError(f"{check} slack {worst} ns over the corners, {metrics_path} has {stock} ns")

    return {corner: min(slacks[corner, check] for check in CHECKS) for corner in CORNERS}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read the sequencer's flow reports: DRC count and slack per corner.")
    parser.add_argument("work", help="the flow's work folder (WORK_HOME)")
    parser.add_argument("--platform", default="ihp-sg13g2")
    parser.add_argument("--design", default="haspr_seq")
    parser.add_argument("--variant", default="base")
    args = parser.parse_args(argv)

    tail = Path(args.platform) / args.design / args.variant
    reports = Path(args.work) / "reports" / tail
    logs = Path(args.work) / "logs" / tail
    try:
        violations = count_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
        slack = read_slacks(reports / "6_corners.rpt", logs / "6_report.json")
    except ReportError as err:
        print(f"flowreport: {err}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
