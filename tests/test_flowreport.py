import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import scripts_path  # noqa: F401
from haspr import flowreport

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TAIL = Path("ihp-sg13g2") / "haspr_seq" / "base"


def work_tree(tmp_path, drc="flow_drc_clean.rpt", route="flow_route_clean.json",
              corners="flow_corners_known.rpt", finish="flow_finish_known.json"):
    reports = tmp_path / "reports" / TAIL
    logs = tmp_path / "logs" / TAIL
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for case, target in ((drc, reports / "5_route_drc.rpt"), (route, logs / "5_2_route.json"),
                         (corners, reports / "6_corners.rpt"), (finish, logs / "6_report.json")):
        if case is not None:
            shutil.copy(CASES / case, target)
    return tmp_path


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def run(work):
    return subprocess.run([sys.executable, "-m", "haspr.flowreport", str(work)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# KNOWN ANSWERS
def test_known_report(tmp_path):
    result = run(work_tree(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"violations": 0, "slack_slow_ns": 0.85, "slack_fast_ns": 0.42}


def test_reversed_order(tmp_path):
    # Hold is the worse check at slow and setup at fast, the reverse of the
    # known case, and the lines come in the other order.
    result = run(work_tree(tmp_path, corners="flow_corners_reversed.rpt", finish="flow_finish_reversed.json"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"violations": 0, "slack_slow_ns": 0.15, "slack_fast_ns": 0.6}


def test_route_violations_counted(tmp_path):
    result = run(work_tree(tmp_path, drc="flow_drc_two.rpt", route="flow_route_two.json"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["violations"] == 2


# REFUSALS
@pytest.mark.parametrize("missing", ["drc", "route", "corners", "finish"])
def test_missing_file(tmp_path, missing):
    result = run(work_tree(tmp_path, **{missing: None}))
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("case, message", [
    ({"corners": "flow_corners_garbled.rpt"}, "not a number"),
    ({"corners": "flow_corners_no_fast_hold.rpt"}, "no slack for fast hold"),
    ({"corners": "flow_corners_no_derate.rpt"}, "no derate section"),
    ({"corners": "flow_corners_weak_derate.rpt"}, "short of 1.05"),
    ({"corners": "flow_corners_reversed.rpt"}, "over the corners"),
    ({"drc": "flow_drc_garbled.rpt", "route": "flow_route_two.json"}, "unexpected line"),
    ({"drc": "flow_drc_two.rpt"}, "counts 0"),
    ({"finish": "flow_drc_garbled.rpt"}, "not JSON"),
    ({"route": "flow_finish_known.json"}, "drc_errors is missing"),
])
def test_refused(tmp_path, capsys, case, message):
    assert flowreport.main([str(work_tree(tmp_path, **case))]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out == ""
