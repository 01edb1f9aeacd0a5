#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

from haspr import bitline, depletion, snm  # noqa: E402

# name: (vdd, temp, colour)
CORNERS = {
    "tt_1p20V_25C": (1.20, 25.0, "#222222"),
    "ss_1p08V_m20C": (1.08, -20.0, "#1f5fbf"),
    "ff_1p32V_85C": (1.32, 85.0, "#c0392b"),
    "sf_1p08V_m20C": (1.08, -20.0, "#27944a"),
    "fs_1p08V_85C": (1.08, 85.0, "#d68910"),
}
SIZE = (6.0, 4.0)  # inches at 100 dpi
DPI = 100
PALETTE = 64

ACCESS_COLUMNS = ("corner", "vdd_v", "temp_c", "access_ns", "split_mv", "read_fail")
RETENTION_COLUMNS = ("corner", "vdd_v", "temp_c", "array_na", "header_na", "clamp_na",
                     "sequencer_na", "pins_na", "total_na")
RETENTION_BLOCKS = (("array_na", "array"), ("header_na", "header"), ("sequencer_na", "sequencer"),
                    ("clamp_na", "clamp buffer"), ("pins_na", "input pins"))
TOTAL_TOLERANCE = 0.01  # of the total, against the sum of the blocks
SAME = 1e-6


class PlotError(Exception):
    pass


def corner_of(name, where):
    if name not in CORNERS:
        raise PlotError(f"{where}: '{name}' is not one of the corners {', '.join(CORNERS)}")
    return CORNERS[name]


def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=SIZE, dpi=DPI, squeeze=False)
    return figure, list(axes[0])


def note(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="#555555", ha="left", va="bottom")


def save(figure, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI)
    plt.close(figure)

    # An adaptive palette keeps each plot to a few tens of kilobytes
    with Image.open(out) as image:
        reduced = image.convert("RGB").quantize(colors=PALETTE)
    reduced.save(out, optimize=True)
    return out


# READ BUTTERFLY

def butterfly_curves(runs):
    curves = {}
    for run in runs:
        found = sorted(Path(run).rglob("snm_read.txt"))
        if not found:
            raise PlotError(f"{run}: no snm_read.txt under the run folder")
        for path in found:
            corner = path.parent.name
            corner_of(corner, path)
            if corner in curves:
                raise PlotError(f"{path}: a second butterfly for {corner}")
            try:
                sweep, true_out, complement_out = snm.read_butterfly(path)
                smallest, _, _ = snm.margin(sweep, true_out, complement_out)
            except snm.ButterflyError as error:
                raise PlotError(str(error)) from None
            curves[corner] = (np.array(sweep), np.array(true_out), np.array(complement_out), smallest)
    return curves


def plot_butterfly(runs, out, label):
    curves = butterfly_curves(runs)
    figure, (axes,) = new_figure()
    top = 0.0
    for corner in CORNERS:
        if corner not in curves:
            continue
        sweep, true_out, complement_out, smallest = curves[corner]
        colour = CORNERS[corner][2]
        axes.plot(sweep, true_out, color=colour, lw=1.2, label=f"{corner}  {smallest * 1e3:.1f} mV")
        axes.plot(complement_out, sweep, color=colour, lw=1.2)
        top = max(top, sweep.max())
    axes.set_xlim(0, top * 1.02)
    axes.set_ylim(0, top * 1.02)
    axes.set_aspect("equal")
    axes.set_xlabel("QB (V)")
    axes.set_ylabel("Q (V)")
    axes.set_title("Read butterfly, wordline and bitlines at VDD", fontsize=10)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0), frameon=False,
                title="read SNM", title_fontsize=7)
    note(figure, label)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, out)


# BITLINE CAPACITANCE

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}: garbled figure in {line.strip()!r}") from None
    return figures


def module_at(column, corner_laws, bias, vdd, node=bitline.BITLINE):
    # bitline.module_figure at any bias: the sense node follows the bitline through the
    # conducting isolation device, so both sit at the same bias.
    _, sense = bitline.sense_node(column, node)
    load = bitline.group_load(column, (node, sense))
    total = 0.0
    for net in (node, sense):
        wire = sum(c.value for c in load.capacitors if net in c.nets)
        parts = depletion.budget(bitline.node_devices(load, net, bias, vdd), corner_laws, wire=wire)
        total += parts["total"]
    return total


