#!/usr/bin/env python3
"""Collect the model sweep's runs (signoff sim ... model_sweep) into the CSV tables of the datasheet."""
import argparse
import pathlib
import re
import sys

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
NEEDED = ("vdd_v", "temp_c", "model_access_ns", "model_split_mv", "model_read_failures",
          "i_array_na", "i_header_na", "i_clamp_na", "i_sequencer_na", "i_pins_na", "model_retention_na")


class SweepError(Exception):
    pass


def read_run(log):
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SweepError(f"{log}: unreadable figure in '{line.strip()}'")
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise SweepError(f"{log}: no figure for {', '.join(missing)}")
    return figures


def corner_of(folder, corners):
    for corner in corners:
        if folder.name == corner or folder.name.startswith(corner + "_"):
            return corner
    raise SweepError(f"{folder}: the run folder names no known corner")


def collect(roots, corners):
    rows, failed = [], []
    for root in roots:
        logs = sorted(pathlib.Path(root).glob("spec/model_sweep/*/command.log"))
        if not logs:
            raise SweepError(f"{root}: no model_sweep runs")
        for log in logs:
            corner = corner_of(log.parent, corners)
            try:
                rows.append((corner, read_run(log)))
            except SweepError as error:
                failed.append(f"{corner} {log.parent.name}: {error}")
    return rows, failed


def write_tables(rows, failed, run, out):
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    header = [f"# Model figures, written by scripts/sweep_table.py from {run}."]
    header += [f"# failed run: {line}" for line in failed]
    access = header + ["corner,vdd_v,temp_c,access_ns,split_mv,read_fail"]
    retention = header + ["corner,vdd_v,temp_c,array_na,header_na,clamp_na,sequencer_na,pins_na,total_na"]
    seen = set()
    for corner, f in sorted(rows, key=lambda item: (item[0], item[1]["vdd_v"], item[1]["temp_c"])):
        key = (corner, f["vdd_v"], f["temp_c"])
        if key in seen:
            continue
        seen.add(key)
        point = f"{corner},{f['vdd_v']:g},{f['temp_c']:g}"
        access.append(f"{point},{f['model_access_ns']:.4f},{f['model_split_mv']:.2f},{int(f['model_read_failures'] > 0)}")
        retention.append(f"{point},{f['i_array_na']:.4g},{f['i_header_na']:.4g},{f['i_clamp_na']:.4g},"
                         f"{f['i_sequencer_na']:.4g},{f['i_pins_na']:.4g},{f['model_retention_na']:.4g}")
    (out / "access.csv").write_text("\n".join(access) + "\n")
    (out / "retention.csv").write_text("\n".join(retention) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="+", help="--out folders of the sweep's signoff sim runs")
    parser.add_argument("--corners", required=True, help="corner names, with commas between them")
    parser.add_argument("--run", required=True, help="words that name the run, for the tables' header")
    parser.add_argument("--out", default="doc/sweeps")
    args = parser.parse_args(argv)
    try:
        rows, failed = collect(args.roots, args.corners.split(","))
        if not rows:
            raise SweepError("no run of the sweep gave figures")
        write_tables(rows, failed, args.run, args.out)
    except (SweepError, OSError) as error:
        print(f"sweep_table: {error}", file=sys.stderr)
        return 2
    print(f"points = {len(rows)}")
    print(f"failed_runs = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
