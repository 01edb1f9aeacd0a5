import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from haspr import depletion, netlist
from haspr.depletion import DepletionError, Device, Geometry, Law
from haspr.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
READER_CASE = CASES / "depletion_reader.sp"


def approx(expected, rel=1e-9, abs=0.0):
    # pytest's default absolute tolerance of 1e-12 would pass any femtofarad figure
    return pytest.approx(expected, rel=rel, abs=abs)


# LAW

def test_reverse_bias_of_three_potentials_halves_capacitance():
    assert depletion.depletion(1.0, 0.8, 0.5, -2.4) == approx(0.5, rel=1e-12)
    assert depletion.depletion(1.0, 0.8, 0.5, 0.0) == approx(1.0, rel=1e-12)


def test_capacitance_falls_with_reverse_bias_and_rises_forward():
    c0 = 2e-15
    reverse = depletion.depletion(c0, 0.7, 0.4, -1.0)
    forward = depletion.depletion(c0, 0.7, 0.4, 0.2)
    assert reverse == approx(c0 * (1 + 1.0 / 0.7) ** -0.4, rel=1e-12)
    assert forward == approx(c0 * (1 - 0.2 / 0.7) ** -0.4, rel=1e-12)
    assert reverse < c0 < forward


@pytest.mark.parametrize("pb, mj, fc", [(0.8, 0.5, 0.5), (0.7, 0.33, 0.5), (0.9, 0.4, 0.8)])
def test_linearized_branch_is_continuous_in_value_and_slope(pb, mj, fc):
    c0 = 1.0
    knee = fc * pb
    step = 1e-6
    value = c0 * (1 - fc) ** -mj
    slope = c0 * mj / pb * (1 - fc) ** -(1 + mj)
    below = depletion.depletion(c0, pb, mj, knee - step, fc)
    above = depletion.depletion(c0, pb, mj, knee + step, fc)
    assert depletion.depletion(c0, pb, mj, knee, fc) == approx(value, rel=1e-12)
    assert (value - below) / step == approx(slope, rel=1e-5)
    assert (above - value) / step == approx(slope, rel=1e-7)


def test_linearized_branch_is_a_straight_line_past_the_potential():
    c0, pb, mj, fc = 1e-15, 0.8, 0.5, 0.5
    line = c0 * (1 - fc) ** -(1 + mj) * (1 - fc * (1 + mj) + mj * 1.2 / pb)
    assert depletion.depletion(c0, pb, mj, 1.2, fc) == approx(line, rel=1e-12)
    assert math.isfinite(depletion.depletion(c0, pb, mj, pb, fc))


# FIT

TRUE_LAWS = {
    "area": Law(1e-3, 0.7, 0.4),
    "perimeter": Law(3e-11, 0.9, 0.25),
    "width": Law(5e-10, 3.0, 0.8),
}
SHAPES = [Geometry.drawn(0.5, 0.34), Geometry.drawn(0.5, 1.02), Geometry.drawn(0.2, 0.34)]
BIAS = np.linspace(0.0, 1.4, 29)


def synthetic(geometries, laws=TRUE_LAWS):
    return np.array([
        sum(value * laws[part].at(-BIAS) for part, value in zip(depletion.PARTS, g.row()))
        for g in geometries
    ])


def test_fit_recovers_known_parameters_on_three_geometries():
    fit = depletion.fit_device(SHAPES, BIAS, synthetic(SHAPES))
    for part, law in TRUE_LAWS.items():
        got = fit.laws[part]
        assert got.c0 == approx(law.c0, rel=0.01), part
        assert got.pb == approx(law.pb, rel=0.01), part
        assert got.mj == approx(law.mj, rel=0.01), part
    assert fit.max_error < 1e-4


def test_fit_law_recovers_a_single_curve():
    law = depletion.fit_law(BIAS, depletion.depletion(2e-15, 0.55, 0.31, -BIAS))
    assert (law.c0, law.pb, law.mj) == approx((2e-15, 0.55, 0.31), rel=0.01)


def test_fit_rejects_two_geometries():
    with pytest.raises(DepletionError, match="three geometries"):
        depletion.fit_device(SHAPES[:2], BIAS, synthetic(SHAPES[:2]))


def test_fit_rejects_geometries_of_one_width():
    same_width = [Geometry.drawn(0.5, z) for z in (0.34, 0.68, 1.36)]
    with pytest.raises(DepletionError, match="do not separate"):
        depletion.fit_device(same_width, BIAS, synthetic(same_width))


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_fit_rejects_non_finite_curve(bad):
    curves = synthetic(SHAPES)
    curves[1, 7] = bad
    with pytest.raises(DepletionError, match="non-finite"):
        depletion.fit_device(SHAPES, BIAS, curves)