def bitline_runs(runs, top=bitline.TOP):
    results = {}
    for run in runs:
        run = Path(run)
        logs = sorted(run.rglob("command.log"))
        if not logs:
            raise PlotError(f"{run}: no command.log under the run folder")
        netlist_file = run / "netlists" / f"{top}.spice"
        if not netlist_file.is_file():
            raise PlotError(f"{run}: no extracted netlist {netlist_file.relative_to(run)}")
        column = bitline.read_column([netlist_file], top)
        for log in logs:
            corner = log.parent.name
            corner_of(corner, log)
            figures = read_figures(log)
            for name in ("vdd_v", "module_ff", "measured_ff"):
                if name not in figures:
                    raise PlotError(f"{log}: no {name}, so the bitline run did not finish")
            corner_laws = depletion.load_params(log.parent / "depletion" / f"{corner}.json")
            vdd = figures["vdd_v"]
            at_precharge = module_at(column, corner_laws, vdd, vdd) * 1e15
            if abs(at_precharge - figures["module_ff"]) > 1e-3 * figures["module_ff"]:
                raise PlotError(f"{log}: the module gives {at_precharge:.3f} fF on {netlist_file} at "
                                f"{vdd} V, the run printed {figures['module_ff']} fF")
            bias = np.linspace(0.0, vdd, 61)
            curve = np.array([module_at(column, corner_laws, v, vdd) for v in bias]) * 1e15
            results[corner] = dict(vdd=vdd, bias=bias, module=curve,
                                   module_ff=figures["module_ff"], measured_ff=figures["measured_ff"])
    return results


def plot_bitline(runs, out, label):
    results = bitline_runs(runs)
    figure, (axes,) = new_figure()
    for corner in CORNERS:
        if corner not in results:
            continue
        result = results[corner]
        colour = CORNERS[corner][2]
        error = 100 * (result["module_ff"] - result["measured_ff"]) / result["measured_ff"]
        axes.plot(result["bias"], result["module"], color=colour, lw=1.2,
                  label=f"{corner}  {error:+.1f}%")
        axes.plot(result["vdd"], result["measured_ff"], "o", color=colour, ms=5, mfc="none")
    axes.plot([], [], "o", color="#555555", mfc="none", label="extracted column, measured")
    axes.set_xlabel("bitline voltage (V)")
    axes.set_ylabel("bitline capacitance (fF)")
    axes.set_title("Bitline of the drawn column, with the sense node behind ISO", fontsize=10)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, loc="lower left", frameon=False, title="module error at precharge", title_fontsize=7)
    note(figure, label)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, out)


# MODEL SWEEPS

def read_sweep(path, columns):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    header = None
    rows = []
    seen = set()
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = [field.strip() for field in text.split(",")]
        if header is None:
            if tuple(fields) != columns:
                raise PlotError(f"{path}:{number}: expected the header {','.join(columns)}, got {text!r}")
            header = fields
            continue
        if len(fields) != len(columns):
            raise PlotError(f"{path}:{number}: expected {len(columns)} fields, got {len(fields)}")
        corner_of(fields[0], f"{path}:{number}")
        row = {"corner": fields[0]}
        for name, field in zip(columns[1:], fields[1:]):
            try:
                value = float(field)
            except ValueError:
                raise PlotError(f"{path}:{number}: {name} is not a number ({field!r})") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: {name} is not finite")
            row[name] = value
        check_row(row, path, number)
        key = (row["corner"], round(row["vdd_v"], 6), round(row["temp_c"], 6))
        if key in seen:
            raise PlotError(f"{path}:{number}: a second row for {key[0]} at {key[1]} V and {key[2]} C")
        seen.add(key)
        rows.append(row)
    if header is None:
        raise PlotError(f"{path}: no header line")
    if not rows:
        raise PlotError(f"{path}: no data rows")
    return rows


def check_row(row, path, number):
    where = f"{path}:{number}"
    if not 0 < row["vdd_v"] < 2:
        raise PlotError(f"{where}: supply of {row['vdd_v']} V is out of range")
    if not -60 <= row["temp_c"] <= 150:
        raise PlotError(f"{where}: temperature of {row['temp_c']} C is out of range")
    if "access_ns" in row:
        if row["access_ns"] <= 0:
            raise PlotError(f"{where}: access time is not positive")
        if row["read_fail"] != int(row["read_fail"]) or row["read_fail"] < 0:
            raise PlotError(f"{where}: read_fail is not a count")
    if "total_na" in row:
        blocks = [row[name] for name, _ in RETENTION_BLOCKS]
        if min(blocks) < 0 or row["total_na"] <= 0:
            raise PlotError(f"{where}: a current is negative")
        if abs(sum(blocks) - row["total_na"]) > TOTAL_TOLERANCE * row["total_na"]:
            raise PlotError(f"{where}: the blocks add up to {sum(blocks):.4g} nA, the total is "
                            f"{row['total_na']:.4g} nA")


