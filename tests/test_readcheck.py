import json

import numpy as np
import pytest

from haspr import readcheck, waves

VDD = 1.2
PERIOD = 20e-9


def ramp(time, start, rising, width=100e-12):
    """A clean edge from one rail to the other, centred on start."""
    fraction = np.clip((time - start) / width + 0.5, 0, 1)
    return VDD * (fraction if rising else 1 - fraction)


def write_table(path, time, traces):
    columns = []
    for name in readcheck.trace_names():
        columns += [time, traces[name]]
    np.savetxt(path, np.column_stack(columns))


def make_run(tmp_path, words, delays, captured=None):
    """Reads at edges 10, 30, 50 ns; bit b of read k reaches DOUT delays[k][b] after its edge,
    and the load flops hold captured[k] (default: the right word) from the next edge on."""
    time = np.arange(0, 80e-9, 10e-12)
    edges = [10e-9 + k * PERIOD for k in range(len(words))]
    clock = np.zeros_like(time)
    for edge in edges + [edges[-1] + PERIOD]:
        clock = np.maximum(clock, ramp(time, edge, True) * (time < edge + PERIOD / 2))
    traces = {"clk": clock}
    captured = captured or words
    for bit in range(16):
        dout = np.zeros_like(time)
        q = np.zeros_like(time)
        level = 0
        for k, word in enumerate(words):
            new = word >> bit & 1
            if new != level:
                step = ramp(time, edges[k] + delays[k][bit], bool(new))
                dout = np.where(time >= edges[k] + delays[k][bit] - 100e-12, step, dout)
            level = new
            q = np.where(time >= edges[k] + PERIOD, VDD * (captured[k] >> bit & 1), q)
        traces[f"dout{bit}"] = dout
        traces[f"q{bit}"] = q
    table = tmp_path / "run.dat"
    write_table(table, time, traces)
    program = dict(period=PERIOD, reads=[
        dict(edge=edges[k], sample=edges[k] + PERIOD * 1.25, address=k, word=w) for k, w in enumerate(words)])
    program_path = tmp_path / "program.json"
    program_path.write_text(json.dumps(program))
    return program_path, table


def run(capsys, program, table):
    status = readcheck.main([str(program), str(table), "--vdd", str(VDD)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, figures


def test_known_access_time(tmp_path, capsys):
    delays = [[1.2e-9] * 16, [1.5e-9] * 16, [1.3e-9] * 16]
    status, figures = run(capsys, *make_run(tmp_path, [0xFFFF, 0x0000, 0xFFFF], delays))
    assert status == 0
    assert figures["errors"] == "0"
    assert float(figures["t_access_ns"]) == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("slow_read", [0, 2])
def test_worst_is_picked_in_either_order(tmp_path, capsys, slow_read):
    delays = [[1.0e-9] * 16 for _ in range(3)]
    delays[slow_read][7] = 2.5e-9
    status, figures = run(capsys, *make_run(tmp_path, [0xFFFF, 0x0000, 0xFFFF], delays))
    assert float(figures["t_access_ns"]) == pytest.approx(2.5, abs=0.01)


def test_falling_edge_is_timed_not_the_rising_one(tmp_path, capsys):
    # Bit 3 falls late in the second read; a measurement of the wrong edge would miss it.
    delays = [[1.0e-9] * 16 for _ in range(2)]
    delays[1][3] = 3.0e-9
    status, figures = run(capsys, *make_run(tmp_path, [0xFFFF, 0x0000], delays))
    assert float(figures["t_access_ns"]) == pytest.approx(3.0, abs=0.01)


def test_wrong_captured_bits_are_counted(tmp_path, capsys):
    delays = [[1.0e-9] * 16 for _ in range(2)]
    status, figures = run(capsys, *make_run(tmp_path, [0xAAAA, 0x5555], delays, captured=[0xAAAB, 0x5550]))
    assert figures["errors"] == "3"


def test_missing_table_fails(tmp_path, capsys):
    program, _ = make_run(tmp_path, [0xFFFF], [[1e-9] * 16])
    assert readcheck.main([str(program), str(tmp_path / "absent.dat"), "--vdd", "1.2"]) == 2


def test_garbled_table_fails(tmp_path, capsys):
    program, table = make_run(tmp_path, [0xFFFF], [[1e-9] * 16])
    lines = table.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    table.write_text("\n".join(lines))
    assert readcheck.main([str(program), str(table), "--vdd", "1.2"]) == 2


def test_short_row_fails(tmp_path, capsys):
    program, table = make_run(tmp_path, [0xFFFF], [[1e-9] * 16])
    lines = table.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-2])
    table.write_text("\n".join(lines))
    assert readcheck.main([str(program), str(table), "--vdd", "1.2"]) == 2


def test_sample_outside_run_fails(tmp_path, capsys):
    program, table = make_run(tmp_path, [0xFFFF], [[1e-9] * 16])
    data = json.loads(program.read_text())
    data["reads"][0]["sample"] = 1.0
    program.write_text(json.dumps(data))
    assert readcheck.main([str(program), str(table), "--vdd", "1.2"]) == 2


def test_crossings_direction():
    time = np.linspace(0, 4, 401)
    trace = np.where(time < 2, time, 4 - time)
    assert waves.crossings(time, trace, 1.0, 1) == pytest.approx([1.0])
    assert waves.crossings(time, trace, 1.0, -1) == pytest.approx([3.0])


