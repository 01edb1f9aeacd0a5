import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from haspr import netlist

FC = 0.5
PB_RANGE = (0.05, 10.0)  # volts, search bounds of every fitted potential
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SHORT = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PARTS = ("area", "perimeter", "width")
PARAM_NAMES = {
    "area": ("CJ", "PB", "MJ"),
    "perimeter": ("CJSW", "PHP", "MJSW"),
    "width": ("CW", "PW", "MJW"),
}

# Magic extraction rules of the kit, libs.tech/magic/ihp-sg13g2-extract.tech, nominal
# variant, to substrate: Metal1 area 35.015 aF/um^2 and fringe 39.585 aF/um per edge,
# Metal2 18.180 aF/um^2 and 34.798 aF/um. Minimum widths M1.a 0.16 um and M2.a 0.20 um
# from libs.tech/magic/ihp-sg13g2-drc.tech. Coupling to neighbouring wires is not included.
WIRE_AF_PER_UM = {
    "metal1": 35.015 * 0.16 + 2 * 39.585,
    "metal2": 18.180 * 0.20 + 2 * 34.798,
}

# SWEEP GEOMETRIES
# (w, z) in um: ad = w*z, pd = 2*(w+z). The first two share a width and differ in shape,
# the third has another width, so area, perimeter and width separate at every bias.
FIT_GEOMETRIES = ((0.5, 0.34), (0.5, 1.02), (0.2, 0.34))
CHECK_GEOMETRIES = ((0.2, 0.17), (0.42, 0.17), (0.15, 0.34))
CHANNEL_LENGTH_UM = 0.13
SOURCE_Z_UM = 0.34
FREQUENCY = 1e6
SWEEP_POINTS = 29
SWEEP_MAX_V = 1.4


class DepletionError(Exception):
    pass


# DEPLETION LAW

def depletion(c0, pb, mj, v, fc=FC):
    v = np.asarray(v, dtype=float)
    knee = fc * pb
    below = c0 * (1.0 - np.minimum(v, knee) / pb) ** -mj
    above = c0 * (1.0 - fc) ** -(1.0 + mj) * (1.0 - fc * (1.0 + mj) + mj * v / pb)
    result = np.where(v < knee, below, above)
    return float(result) if result.ndim == 0 else result


@dataclass
class Law:
    c0: float
    pb: float
    mj: float
    fc: float = FC

    def at(self, v):
        return depletion(self.c0, self.pb, self.mj, v, self.fc)


@dataclass
class Geometry:
    width: float      # m
    area: float       # m^2
    perimeter: float  # m

    @classmethod
    def drawn(cls, w_um, z_um):
        return cls(w_um * 1e-6, w_um * z_um * 1e-12, 2 * (w_um + z_um) * 1e-6)

    def row(self):
        return np.array([self.area, self.perimeter, self.width])


@dataclass
class DeviceFit:
    laws: dict
    components: np.ndarray
    rms_error: float
    max_error: float

    def capacitance(self, geometry, reverse_bias):
        v = -np.asarray(reverse_bias, dtype=float)
        return sum(value * self.laws[part].at(v) for part, value in zip(PARTS, geometry.row()))


# FITTING

def _check_curve(reverse_bias, capacitance, what):
    if reverse_bias.ndim != 1 or capacitance.shape[-1] != reverse_bias.size:
        raise DepletionError(f"{what}: bias and capacitance lengths differ")
    if reverse_bias.size < 4:
        raise DepletionError(f"{what}: need at least four bias points, got {reverse_bias.size}")
    if not (np.all(np.isfinite(reverse_bias)) and np.all(np.isfinite(capacitance))):
        raise DepletionError(f"{what}: curve holds a non-finite value")
    if np.any(reverse_bias < 0):
        raise DepletionError(f"{what}: fit takes reverse biases (>= 0) only")
    if np.ptp(reverse_bias) <= 0:
        raise DepletionError(f"{what}: bias points do not span a range")


