import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from haspr import depletion, netlist
from haspr.depletion import DepletionError
from haspr.netlist import NetlistError

TOP = "haspr_column"
BITLINE = "bl"
ISOLATION_GATE = "iso"
STORAGE_NODES = 16

# Parameters and defaults of the kit's sg13_lv_nmos and sg13_lv_pmos wrappers (sg13g2_moslv_mod.lib)
WRAPPER_PARAMS = {"w", "l", "ng", "m", "mm_ok", "as", "ad", "pd", "ps", "trise", "z1", "z2", "wmin",
                  "rfmode", "pre_layout"}
WRAPPER_DEFAULTS = {"ng": 1, "m": 1, "as": 0, "ad": 0, "pd": 0, "ps": 0,
                    "z1": 0.34e-6, "z2": 0.38e-6, "wmin": 0.15e-6, "rfmode": 0}
WRAPPER_AS_ZERO = 1e-50

# Levels of the column's ports during the measurement; WL* are low and DOUT is left to its driver
PORT_LEVELS = {
    "vdd": "vdd", "vddp": "vdd", "vgnd": "0", "vss": "0",
    "pre_n": "vdd",  # precharge off
    "iso": "0",      # isolation conducting
    "sae": "0", "wden": "0", "clamp": "0",
    "ole": "0", "oleb": "vdd", "le": "0", "leb": "vdd", "din": "0",
}
REQUIRED_PORTS = ("vdd", "vddp", "vgnd", "vss", "pre_n", "iso", "sae", "wden")
OUTPUT_PORTS = ("dout",)
WORDLINE = re.compile(r"wl\d+")
BULK_LEVELS = {"vss": 0.0, "0": 0.0, "gnd": 0.0, "vdd": 1.0, "vddp": 1.0}  # in units of VDD

# MEASUREMENT
# The window is centred on the precharge level, so a junction's mean capacitance over it equals
# its capacitance at VDD to second order. Two currents cancel a leakage that is the same in both.
WINDOW_V = 0.1
START_ABOVE_V = 0.1
STEP_CURRENTS = (2e-6, 4e-6)
STEP_DELAY = 20e-12
STEP_RISE = 10e-12
LINEARITY_LIMIT_PCT = 5.0
RATE_LIMIT_PCT = 2.0


class BitlineError(Exception):
    pass


# COLUMN NETLIST

@dataclass
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    fingers: int
    multiplier: int
    ad: float
    as_: float
    pd: float
    ps: float
    estimated: bool


@dataclass
class Column:
    name: str
    ports: list
    transistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    others: list = field(default_factory=list)
    nets: set = field(default_factory=set)


