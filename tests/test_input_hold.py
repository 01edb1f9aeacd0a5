import pytest

from haspr import input_hold

# launch (ns), passed
HOLD_WORST = [(0.24, 0), (0.56, 1), (0.40, 1), (0.32, 0), (0.36, 1)]
HOLD_BEST = [(0.24, 1), (-0.08, 0), (0.08, 0), (0.16, 0), (0.20, 1)]
SETUP_BEST = [(-0.24, 1), (0.08, 0), (-0.08, 0), (-0.16, 1), (-0.12, 1)]
SETUP_WORST = [(-0.24, 1), (-0.40, 1), (-0.32, 1), (-0.28, 0), (-0.30, 1)]


def step_lines(name, kind, direction, series):
    codes = (input_hold.CLASSES.index(name), input_hold.KINDS.index(kind),
             input_hold.DIRECTIONS.index(direction))
    return [f"step {codes[0]} {codes[1]} {codes[2]} {launch} {passed} 12.5 1" for launch, passed in series]


def write_steps(tmp_path, swap=False, rise=0.30, fall=0.25, skip=None):
    lines = [f"tcq rise {rise}", f"tcq fall {fall}"]
    for name in input_hold.CLASSES:
        for kind, worst, best in (("hold", HOLD_WORST, HOLD_BEST), ("setup", SETUP_WORST, SETUP_BEST)):
            for direction, series in zip(input_hold.DIRECTIONS, (best, worst) if swap else (worst, best)):
                if (name, kind, direction) != skip:
                    lines += step_lines(name, kind, direction, series)
    path = tmp_path / "input_hold.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


# KNOWN ANSWER
def test_hold_setup_and_slack(tmp_path, capsys):
    assert input_hold.main([str(write_steps(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "hold_ce_ns = 0.3600" in out
    assert "hold_din_ns = 0.3600" in out
    assert "setup_addr_ns = 0.3000" in out
    assert "tcq_ns = 0.2500" in out
    assert "slack_ns = -0.1100" in out


def test_worst_direction_in_either_order(tmp_path):
    for swap in (False, True):
        tcq, steps = input_hold.read_steps(write_steps(tmp_path, swap=swap))
        result, _ = input_hold.figures(tcq, steps)
        assert result["hold_we_ns"] == pytest.approx(0.36)
        assert result["setup_we_ns"] == pytest.approx(0.30)


def test_faster_flop_edge_in_either_order(tmp_path):
    for rise, fall in ((0.30, 0.25), (0.25, 0.30)):
        tcq, steps = input_hold.read_steps(write_steps(tmp_path, rise=rise, fall=fall))
        result, _ = input_hold.figures(tcq, steps)
        assert result["tcq_ns"] == pytest.approx(0.25)
        assert result["slack_ns"] == pytest.approx(-0.11)


def test_boundary_signs():
    assert input_hold.boundary("hold", HOLD_BEST) == pytest.approx(0.20)
    assert input_hold.boundary("setup", SETUP_BEST) == pytest.approx(-0.12)


# MISSING OR GARBLED INPUT
def test_missing_file_fails(tmp_path):
    assert input_hold.main([str(tmp_path / "none.dat")]) == 1


def test_garbled_line_fails(tmp_path):
    path = write_steps(tmp_path)
    path.write_text(path.read_text() + "step 0 0 0 0.4 nan\n")
    assert input_hold.main([str(path)]) == 1


def test_unprinted_measure_fails(tmp_path):
    path = write_steps(tmp_path)
    path.write_text(path.read_text().replace("tcq fall 0.25", "tcq fall"))
    assert input_hold.main([str(path)]) == 1


def test_missing_series_fails(tmp_path):
    assert input_hold.main([str(write_steps(tmp_path, skip=("din", "setup", "fall")))]) == 1


def test_unbracketed_series_fails(tmp_path):
    path = write_steps(tmp_path)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("step 2 0 1 ") or " 1 12.5" in line]
    path.write_text("\n".join(lines) + "\n")
    assert input_hold.main([str(path)]) == 1


# HOLD ONLY
def test_hold_only_needs_no_setup_steps(tmp_path, capsys):
    path = write_steps(tmp_path)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("step") or line.split()[2] == "0"]
    path.write_text("\n".join(lines) + "\n")
    assert input_hold.main([str(path), "--kinds", "hold"]) == 0
    out = capsys.readouterr().out
    assert "hold_we_ns = 0.3600" in out
    assert "slack_ns = -0.1100" in out
    assert "setup_" not in out
    assert input_hold.main([str(path)]) == 1


def test_unknown_kind_fails(tmp_path):
    with pytest.raises(SystemExit):
        input_hold.main([str(write_steps(tmp_path)), "--kinds", "hold,stup"])
