import argparse
import sys

from haspr import netlist
from haspr.netlist import NetlistError

CELL = "haspr_column"
SENSE_NODES = {"sat_ff": "xsa_sat", "sab_ff": "xsa_sab"}


def net_capacitance(files, cell, net):
    """Sum of the capacitors on one net of a flat cell, in farads. A capacitor between the net and
    itself is left out."""
    parsed = netlist.read(files)
    cell, net = cell.lower(), net.lower()
    if cell not in parsed.subckts:
        raise NetlistError(f"subcircuit '{cell}' not found")
    subckt = parsed.subckts[cell]

    scope = {}
    for key, text in {**parsed.params, **subckt.defaults}.items():
        scope[key] = netlist._resolve(text, scope, subckt.origin)

    nets = set(subckt.ports)
    total = 0.0
    count = 0
    for where, tokens in subckt.elements:
        nodes, _ = netlist._split_params(tokens[1:], where)
        if tokens[0][0] == "x":
            nodes = nodes[:-1]
        elif tokens[0][0] == "c":
            if len(nodes) < 3:
                raise NetlistError(f"{where}capacitor {tokens[0]} needs two nodes and a value")
            nodes, value = nodes[:2], netlist._resolve(nodes[2], scope, where)
            if net in nodes and nodes[0] != nodes[1]:
                total += value
                count += 1
        nets.update(nodes)

    if net not in nets:
        raise NetlistError(f"net '{net}' not found in {cell}")
    if count == 0:
        raise NetlistError(f"net '{net}' of {cell} has no capacitor, so the netlist is not extracted")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the extracted capacitance of the sense nodes.")
    parser.add_argument("netlist", nargs="+", help="extracted column netlist, such as the run's cells.spice")
    parser.add_argument("--cell", default=CELL)
    args = parser.parse_args(argv)
    try:
        values = {name: net_capacitance(args.netlist, args.cell, net) for name, net in SENSE_NODES.items()}
    except NetlistError as error:
        print(f"sensecap: {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
