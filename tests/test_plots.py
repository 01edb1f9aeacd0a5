import subprocess
from pathlib import Path

import pytest

import scripts_path  # noqa: F401
import plots

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ACCESS = CASES / "sweep_access.csv"
RETENTION = CASES / "sweep_retention.csv"


# SWEEP READER KNOWN ANSWER

def test_access_rows():
    rows = plots.read_sweep(ACCESS, plots.ACCESS_COLUMNS)
    assert len(rows) == 10
    assert rows[0] == dict(corner="tt_1p20V_25C", vdd_v=1.08, temp_c=25.0, access_ns=1.62,
                           split_mv=310.0, read_fail=0.0)
    assert rows[-1]["corner"] == "sf_1p08V_m20C"
    assert rows[-1]["read_fail"] == 2


def test_access_selection_at_each_corner_own_point():
    rows = plots.read_sweep(ACCESS, plots.ACCESS_COLUMNS)
    by_supply = plots.at_nominal(rows, "ss_1p08V_m20C", "temp_c", "vdd_v")
    assert [row["vdd_v"] for row in by_supply] == [1.08, 1.20, 1.32]
    assert [row["access_ns"] for row in by_supply] == [2.26, 1.95, 1.70]
    by_temperature = plots.at_nominal(rows, "tt_1p20V_25C", "vdd_v", "temp_c")
    assert [row["temp_c"] for row in by_temperature] == [-20.0, 25.0, 85.0]
    assert plots.at_nominal(rows, "ff_1p32V_85C", "vdd_v", "temp_c") == []


def test_retention_rows():
    rows = plots.read_sweep(RETENTION, plots.RETENTION_COLUMNS)
    assert len(rows) == 4
    hot = plots.at_nominal(rows, "tt_1p20V_25C", "vdd_v", "temp_c")[-1]
    assert hot["temp_c"] == 85.0
    assert hot["array_na"] == 37.1
    assert hot["sequencer_na"] == 18.1
    assert hot["total_na"] == 74.55


# GARBLED SWEEPS

def test_garbled_case_fails():
    with pytest.raises(plots.PlotError, match=r":4: access_ns is not a number"):
        plots.read_sweep(CASES / "sweep_access_garbled.csv", plots.ACCESS_COLUMNS)


def edited(tmp_path, source, old, new):
    path = tmp_path / source.name
    text = source.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("\ncorner,vdd_v,temp_c,access_ns,split_mv,read_fail\n", "\ncorner,vdd_v,temp_c,access_ns,read_fail\n",
     "expected the header"),
    ("tt_1p20V_25C,1.20,25,1.35,348,0", "tt_1p20V_25C,1.20,25,1.35,348", "expected 6 fields"),
    ("tt_1p20V_25C,1.20,25,1.35,348,0", "tt_1p20V_25C,1.20,25,nan,348,0", "not finite"),
    ("tt_1p20V_25C,1.20,25,1.35,348,0", "tt_1p20V_25C,1.20,25,-1.35,348,0", "not positive"),
    ("tt_1p20V_25C,1.20,25,1.35,348,0", "tt_1p20V_25C,1.20,25,1.35,348,0.5", "not a count"),
    ("tt_1p20V_25C,1.20,25,1.35,348,0", "tt_1p20V_25C,1200,25,1.35,348,0", "out of range"),
    ("tt_1p20V_25C,1.20,25,1.35,348,0", "tt_1p20V_25C,1.08,25,1.35,348,0", "a second row"),
    ("tt_1p20V_25C,1.20,25,1.35,348,0", "tt_1p20V_27C,1.20,25,1.35,348,0", "not one of the corners"),
])
def test_garbled_access(tmp_path, old, new, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_sweep(edited(tmp_path, ACCESS, old, new), plots.ACCESS_COLUMNS)


@pytest.mark.parametrize("old, new, message", [
    ("37.1,18.9,0.3,18.1,0.15,74.55", "37.1,18.9,0.3,18.1,0.15,84.55", "add up to"),
    ("37.1,18.9,0.3,18.1,0.15,74.55", "37.1,18.9,-0.3,18.1,0.15,74.55", "negative"),
])
def test_garbled_retention(tmp_path, old, new, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_sweep(edited(tmp_path, RETENTION, old, new), plots.RETENTION_COLUMNS)


def test_header_only_fails(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("# nothing\n" + ",".join(plots.ACCESS_COLUMNS) + "\n")
    with pytest.raises(plots.PlotError, match="no data rows"):
        plots.read_sweep(path, plots.ACCESS_COLUMNS)


# PLOTS FROM THE CASES

def png_size(path):
    from PIL import Image
    with Image.open(path) as image:
        return image.size


@pytest.mark.parametrize("plot, source", [(plots.plot_access, ACCESS), (plots.plot_retention, RETENTION)])
def test_sweep_plots_are_small(tmp_path, plot, source):
    out = plot(source, tmp_path / "sweep.png", "test case")
    assert png_size(out) == (600, 400)
    assert out.stat().st_size < 60_000


# TIMING FROM THE RTL

@pytest.mark.slow
def test_timing_sequence_from_rtl(tmp_path):
    vvp = tmp_path / "timing.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(vvp),
                            str(ROOT / "scripts/timing_tb.sv"), str(ROOT / "rtl/haspr_seq.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    record = tmp_path / "timing.txt"
    record.write_text(run.stdout)
    rows, edges, accesses, gaps = plots.read_timing(record)

    outcomes = {name: outcome for _, name, outcome in accesses if name}
    assert outcomes == {"n-1": "served", "n": "served", "n+1": "ignored", "m": "ignored",
                        "m+1": "ignored", "m+2": "served", "m+3": "served"}
    assert len(gaps) == 1

    # DOUT low from n+1 until the read served at m+2 returns
    edge = {name: t for t, name in edges if name}
    dout = [(t, values[-1]) for t, values in rows]
    inside = [value for t, value in dout if edge["n+1"] <= t < edge["m+2"]]
    assert inside and all(int(value, 16) == 0 for value in inside)
    after = [value for t, value in dout if edge["m+2"] < t < edge["m+3"]]
    assert after and int(after[-1], 16) != 0

    out = plots.plot_timing(record, tmp_path / "timing.png", "test")
    assert png_size(out) == (600, 400)