def test_wake_is_timed_from_the_release_edge(tmp_path, capsys):
    program, table = make_run(tmp_path, [0xFFFF, 0x0000, 0xFFFF], [[1.2e-9] * 16 for _ in range(3)])
    data = json.loads(program.read_text())
    data["reads"][2]["release"] = data["reads"][2]["edge"] - 2 * PERIOD
    program.write_text(json.dumps(data))
    status, figures = run(capsys, program, table)
    assert float(figures["wake_ns"]) == pytest.approx(41.2, abs=0.01)


def released_run(tmp_path, words):
    """Read 0 before a sleep, DOUT low for the clamped cycle, then the first read after release."""
    program, table = make_run(tmp_path, words, [[1.2e-9] * 16 for _ in range(3)])
    data = json.loads(program.read_text())
    data["reads"] = [data["reads"][0], data["reads"][2]]
    data["reads"][1]["release"] = data["reads"][1]["edge"] - 2 * PERIOD
    program.write_text(json.dumps(data))
    return program, table


def test_first_read_after_release_is_timed_from_the_clamped_level(tmp_path, capsys):
    status, figures = run(capsys, *released_run(tmp_path, [0xFFFF, 0x0000, 0x0F0F]))
    assert status == 0
    assert figures["untimed_bits"] == "0"
    assert float(figures["wake_ns"]) == pytest.approx(41.2, abs=0.01)


def test_dout_left_high_through_the_clamped_cycle_is_untimed(tmp_path, capsys):
    status, figures = run(capsys, *released_run(tmp_path, [0xFFFF, 0xFFFF, 0x0F0F]))
    # Eight bits never rise, and the read itself has no timed bit to give a wake time.
    assert figures["errors"] == "0"
    assert figures["untimed_bits"] == "9"
    assert "wake_ns" not in figures


def vgnd_case(tmp_path, final_rate):
    """A sleep from 1 us to 1 ms whose VGND ends at 300 mV still moving at final_rate V/s."""
    time = np.linspace(0, 1.2e-3, 1201)
    vgnd = np.where(time < 1e-6, 0.0, 0.3 + final_rate * (time - 1e-3))
    path = tmp_path / "vgnd.dat"
    np.savetxt(path, np.column_stack([time, vgnd]))
    return path, dict(sleeps=[dict(start=1e-6, stop=1e-3)])




@pytest.mark.parametrize("rate, settled", [(0.0, True), (2.0, True), (20.0, False), (-20.0, False)])
def test_vgnd_settling_rule(tmp_path, rate, settled):
    path, program = vgnd_case(tmp_path, rate)
    time, traces = waves.read_wrdata(path, ["vgnd"])
    levels, ok = readcheck.settled_vgnd(program, time, traces["vgnd"])
    assert levels == pytest.approx([300.0], abs=0.01)
    assert ok is settled


def test_sleeping_program_without_vgnd_fails(tmp_path, capsys):
    program, table = make_run(tmp_path, [0xFFFF], [[1e-9] * 16])
    data = json.loads(program.read_text())
    data["sleeps"] = [dict(start=1e-9, stop=2e-9)]
    program.write_text(json.dumps(data))
    assert readcheck.main([str(program), str(table), "--vdd", "1.2"]) == 2


def test_short_sleep_needs_no_vgnd(tmp_path, capsys):
    program, table = make_run(tmp_path, [0xFFFF], [[1e-9] * 16])
    data = json.loads(program.read_text())
    data["sleeps"] = [dict(start=1e-9, stop=2e-9, settled=False)]
    program.write_text(json.dumps(data))
    status, figures = run(capsys, program, table)
    assert status == 0
    assert figures["errors"] == "0"
    assert "vgnd_wake_mv" not in figures


@pytest.mark.parametrize("order", [(True, False), (False, True)])
def test_only_settling_sleeps_are_judged(tmp_path, order):
    # VGND still climbs at 1 kV/s through the short sleep and is flat through the long one.
    time = np.linspace(0, 1.2e-3, 12001)
    vgnd = np.where(time < 1e-5, 0.01 + 1e3 * time, 0.3)
    path = tmp_path / "vgnd.dat"
    np.savetxt(path, np.column_stack([time, vgnd]))
    short = dict(start=1e-6, stop=9e-6, settled=False)
    long = dict(start=1e-5, stop=1e-3)
    sleeps = [short, long] if order[0] else [long, short]
    _, traces = waves.read_wrdata(path, ["vgnd"])
    levels, ok = readcheck.settled_vgnd(dict(sleeps=sleeps), time, traces["vgnd"])
    assert ok is True
    assert levels == pytest.approx([300.0], abs=0.01)
    # The same short sleep marked as settling is refused.
    del short["settled"]
    levels, ok = readcheck.settled_vgnd(dict(sleeps=sleeps), time, traces["vgnd"])
    assert ok is False


def test_one_settling_sleep_still_needs_vgnd(tmp_path):
    program, table = make_run(tmp_path, [0xFFFF], [[1e-9] * 16])
    data = json.loads(program.read_text())
    data["sleeps"] = [dict(start=1e-9, stop=2e-9, settled=False), dict(start=3e-9, stop=4e-9)]
    program.write_text(json.dumps(data))
    assert readcheck.main([str(program), str(table), "--vdd", "1.2"]) == 2
