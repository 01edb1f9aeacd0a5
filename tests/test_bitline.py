import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from haspr import bitline, depletion
from haspr.bitline import BitlineError
from haspr.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "bitline_known.sp"
LINEAR = CASES / "bitline_linear.sp"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def approx(expected, rel=1e-9):
    return pytest.approx(expected, rel=rel, abs=0.0)


def hand_laws(tmp_path, vdd=2.4):
    # PB 0.8 and MJ 0.5 everywhere, so an NMOS junction at 2.4 V reverse halves and a PMOS at 0 V keeps C0
    def laws(cj, cjsw, cw):
        return {"CJ": cj, "PB": 0.8, "MJ": 0.5, "CJSW": cjsw, "PHP": 0.8, "MJSW": 0.5,
                "CW": cw, "PW": 0.8, "MJW": 0.5, "FC": 0.5}
    path = tmp_path / "hand.json"
    path.write_text(json.dumps({"corner": "hand", "vdd_v": vdd, "devices": {
        "sg13_lv_nmos": laws(1e-3, 1e-10, 5e-10),
        "sg13_lv_pmos": laws(2e-3, 1e-10, 4e-10),
    }}))
    return depletion.load_params(path)


def write_case(tmp_path, old, new, source=KNOWN):
    text = source.read_text()
    assert old in text
    path = tmp_path / "case.sp"
    path.write_text(text.replace(old, new))
    return path


# KIT WRAPPER

def test_wrapper_estimate_of_one_finger():
    ad, as_, pd, ps = bitline.wrapper_estimate(0.2e-6, 1, 0.34e-6, 0.38e-6, 0.15e-6)
    assert (ad, as_) == approx((0.068e-12, 0.068e-12))
    assert (pd, ps) == approx((1.08e-6, 1.08e-6))


def test_wrapper_estimate_of_two_fingers_and_a_narrow_finger():
    # two fingers of 0.3 um share the drain: ad 0.3*0.19*2, as 0.3*0.68, pd 0.68*2, ps 2*(0.6+0.68)
    ad, as_, pd, ps = bitline.wrapper_estimate(0.6e-6, 2, 0.34e-6, 0.38e-6, 0.15e-6)
    assert (ad, as_, pd, ps) == approx((0.114e-12, 0.204e-12, 1.36e-6, 2.56e-6))
    narrow = bitline.wrapper_estimate(0.1e-6, 1, 0.34e-6, 0.38e-6, 0.15e-6)
    assert narrow[0] == approx(0.15e-6 * 0.34e-6)


def test_reader_applies_the_wrapper_only_where_as_is_zero():
    column = bitline.read_column([KNOWN])
    devices = {t.name: t for t in column.transistors}
    access = devices["x0"]
    assert access.estimated
    assert (access.ad, access.as_, access.pd, access.ps) == approx((0.068e-12, 0.068e-12, 1.08e-6, 1.08e-6))
    given = devices["x1"]
    assert not given.estimated and given.multiplier == 2
    assert (given.ad, given.pd) == approx((0.05e-12, 1.3e-6))


# MODULE FIGURE

def test_module_figure_of_the_known_case(tmp_path):
    figure = bitline.module_figure(bitline.read_column([KNOWN]), hand_laws(tmp_path), 2.4)
    assert figure["sense_node"] == "xsa_sat" and figure["isolation"] == "x2"
    # bitline: estimated access drain 0.138, two drains of 0.14, isolation drain 0.708, wires 2.0 + 0.5
    assert figure["bitline"]["wire"] == approx(2.5e-15)
    assert figure["bitline"]["total"] == approx(3.626e-15)
    # sense node: isolation source 0.708, latch drain 0.346, wire 0.7; the 0.3 fF between the two is out
    assert figure["sense"]["wire"] == approx(0.7e-15)
    assert figure["sense"]["total"] == approx(1.754e-15)
    assert figure["total"] == approx(5.380e-15)
    assert figure["load"].gates == ["x5"]
    assert [c.name for c in figure["load"].inner] == ["c2"]


def test_module_figure_follows_the_supply(tmp_path):
    # at 0.8 V the NMOS junctions sit at one potential reverse: (1 + 1)^-0.5 of their C0
    laws = hand_laws(tmp_path, vdd=0.8)
    figure = bitline.module_figure(bitline.read_column([KNOWN]), laws, 0.8)
    nmos_c0 = 0.276e-15 + 2 * 0.28e-15 + 0.692e-15
    expected = 2 ** -0.5 * nmos_c0 + 2 * 0.708e-15 + 3.2e-15
    assert figure["total"] == approx(expected)