def wrapper_estimate(width, fingers, z1, z2, wmin):
    finger = max(width / fingers, wmin)
    if fingers % 2:
        area = finger * (z1 + (fingers - 1) / 2 * z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
        return area, area, perimeter, perimeter
    inner = max(fingers - 2, 0) / 2
    return (finger * z2 / 2 * fingers,
            finger * (2 * z1 + inner * z2),
            (finger + z2) * fingers,
            2 * (finger * (2 + inner) + 2 * z1 + inner * z2))


def kit_transistor(path, model, nodes, params, scope, where):
    if len(nodes) != 4:
        raise NetlistError(f"{where}{path}: {model} needs four nodes (d g s b), got {len(nodes)}")
    unknown = sorted(set(params) - WRAPPER_PARAMS)
    if unknown:
        raise NetlistError(f"{where}{path}: {model} has no parameter {', '.join(unknown)}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}{path}: {model} lacks {key}")
    values = dict(WRAPPER_DEFAULTS)
    values.update({key: netlist._resolve(text, scope, where) for key, text in params.items()})
    for key in ("w", "l"):
        if values[key] <= 0:
            raise NetlistError(f"{where}{path}: {key} must be positive")
    for key in ("ad", "as", "pd", "ps"):
        if values[key] < 0:
            raise NetlistError(f"{where}{path}: {key} is negative")
    fingers, multiplier = values["ng"], values["m"]
    if fingers < 1 or multiplier < 1 or fingers != int(fingers) or multiplier != int(multiplier):
        raise NetlistError(f"{where}{path}: ng and m must be whole and positive")
    if values["rfmode"] != 0:
        raise NetlistError(f"{where}{path}: rfmode devices are not budgeted")

    # The wrapper replaces all four junction figures when as is zero, even where ad and pd are given.
    estimated = values["as"] <= WRAPPER_AS_ZERO
    if estimated:
        ad, as_, pd, ps = wrapper_estimate(values["w"], int(fingers), values["z1"], values["z2"], values["wmin"])
    else:
        ad, as_, pd, ps = values["ad"], values["as"], values["pd"], values["ps"]
    drain, gate, source, bulk = nodes
    return Transistor(path, model, drain, gate, source, bulk, values["w"], int(fingers), int(multiplier),
                      ad, as_, pd, ps, estimated)


def read_column(files, top=TOP):
    parsed = netlist.read(files)
    top = top.lower()
    if top not in parsed.subckts:
        have = ", ".join(sorted(parsed.subckts)) or "none"
        raise NetlistError(f"subcircuit '{top}' not found (have: {have})")
    base = {}
    for key, text in parsed.params.items():
        base[key] = netlist._resolve(text, base, ".param: ")
    column = Column(top, list(parsed.subckts[top].ports))

    def walk(subckt, prefix, mapping, scope, stack):
        if subckt.name in stack:
            raise NetlistError(f"subcircuit {subckt.name} instantiates itself")

        def net(name):
            if name in mapping:
                return mapping[name]
            if name in parsed.globals:
                return name
            return prefix + name

        for port in subckt.ports:
            column.nets.add(net(port))
        for where, tokens in subckt.elements:
            name = tokens[0]
            path = prefix + name
            nodes, params = netlist._split_params(tokens[1:], where)
            if name[0] in "xm":
                if len(nodes) < 2:
                    raise NetlistError(f"{where}{name} has no model or subcircuit name")
                model, nodes = nodes[-1], nodes[:-1]
                flat = [net(n) for n in nodes]
                column.nets.update(flat)
                if model in netlist.KIT_MOS:
                    column.transistors.append(kit_transistor(path, model, flat, params, scope, where))
                elif name[0] == "x" and model in parsed.subckts:
                    child = parsed.subckts[model]
                    if len(nodes) != len(child.ports):
                        raise NetlistError(
                            f"{where}{name} has {len(nodes)} nodes, {model} has {len(child.ports)} ports")
                    multiplier = params.pop("m", None)
                    if multiplier is not None and netlist._resolve(multiplier, scope, where) != 1:
                        raise NetlistError(f"{where}m= on subcircuit instance {name}; write the instances out")
                    child_scope = netlist._scope(child, params, scope, where)
                    walk(child, path + ".", dict(zip(child.ports, flat)), child_scope, stack | {subckt.name})
                elif model.startswith("sg13"):
                    column.others.append((path, model, tuple(flat)))
                else:
                    raise NetlistError(f"{where}unknown subcircuit '{model}' in {name}")
            elif name[0] == "c":
                if len(nodes) != 3:
                    raise NetlistError(f"{where}capacitor {name} needs two nodes and a value")
                flat = (net(nodes[0]), net(nodes[1]))
                column.nets.update(flat)
                value = netlist._resolve(nodes[2], scope, where)
                if not math.isfinite(value) or value < 0:
                    raise NetlistError(f"{where}capacitor {name} has no finite, non-negative value")
                column.capacitors.append(netlist.Capacitor(path, flat, value))
            else:
                flat = tuple(net(n) for n in nodes)
                column.nets.update(flat)
                column.others.append((path, name[0], flat))

    walk(parsed.subckts[top], "", {}, base, frozenset())
    return column


# MODULE FIGURE

@dataclass
class GroupLoad:
    nodes: tuple
    junctions: list = field(default_factory=list)  # (transistor, side, area, perimeter)
    capacitors: list = field(default_factory=list)
    inner: list = field(default_factory=list)
    gates: list = field(default_factory=list)


def sense_node(column, node=BITLINE, gate=ISOLATION_GATE):
    found = [t for t in column.transistors
             if t.model == "sg13_lv_pmos" and t.gate == gate and node in (t.drain, t.source)]
    if len(found) != 1:
        names = ", ".join(t.name for t in found) or "none"
        raise BitlineError(f"expected one PMOS isolation device from {node} with its gate on {gate}, found {names}")
    device = found[0]
    other = device.source if device.drain == node else device.drain
    if other == node:
        raise BitlineError(f"isolation device {device.name} has both sides on {node}")
    return device, other


def group_load(column, nodes):
    nodes = tuple(nodes)
    for node in nodes:
        if node not in column.nets:
            raise BitlineError(f"node '{node}' not found in {column.name}")
    load = GroupLoad(nodes)
    for device in column.transistors:
        if device.bulk in nodes:
            raise BitlineError(f"{device.name} has its bulk on {device.bulk}")
        for side, net, area, perimeter in (("drain", device.drain, device.ad, device.pd),
                                           ("source", device.source, device.as_, device.ps)):
            if net in nodes:
                load.junctions.append((device, side, net, area, perimeter))
        if device.gate in nodes:
            load.gates.append(device.name)
    for capacitor in column.capacitors:
        ends = [end in nodes for end in capacitor.nets]
        if all(ends):
            load.inner.append(capacitor)
        elif any(ends):
            load.capacitors.append(capacitor)
    for name, kind, flat in column.others:
        if set(flat) & set(nodes):
            raise BitlineError(f"{name} ({kind}) touches {', '.join(sorted(set(flat) & set(nodes)))}, "
                               f"and only kit MOS devices and capacitors can be budgeted")
    return load


def node_devices(load, node, bias, vdd):
    devices = []
    for device, side, net, area, perimeter in load.junctions:
        if net != node:
            continue
        if device.bulk not in BULK_LEVELS:
            raise BitlineError(f"{device.name}: bulk on '{device.bulk}', which has no known level")
        bulk = BULK_LEVELS[device.bulk] * vdd
        reverse = bias - bulk if device.model == "sg13_lv_nmos" else bulk - bias
        devices.append(depletion.Device(device.model, device.width, area, perimeter, reverse,
                                        device.multiplier, f"{device.name}:{side}"))
    return devices


def module_figure(column, corner_laws, vdd, node=BITLINE):
    if node not in column.nets:
        raise BitlineError(f"node '{node}' not found in {column.name}")
    isolation, sense = sense_node(column, node)
    load = group_load(column, (node, sense))
    figure = {"sense_node": sense, "isolation": isolation.name, "load": load}
    for part, net in (("bitline", node), ("sense", sense)):
        wire = sum(c.value for c in load.capacitors if net in c.nets)
        figure[part] = depletion.budget(node_devices(load, net, vdd, vdd), corner_laws, wire=wire)
    figure["total"] = figure["bitline"]["total"] + figure["sense"]["total"]
    return figure


# MEASUREMENT

def port_connections(column):
    missing = [port for port in REQUIRED_PORTS if port not in column.ports]
    if missing:
        raise BitlineError(f"{column.name} lacks the ports {', '.join(missing)}")
    nodes = []
    for port in column.ports:
        if port in PORT_LEVELS:
            nodes.append(PORT_LEVELS[port])
        elif WORDLINE.fullmatch(port):
            nodes.append("0")
        elif port in OUTPUT_PORTS:
            nodes.append(port)
        else:
            raise BitlineError(f"port '{port}' of {column.name} has no level in the measurement")
    return nodes


def storage_levels(column, count=STORAGE_NODES):
    # Cells alternate, so the bitline sees both stored values.
    levels = {}
    for index in range(count):
        true_high = index % 2 == 0
        for name, high in ((f"q{index}", true_high), (f"qb{index}", not true_high)):
            if name not in column.nets:
                raise BitlineError(f"storage node '{name}' not found in {column.name}")
            levels[name] = high
    return levels


def measure_deck(column, header, netlist_file, vdd, expected, node=BITLINE, storage=None, complement="blb"):
    instance = "xcol"
    probe = f"{instance}.{node}"
    top, bottom = vdd + WINDOW_V / 2, vdd - WINDOW_V / 2
    ics = [f"v({probe})={vdd + START_ABOVE_V:.6g}"]
    if complement in column.nets:
        ics.append(f"v({instance}.{complement})={vdd:.6g}")
    for name, high in (storage or {}).items():
        ics.append(f"v({instance}.{name})={vdd if high else 0:.6g}")
    # The run is sized for three times the expected capacitance, so a large miss still crosses the window.
    sweep = (START_ABOVE_V + WINDOW_V) * 3 * expected / min(STEP_CURRENTS)
    stop = STEP_DELAY + STEP_RISE + sweep
    step = sweep / 6000

    lines = [
        f"* bitline capacitance of {column.name}, current step around the precharge level",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist_file).resolve()}",
        "",
        f"vvdd vdd 0 dc {vdd:.6g}",
        f"{instance} {' '.join(port_connections(column))} {column.name}",
        "",
        "* STEP",
        f"gstep {probe} 0 step 0 1",
        f"vstep step 0 pwl(0 0 {STEP_DELAY:.6g} 0 {STEP_DELAY + STEP_RISE:.6g} 1)",
        ".ic " + " ".join(ics),
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
    ]
    for index, current in enumerate(STEP_CURRENTS):
        lines += [
            f"alter gstep gain={current:.6g}",
            f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
            f"meas tran top{index} when v({probe})={top:.9g} fall=1",
            f"meas tran mid{index} when v({probe})={vdd:.9g} fall=1",
            f"meas tran bottom{index} when v({probe})={bottom:.9g} fall=1",
            f"print top{index} mid{index} bottom{index}",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


FIGURE = re.compile(r"^\s*(top|mid|bottom)(\d)\s*=\s*(\S+)\s*$")


def read_crossings(text):
    crossings = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                crossings[(match.group(1), int(match.group(2)))] = float(match.group(3))
            except ValueError:
                raise BitlineError(f"ngspice printed a garbled figure: {line.strip()}") from None
    expected = [(edge, index) for index in range(len(STEP_CURRENTS)) for edge in ("top", "mid", "bottom")]
    missing = [f"{edge}{index}" for edge, index in expected if edge_missing(crossings, edge, index)]
    if missing:
        raise BitlineError(f"the bitline did not cross the window ({', '.join(missing)} missing)")
    return crossings


def edge_missing(crossings, edge, index):
    value = crossings.get((edge, index))
    return value is None or not math.isfinite(value)


def capacitance(crossings):
    # C = dQ/dV between the window's edges, at each current, then the difference of the two
    # currents, which drops any leakage common to both runs.
    low, high = STEP_CURRENTS
    spans = [crossings[("bottom", i)] - crossings[("top", i)] for i in range(2)]
    if min(spans) <= 0:
        raise BitlineError("the window's crossings are out of order")
    result = {
        "low_current": low * spans[0] / WINDOW_V,
        "high_current": high * spans[1] / WINDOW_V,
        "measured": (high - low) / (WINDOW_V * (1 / spans[1] - 1 / spans[0])),
    }
    upper = high * (crossings[("mid", 1)] - crossings[("top", 1)]) / (WINDOW_V / 2)
    lower = high * (crossings[("bottom", 1)] - crossings[("mid", 1)]) / (WINDOW_V / 2)
    result["upper_half"], result["lower_half"] = upper, lower
    result["linearity_pct"] = 100 * abs(upper - lower) / result["high_current"]
    result["rate_spread_pct"] = 100 * abs(result["low_current"] - result["high_current"]) / result["measured"]
    if not result["measured"] > 0:
        raise BitlineError("the measured capacitance is not positive")
    return result


def doubts(measured):
    problems = []
    if not measured["linearity_pct"] <= LINEARITY_LIMIT_PCT:
        problems.append(f"the two halves of the window differ by {measured['linearity_pct']:.1f}%, "
                        f"so the step did not see one capacitance")
    if not measured["rate_spread_pct"] <= RATE_LIMIT_PCT:
        problems.append(f"the two currents read {measured['rate_spread_pct']:.1f}% apart, "
                        f"so the figure depends on the step's rate")
    return problems


def measure(column, header, netlist_file, vdd, expected, run_dir, node=BITLINE, storage=None):
    for path, what in ((header, "header"), (netlist_file, "netlist")):
        if not Path(path).is_file():
            raise BitlineError(f"{what} not found: {path}")
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / ".spiceinit").write_text(depletion.spiceinit())
    (run_dir / "measure.cir").write_text(measure_deck(column, header, netlist_file, vdd, expected, node, storage))
    if shutil.which("ngspice") is None:
        raise BitlineError("ngspice is not on the PATH")
    result = subprocess.run(["ngspice", "-b", "measure.cir"], cwd=run_dir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (run_dir / "measure.log").write_text(output)
    errors = [line.strip() for line in output.splitlines()
              if re.match(r"\s*(error|.*\bfailed\b)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        tail = "\n".join(errors[:6] or output.strip().splitlines()[-8:])
        raise BitlineError(f"ngspice failed in {run_dir} (exit {result.returncode}):\n{tail}")
    return capacitance(read_crossings(output))


# COMMAND LINE

def environment(name, given):
    value = given if given is not None else os.environ.get(name)
    if value is None or value == "":
        raise BitlineError(f"{name} is not set and no option gives it")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haspr.bitline")
    parser.add_argument("--netlist", help="default $SIGNOFF_NETLIST")
    parser.add_argument("--header", help="default $SIGNOFF_HEADER")
    parser.add_argument("--dir", help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--corner", help="default $SIGNOFF_CORNER")
    parser.add_argument("--process", help="default $SIGNOFF_PROCESS")
    parser.add_argument("--temp", help="default $SIGNOFF_TEMP")
    parser.add_argument("--vdd", help="default $SIGNOFF_VDD")
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--node", default=BITLINE)
    args = parser.parse_args(argv)

    try:
        netlist_file = environment("SIGNOFF_NETLIST", args.netlist)
        header = environment("SIGNOFF_HEADER", args.header)
        run_dir = Path(environment("SIGNOFF_DIR", args.dir))
        corner = environment("SIGNOFF_CORNER", args.corner)
        process = environment("SIGNOFF_PROCESS", args.process)
        temp = netlist.parse_value(environment("SIGNOFF_TEMP", args.temp), "temperature: ")
        vdd = netlist.parse_value(environment("SIGNOFF_VDD", args.vdd), "supply: ")
        if not 0 < vdd < 5:
            raise BitlineError(f"supply of {vdd} V is out of range")

        column = read_column([netlist_file], args.top)
        storage = storage_levels(column)

        # MODULE
        path, result = depletion.fit_corner(corner, process, temp, vdd, run_dir / "depletion")
        corner_laws = depletion.load_params(path)
        module = module_figure(column, corner_laws, vdd, args.node.lower())

        # SIMULATION
        measured = measure(column, header, netlist_file, vdd, module["total"], run_dir / "measure",
                           args.node.lower(), storage)
    except (BitlineError, DepletionError, NetlistError, OSError) as error:
        print(f"bitline: error: {error}", file=sys.stderr)
        return 2

    load = module["load"]
    bitline_junctions = [j for j in load.junctions if j[2] == args.node.lower()]
    sense_junctions = [j for j in load.junctions if j[2] == module["sense_node"]]
    error_pct = 100 * (module["total"] - measured["measured"]) / measured["measured"]

    if depletion.bound_note(result):
        print(depletion.bound_note(result))
    print(f"note: sense node {module['sense_node']} behind {module['isolation']}")
    if load.gates:
        print(f"note: {len(load.gates)} gates on the bitline and sense node are not in the module figure")
    if load.inner:
        print(f"note: {len(load.inner)} capacitors between the bitline and the sense node are left out, "
              f"since both ends move together")
    print(f"vdd_v = {vdd:g}")
    print(f"bitline_junctions = {sum(j[0].multiplier for j in bitline_junctions)}")
    print(f"sense_junctions = {sum(j[0].multiplier for j in sense_junctions)}")
    print(f"estimated_junctions = {sum(j[0].multiplier for j in load.junctions if j[0].estimated)}")
    print(f"capacitors = {len(load.capacitors)}")
    print(f"bitline_junction_ff = {(module['bitline']['total'] - module['bitline']['wire']) * 1e15:.4f}")
    print(f"bitline_wire_ff = {module['bitline']['wire'] * 1e15:.4f}")
    print(f"sense_junction_ff = {(module['sense']['total'] - module['sense']['wire']) * 1e15:.4f}")
    print(f"sense_wire_ff = {module['sense']['wire'] * 1e15:.4f}")
    print(f"module_ff = {module['total'] * 1e15:.4f}")
    print(f"measured_low_current_ff = {measured['low_current'] * 1e15:.4f}")
    print(f"measured_high_current_ff = {measured['high_current'] * 1e15:.4f}")
    print(f"linearity_pct = {measured['linearity_pct']:.3f}")
    print(f"rate_spread_pct = {measured['rate_spread_pct']:.3f}")
    print(f"measured_ff = {measured['measured'] * 1e15:.4f}")
    print(f"cap_error_signed_pct = {error_pct:.3f}")
    print(f"cap_error_pct = {abs(error_pct):.3f}")
    problems = doubts(measured)
    for problem in problems:
        print(f"bitline: error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
