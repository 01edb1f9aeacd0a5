import pytest

from haspr import model_bench as bench

VDD = 1.2


def ramp_rows(points):
    """Rows of time, SAE, SAT, SAB, DOUT from (time, sae, sat, sab, dout) tuples."""
    return [list(point) for point in points]


# CROSSINGS

def test_crossing_interpolates_rising_edge():
    rows = [[0.0, 0.0], [1.0, 0.0], [2.0, 1.2], [3.0, 1.2]]
    assert bench.crossing(rows, 1, 0.6) == pytest.approx(1.5)
    assert bench.crossing(rows, 1, 0.3, direction=1) == pytest.approx(1.25)


def test_crossing_keeps_direction_and_start():
    rows = [[0.0, 1.2], [1.0, 0.0], [2.0, 1.2], [3.0, 0.0]]
    assert bench.crossing(rows, 1, 0.6, direction=1) == pytest.approx(1.5)
    assert bench.crossing(rows, 1, 0.6, direction=-1) == pytest.approx(0.5)
    assert bench.crossing(rows, 1, 0.6, after=1.0, direction=-1) == pytest.approx(2.5)
    assert bench.crossing(rows, 1, 2.0) is None


def sense_rows(sat_fall, sab_fall, dout_rise):
    times = [index * 0.05 for index in range(61)]
    rows = []
    for time in times:
        sae = VDD if time >= 1.0 else 0.0
        sat = 0.0 if time >= sat_fall else VDD
        sab = 0.0 if time >= sab_fall else VDD
        dout = VDD if time >= dout_rise else 0.0
        rows.append([time, sae, sat, sab, dout])
    return rows


def test_sense_timing_takes_the_falling_node_either_side():
    sae, resolved, dout = bench.sense_timing(sense_rows(1.4, 9.0, 2.2), VDD)
    assert sae == pytest.approx(0.975)
    assert resolved == pytest.approx(1.375)
    assert dout == pytest.approx(2.175)
    _, resolved, _ = bench.sense_timing(sense_rows(9.0, 1.6, 2.2), VDD)
    assert resolved == pytest.approx(1.575)


def test_sense_timing_with_a_node_already_below_half_at_sae():
    rows = sense_rows(9.0, 9.0, 2.2)
    for row in rows:
        row[3] = 0.4 if row[0] >= 0.5 else VDD
    sae, resolved, dout = bench.sense_timing(rows, VDD)
    assert resolved == pytest.approx(sae)
    assert dout == pytest.approx(2.175)
    for row in rows:
        row[2], row[3] = row[3], VDD
    _, resolved, _ = bench.sense_timing(rows, VDD)
    assert resolved == pytest.approx(sae)


def test_sense_timing_without_a_decision_fails():
    with pytest.raises(bench.ModelBenchError):
        bench.sense_timing(sense_rows(9.0, 9.0, 2.2), VDD)


def test_sense_timing_dout_that_never_moves():
    _, _, dout = bench.sense_timing(sense_rows(1.4, 9.0, 9.0), VDD)
    assert dout is None


# OFFSET

def test_offset_statistics_known_answer():
    mean, sigma = bench.offset_statistics([-10.0, 0.0, 10.0])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(10.0)
    mean, sigma = bench.offset_statistics([2.0, 4.0, 6.0, 8.0])
    assert mean == pytest.approx(5.0)
    assert sigma == pytest.approx(2.5819889)


def test_offset_statistics_needs_samples():
    with pytest.raises(bench.ModelBenchError):
        bench.offset_statistics([3.0])


def test_mismatch_header_swaps_sections_and_seed():
    header = "\n".join([
        "* tt_1p20V_25C",
        ".lib /kit/cornerMOSlv.lib mos_tt",
        ".lib /kit/cornerMOShv.lib mos_tt",
        ".lib /kit/cornerRES.lib res_typ",
        ".option seed=1 ",
        ".temp 25",
    ])
    text = bench.mismatch_header(header, 7)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/cornerMOShv.lib mos_tt_mismatch" in text
    assert ".lib /kit/cornerRES.lib res_typ\n" in text
    assert ".option seed=7" in text and "seed=1" not in text


def test_mismatch_header_without_mos_library_fails():
    with pytest.raises(bench.ModelBenchError):
        bench.mismatch_header("* nothing\n.temp 25\n", 1)


# FIGURES AND FILES

def test_figures_reads_named_values():
    text = "noise\nt_clk = 1.12e-09\nT_SAE = 1.8e-09\nother = 3\n"
    assert bench.figures(text, ("t_clk", "t_sae"), "run") == {"t_clk": 1.12e-09, "t_sae": 1.8e-09}


