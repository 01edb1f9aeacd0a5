#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from pathlib import Path

TOP = "haspr_seq"
PORTS = [("CLK", "input"), ("RST_N", "input"), ("SLEEP", "input"),
         ("READY", "output"), ("WL_BLOCK", "output"), ("SLEEP_ACT", "output"),
         ("CLAMP", "output")]
SUPPLIES = ("VDD", "VSS")
REGISTER_PINS = ("Q", "Q_N")


class NetlistError(Exception):
    pass


def default_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# KIT PIN ORDER
def read_subckt_pins(path):
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise NetlistError(f"cannot read cell library {path}: {err}")

    # Join continuation lines before looking for headers.
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


# YOSYS JSON
def load_module(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as err:
        raise NetlistError(f"cannot read Yosys JSON {path}: {err}")
    try:
        module = data["modules"][TOP]
    except (KeyError, TypeError):
        raise NetlistError(f"module {TOP} not found in {path}")
    return module, str(data.get("creator", "Yosys"))


def check_ports(module):
    ports = module.get("ports", {})
    found = [(name, port.get("direction")) for name, port in ports.items()]
    if sorted(found) != sorted(PORTS):
        raise NetlistError(f"ports {found} differ from {PORTS}")
    bits = {}
    for name, _ in PORTS:
        port_bits = ports[name].get("bits", [])
        if len(port_bits) != 1 or not isinstance(port_bits[0], int):
            raise NetlistError(f"port {name} is not one connected bit: {port_bits}")
        if port_bits[0] in bits:
            raise NetlistError(f"ports {bits[port_bits[0]]} and {name} share one net")
        bits[port_bits[0]] = name
    return bits


def node_name(raw):
    name = re.sub(r"[^A-Za-z0-9_]", "_", raw)
    return name if name[:1].isalpha() else "n" + name


def name_nets(module, port_bits):
    names = dict(port_bits)
    taken = set(names.values()) | set(SUPPLIES)
    for raw, net in sorted(module.get("netnames", {}).items()):
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            name = node_name(raw if len(bits) == 1 else f"{raw}_{index}")
            while name in taken:
                name += "_"
            names[bit] = name
            taken.add(name)
    return names, taken


def natural_key(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


# NETLIST
def build_netlist(module, library):
    port_bits = check_ports(module)
    names, taken = name_nets(module, port_bits)
    drivers = {bit: f"port {name}" for bit, name in port_bits.items()
               if dict(PORTS)[name] == "input"}
    register_outputs = set()
    loads = {}
    instances = {}
    lines = []

    for cell_name in sorted(module.get("cells", {}), key=natural_key):
        cell = module["cells"][cell_name]
        kind = cell.get("type")
        if kind not in library:
            raise NetlistError(f"cell {cell_name}: type {kind} is not in the kit library")
        order = library[kind]
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        instance = "X" + re.sub(r"[^A-Za-z0-9_]", "_", cell_name)
        if instance in instances:
            raise NetlistError(f"cells {instances[instance]} and {cell_name} both become {instance}")
        instances[instance] = cell_name

        for pin in connections:
            if pin not in order or pin in SUPPLIES:
                raise NetlistError(f"cell {cell_name} ({kind}): pin {pin} has no place in the kit subcircuit")

        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            if pin not in connections:
                if directions.get(pin) != "output":
                    raise NetlistError(f"cell {cell_name} ({kind}): pin {pin} is not connected")
                name = f"{instance}_{pin}_open"
                nodes.append(name)
                taken.add(name)
                continue
            bits = connections[pin]
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise NetlistError(f"cell {cell_name} ({kind}): pin {pin} is tied to {bits}, expected a net")
            bit = bits[0]
            if bit not in names:
                name = f"net{bit}"
                while name in taken:
                    name += "_"
                names[bit] = name
                taken.add(name)
            if directions.get(pin) == "output":
                if bit in drivers:
                    raise NetlistError(f"net {names[bit]} is driven by {drivers[bit]} and {cell_name}.{pin}")
                drivers[bit] = f"{cell_name}.{pin}"
                if pin in REGISTER_PINS and "CLK" in order:
                    register_outputs.add(bit)
            elif directions.get(pin) == "input":
                loads.setdefault(bit, f"{cell_name}.{pin}")
            else:
                raise NetlistError(f"cell {cell_name} ({kind}): pin {pin} has no direction")
            nodes.append(names[bit])

        lines.append(" ".join([instance] + nodes + [kind]))

    for bit, load in loads.items():
        if bit not in drivers:
            raise NetlistError(f"net {names[bit]} at {load} has no driver")

    # Every output must come straight off a flip-flop, so no gate sits
    # between a register and the analog switches.
    for bit, name in port_bits.items():
        if dict(PORTS)[name] != "output":
            continue
        if bit not in drivers:
            raise NetlistError(f"output {name} has no driver")
        if bit not in register_outputs:
            raise NetlistError(f"output {name} is driven by {drivers[bit]}, not by a flip-flop")

    return lines


def write_netlist(json_path, library_path, out_path):
    module, creator = load_module(json_path)
    library = read_subckt_pins(library_path)
    lines = build_netlist(module, library)
    header = " ".join([TOP] + [name for name, _ in PORTS] + list(SUPPLIES))
    text = "\n".join(
        [f"* {TOP} generated by scripts/seq_spice.py from {Path(json_path).name} ({creator.split('(')[0].strip()})",
         f"* {len(lines)} kit cells, pin order from {Path(library_path).name}",
         f".subckt {header}"]
        + lines
        + [f".ends {TOP}", ""])
    Path(out_path).write_text(text)
    return len(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the sequencer netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("json", help="netlist written by Yosys write_json")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--library", default=default_library(),
                        help="kit standard-cell SPICE file (default from PDK_ROOT)")
    args = parser.parse_args(argv)
    if args.library is None:
        print("seq_spice: PDK_ROOT is not set and no --library given", file=sys.stderr)
        return 2
    try:
        count = write_netlist(args.json, args.library, args.output)
    except NetlistError as err:
        Path(args.output).unlink(missing_ok=True)
        print(f"seq_spice: {err}", file=sys.stderr)
        return 1
    print(f"cells = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
