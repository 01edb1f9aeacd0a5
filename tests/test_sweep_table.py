import pytest

import scripts_path  # noqa: F401
import sweep_table

CORNERS = ["tt_1p20V_25C", "ss_1p08V_m20C"]


def run_log(folder, **figures):
    values = dict(vdd_v=1.2, temp_c=25, model_access_ns=1.3, model_split_mv=400.0, model_read_failures=0,
                  i_array_na=3.0, i_header_na=1.0, i_clamp_na=0.05, i_sequencer_na=2.5, i_pins_na=0.1,
                  model_retention_na=6.65)
    values.update(figures)
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("offset_mean_mv = -7.0\n" + "".join(f"{k} = {v}\n" for k, v in values.items()))


def test_tables_known_answer(tmp_path):
    root = tmp_path / "vdd"
    run_log(root / "spec/model_sweep/tt_1p20V_25C_vdd_1.32", vdd_v=1.32, model_access_ns=1.1)
    run_log(root / "spec/model_sweep/ss_1p08V_m20C_vdd_1.08", vdd_v=1.08, temp_c=-20, model_access_ns=2.2,
            model_read_failures=2, model_split_mv=0.0)
    rows, failed = sweep_table.collect([root], CORNERS)
    assert not failed
    sweep_table.write_tables(rows, failed, "test run", tmp_path / "out")
    access = (tmp_path / "out/access.csv").read_text().splitlines()
    assert access[0] == "# Model figures, written by scripts/sweep_table.py from test run."
    assert access[1] == "corner,vdd_v,temp_c,access_ns,split_mv,read_fail"
    assert access[2] == "ss_1p08V_m20C,1.08,-20,2.2000,0.00,1"
    assert access[3] == "tt_1p20V_25C,1.32,25,1.1000,400.00,0"
    retention = (tmp_path / "out/retention.csv").read_text().splitlines()
    assert retention[3] == "tt_1p20V_25C,1.32,25,3,1,0.05,2.5,0.1,6.65"


def test_a_run_without_figures_is_listed_as_failed(tmp_path):
    root = tmp_path / "temp"
    run_log(root / "spec/model_sweep/tt_1p20V_25C_temp_85", temp_c=85)
    broken = root / "spec/model_sweep/tt_1p20V_25C_temp_-20"
    broken.mkdir(parents=True)
    (broken / "command.log").write_text("model: error: ngspice failed\n")
    rows, failed = sweep_table.collect([root], CORNERS)
    assert len(rows) == 1 and len(failed) == 1
    sweep_table.write_tables(rows, failed, "test run", tmp_path / "out")
    assert "# failed run: tt_1p20V_25C" in (tmp_path / "out/access.csv").read_text()


def test_garbled_figure_or_missing_runs_fail(tmp_path):
    root = tmp_path / "vdd"
    run_log(root / "spec/model_sweep/tt_1p20V_25C", model_access_ns="1.3ns")
    rows, failed = sweep_table.collect([root], CORNERS)
    assert not rows and "unreadable" in failed[0]
    with pytest.raises(sweep_table.SweepError):
        sweep_table.collect([tmp_path / "nothing"], CORNERS)
    with pytest.raises(sweep_table.SweepError):
        sweep_table.corner_of(tmp_path / "ff_1p32V_85C", CORNERS)