def test_fit_rejects_too_few_bias_points():
    with pytest.raises(DepletionError, match="four bias points"):
        depletion.fit_law(BIAS[:3], np.ones(3))


# BUDGET

def write_params(path, vdd=2.4):
    def laws(cj, cjsw, cw):
        return {"CJ": cj, "PB": 0.8, "MJ": 0.5, "CJSW": cjsw, "PHP": 0.8, "MJSW": 0.5,
                "CW": cw, "PW": 0.8, "MJW": 0.5, "FC": 0.5}
    data = {"corner": "hand", "vdd_v": vdd, "devices": {
        "sg13_lv_nmos": laws(1e-3, 1e-10, 5e-10),
        "sg13_lv_pmos": laws(2e-3, 1e-10, 4e-10),
    }}
    path.write_text(json.dumps(data))
    return path


def test_budget_sums_a_known_device_list(tmp_path):
    corner = depletion.load_params(write_params(tmp_path / "hand.json"))
    devices = [
        Device("sg13_lv_nmos", 1e-6, 1e-12, 4e-6, 2.4, count=2),
        Device("sg13_lv_pmos", 0.5e-6, 0.17e-12, 1.68e-6, 0.0),
    ]
    parts = depletion.budget(devices, corner, wire=1e-15, extra=0.5e-15)
    # nmos halves at 2.4 V reverse, pmos sits at its zero-bias figure
    assert parts["area"] == approx(2 * 0.5e-15 + 0.34e-15, rel=1e-9)
    assert parts["perimeter"] == approx(2 * 0.2e-15 + 0.168e-15, rel=1e-9)
    assert parts["width"] == approx(2 * 0.25e-15 + 0.2e-15, rel=1e-9)
    assert parts["wire"] == 1e-15 and parts["extra"] == 0.5e-15
    assert parts["total"] == approx(4.108e-15, rel=1e-9)


def test_wire_figures_come_from_the_kit_rules():
    assert depletion.wire_capacitance(1.0, "metal1") == approx(84.7724e-18, rel=1e-6)
    assert depletion.wire_capacitance(30.0, "metal2") == approx(30 * 73.232e-18, rel=1e-6)
    with pytest.raises(DepletionError, match="layer"):
        depletion.wire_capacitance(1.0, "metal9")


def test_budget_rejects_unknown_model(tmp_path):
    corner = depletion.load_params(write_params(tmp_path / "hand.json"))
    with pytest.raises(DepletionError, match="no fitted parameters"):
        depletion.budget([Device("nokit_nmos", 1e-6, 1e-12, 4e-6, 1.0)], corner)


def test_params_missing_or_garbled(tmp_path):
    with pytest.raises(DepletionError, match="not found"):
        depletion.load_params(tmp_path / "absent.json")
    (tmp_path / "broken.json").write_text("{\"vdd_v\": 1.2, \"devices\": ")
    with pytest.raises(DepletionError, match="not valid JSON"):
        depletion.load_params(tmp_path / "broken.json")
    data = json.loads(write_params(tmp_path / "hand.json").read_text())
    data["devices"]["sg13_lv_nmos"]["PB"] = "0.8"
    (tmp_path / "text.json").write_text(json.dumps(data))
    with pytest.raises(DepletionError, match="PB"):
        depletion.load_params(tmp_path / "text.json")
    del data["devices"]["sg13_lv_pmos"]["MJSW"]
    data["devices"]["sg13_lv_nmos"]["PB"] = 0.8
    (tmp_path / "short.json").write_text(json.dumps(data))
    with pytest.raises(DepletionError, match="MJSW"):
        depletion.load_params(tmp_path / "short.json")


# SPICE READER

def junctions(node, top="pair"):
    load = netlist.node_load([READER_CASE], top, node)
    return load, {(j.name, j.side): j for j in load.junctions}


def test_reader_finds_bitline_junctions():
    load, found = junctions("BL")
    assert set(found) == {
        ("x0.xt.xmpg", "drain"), ("x1.xt.xmpg", "drain"),
        ("xpre", "drain"), ("xeq", "drain"),
    }
    access = found[("x0.xt.xmpg", "drain")]
    assert access.device == "sg13_lv_nmos"
    assert (access.width, access.area, access.perimeter) == approx((0.2e-6, 0.034e-12, 0.74e-6))
    precharge = found[("xpre", "drain")]
    assert precharge.device == "sg13_lv_pmos"
    assert (precharge.width, precharge.length) == approx((0.5e-6, 0.13e-6))
    assert (precharge.area, precharge.perimeter) == approx((0.17e-12, 1.68e-6))
    assert found[("xeq", "drain")].length == approx(0.13e-6)
    assert [c.value for c in load.capacitors] == approx([2.2e-15])


