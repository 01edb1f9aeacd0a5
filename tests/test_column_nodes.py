import pathlib
import re

import pytest

from haspr import netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extracted/haspr_column.spice"
SCHEMATIC = ROOT / "spice/haspr_column.sp"
COLUMN_NODE = re.compile(r"\bxcol\d+\.(\w+)\)", re.IGNORECASE)


def subckt_nets(path, name):
    subckt = netlist.read(path).subckts[name.lower()]
    nets = set(subckt.ports)
    for _, tokens in subckt.elements:
        nodes = [token for token in tokens[1:] if "=" not in token]
        if tokens[0][0] in "cr":
            nets.update(nodes[:2])
        elif tokens[0][0] in "mx":
            # nodes run up to the model or subcircuit name
            nets.update(nodes[:-1])
    return nets


def probed_column_nodes():
    sources = list((ROOT / "benches/vectors").glob("*.ic")) + list((ROOT / "benches").glob("*.sp"))
    found = {}
    for path in sources:
        for node in COLUMN_NODE.findall(path.read_text()):
            found.setdefault(node.lower(), path.name)
    return found


# PARSER
def test_nets_of_a_small_subckt(tmp_path):
    path = tmp_path / "col.sp"
    path.write_text(""".subckt col A B VSS
X0 A g q VSS sg13_lv_nmos w=0.2u l=0.13u
C1 q VSS 1f
.ends
.subckt other Z
X1 Z Z Z Z sg13_lv_nmos
.ends
""")
    assert subckt_nets(path, "col") == {"a", "b", "vss", "g", "q"}


def test_a_node_missing_from_the_netlist_is_reported(tmp_path):
    path = tmp_path / "col.sp"
    path.write_text(".subckt col A\nC1 A q0 1f\n.ends\n")
    nets = subckt_nets(path, "col")
    assert "q0" in nets and "q16" not in nets


# EVERY PRELOAD AND PROBE
def test_benches_preload_and_probe_column_nodes():
    nodes = probed_column_nodes()
    assert {"q0", "qb15", "bl", "blb"} <= set(nodes)


@pytest.mark.parametrize("path", [SCHEMATIC, EXTRACTED], ids=["schematic", "extracted"])
def test_every_preloaded_or_probed_node_is_a_column_net(path):
    assert path.exists(), f"{path} is missing: run make extract"
    nets = subckt_nets(path, "haspr_column")
    missing = {node: source for node, source in probed_column_nodes().items() if node not in nets}
    assert not missing, f"not nets of haspr_column in {path.name}: {missing}"


# JUNCTION AREAS
def zero_junction_devices(text):
    zero = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0].upper() not in "XM":
            continue
        values = dict(f.split("=", 1) for f in fields if "=" in f)
        if "w" in values and any(values.get(key, "0") in ("0", "0.0", "0f", "0p") for key in ("ad", "as")):
            zero.append(fields[0])
    return zero


def test_a_device_with_no_source_area_is_found():
    text = ("X1 d g s b sg13_lv_nmos ad=57f as=0 w=0.3u l=0.13u\n"
            "X2 d g s b sg13_lv_nmos ad=57f as=60f w=0.3u l=0.13u\n"
            "X3 d g s b sg13_lv_nmos ad=57f w=0.3u l=0.13u\n")
    assert zero_junction_devices(text) == ["X1", "X3"]


def test_every_extracted_device_keeps_its_junction_areas():
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing: run make extract"
    text = EXTRACTED.read_text()
    assert "sg13_lv_nmos" in text
    assert not zero_junction_devices(text)