@pytest.mark.parametrize("old, new, message", [
    ("X2 bl ISO", "X2 bl SAE", "one PMOS isolation device"),
    ("X3 blb ISO xsa_sab", "X3 bl ISO xsa_sab", "one PMOS isolation device"),
    ("C4 blb VSS 2f", "Rleak bl VSS 1g", "only kit MOS devices and capacitors"),
    ("X4 xsa_sat xsa_sab xsa_tail VSS", "X4 xsa_sat xsa_sab xsa_tail vnowhere", "no known level"),
])
def test_module_refuses_what_it_cannot_budget(tmp_path, old, new, message):
    column = bitline.read_column([write_case(tmp_path, old, new)])
    with pytest.raises(BitlineError, match=message):
        bitline.module_figure(column, hand_laws(tmp_path), 2.4)


def test_module_needs_the_bitline(tmp_path):
    with pytest.raises(BitlineError, match="not found"):
        bitline.module_figure(bitline.read_column([KNOWN]), hand_laws(tmp_path), 2.4, node="bitline")


@pytest.mark.parametrize("old, new, message", [
    ("ad=0.05p as=0.05p", "ad=0.0.5p as=0.05p", "garbled number"),
    ("ad=0.05p as=0.05p", "ad=0.05p as=-0.05p", "negative"),
    ("ad=0.05p as=0.05p", "ad=0.05p as=0.05p nf=2", "no parameter nf"),
    ("w=0.6u l=0.26u", "l=0.26u", "lacks w"),
    ("C3 xsa_sat VSS 0.7f", "C3 xsa_sat VSS", "two nodes and a value"),
    (".ends", "", "no .ends"),
])
def test_garbled_netlists_fail(tmp_path, old, new, message):
    with pytest.raises(NetlistError, match=message):
        bitline.read_column([write_case(tmp_path, old, new)])


def test_missing_netlist_or_subcircuit_fails(tmp_path):
    with pytest.raises(NetlistError, match="not found"):
        bitline.read_column([tmp_path / "absent.spice"])
    with pytest.raises(NetlistError, match="subcircuit 'haspr_column' not found"):
        bitline.read_column([write_case(tmp_path, "subckt haspr_column", "subckt other")])


# MEASUREMENT

def test_storage_nodes_alternate_and_must_exist(tmp_path):
    levels = bitline.storage_levels(bitline.read_column([KNOWN]))
    assert levels["q0"] and not levels["qb0"] and not levels["q1"] and levels["qb1"]
    assert len(levels) == 32
    column = bitline.read_column([write_case(tmp_path, "R7 q7 VSS 1g", "R7 q77 VSS 1g")])
    with pytest.raises(BitlineError, match="storage node 'q7'"):
        bitline.storage_levels(column)


def test_ports_get_their_levels(tmp_path):
    column = bitline.read_column([KNOWN])
    nodes = dict(zip(column.ports, bitline.port_connections(column)))
    assert nodes["pre_n"] == "vdd" and nodes["iso"] == "0" and nodes["wl7"] == "0"
    assert nodes["vddp"] == "vdd" and nodes["vgnd"] == "0" and nodes["dout"] == "dout"
    odd = bitline.read_column([write_case(tmp_path, "VGND VSS\n", "VGND VSS TEST\n")])
    with pytest.raises(BitlineError, match="port 'test'"):
        bitline.port_connections(odd)


def crossings(spans, mids=None):
    figures = {}
    for index, span in enumerate(spans):
        figures[("top", index)] = 1e-10
        figures[("bottom", index)] = 1e-10 + span
        figures[("mid", index)] = 1e-10 + (mids[index] if mids else span / 2)
    return figures


def test_capacitance_of_known_crossings():
    # 10 fF with a 0.2 uA leak: 0.1 V takes 1e-15/2.2e-6 at 2 uA and 1e-15/4.2e-6 at 4 uA
    result = bitline.capacitance(crossings([1e-15 / 2.2e-6, 1e-15 / 4.2e-6]))
    assert result["measured"] == approx(10e-15, rel=1e-9)
    assert result["low_current"] == approx(10e-15 * 2 / 2.2, rel=1e-9)
    assert result["high_current"] == approx(10e-15 * 4 / 4.2, rel=1e-9)
    assert result["rate_spread_pct"] == approx(100 * (4 / 4.2 - 2 / 2.2), rel=1e-9)
    assert result["linearity_pct"] < 1e-9


def test_linearity_sees_a_change_inside_the_window():
    # halves of 0.4 and 0.6 of the span read 8 and 12 against a whole of 10
    span = 0.25e-9
    uneven = bitline.capacitance(crossings([0.5e-9, span], mids=[0.25e-9, 0.4 * span]))
    assert uneven["upper_half"] < uneven["lower_half"]
    assert uneven["linearity_pct"] == approx(40.0, rel=1e-9)
    swapped = bitline.capacitance(crossings([0.5e-9, span], mids=[0.25e-9, 0.6 * span]))
    assert swapped["upper_half"] > swapped["lower_half"]
    assert swapped["linearity_pct"] == approx(40.0, rel=1e-9)