def at_nominal(rows, corner, fixed, sweep):
    # Rows of one corner with the other axis at the corner's own value, in order of the sweep
    nominal = dict(vdd_v=CORNERS[corner][0], temp_c=CORNERS[corner][1])[fixed]
    chosen = [row for row in rows if row["corner"] == corner and abs(row[fixed] - nominal) < SAME]
    return sorted(chosen, key=lambda row: row[sweep])


def plot_access(csv, out, label):
    rows = read_sweep(csv, ACCESS_COLUMNS)
    figure, axes = new_figure(2)
    panels = ((axes[0], "vdd_v", "temp_c", "VDD (V)", "{:g} C"), (axes[1], "temp_c", "vdd_v", "temperature (C)", "{:g} V"))
    for panel, sweep, fixed, xlabel, fixed_text in panels:
        drawn = 0
        for corner in CORNERS:
            chosen = at_nominal(rows, corner, fixed, sweep)
            if not chosen:
                continue
            drawn += 1
            colour = CORNERS[corner][2]
            x = [row[sweep] for row in chosen]
            y = [row["access_ns"] for row in chosen]
            nominal = CORNERS[corner][1 if fixed == "temp_c" else 0]
            panel.plot(x, y, "-", color=colour, lw=1.2, marker=".", ms=4,
                       label=f"{corner.split('_')[0]}, {fixed_text.format(nominal)}")
            failed = [(row[sweep], row["access_ns"]) for row in chosen if row["read_fail"] > 0]
            if failed:
                panel.plot(*zip(*failed), "x", color=colour, ms=7, mew=1.5)
        if not drawn:
            raise PlotError(f"{csv}: no corner has rows at its own {'temperature' if fixed == 'temp_c' else 'supply'}")
        panel.set_xlabel(xlabel)
        panel.grid(True, lw=0.3)
        panel.legend(fontsize=7, frameon=False)
    axes[0].set_ylabel("access time (ns)")
    axes[1].sharey(axes[0])
    figure.suptitle("Access time, clock edge to DOUT (x: a read failed)", fontsize=10)
    note(figure, label)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, out)


def plot_retention(csv, out, label):
    rows = read_sweep(csv, RETENTION_COLUMNS)
    figure, axes = new_figure(2)
    drawn = []
    for corner in CORNERS:
        chosen = at_nominal(rows, corner, "vdd_v", "temp_c")
        if not chosen:
            continue
        drawn.append(corner)
        axes[0].plot([row["temp_c"] for row in chosen], [row["total_na"] for row in chosen], "-",
                     color=CORNERS[corner][2], lw=1.2, marker=".", ms=4,
                     label=f"{corner.split('_')[0]}, {CORNERS[corner][0]:g} V")
    if not drawn:
        raise PlotError(f"{csv}: no corner has rows at its own supply")
    axes[0].set_title("Whole macro", fontsize=9)
    axes[0].set_ylabel("retention current (nA)")

    # BLOCKS AT ONE CORNER
    corner = "tt_1p20V_25C" if "tt_1p20V_25C" in drawn else drawn[0]
    chosen = at_nominal(rows, corner, "vdd_v", "temp_c")
    temps = [row["temp_c"] for row in chosen]
    for (name, text), style in zip(RETENTION_BLOCKS, ("-", "--", "-.", ":", (0, (1, 3)))):
        values = [row[name] for row in chosen]
        if max(values) > 0:
            axes[1].plot(temps, values, linestyle=style, color="#222222", lw=1.1, label=text)
    axes[1].set_title(f"By block, {corner.split('_')[0]} {CORNERS[corner][0]:g} V", fontsize=9)
    for panel in axes:
        panel.set_yscale("log")
        panel.set_xlabel("temperature (C)")
        panel.grid(True, which="both", lw=0.3)
        panel.legend(fontsize=7, frameon=False)
    figure.suptitle("Retention current in sleep, clock stopped", fontsize=10)
    note(figure, label)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, out)


# SLEEP TIMING

TIMING_SIGNALS = ("CLK", "SLEEP", "READY", "WL_BLOCK", "SLEEP_ACT", "CLAMP", "CE", "DOUT")


