import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION_PARAMS = ("w", "l", "ad", "as", "pd", "ps")

SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
IDENTIFIER = re.compile(r"[a-z_][a-z0-9_]*")


class NetlistError(Exception):
    pass


def parse_value(text, where=""):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"{where}garbled number '{text}'")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


@dataclass
class Junction:
    name: str
    device: str
    side: str
    net: str
    bulk: str
    width: float
    length: float
    fingers: int
    multiplier: int
    area: float
    perimeter: float


@dataclass
class Capacitor:
    name: str
    nets: tuple
    value: float


@dataclass
class NodeLoad:
    node: str
    junctions: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    gates: list = field(default_factory=list)


@dataclass
class Subckt:
    name: str
    ports: list
    defaults: dict
    elements: list = field(default_factory=list)
    origin: str = ""


# LINE READING

def _strip_comment(line):
    for mark in (" $", "\t$", ";"):
        cut = line.find(mark)
        if cut >= 0:
            line = line[:cut]
    return line.rstrip()


def _logical_lines(path, seen):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist file not found: {path}")
    resolved = path.resolve()
    if resolved in seen:
        raise NetlistError(f"{path}: included twice or recursively")
    seen.add(resolved)

    lines = []
    in_control = False
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number}: "
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        lowered = text.lower()
        if lowered.startswith(".control"):
            in_control = True
            continue
        if in_control:
            if lowered.startswith(".endc"):
                in_control = False
            continue
        text = _strip_comment(text)
        if not text:
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{where}continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
            continue
        if lowered.startswith(".include") or lowered.startswith(".inc "):
            parts = text.split(None, 1)
            if len(parts) != 2:
                raise NetlistError(f"{where}.include without a file")
            target = Path(parts[1].strip().strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            lines.extend(_logical_lines(target, seen))
            continue
        lines.append((where, text))
    return lines


def _tokens(text):
    text = re.sub(r"\s*=\s*", "=", text)
    return text.lower().split()


def _split_params(tokens, where):
    nodes, params = [], {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}garbled parameter '{token}'")
            params[key] = value
        elif params:
            raise NetlistError(f"{where}'{token}' follows the parameters")
        else:
            nodes.append(token)
    return nodes, params


# PARSING

@dataclass
class Netlist:
    subckts: dict = field(default_factory=dict)
    params: dict = field(default_factory=dict)
    globals: set = field(default_factory=lambda: {"0"})


def read(files):
    if isinstance(files, (str, Path)):
        files = [files]
    if not files:
        raise NetlistError("no netlist file given")
    netlist = Netlist()
    seen = set()
    current = None
    for path in files:
        for where, text in _logical_lines(path, seen):
            tokens = _tokens(text)
            head = tokens[0]
            if head == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}nested .subckt inside {current.name}")
                if len(tokens) < 2:
                    raise NetlistError(f"{where}.subckt without a name")
                ports, defaults = _split_params([t for t in tokens[2:] if t != "params:"], where)
                current = Subckt(tokens[1], ports, defaults, origin=where)
                if current.name in netlist.subckts:
                    raise NetlistError(f"{where}subcircuit {current.name} defined twice")
            elif head == ".ends":
                if current is None:
                    raise NetlistError(f"{where}.ends without .subckt")
                netlist.subckts[current.name] = current
                current = None
            elif head == ".param":
                _, params = _split_params(tokens[1:], where)
                target = current.defaults if current is not None else netlist.params
                target.update(params)
            elif head == ".global":
                netlist.globals.update(tokens[1:])
            elif head.startswith("."):
                continue
            elif current is not None:
                current.elements.append((where, tokens))
    if current is not None:
        raise NetlistError(f"{current.origin}subcircuit {current.name} has no .ends")
    return netlist


def _resolve(text, scope, where):
    value = text.strip()
    if value[:1] in "{'\"" and value[-1:] in "}'\"":
        inner = value[1:-1].strip()
        if IDENTIFIER.fullmatch(inner):
            if inner not in scope:
                raise NetlistError(f"{where}parameter '{inner}' is not defined")
            return scope[inner]
        if not NUMBER.fullmatch(inner):
            raise NetlistError(f"{where}expression '{inner}' is not supported, give a number or a parameter name")
        return parse_value(inner, where)
    if IDENTIFIER.fullmatch(value) and value in scope:
        return scope[value]
    return parse_value(value, where)


def _scope(subckt, overrides, outer, where):
    scope = dict(outer)
    for key, text in subckt.defaults.items():
        scope[key] = _resolve(text, scope, subckt.origin)
    for key, text in overrides.items():
        if key not in subckt.defaults:
            raise NetlistError(f"{where}{subckt.name} has no parameter '{key}'")
        scope[key] = _resolve(text, outer, where)
    return scope