@pytest.mark.parametrize("linearity, spread, message", [
    (0.5, 0.5, None), (6.0, 0.5, "halves of the window"), (0.5, 2.5, "two currents"),
    (float("nan"), 0.5, "halves of the window"),
])
def test_doubtful_measurements_are_refused(linearity, spread, message):
    problems = bitline.doubts({"linearity_pct": linearity, "rate_spread_pct": spread})
    if message is None:
        assert problems == []
    else:
        assert len(problems) == 1 and message in problems[0]


@pytest.mark.parametrize("text, message", [
    ("top0 = 1e-10\nmid0 = 2e-10\n", "did not cross"),
    ("top0 = 1e-10\nmid0 = 2e-10\nbottom0 = 3e-1x0\n", "garbled figure"),
])
def test_missing_or_garbled_crossings_fail(text, message):
    with pytest.raises(BitlineError, match=message):
        bitline.read_crossings(text)


def test_crossings_out_of_order_fail():
    with pytest.raises(BitlineError, match="out of order"):
        bitline.capacitance(crossings([0.5e-9, -0.25e-9]))


@pytest.mark.slow
def test_simulated_linear_column_gives_its_capacitance_back(tmp_path):
    # 6 fF to ground, 1 fF to a held wordline and 2 fF behind 5 kOhm count; blb's 5 fF does not
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    column = bitline.read_column([LINEAR])
    result = bitline.measure(column, header, LINEAR, 1.2, 8e-15, tmp_path / "run",
                             storage=bitline.storage_levels(column))
    assert result["measured"] == approx(9e-15, rel=2e-4)
    assert result["linearity_pct"] < 0.05 and result["rate_spread_pct"] < 0.1


def test_ngspice_error_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* broken\n.include nowhere.lib\n")
    column = bitline.read_column([LINEAR])
    with pytest.raises(BitlineError, match="ngspice failed"):
        bitline.measure(column, header, LINEAR, 1.2, 8e-15, tmp_path / "run")
    with pytest.raises(BitlineError, match="header not found"):
        bitline.measure(column, tmp_path / "absent.spice", LINEAR, 1.2, 8e-15, tmp_path / "run")


# COMMAND LINE

def run_cli(tmp_path, env_changes, *args):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(env_changes)
    return subprocess.run([sys.executable, "-m", "haspr.bitline", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def kit_environment(tmp_path, netlist=KNOWN):
    header = tmp_path / "header.spice"
    header.write_text(f"* typical corner\n.lib {KIT_MODELS / 'cornerMOSlv.lib'} mos_tt\n.temp 25\n")
    return {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "tt_check", "SIGNOFF_PROCESS": "tt",
            "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": "1.2"}


def figures(text):
    found = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            found[name] = float(value)
    return found


@pytest.mark.slow
def test_cli_on_the_known_case_with_kit_models(tmp_path):
    result = run_cli(tmp_path, kit_environment(tmp_path))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["bitline_junctions"] == 4 and printed["sense_junctions"] == 2
    assert printed["estimated_junctions"] == 1
    assert printed["bitline_wire_ff"] == approx(2.5) and printed["sense_wire_ff"] == approx(0.7)
    assert printed["cap_error_pct"] == approx(abs(printed["cap_error_signed_pct"]))
    assert printed["cap_error_signed_pct"] == approx(
        100 * (printed["module_ff"] / printed["measured_ff"] - 1), rel=1e-3)
    # The conducting isolation's channel and the gate on the sense node are not in the module
    # figure, so the module reads a little low.
    assert -15 < printed["cap_error_signed_pct"] < -3
    assert "search bound" in result.stdout
    assert (tmp_path / "run" / "depletion" / "tt_check.json").is_file()


@pytest.mark.parametrize("drop", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD"])
def test_cli_fails_without_its_environment(tmp_path, drop):
    env = kit_environment(tmp_path)
    del env[drop]
    result = run_cli(tmp_path, env)
    assert result.returncode != 0
    assert f"{drop} is not set" in result.stderr
    assert "cap_error_pct" not in result.stdout


def test_cli_fails_on_a_missing_netlist(tmp_path):
    result = run_cli(tmp_path, kit_environment(tmp_path, tmp_path / "absent.spice"))
    assert result.returncode != 0 and "netlist file not found" in result.stderr
    assert "cap_error_pct" not in result.stdout
