import json

import numpy as np
import pytest

from haspr import splitcheck

VDD = 1.08
PERIOD = 20e-9
FIRST_EDGE = 10e-9
SAE_DELAY = 1.2e-9
DOUT_DELAY = 1.6e-9


def ramp(time, start, rising, width=100e-12):
    fraction = np.clip((time - start) / width + 0.5, 0, 1)
    return VDD * (fraction if rising else 1 - fraction)


def make_run(tmp_path, bits, splits, captured=None, sae_rises=None):
    """Reads at 10, 30, 50 ns. The discharging bitline falls linearly, reaching splits[k] (in V,
    BL minus BLB) when SAE rises SAE_DELAY after the edge, and the load flop holds captured[k]."""
    time = np.arange(0, FIRST_EDGE + (len(bits) + 1) * PERIOD, 10e-12)
    edges = [FIRST_EDGE + k * PERIOD for k in range(len(bits))]
    captured = bits if captured is None else captured
    sae_rises = [True] * len(bits) if sae_rises is None else sae_rises
    clock = np.zeros_like(time)
    for edge in edges + [edges[-1] + PERIOD]:
        clock = np.maximum(clock, ramp(time, edge, True) * (time < edge + PERIOD / 2))
    sae = np.zeros_like(time)
    bl = np.full_like(time, VDD)
    blb = np.full_like(time, VDD)
    dout = np.zeros_like(time)
    q = np.zeros_like(time)
    level = 0
    for k, (bit, split) in enumerate(zip(bits, splits)):
        edge = edges[k]
        window = (time >= edge) & (time < edge + PERIOD / 2)
        if sae_rises[k]:
            sae = np.where(window, np.maximum(sae, ramp(time, edge + SAE_DELAY, True)), sae)
        slope = np.clip((time - edge) / SAE_DELAY, 0, None) * abs(split)
        falling = np.where(window, VDD - slope, VDD)
        if split >= 0:
            blb = np.minimum(blb, falling)
        else:
            bl = np.minimum(bl, falling)
        if bit != level:
            dout = np.where(time >= edge + DOUT_DELAY - 100e-12, ramp(time, edge + DOUT_DELAY, bool(bit)), dout)
        level = bit
        q = np.where(time >= edge + PERIOD, VDD * captured[k], q)
    table = tmp_path / "read_mc.dat"
    columns = []
    for trace in (clock, sae, bl, blb, dout, q):
        columns += [time, trace]
    np.savetxt(table, np.column_stack(columns))
    program = dict(period=PERIOD, reads=[
        dict(edge=edges[k], sample=edges[k] + 1.25 * PERIOD, address=3 + k, bit=bit) for k, bit in enumerate(bits)])
    program_path = tmp_path / "read_mc.json"
    program_path.write_text(json.dumps(program))
    return program_path, table


def run(capsys, program, table):
    status = splitcheck.main([str(program), str(table), "--vdd", str(VDD)])
    out = capsys.readouterr().out
    return status, dict(line.split(" = ") for line in out.splitlines())


# KNOWN ANSWERS

def test_split_at_sae_and_sae_time(tmp_path, capsys):
    status, figures = run(capsys, *make_run(tmp_path, [1, 0, 1], [0.150, -0.200, 0.180]))
    assert status == 0
    assert float(figures["errors"]) == 0
    assert float(figures["reads"]) == 3
    assert float(figures["split_mv"]) == pytest.approx(150.0, abs=1.0)
    assert int(figures["split_address"]) == 3
    assert float(figures["t_sae_ns"]) == pytest.approx(SAE_DELAY * 1e9, abs=0.01)
    assert float(figures["t_access_ns"]) == pytest.approx(DOUT_DELAY * 1e9, abs=0.01)


def test_split_of_the_wrong_sign_is_negative(tmp_path, capsys):
    status, figures = run(capsys, *make_run(tmp_path, [1, 0, 1], [0.150, 0.060, 0.180]))
    assert status == 0
    assert float(figures["split_mv"]) == pytest.approx(-60.0, abs=1.0)
    assert int(figures["split_address"]) == 4


# WORST OF SEVERAL

@pytest.mark.parametrize("splits, address", [([0.150, -0.100, 0.200], 4), ([0.100, -0.150, 0.200], 3)])
def test_smallest_split_in_either_order(tmp_path, capsys, splits, address):
    status, figures = run(capsys, *make_run(tmp_path, [1, 0, 1], splits))
    assert status == 0
    assert float(figures["split_mv"]) == pytest.approx(100.0, abs=1.0)
    assert int(figures["split_address"]) == address


# ERRORS

def test_wrong_capture_is_an_error(tmp_path, capsys):
    status, figures = run(capsys, *make_run(tmp_path, [1, 0, 1], [0.15, -0.15, 0.15], captured=[1, 1, 1]))
    assert status == 0
    assert float(figures["errors"]) == 1


def test_read_without_sae_is_an_error(tmp_path, capsys):
    status, figures = run(capsys, *make_run(tmp_path, [1, 0, 1], [0.15, -0.12, 0.15],
                                            sae_rises=[True, False, True]))
    assert status == 0
    assert float(figures["errors"]) == 1
    assert float(figures["split_mv"]) == pytest.approx(150.0, abs=1.0)


def test_no_sae_in_any_read_fails(tmp_path, capsys):
    status, _ = run(capsys, *make_run(tmp_path, [1, 0], [0.15, -0.15], sae_rises=[False, False]))
    assert status == 2


# BROKEN INPUTS

def test_missing_table_fails(tmp_path, capsys):
    program, table = make_run(tmp_path, [1, 0], [0.15, -0.15])
    table.unlink()
    assert run(capsys, program, table)[0] == 2


def test_table_with_wrong_columns_fails(tmp_path, capsys):
    program, table = make_run(tmp_path, [1, 0], [0.15, -0.15])
    rows = np.loadtxt(table)
    np.savetxt(table, rows[:, :8])
    assert run(capsys, program, table)[0] == 2


def test_garbled_program_fails(tmp_path, capsys):
    program, table = make_run(tmp_path, [1, 0], [0.15, -0.15])
    program.write_text(json.dumps(dict(period=PERIOD, reads=[dict(edge=FIRST_EDGE, address=0, bit=2,
                                                                  sample=FIRST_EDGE + PERIOD)])))
    assert run(capsys, program, table)[0] == 2
    program.write_text("{\"period\": 2e-08, \"reads\": [")
    assert run(capsys, program, table)[0] == 2


def test_empty_program_fails(tmp_path, capsys):
    program, table = make_run(tmp_path, [1, 0], [0.15, -0.15])
    program.write_text(json.dumps(dict(period=PERIOD, reads=[])))
    assert run(capsys, program, table)[0] == 2


# ONE COLUMN OF A MACRO TESTBENCH

def macro_run(tmp_path, words, splits, column=3, sae_rises=None):
    """The read_mc table cut to CLK, SAE, BL and BLB, with a macro program whose words hold the
    column's bit."""
    bits = [word >> column & 1 for word in words]
    program, table = make_run(tmp_path, bits, splits, sae_rises=sae_rises)
    rows = np.loadtxt(table)
    np.savetxt(table, rows[:, :8])
    reads = json.loads(program.read_text())["reads"]
    for read, word in zip(reads, words):
        del read["bit"]
        read["word"] = word
    program.write_text(json.dumps(dict(period=PERIOD, reads=reads)))
    return program, table


def run_column(capsys, program, table, column=3):
    status = splitcheck.main([str(program), str(table), "--vdd", str(VDD), "--column", str(column)])
    out = capsys.readouterr().out
    return status, dict(line.split(" = ") for line in out.splitlines())


def test_column_split_known_answer(tmp_path, capsys):
    status, figures = run_column(capsys, *macro_run(tmp_path, [0xAAAA, 0x5555, 0xAAAA], [0.150, -0.220, 0.180]))
    assert status == 0
    assert float(figures["split_mv"]) == pytest.approx(150.0, abs=1.0)
    assert int(figures["split_address"]) == 3
    assert float(figures["t_sae_ns"]) == pytest.approx(SAE_DELAY * 1e9, abs=0.01)
    assert float(figures["sae_missing"]) == 0
    assert "errors" not in figures


def test_column_bit_comes_from_the_named_column(tmp_path, capsys):
    # Column 3 of 0xAAAA is a 1, column 2 a 0: the same bitlines read against column 2 split the wrong way.
    program, table = macro_run(tmp_path, [0xAAAA, 0x5555], [0.150, -0.150])
    status, figures = run_column(capsys, program, table, column=2)
    assert status == 0
    assert float(figures["split_mv"]) == pytest.approx(-150.0, abs=1.0)


@pytest.mark.parametrize("splits, address", [([0.150, -0.100, 0.200], 4), ([0.100, -0.150, 0.200], 3)])
def test_column_smallest_split_in_either_order(tmp_path, capsys, splits, address):
    status, figures = run_column(capsys, *macro_run(tmp_path, [0xAAAA, 0x5555, 0xAAAA], splits))
    assert status == 0
    assert float(figures["split_mv"]) == pytest.approx(100.0, abs=1.0)
    assert int(figures["split_address"]) == address


def test_column_read_without_sae_is_counted(tmp_path, capsys):
    status, figures = run_column(capsys, *macro_run(tmp_path, [0xAAAA, 0x5555, 0xAAAA], [0.15, -0.12, 0.15],
                                                    sae_rises=[True, False, True]))
    assert status == 0
    assert float(figures["sae_missing"]) == 1


def test_column_mode_refuses_a_short_table(tmp_path, capsys):
    program, table = macro_run(tmp_path, [0xAAAA, 0x5555], [0.15, -0.15])
    rows = np.loadtxt(table)
    np.savetxt(table, rows[:, :6])
    assert run_column(capsys, program, table)[0] == 2


def test_column_mode_refuses_a_read_before_any_write(tmp_path, capsys):
    program, table = macro_run(tmp_path, [0xAAAA, 0x5555], [0.15, -0.15])
    data = json.loads(program.read_text())
    data["reads"][0]["word"] = None
    program.write_text(json.dumps(data))
    assert run_column(capsys, program, table)[0] == 2