# FLATTENING

def flatten(netlist, top):
    top = top.lower()
    if top not in netlist.subckts:
        raise NetlistError(f"subcircuit '{top}' not found (have: {', '.join(sorted(netlist.subckts)) or 'none'})")

    base = {}
    for key, text in netlist.params.items():
        base[key] = _resolve(text, base, ".param: ")

    devices, capacitors, nets = [], [], set()

    def walk(subckt, prefix, mapping, scope, stack):
        if subckt.name in stack:
            raise NetlistError(f"subcircuit {subckt.name} instantiates itself")

        def net(name):
            if name in mapping:
                return mapping[name]
            if name in netlist.globals:
                return name
            return prefix + name

        for port in subckt.ports:
            nets.add(net(port))
        for where, tokens in subckt.elements:
            name = tokens[0]
            letter = name[0]
            path = prefix + name
            if letter == "x":
                nodes, params = _split_params(tokens[1:], where)
                if len(nodes) < 2:
                    raise NetlistError(f"{where}instance {name} has no subcircuit name")
                model, nodes = nodes[-1], nodes[:-1]
                flat = [net(n) for n in nodes]
                nets.update(flat)
                if model in KIT_MOS:
                    devices.append(_kit_device(path, model, flat, params, scope, where))
                    continue
                if model not in netlist.subckts:
                    raise NetlistError(f"{where}unknown subcircuit '{model}' in {name}")
                child = netlist.subckts[model]
                if len(nodes) != len(child.ports):
                    raise NetlistError(
                        f"{where}{name} has {len(nodes)} nodes, {model} has {len(child.ports)} ports")
                multiplier = params.pop("m", None)
                if multiplier is not None and _resolve(multiplier, scope, where) != 1:
                    raise NetlistError(f"{where}m= on subcircuit instance {name}; write the instances out")
                child_scope = _scope(child, params, scope, where)
                walk(child, path + ".", dict(zip(child.ports, flat)), child_scope, stack | {subckt.name})
            elif letter == "c":
                nodes, params = _split_params(tokens[1:], where)
                if len(nodes) < 3:
                    raise NetlistError(f"{where}capacitor {name} needs two nodes and a value")
                flat = (net(nodes[0]), net(nodes[1]))
                nets.update(flat)
                capacitors.append(Capacitor(path, flat, _resolve(nodes[2], scope, where)))
            else:
                nodes, _ = _split_params(tokens[1:], where)
                nets.update(net(n) for n in nodes)

    walk(netlist.subckts[top], "", {}, base, frozenset())
    return devices, capacitors, nets


def _kit_device(path, model, nodes, params, scope, where):
    if len(nodes) != 4:
        raise NetlistError(f"{where}{path}: {model} needs four nodes (d g s b), got {len(nodes)}")
    missing = [key for key in JUNCTION_PARAMS if key not in params]
    if missing:
        raise NetlistError(f"{where}{path}: {model} lacks {', '.join(missing)}")
    values = {key: _resolve(text, scope, where) for key, text in params.items()}
    fingers = values.get("ng", 1)
    multiplier = values.get("m", 1)
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if values[key] <= 0:
            raise NetlistError(f"{where}{path}: {key} must be positive")
    if fingers < 1 or multiplier < 1 or fingers != int(fingers) or multiplier != int(multiplier):
        raise NetlistError(f"{where}{path}: ng and m must be whole and positive")
    return {
        "name": path, "model": model, "nodes": nodes, "values": values,
        "fingers": int(fingers), "multiplier": int(multiplier),
    }


def node_load(files, top, node):
    netlist = read(files)
    devices, capacitors, nets = flatten(netlist, top)
    node = node.lower()
    if node not in nets:
        ports = netlist.subckts[top.lower()].ports
        raise NetlistError(f"node '{node}' not found in {top} (ports: {' '.join(ports)})")

    load = NodeLoad(node)
    for device in devices:
        drain, gate, source, bulk = device["nodes"]
        values = device["values"]
        for side, net, area, perimeter in (
            ("drain", drain, values["ad"], values["pd"]),
            ("source", source, values["as"], values["ps"]),
        ):
            if net == node:
                load.junctions.append(Junction(
                    device["name"], device["model"], side, net, bulk,
                    values["w"], values["l"], device["fingers"], device["multiplier"],
                    area, perimeter))
        if gate == node:
            load.gates.append(device["name"])
    load.capacitors = [c for c in capacitors if node in c.nets and c.nets[0] != c.nets[1]]
    return load