def test_figures_missing_or_garbled_fails():
    with pytest.raises(bench.ModelBenchError):
        bench.figures("t_clk = 1e-9\n", ("t_clk", "t_sae"), "run")
    with pytest.raises(bench.ModelBenchError):
        bench.figures("t_clk = 1e-9x\nt_sae = 2e-9\n", ("t_clk", "t_sae"), "run")


def test_parameter_file_needs_every_parameter():
    values = {name: float(index) for index, name in enumerate(bench.PARAMETERS)}
    text = bench.parameter_file(values)
    assert text.count("\n") == len(bench.PARAMETERS)
    assert ".T_PULSE_SAE_NS(2)" in text
    del values["I_PINS_NA"]
    with pytest.raises(bench.ModelBenchError):
        bench.parameter_file(values)


def test_read_table_checks_columns(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("".join(f"{i}e-12 0.0 {i}e-12 1.2 {i}e-12 0.5\n" for i in range(12)))
    rows = bench.read_table(good, 3)
    assert rows[3] == [3e-12, 0.0, 1.2, 0.5]
    bad = tmp_path / "bad.dat"
    bad.write_text("".join(f"{i}e-12 0.0 {i}e-12 1.2\n" for i in range(12)))
    with pytest.raises(bench.ModelBenchError):
        bench.read_table(bad, 3)
    with pytest.raises(OSError):
        bench.read_table(tmp_path / "missing.dat", 3)


def test_core_asleep_replaces_the_sequencer():
    lines = bench.core_asleep()
    assert lines[0].startswith(".subckt haspr_core_asleep ")
    assert not any(line.split() and line.split()[-1] == "haspr_seq" for line in lines)
    assert any(line.startswith("vsleep_act sleep_act VSS") for line in "\n".join(lines).splitlines())


# CONTROL EDGES

def control_rows(wordline_rise):
    rows = []
    for index in range(400):
        time = 9.0e-9 + index * 10e-12
        clock = VDD if time >= 10.055e-9 else 0.0
        pulse = VDD if time >= 10.255e-9 else 0.0
        sae = VDD if time >= 10.755e-9 else 0.0
        wordline = VDD if wordline_rise is not None and time >= wordline_rise else 0.0
        precharge = VDD if time >= 10.455e-9 else 0.0
        rows.append([time, clock, pulse, sae, wordline, precharge])
    return rows


def test_control_edges_known_answer():
    edges = bench.control_edges(control_rows(10.605e-9), VDD)
    assert edges["t_clk"] == pytest.approx(10.055e-9)
    assert edges["t_sae"] - edges["t_pulse"] == pytest.approx(0.5e-9)
    assert edges["t_wordline"] - edges["t_pulse"] == pytest.approx(0.35e-9)
    assert not edges["wordline_late"]


def test_control_edges_wordline_that_never_rises():
    rows = control_rows(None)
    edges = bench.control_edges(rows, VDD)
    assert edges["wordline_late"]
    assert edges["t_wordline"] == rows[-1][0]


def test_control_edges_without_sae_fails():
    rows = control_rows(10.605e-9)
    for row in rows:
        row[3] = 0.0
    with pytest.raises(bench.ModelBenchError):
        bench.control_edges(rows, VDD)


def test_access_deck_takes_the_given_header_and_cells():
    text = bench.access_deck("/run/header.spice", "/run/cells.spice", 1.08)
    lines = text.splitlines()
    assert lines[1] == ".include /run/header.spice" and lines[2] == ".include /run/cells.spice"
    assert f".include {bench.ROOT / 'benches' / 'host.sp'}" in lines
    assert "$ROOT" not in text and "{vdd}" not in text
    assert "vmacro vddm 0 1.08" in lines


# CELL READ CHARGE

def source_rows(currents, times=None):
    """Rows of time and then each column's BL and BLB source currents, from one current pair a
    column held over the run; the sources feed the bitlines, so their currents are negative."""
    times = times or [index * 0.1e-9 for index in range(21)]
    return [[time] + [value for pair in currents for value in pair] for time in times]


def test_integral_known_answer():
    rows = [[0.0, 0.0], [1e-9, 10e-6], [2e-9, 10e-6]]
    assert bench.integral(rows, 1, 0.0, 2e-9) == pytest.approx(15e-15)
    assert bench.integral(rows, 1, 0.5e-9, 1.5e-9) == pytest.approx(8.75e-15)
    assert bench.integral(rows, 1, 1e-9, 2e-9) == pytest.approx(10e-15)


def test_integral_window_outside_the_run_fails():
    rows = [[0.0, 1.0], [1e-9, 1.0]]
    for start, stop in ((-1e-9, 0.5e-9), (0.2e-9, 2e-9), (0.5e-9, 0.5e-9), (0.6e-9, 0.4e-9)):
        with pytest.raises(bench.ModelBenchError):
            bench.integral(rows, 1, start, stop)


def test_split_charge_known_answer():
    # Column 0 stores 1, so BLB is its low side; column 1 stores 0 and pulls BL.
    rows = source_rows([(-1e-6, -41e-6), (-60e-6, -2e-6)])
    charge = bench.split_charge_fc(rows, [1, 0], 0.5e-9, 1.5e-9)
    assert charge == pytest.approx(40.0)


def test_split_charge_picks_the_weaker_column_in_either_order():
    weak, strong = (-1e-6, -21e-6), (-1e-6, -61e-6)
    assert bench.split_charge_fc(source_rows([weak, strong]), [1, 1], 0.0, 1e-9) == pytest.approx(20.0)
    assert bench.split_charge_fc(source_rows([strong, weak]), [1, 1], 0.0, 1e-9) == pytest.approx(20.0)


def test_split_charge_from_the_wrong_side_is_negative():
    rows = source_rows([(-1e-6, -41e-6)])
    assert bench.split_charge_fc(rows, [0], 0.0, 1e-9) == pytest.approx(-40.0)


def test_split_charge_needs_every_column():
    rows = source_rows([(-1e-6, -41e-6), (-60e-6, -2e-6)])
    with pytest.raises(bench.ModelBenchError):
        bench.split_charge_fc(rows, [1, 0, 1], 0.0, 1e-9)


def test_wordline_source_moves_the_window():
    rows = [[index * 0.1e-9, 0, 0, 0, min(VDD, max(0.0, (index - 12) * 0.3)), 0] for index in range(40)]
    line = bench.wordline_source(rows, 1.0e-9, 2.0e-9)
    assert line.startswith("vwl wl_read 0 pwl(0 0 ")
    pairs = line[line.index("pwl(") + 4:-1].split()
    times = [float(value) for value in pairs[0::2]]
    values = [float(value) for value in pairs[1::2]]
    assert times[1] == pytest.approx(bench.CELL_SETTLE)
    assert times[-1] == pytest.approx(bench.CELL_SETTLE + 1.0e-9)
    assert values[times.index(pytest.approx(bench.CELL_SETTLE + 0.4e-9))] == pytest.approx(0.6)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_wordline_source_without_points_fails():
    rows = [[index * 1e-9, 0, 0, 0, 0, 0] for index in range(3)]
    with pytest.raises(bench.ModelBenchError):
        bench.wordline_source(rows, 0.2e-9, 0.8e-9)


def test_cell_deck_holds_every_bitline_behind_the_header():
    text = bench.cell_deck("/run/header.spice", "/run/cells.spice", 1.08, "vwl wl_read 0 pwl(0 0 1n 1.08)", 2e-9)
    lines = text.splitlines()
    assert not any(line.startswith(("vddp ", "vgnd ")) for line in lines)
    assert "haspr_header" in text and "haspr_footer" in text
    for column in range(bench.COLUMNS):
        assert f"vbl{column} xcol{column}.bl 0 1.08" in text
        assert f"vblb{column} xcol{column}.blb 0 1.08" in text
    save = text.index("\nsave ")
    assert save < text.index("\nrun\n")
    assert "{vdd}" not in text


def test_control_deck_loads_the_clock_as_the_macro_bench():
    text = bench.control_deck("/run/header.spice", "/run/cells.spice", 1.2)
    assert sum(" clk 0 vdd vdd 0 sg13g2_dfrbpq_1" in line for line in text.splitlines()) == 41
    assert "haspr_header" in text and not any(line.startswith("vddp ") for line in text.splitlines())


def test_offset_deck_takes_its_cells_from_signoff(tmp_path):
    # The block run has only the header and netlist that signoff gives the command, so the deck
    # must include no project cell of its own and must print the figure the bench reads.
    deck = bench.offset_deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    includes = [line for line in deck.splitlines() if line.lower().startswith(".include")]
    assert includes == [f".include {(tmp_path / 'header.spice').resolve()}",
                        f".include {(tmp_path / 'cells.spice').resolve()}"]
    assert "haspr_senseamp" in deck
    assert "offset_mv" in deck