def fit_law(reverse_bias, capacitance, what="curve"):
    vr = np.asarray(reverse_bias, dtype=float)
    c = np.asarray(capacitance, dtype=float)
    _check_curve(vr, c, what)
    if np.any(c <= 0):
        raise DepletionError(f"{what}: capacitance is not positive at every bias (min {c.min():.3e} F)")
    log_c = np.log(c)

    # For a given PB the law is linear in log C0 and MJ, so only PB is searched.
    def solve(pb):
        design = np.column_stack([np.ones_like(vr), -np.log1p(vr / pb)])
        coef, *_ = np.linalg.lstsq(design, log_c, rcond=None)
        residual = design @ coef - log_c
        return float(residual @ residual), coef

    # COARSE GRID
    grid = np.log(np.geomspace(*PB_RANGE, 241))
    costs = [solve(math.exp(x))[0] for x in grid]
    best = int(np.argmin(costs))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]

    # GOLDEN SECTION
    ratio = (math.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    cost_a, cost_b = solve(math.exp(a))[0], solve(math.exp(b))[0]
    for _ in range(100):
        if cost_a < cost_b:
            high, b, cost_b = b, a, cost_a
            a = high - ratio * (high - low)
            cost_a = solve(math.exp(a))[0]
        else:
            low, a, cost_a = a, b, cost_b
            b = low + ratio * (high - low)
            cost_b = solve(math.exp(b))[0]

    pb = math.exp((low + high) / 2)
    _, coef = solve(pb)
    return Law(float(math.exp(coef[0])), float(pb), float(coef[1]))


def separate(geometries, curves):
    if len(geometries) < 3:
        raise DepletionError(
            f"a fit needs at least three geometries (two shapes at one width, one at another), "
            f"got {len(geometries)}")
    design = np.array([g.row() for g in geometries])
    if np.any(design <= 0) or not np.all(np.isfinite(design)):
        raise DepletionError("every geometry needs a positive width, area and perimeter")
    scale = design.max(axis=0)
    scaled = design / scale
    if np.linalg.matrix_rank(scaled, tol=1e-6) < 3:
        raise DepletionError("the geometries do not separate area, perimeter and width")
    solution, *_ = np.linalg.lstsq(scaled, curves, rcond=None)
    return solution / scale[:, None]


def fit_device(geometries, reverse_bias, curves, what="device"):
    vr = np.asarray(reverse_bias, dtype=float)
    curves = np.atleast_2d(np.asarray(curves, dtype=float))
    if curves.shape[0] != len(geometries):
        raise DepletionError(f"{what}: {len(geometries)} geometries but {curves.shape[0]} curves")
    _check_curve(vr, curves, what)
    if np.any(curves <= 0):
        raise DepletionError(f"{what}: measured capacitance is not positive everywhere")

    components = separate(geometries, curves)
    laws = {part: fit_law(vr, components[index], f"{what} {part} term")
            for index, part in enumerate(PARTS)}
    fit = DeviceFit(laws, components, 0.0, 0.0)

    errors = np.array([fit.capacitance(g, vr) / curve - 1.0 for g, curve in zip(geometries, curves)])
    fit.rms_error = float(np.sqrt(np.mean(errors ** 2)))
    fit.max_error = float(np.max(np.abs(errors)))
    return fit


# SWEEP DECK

def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def spiceinit():
    osdi = kit_root() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    return "\n".join(lines) + "\n"


def sweep_devices():
    devices = []
    for model in MODELS:
        for role, shapes in (("fit", FIT_GEOMETRIES), ("check", CHECK_GEOMETRIES)):
            for index, (w_um, z_um) in enumerate(shapes):
                tag = f"{SHORT[model][0]}{role[0]}{index}"
                devices.append((tag, model, role, w_um, z_um))
    return devices


def sweep_deck(process, temp, vdd, points=SWEEP_POINTS, vmax=SWEEP_MAX_V, rows="rows.txt"):
    lines = [
        f"* drain capacitance against reverse bias, sg13_lv devices, mos_{process}, {temp} C",
        f".lib {kit_root() / 'models' / 'cornerMOSlv.lib'} mos_{process}",
        f".temp {temp}",
        "",
        f"Vsupply vdd 0 dc {vdd}",
    ]

    # DEVICES
    # NMOS bulk, gate and source sit on VSS and PMOS on VDD. Each drain has its own
    # source, so every branch current belongs to one device.
    for tag, model, _, w_um, z_um in sweep_devices():
        rail = "0" if model == "sg13_lv_nmos" else "vdd"
        source_area = w_um * SOURCE_Z_UM
        source_perimeter = 2 * (w_um + SOURCE_Z_UM)
        lines.append(f"V{tag} d{tag} {rail} dc 0 ac 1")
        lines.append(
            f"X{tag} d{tag} {rail} {rail} {rail} {model} w={w_um:g}u l={CHANNEL_LENGTH_UM:g}u ng=1 m=1 "
            f"ad={w_um * z_um:.6g}p as={source_area:.6g}p pd={2 * (w_um + z_um):.6g}u ps={source_perimeter:.6g}u")

    # BIAS LOOP
    tags = [device[0] for device in sweep_devices()]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set appendwrite",
        "set wr_singlescale",
        "set numdgt=12",
        "let k = 0",
        f"while k < {points}",
        f"  let vr = k * {vmax / (points - 1):.12g}",
        "  let vrn = -vr",
    ]
    for tag in tags:
        sign = "vr" if tag[0] == "n" else "vrn"
        lines.append(f"  alter V{tag} dc = {sign}")
    lines.append(f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    lines.append("  let bias = vr")
    for tag in tags:
        lines.append(f"  let c{tag} = -imag(V{tag}#branch) / (2 * pi * {FREQUENCY:g})")
    lines.append(f"  wrdata {rows} bias " + " ".join(f"c{tag}" for tag in tags))
    lines += ["  let k = k + 1", "end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_sweep(process, temp, vdd, run_dir, points=SWEEP_POINTS, vmax=SWEEP_MAX_V):
    if process not in PROCESSES:
        raise DepletionError(f"process '{process}' is not one of {', '.join(PROCESSES)}")
    if points < 4:
        raise DepletionError("a sweep needs at least four bias points")
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / ".spiceinit").write_text(spiceinit())
    (run_dir / "sweep.cir").write_text(sweep_deck(process, temp, vdd, points, vmax))

    if shutil.which("ngspice") is None:
        raise DepletionError("ngspice is not on the PATH")
    result = subprocess.run(["ngspice", "-b", "sweep.cir"], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "sweep.log").write_text(result.stdout + result.stderr)
    rows_file = run_dir / "rows.txt"
    if result.returncode != 0 or not rows_file.is_file():
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-8:])
        raise DepletionError(f"ngspice failed in {run_dir} (exit {result.returncode}):\n{tail}")

    data = np.loadtxt(rows_file, ndmin=2)
    devices = sweep_devices()
    if data.shape != (points, 2 + len(devices)):
        raise DepletionError(f"{rows_file}: expected {points} rows of {2 + len(devices)} columns, got {data.shape}")
    reverse_bias = data[:, 1]
    expected = np.arange(points) * vmax / (points - 1)
    if np.max(np.abs(reverse_bias - expected)) > 1e-9:
        raise DepletionError(f"{rows_file}: bias column does not match the sweep")
    curves = {device[0]: data[:, 2 + index] for index, device in enumerate(devices)}
    return reverse_bias, curves


