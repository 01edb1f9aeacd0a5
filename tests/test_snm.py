import subprocess
import sys
from pathlib import Path

import pytest

from haspr import snm

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STEP_MV = 5.0


def lobes_mv(name):
    smallest, q1_lobe, q0_lobe = snm.margin(*snm.read_butterfly(CASES / name))
    return smallest * 1e3, q1_lobe * 1e3, q0_lobe * 1e3


# KNOWN MARGINS

def test_equal_step_inverters():
    # Ideal inverters switching at 0.5 V on a 1.2 V supply leave min(0.5, 0.7) V in each lobe.
    smallest, q1_lobe, q0_lobe = lobes_mv("snm_step_equal.txt")
    assert smallest == pytest.approx(500.0, abs=STEP_MV)
    assert q1_lobe == pytest.approx(500.0, abs=STEP_MV)
    assert q0_lobe == pytest.approx(500.0, abs=STEP_MV)


def test_finite_gain_ramps():
    # A symmetric ramp of gain g about VDD/2 leaves VDD/2 (1 - 1/g), 450 mV at g = 4.
    smallest, q1_lobe, q0_lobe = lobes_mv("snm_ramp_gain4.txt")
    assert smallest == pytest.approx(450.0, abs=0.5)
    assert q1_lobe == pytest.approx(450.0, abs=0.5)
    assert q0_lobe == pytest.approx(450.0, abs=0.5)


# UNEQUAL LOBES

def test_true_side_switching_low_shrinks_q1_lobe():
    # True half at 0.4 V, complement at 0.5 V: q1 lobe min(0.4, 0.7), q0 lobe min(0.8, 0.5).
    smallest, q1_lobe, q0_lobe = lobes_mv("snm_step_true_low.txt")
    assert q1_lobe == pytest.approx(400.0, abs=STEP_MV)
    assert q0_lobe == pytest.approx(500.0, abs=STEP_MV)
    assert smallest == pytest.approx(q1_lobe)


def test_complement_side_switching_low_shrinks_q0_lobe():
    smallest, q1_lobe, q0_lobe = lobes_mv("snm_step_complement_low.txt")
    assert q1_lobe == pytest.approx(500.0, abs=STEP_MV)
    assert q0_lobe == pytest.approx(400.0, abs=STEP_MV)
    assert smallest == pytest.approx(q0_lobe)


# NO EYE

def test_monostable_curves_give_no_margin():
    smallest, _, _ = lobes_mv("snm_ramp_gain_half.txt")
    assert smallest <= 0.0
    assert smallest > -STEP_MV


def test_monostable_curves_are_printed_as_failing(capsys):
    assert snm.main(["butterfly", str(CASES / "snm_ramp_gain_half.txt")]) == 0
    captured = capsys.readouterr()
    figure = float(captured.out.splitlines()[0].split("=")[1])
    assert captured.out.startswith("read_snm_mv = ")
    assert figure <= 0.0
    assert "no eye" in captured.err


# BROKEN INPUT

def test_missing_file(tmp_path):
    with pytest.raises(snm.ButterflyError, match="no such file"):
        snm.read_butterfly(tmp_path / "snm_read.txt")


def test_empty_file():
    with pytest.raises(snm.ButterflyError, match="empty"):
        snm.read_butterfly(CASES / "snm_empty.txt")


def test_garbled_line():
    with pytest.raises(snm.ButterflyError, match=":101: not a number"):
        snm.read_butterfly(CASES / "snm_garbled.txt")


def test_header_only(tmp_path):
    path = tmp_path / "snm_read.txt"
    path.write_text(" v-sweep         v(qt)           v(qc)\n")
    with pytest.raises(snm.ButterflyError, match="no data"):
        snm.read_butterfly(path)


def test_complement_column_cut_short():
    with pytest.raises(snm.ButterflyError, match="expected 3 columns"):
        snm.read_butterfly(CASES / "snm_short_complement.txt")


def test_curves_of_unequal_length():
    sweep, true_out, complement_out = snm.read_butterfly(CASES / "snm_step_equal.txt")
    with pytest.raises(snm.ButterflyError, match="unequal length"):
        snm.margin(sweep, true_out, complement_out[:-20])
    with pytest.raises(snm.ButterflyError, match="unequal length"):
        snm.margin(sweep, true_out[:-1], complement_out)


def test_rising_curve_is_rejected():
    sweep = [index * 0.1 for index in range(13)]
    with pytest.raises(snm.ButterflyError, match="falling"):
        snm.margin(sweep, [2.0 * x for x in sweep], [1.2 - x for x in sweep])


# COMMAND LINE

def test_command_line_hold_figure():
    result = subprocess.run(
        [sys.executable, "-m", "haspr.snm", "butterfly", "--mode", "hold", str(CASES / "snm_step_true_low.txt")],
        cwd=ROOT, capture_output=True, text=True, check=True)
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(lines) == {"hold_margin_mv", "hold_lobe_q1_mv", "hold_lobe_q0_mv"}
    assert float(lines["hold_margin_mv"]) == pytest.approx(400.0, abs=STEP_MV)


def test_command_line_fails_on_missing_file(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "haspr.snm", "butterfly", str(tmp_path / "snm_read.txt")],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout
