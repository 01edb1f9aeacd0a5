#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import seq_spice  # noqa: E402
from seq_spice import PORTS, SUPPLIES, TOP, NetlistError  # noqa: E402


# KIT CELLS WITHOUT DEVICES
def empty_subckts(path):
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise NetlistError(f"cannot read cell library {path}: {err}")

    text = re.sub(r"\n\+", " ", text)
    empty = set()
    name = None
    devices = 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2:
            name, devices = words[1], 0
        elif keyword == ".ends":
            if name is not None and devices == 0:
                empty.add(name)
            name = None
        elif name is not None and not keyword.startswith("."):
            devices += 1
    return empty


# PIN DIRECTIONS
# Yosys gives a cell the directions of its connected pins only. A dummy load
# from the clock tree builder has an open output, so the blackbox modules that
# Yosys read from Liberty supply the rest.
def add_directions(module, path):
    try:
        modules = json.loads(Path(path).read_text())["modules"]
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise NetlistError(f"cannot read cell modules from {path}: {err}")
    for cell in module.get("cells", {}).values():
        ports = modules.get(cell.get("type"), {}).get("ports", {})
        directions = cell.setdefault("port_directions", {})
        for pin, port in ports.items():
            directions.setdefault(pin, port.get("direction"))


# PHYSICAL CELLS
def drop_empty_cells(module, empty):
    kept = {}
    dropped = {}
    for cell_name, cell in module.get("cells", {}).items():
        kind = cell.get("type")
        if kind in empty:
            if cell.get("connections"):
                raise NetlistError(f"cell {cell_name} ({kind}) has no devices but has signal pins connected")
            dropped[kind] = dropped.get(kind, 0) + 1
        else:
            kept[cell_name] = cell
    return dict(module, cells=kept), dropped


def cell_counts(module):
    counts = {}
    for cell in module.get("cells", {}).values():
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    return counts


def write_netlist(json_path, library_path, out_path):
    module, creator = seq_spice.load_module(json_path)
    library = seq_spice.read_subckt_pins(library_path)
    add_directions(module, json_path)
    module, dropped = drop_empty_cells(module, empty_subckts(library_path))
    lines = seq_spice.build_netlist(module, library)

    kept = cell_counts(module)
    header = " ".join([TOP] + [name for name, _ in PORTS] + list(SUPPLIES))
    summary = ", ".join(f"{count} {kind}" for kind, count in sorted(kept.items()))
    fill = ", ".join(f"{count} {kind}" for kind, count in sorted(dropped.items())) or "none"
    notes = []
    if any(kind.startswith("sg13g2_antenna") for kind in kept):
        notes.append("* antenna cells hold dantenna and dpantenna, from the kit diode models")
    text = "\n".join(
        [f"* {TOP} after place and route, from {Path(json_path).name} ({creator.split('(')[0].strip()})",
         f"* {len(lines)} kit cells: {summary}",
         f"* left out, no devices: {fill}"]
        + notes
        + [f".subckt {header}"]
        + lines
        + [f".ends {TOP}", ""])
    Path(out_path).write_text(text)
    return len(lines), sum(dropped.values())


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write the routed sequencer as a SPICE subcircuit of kit cells, without fill.")
    parser.add_argument("json", help="routed netlist with every instance, as Yosys write_json")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--library", default=seq_spice.default_library(),
                        help="kit standard-cell SPICE file (default from PDK_ROOT)")
    args = parser.parse_args(argv)
    if args.library is None:
        print("seq_final_spice: PDK_ROOT is not set and no --library given", file=sys.stderr)
        return 2
    try:
        cells, fill = write_netlist(args.json, args.library, args.output)
    except NetlistError as err:
        Path(args.output).unlink(missing_ok=True)
        print(f"seq_final_spice: {err}", file=sys.stderr)
        return 1
    print(f"cells = {cells}")
    print(f"fill_cells = {fill}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