def read_timing(path):
    rows, edges, accesses, gaps = [], [], [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.strip().split(",")
        kind = fields[0]
        try:
            if kind == "row" and len(fields) == 2 + len(TIMING_SIGNALS):
                rows.append((float(fields[1]), fields[2:]))
            elif kind == "edge" and len(fields) == 3:
                edges.append((float(fields[1]), fields[2]))
            elif kind == "access" and len(fields) == 4:
                accesses.append((float(fields[1]), fields[2], fields[3]))
            elif kind == "gap" and len(fields) == 3:
                gaps.append((float(fields[1]), float(fields[2])))
            elif kind in ("row", "edge", "access", "gap"):
                raise PlotError(f"{path}:{number}: garbled {kind} line")
        except ValueError:
            raise PlotError(f"{path}:{number}: garbled {kind} line") from None
    if not rows or not edges:
        raise PlotError(f"{path}: no recorded values")
    return rows, edges, accesses, gaps


def plot_timing(path, out, label, start=10.0):
    rows, edges, accesses, gaps = read_timing(path)
    squeeze = 12.0  # ns of drawing left for each clock stop

    def place(t):
        shift = 0.0
        for begin, end in gaps:
            if t > end:
                shift += (end - begin) - squeeze
            elif t > begin:
                return begin - shift + squeeze * (t - begin) / (end - begin)
        return t - shift

    stop = rows[-1][0] + 10.0
    before = [row for row in rows if row[0] <= start]
    shown = before[-1:] + [row for row in rows if row[0] > start]
    if not shown or any(set("".join(values)) & set("xz") for _, values in shown):
        raise PlotError(f"{path}: unknown values after {start} ns")
    times = [max(t, start) for t, _ in shown]
    figure, (axes,) = new_figure()
    height = 0.7
    for index, name in enumerate(TIMING_SIGNALS):
        base = len(TIMING_SIGNALS) - 1 - index
        values = [values[index] for _, values in shown]
        changes = [(t, value) for number, (t, value) in enumerate(zip(times, values))
                   if number == 0 or value != values[number - 1]]
        if name == "DOUT":
            starts = [t for t, _ in changes]
            for (t0, value), t1 in zip(changes, starts[1:] + [stop]):
                x0, x1 = place(t0), place(t1)
                slope = min(0.6, (x1 - x0) / 3)
                outline = [(x0, base + height / 2), (x0 + slope, base + height), (x1 - slope, base + height),
                           (x1, base + height / 2), (x1 - slope, base), (x0 + slope, base), (x0, base + height / 2)]
                axes.plot(*zip(*outline), color="#222222", lw=1.0)
                if x1 - x0 > 8:
                    text = "low" if int(value, 16) == 0 else value.upper()
                    axes.text((x0 + x1) / 2, base + height / 2, text, fontsize=7, ha="center", va="center")
        else:
            levels = [base + (height if value == "1" else 0) for _, value in changes]
            axes.step([place(t) for t, _ in changes] + [place(stop)], levels + [levels[-1]], where="post",
                      color="#222222", lw=1.1)
        axes.text(place(start) - 2, base + height / 2, name, fontsize=8, ha="right", va="center")

    # EDGES AND ACCESSES
    for t, name in edges:
        if not name:
            continue
        axes.axvline(place(t), color="#999999", lw=0.6, ls="--", zorder=0)
        axes.text(place(t), len(TIMING_SIGNALS) - 0.15, name, fontsize=8, ha="center", va="bottom")
    ce_base = len(TIMING_SIGNALS) - 1 - TIMING_SIGNALS.index("CE")
    for t, name, outcome in accesses:
        if name:
            axes.text(place(t) + 1.0, ce_base - 0.08, outcome, fontsize=6, ha="left", va="top",
                      color="#1f5fbf" if outcome == "served" else "#c0392b")
    for begin, end in gaps:
        for offset in (-0.8, 0.8):
            centre = place((begin + end) / 2) + offset
            axes.plot([centre - 0.6, centre + 0.6], [-0.3, len(TIMING_SIGNALS) - 0.3], color="#555555", lw=0.8)
        axes.text(place((begin + end) / 2), -0.55, "clock stopped", fontsize=6, ha="center", va="top")

    axes.set_xlim(place(start) - 22, place(stop))
    axes.set_ylim(-0.9, len(TIMING_SIGNALS) + 0.4)
    axes.axis("off")
    axes.set_title("Sleep entry and release", fontsize=10)
    note(figure, label)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, out)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/plots.py")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, what in (("butterfly", "snm run folders"), ("bitline", "bitline run folders")):
        command = commands.add_parser(name)
        command.add_argument("runs", nargs="+", help=what)
        command.add_argument("--out", required=True)
        command.add_argument("--label", default="")
    for name in ("access", "retention", "timing"):
        command = commands.add_parser(name)
        command.add_argument("data")
        command.add_argument("--out", required=True)
        command.add_argument("--label", default="")
    args = parser.parse_args(argv)

    try:
        if args.command == "butterfly":
            out = plot_butterfly(args.runs, args.out, args.label)
        elif args.command == "bitline":
            out = plot_bitline(args.runs, args.out, args.label)
        elif args.command == "access":
            out = plot_access(args.data, args.out, args.label)
        elif args.command == "retention":
            out = plot_retention(args.data, args.out, args.label)
        else:
            out = plot_timing(args.data, args.out, args.label)
    except (PlotError, bitline.BitlineError, depletion.DepletionError, bitline.NetlistError, OSError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 2
    print(f"wrote {out} ({out.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