def test_reader_takes_the_source_side_where_it_sits():
    _, found = junctions("blb")
    assert set(found) == {("x0.xc.xmpg", "drain"), ("x1.xc.xmpg", "drain"), ("xeq", "source")}
    _, ground = junctions("VGND")
    assert set(found) & set(ground) == set()
    assert {side for _, side in ground} == {"source"}
    assert len(ground) == 4
    pulldown = ground[("x1.xc.xmpd", "source")]
    assert (pulldown.area, pulldown.perimeter) == approx((0.0714e-12, 1.18e-6))


def test_reader_reaches_an_internal_node_and_lists_gates():
    load, found = junctions("x0.q")
    assert set(found) == {("x0.xt.xmpu", "drain"), ("x0.xt.xmpd", "drain"), ("x0.xt.xmpg", "source")}
    assert sorted(load.gates) == ["x0.xc.xmpd", "x0.xc.xmpu"]
    assert found[("x0.xt.xmpg", "source")].area == approx(0.068e-12)


@pytest.mark.parametrize("text, value", [
    ("170f", 170e-15), ("1680n", 1.68e-6), ("0.13u", 0.13e-6), ("0.034p", 0.034e-12),
    ("0.00013m", 0.13e-6), ("10k", 1e4), ("2meg", 2e6), ("1.5e-6", 1.5e-6), ("2.2F", 2.2e-15),
])
def test_suffixes(text, value):
    assert netlist.parse_value(text) == approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["0.0.34p", "1x", "abc", "", "u1", "1.2 u"])
def test_garbled_numbers_raise(text):
    with pytest.raises(NetlistError, match="garbled"):
        netlist.parse_value(text)


def write_case(tmp_path, body):
    path = tmp_path / "case.sp"
    path.write_text("* case\n" + body)
    return path


def test_garbled_number_in_a_netlist_names_its_line(tmp_path):
    path = write_case(tmp_path, ".subckt top A VSS\n"
                                "XM A VSS VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1\n"
                                "+ ad=0.03x4p as=0.034p pd=0.74u ps=0.74u\n.ends\n")
    with pytest.raises(NetlistError, match=r"case.sp:3: garbled number '0.03x4p'"):
        netlist.node_load([path], "top", "A")


def test_reader_follows_includes_and_subcircuit_parameters(tmp_path):
    (tmp_path / "leaf.sp").write_text(
        ".subckt leaf D VSS wn=0.2u\n"
        "XM D VSS VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 ad=0.034p as=0.034p pd=0.74u ps=0.74u\n"
        ".ends\n")
    top = write_case(tmp_path, ".include leaf.sp\n.subckt top A VSS\n"
                               "X1 A VSS leaf\nX2 A VSS leaf wn=0.4u\n.ends\n")
    load = netlist.node_load([top], "top", "a")
    assert sorted(j.width for j in load.junctions) == approx([0.2e-6, 0.4e-6])


def test_reader_errors(tmp_path):
    with pytest.raises(NetlistError, match="not found"):
        netlist.node_load([tmp_path / "absent.sp"], "pair", "bl")
    with pytest.raises(NetlistError, match="node 'wordline' not found"):
        netlist.node_load([READER_CASE], "pair", "wordline")
    with pytest.raises(NetlistError, match="subcircuit 'column' not found"):
        netlist.node_load([READER_CASE], "column", "bl")

    lacking = write_case(tmp_path, ".subckt top A VSS\nXM A VSS VSS VSS sg13_lv_nmos w=0.2u l=0.13u\n.ends\n")
    with pytest.raises(NetlistError, match="lacks ad, as, pd, ps"):
        netlist.node_load([lacking], "top", "A")

    unknown = write_case(tmp_path, ".subckt top A VSS\nX1 A VSS nokit_cell\n.ends\n")
    with pytest.raises(NetlistError, match="unknown subcircuit 'nokit_cell'"):
        netlist.node_load([unknown], "top", "A")

    multiplied = write_case(tmp_path, ".subckt leaf A\n.ends\n.subckt top A\nX1 A leaf m=16\n.ends\n")
    with pytest.raises(NetlistError, match="m= on subcircuit"):
        netlist.node_load([multiplied], "top", "A")

    unended = write_case(tmp_path, ".subckt top A\nC1 A 0 1f\n")
    with pytest.raises(NetlistError, match="no .ends"):
        netlist.node_load([unended], "top", "A")


# COMMAND LINE