def fit_corner(corner, process, temp, vdd, out_dir, points=SWEEP_POINTS, vmax=SWEEP_MAX_V):
    out_dir = Path(out_dir)
    reverse_bias, curves = run_sweep(process, temp, vdd, out_dir / "run" / corner, points, vmax)

    result = {
        "corner": corner, "process": process, "temp_c": temp, "vdd_v": vdd,
        "fc": FC, "frequency_hz": FREQUENCY,
        "method": "ngspice small-signal AC, drain driven, gate, source and bulk held on the device's own rail",
        "reverse_bias_v": [round(float(v), 9) for v in reverse_bias],
        "devices": {},
    }
    for model in MODELS:
        fit_set = [d for d in sweep_devices() if d[1] == model and d[2] == "fit"]
        check_set = [d for d in sweep_devices() if d[1] == model and d[2] == "check"]
        geometries = [Geometry.drawn(d[3], d[4]) for d in fit_set]
        fit = fit_device(geometries, reverse_bias, [curves[d[0]] for d in fit_set], model)

        entry = {}
        for part in PARTS:
            law = fit.laws[part]
            for name, value in zip(PARAM_NAMES[part], (law.c0, law.pb, law.mj)):
                entry[name] = value
        entry["FC"] = FC
        entry["at_search_bound"] = [name for name in (PARAM_NAMES[part][1] for part in PARTS)
                                    if entry[name] >= PB_RANGE[1] * (1 - 1e-3)]
        entry["fit_rms_error_pct"] = 100 * fit.rms_error
        entry["fit_max_error_pct"] = 100 * fit.max_error
        entry["fit"] = [_geometry_record(d, curves[d[0]]) for d in fit_set]
        entry["check"] = []
        for device in check_set:
            record = _geometry_record(device, curves[device[0]])
            predicted = fit.capacitance(Geometry.drawn(device[3], device[4]), reverse_bias)
            record["max_error_pct"] = float(100 * np.max(np.abs(predicted / curves[device[0]] - 1)))
            entry["check"].append(record)
        result["devices"][model] = entry

    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{corner}.json"
    path.write_text(json.dumps(result, indent=2) + "\n")
    return path, result


