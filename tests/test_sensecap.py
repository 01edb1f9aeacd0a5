import subprocess
import sys

import pytest

import scripts_path
from haspr import sensecap
from haspr.netlist import NetlistError

ROOT = scripts_path.ROOT
CASE = ROOT / "tests" / "cases" / "sense_nodes.sp"


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "haspr.sensecap", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            found[name.strip()] = float(value)
    return found


# KNOWN ANSWER

def test_sense_nodes_sum_every_capacitor_on_the_net():
    assert sensecap.net_capacitance(CASE, "haspr_column", "xsa_sat") == pytest.approx(1.05e-15, rel=1e-9)
    assert sensecap.net_capacitance(CASE, "haspr_column", "xsa_sab") == pytest.approx(1.9e-15, rel=1e-9)


def test_net_and_cell_names_are_case_blind():
    assert sensecap.net_capacitance(CASE, "HASPR_COLUMN", "XSA_SAB") == pytest.approx(1.9e-15, rel=1e-9)


def test_cli_prints_both_nodes_in_femtofarads():
    result = run_cli(CASE)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed == {"sat_ff": pytest.approx(1.05, abs=1e-4), "sab_ff": pytest.approx(1.9, abs=1e-4)}


# FAILURES

def test_missing_net_fails():
    with pytest.raises(NetlistError, match="not found"):
        sensecap.net_capacitance(CASE, "haspr_column", "xsa_out")


def test_net_without_capacitor_fails():
    with pytest.raises(NetlistError, match="no capacitor"):
        sensecap.net_capacitance(CASE, "haspr_column", "wl0")


def test_missing_cell_fails():
    with pytest.raises(NetlistError, match="not found"):
        sensecap.net_capacitance(CASE, "haspr_array", "xsa_sat")


def test_missing_file_fails(tmp_path):
    result = run_cli(tmp_path / "cells.spice")
    assert result.returncode != 0 and "not found" in result.stderr
    assert "sat_ff" not in result.stdout


@pytest.mark.parametrize("line", ["C9 xsa_sab VSS 0.3q", "C9 xsa_sab VSS"])
def test_garbled_capacitor_fails(tmp_path, line):
    text = CASE.read_text().replace(".ends", line + "\n.ends")
    garbled = tmp_path / "cells.spice"
    garbled.write_text(text)
    result = run_cli(garbled)
    assert result.returncode != 0 and "sensecap:" in result.stderr
    assert "sab_ff" not in result.stdout


def test_missing_ends_fails(tmp_path):
    garbled = tmp_path / "cells.spice"
    garbled.write_text(CASE.read_text().replace(".ends", ""))
    result = run_cli(garbled)
    assert result.returncode != 0 and "no .ends" in result.stderr
