import copy
import json
import os
from pathlib import Path

import pytest

import scripts_path  # noqa: F401
import seq_final_spice

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "seq_final_cells.json"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def body(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("*")]


def test_empty_cells_in_kit():
    empty = seq_final_spice.empty_subckts(KIT_SPICE)
    assert {"sg13g2_fill_1", "sg13g2_fill_2"} <= empty
    assert not empty & {"sg13g2_decap_4", "sg13g2_antennanp", "sg13g2_tiehi", "sg13g2_tielo"}


def test_physical_cells(tmp_path):
    out = tmp_path / "final.spice"
    assert seq_final_spice.main([str(CASE), str(out), "--library", str(KIT_SPICE)]) == 0
    lines = body(out)
    assert lines[0] == ".subckt haspr_seq CLK RST_N SLEEP READY WL_BLOCK SLEEP_ACT CLAMP VDD VSS"
    assert lines[-1] == ".ends haspr_seq"
    assert not any("fill" in line for line in lines)
    assert "XDECAP_0 VDD VSS sg13g2_decap_4" in lines
    assert "XANTENNA_0 CLAMP VDD VSS sg13g2_antennanp" in lines
    assert "Xclkload0 Xclkload0_Y_open clknet_1_1__leaf_CLK VDD VSS sg13g2_inv_1" in lines
    assert "diode models" in out.read_text()


def test_connected_fill_refused(tmp_path):
    data = json.loads(CASE.read_text())
    broken = copy.deepcopy(data)
    broken["modules"]["haspr_seq"]["cells"]["FILLER_0_0"]["connections"] = {"A": [2]}
    case = tmp_path / "broken.json"
    case.write_text(json.dumps(broken))
    out = tmp_path / "final.spice"
    assert seq_final_spice.main([str(case), str(out), "--library", str(KIT_SPICE)]) == 1
    assert not out.exists()


@pytest.mark.parametrize("text", ["", "{", '{"modules": {}}'])
def test_garbled_json_refused(tmp_path, text):
    case = tmp_path / "garbled.json"
    case.write_text(text)
    assert seq_final_spice.main([str(case), str(tmp_path / "x.spice"), "--library", str(KIT_SPICE)]) == 1