def bound_note(result):
    found = [f"{SHORT[model]}_{name}" for model, entry in result["devices"].items()
             for name in entry.get("at_search_bound", [])]
    if not found:
        return ""
    names = " and ".join(found) if len(found) < 3 else ", ".join(found[:-1]) + " and " + found[-1]
    if len(found) == 1:
        return (f"note: {names} sits at the {PB_RANGE[1]:g} V search bound, "
                f"so it is a fitting coefficient rather than a built-in potential")
    return (f"note: {names} sit at the {PB_RANGE[1]:g} V search bound, "
            f"so they are fitting coefficients rather than built-in potentials")


def _geometry_record(device, curve):
    _, _, _, w_um, z_um = device
    return {
        "w_um": w_um, "ad_um2": round(w_um * z_um, 6), "pd_um": round(2 * (w_um + z_um), 6),
        "capacitance_f": [float(c) for c in curve],
    }


# PARAMETERS

@dataclass
class CornerLaws:
    corner: str
    vdd: float
    devices: dict

    def laws(self, model):
        if model not in self.devices:
            raise DepletionError(f"no fitted parameters for {model} at {self.corner}")
        return self.devices[model]


def load_params(path):
    path = Path(path)
    if not path.is_file():
        raise DepletionError(f"parameter file not found: {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DepletionError(f"{path}: not valid JSON ({error})") from None
    try:
        vdd = _finite(data["vdd_v"], f"{path}: vdd_v")
        devices = {}
        for model, entry in data["devices"].items():
            fc = _finite(entry.get("FC", FC), f"{path}: {model} FC")
            laws = {}
            for part in PARTS:
                c0, pb, mj = (_finite(entry[name], f"{path}: {model} {name}") for name in PARAM_NAMES[part])
                if pb <= 0:
                    raise DepletionError(f"{path}: {model} potential of the {part} term must be positive")
                laws[part] = Law(c0, pb, mj, fc)
            devices[model] = laws
        return CornerLaws(str(data.get("corner", path.stem)), vdd, devices)
    except (KeyError, TypeError, AttributeError) as error:
        raise DepletionError(f"{path}: missing or malformed entry {error}") from None


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DepletionError(f"{what} is not a finite number")
    return float(value)


# BUDGET

@dataclass
class Device:
    model: str
    width: float         # m
    area: float          # m^2, ad or as of the junction on the node
    perimeter: float     # m, pd or ps
    reverse_bias: float  # V across the junction
    count: int = 1
    name: str = ""


def wire_capacitance(length_um, layer="metal2"):
    layer = layer.lower()
    if layer not in WIRE_AF_PER_UM:
        raise DepletionError(f"no wire figure for layer '{layer}' (have {', '.join(WIRE_AF_PER_UM)})")
    if not math.isfinite(length_um) or length_um < 0:
        raise DepletionError("wire length must be a finite, non-negative number of microns")
    return length_um * WIRE_AF_PER_UM[layer] * 1e-18


def budget(devices, corner_laws, wire=0.0, extra=0.0):
    parts = dict.fromkeys(PARTS + ("wire", "extra"), 0.0)
    for device in devices:
        laws = corner_laws.laws(device.model)
        if not math.isfinite(device.reverse_bias):
            raise DepletionError(f"{device.name or device.model}: bias is not finite")
        v = -device.reverse_bias
        parts["area"] += device.count * device.area * laws["area"].at(v)
        parts["perimeter"] += device.count * device.perimeter * laws["perimeter"].at(v)
        parts["width"] += device.count * device.width * laws["width"].at(v)
    for name, value in (("wire", wire), ("extra", extra)):
        if not math.isfinite(value) or value < 0:
            raise DepletionError(f"{name} capacitance must be finite and non-negative")
        parts[name] += value
    parts["total"] = sum(parts[name] for name in PARTS + ("wire", "extra"))
    return parts


def node_devices(load, node_bias, vdd):
    # NMOS bulk is taken at VSS and PMOS bulk at VDD, as everywhere in the macro.
    devices = []
    for junction in load.junctions:
        reverse = node_bias if junction.device == "sg13_lv_nmos" else vdd - node_bias
        devices.append(Device(junction.device, junction.width, junction.area, junction.perimeter,
                              reverse, junction.multiplier, f"{junction.name}:{junction.side}"))
    return devices


def node_budget(files, top, node, corner_laws, node_bias, wire=0.0, extra=0.0):
    if not math.isfinite(node_bias):
        raise DepletionError("node bias is not finite")
    load = netlist.node_load(files, top, node)
    if not (load.junctions or load.capacitors or wire or extra):
        raise DepletionError(f"node '{load.node}' has no junction, capacitor, wire or extra load to budget")
    capacitors = sum(c.value for c in load.capacitors)
    devices = node_devices(load, node_bias, corner_laws.vdd)
    return load, budget(devices, corner_laws, wire, extra + capacitors)


# COMMAND LINE

def _number(text):
    try:
        return netlist.parse_value(text)
    except netlist.NetlistError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haspr.depletion")
    commands = parser.add_subparsers(dest="command", required=True)

    fit = commands.add_parser("fit", help="sweep the kit devices at one corner and fit the law")
    fit.add_argument("--corner", required=True)
    fit.add_argument("--process", required=True, choices=PROCESSES)
    fit.add_argument("--temp", required=True, type=float)
    fit.add_argument("--vdd", required=True, type=float)
    fit.add_argument("--out", default="build/depletion")
    fit.add_argument("--points", type=int, default=SWEEP_POINTS)
    fit.add_argument("--vmax", type=float, default=SWEEP_MAX_V)

    node = commands.add_parser("budget", help="capacitance of one node at its bias")
    node.add_argument("--params", required=True)
    node.add_argument("--netlist", required=True, nargs="+")
    node.add_argument("--top", required=True)
    node.add_argument("--node", required=True)
    node.add_argument("--bias", required=True, type=_number)
    node.add_argument("--wire-um", type=_number, default=0.0)
    node.add_argument("--layer", default="metal2", choices=sorted(WIRE_AF_PER_UM))
    node.add_argument("--extra-f", type=_number, default=0.0)

    args = parser.parse_args(argv)
    try:
        if args.command == "fit":
            path, result = fit_corner(args.corner, args.process, args.temp, args.vdd, args.out,
                                      args.points, args.vmax)
            for model, entry in result["devices"].items():
                for part in PARTS:
                    for name in PARAM_NAMES[part]:
                        print(f"{SHORT[model]}_{name} = {entry[name]:.5g}")
                print(f"{SHORT[model]}_fit_rms_error_pct = {entry['fit_rms_error_pct']:.4f}")
                print(f"{SHORT[model]}_fit_max_error_pct = {entry['fit_max_error_pct']:.4f}")
                worst = max(record["max_error_pct"] for record in entry["check"])
                print(f"{SHORT[model]}_check_max_error_pct = {worst:.4f}")
            if bound_note(result):
                print(bound_note(result))
            print(f"wrote {path}", file=sys.stderr)
        else:
            corner_laws = load_params(args.params)
            wire = wire_capacitance(args.wire_um, args.layer)
            load, parts = node_budget(args.netlist, args.top, args.node, corner_laws,
                                      args.bias, wire, args.extra_f)
            print(f"bias_v = {args.bias:g}")
            print(f"vdd_v = {corner_laws.vdd:g}")
            print(f"junctions = {sum(j.multiplier for j in load.junctions)}")
            print(f"capacitors = {len(load.capacitors)}")
            for name in ("total",) + PARTS + ("wire", "extra"):
                print(f"{name}_ff = {parts[name] * 1e15:.4f}")
            if load.gates:
                print(f"note: {len(load.gates)} gates on {load.node} are not counted", file=sys.stderr)
    except (DepletionError, netlist.NetlistError, OSError) as error:
        print(f"depletion: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