def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "haspr.depletion", *args],
                          cwd=ROOT, capture_output=True, text=True)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def test_cli_budget_of_the_reader_case(tmp_path):
    params = write_params(tmp_path / "hand.json")
    result = run_cli("budget", "--params", str(params), "--netlist", str(READER_CASE),
                     "--top", "pair", "--node", "BL", "--bias", "2.4",
                     "--wire-um", "10", "--layer", "metal2", "--extra-f", "1f")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    # two access drains halved at 2.4 V, precharge and equalizer drains at zero bias
    assert figures["junctions"] == 4
    assert figures["area_ff"] == approx(0.034 + 0.544, abs=1e-4)
    assert figures["perimeter_ff"] == approx(0.074 + 0.296, abs=1e-4)
    assert figures["width_ff"] == approx(0.100 + 0.320, abs=1e-4)
    assert figures["wire_ff"] == approx(0.7323, abs=1e-4)
    assert figures["extra_ff"] == approx(3.2, abs=1e-4)
    assert figures["total_ff"] == approx(5.3004, abs=1e-4)


@pytest.mark.parametrize("change, message", [
    (("--params", "absent.json"), "parameter file not found"),
    (("--netlist", "absent.sp"), "netlist file not found"),
    (("--node", "nowhere"), "node 'nowhere' not found"),
    (("--bias", "1.2q"), "garbled number"),
    (("--extra-f", "lots"), "garbled number"),
])
def test_cli_budget_fails_on_bad_input(tmp_path, change, message):
    params = write_params(tmp_path / "hand.json")
    args = {"--params": str(params), "--netlist": str(READER_CASE), "--top": "pair",
            "--node": "bl", "--bias": "1.2"}
    key, value = change
    args[key] = str(tmp_path / value) if value.startswith("absent") else value
    result = run_cli("budget", *[item for pair in args.items() for item in pair])
    assert result.returncode != 0
    assert message in result.stderr
    assert "total_ff" not in result.stdout


def test_cli_budget_refuses_a_node_with_nothing_on_it(tmp_path):
    params = write_params(tmp_path / "hand.json")
    result = run_cli("budget", "--params", str(params), "--netlist", str(READER_CASE),
                     "--top", "pair", "--node", "PRE_N", "--bias", "0")
    assert result.returncode != 0 and "no junction" in result.stderr


def test_cli_budget_fails_on_garbled_params(tmp_path):
    (tmp_path / "garbled.json").write_text("not json")
    result = run_cli("budget", "--params", str(tmp_path / "garbled.json"), "--netlist", str(READER_CASE),
                     "--top", "pair", "--node", "bl", "--bias", "1.2")
    assert result.returncode != 0 and "not valid JSON" in result.stderr


# KIT FIT
# One real sweep at the typical corner, about a second of ngspice.

@pytest.mark.slow
def test_kit_fit_at_typical_corner(tmp_path):
    stale = tmp_path / "run" / "tt_check" / "rows.txt"
    stale.parent.mkdir(parents=True)
    stale.write_text("stale\n")
    path, result = depletion.fit_corner("tt_check", "tt", 25, 1.2, tmp_path)
    assert path == tmp_path / "tt_check.json" and path.is_file()
    assert "stale" not in stale.read_text()

    nmos = result["devices"]["sg13_lv_nmos"]
    pmos = result["devices"]["sg13_lv_pmos"]
    for entry in (nmos, pmos):
        assert 0.7e-3 < entry["CJ"] < 1.3e-3
        assert 0.3 < entry["PB"] < 1.2
        assert 0.2 < entry["MJ"] < 0.6
        assert 1e-11 < entry["CJSW"] < 6e-11
        assert 3e-10 < entry["CW"] < 1e-9
        assert entry["fit_max_error_pct"] < 1.0
        assert max(record["max_error_pct"] for record in entry["check"]) < 2.0
        for record in entry["fit"]:
            curve = np.array(record["capacitance_f"])
            assert np.all(np.diff(curve) < 0), "capacitance must fall with reverse bias"
    assert nmos["CW"] > pmos["CW"]


def test_bound_note_names_every_potential_at_the_bound():
    result = {"devices": {"sg13_lv_nmos": {"at_search_bound": ["PW"]},
                          "sg13_lv_pmos": {"at_search_bound": ["PHP", "PW"]}}}
    note = depletion.bound_note(result)
    assert "nmos_PW, pmos_PHP and pmos_PW sit at the 10 V search bound" in note
    result["devices"]["sg13_lv_pmos"]["at_search_bound"] = []
    assert "nmos_PW sits at" in depletion.bound_note(result)
    result["devices"]["sg13_lv_nmos"]["at_search_bound"] = []
    assert depletion.bound_note(result) == ""
