import io
import math
import subprocess
import sys

import pytest

import scripts_path  # noqa: F401
import klayout.db as db
import rules

ROOT = scripts_path.ROOT
DBU = 0.001


def um(value):
    return round(value / DBU)


def write_gds(path, shapes, top="top"):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(top)
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    layout.write(str(path))
    return path


def figures(text):
    found = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            found[name.strip()] = value.strip()
    return found


def run_check(path, top="top"):
    out = io.StringIO()
    total = rules.check(path, top, out)
    return total, figures(out.getvalue())


def n_active(x1, y1, x2, y2):
    return (rules.ACTIV, (x1, y1, x2, y2))


def substrate_tie(x1, y1, x2, y2):
    return [(rules.ACTIV, (x1, y1, x2, y2)), (rules.PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


# LU.B

@pytest.mark.parametrize("distance, violations", [(19.0, 0), (21.0, 1), (19.9, 0), (20.1, 1)])
def test_tie_within_twenty_microns_passes_and_beyond_fails(tmp_path, distance, violations):
    # the far edge of the N+ area sits at x = 0, the tie starts at x = distance
    shapes = [n_active(0, 0, 1, 1)] + substrate_tie(distance, 0, distance + 1, 1)
    total, printed = run_check(write_gds(tmp_path / "lu.gds", shapes))
    assert float(printed["lu_b_max_distance_um"]) == pytest.approx(distance, abs=0.005)
    assert int(printed["lu_b_violations"]) == violations and total == violations


def test_diagonal_distance_is_euclidean(tmp_path):
    # 14.5 um across and up is 20.5 um away, though each axis alone is within 20 um
    shapes = [n_active(0, 0, 0.2, 0.2)] + substrate_tie(14.5, 14.5, 15.5, 15.5)
    total, printed = run_check(write_gds(tmp_path / "lu.gds", shapes))
    assert float(printed["lu_b_max_distance_um"]) == pytest.approx(math.hypot(14.5, 14.5), abs=0.005)
    assert total == 1


@pytest.mark.parametrize("order", [0, 1])
def test_worst_active_area_is_picked_in_either_order(tmp_path, order):
    near = n_active(0, 0, 1, 1)
    far = n_active(0, 30, 1, 31)
    areas = [near, far] if order == 0 else [far, near]
    shapes = areas + substrate_tie(6, 0, 7, 1) + substrate_tie(13, 30, 14, 31)
    total, printed = run_check(write_gds(tmp_path / "lu.gds", shapes))
    assert float(printed["lu_b_max_distance_um"]) == pytest.approx(13.0, abs=0.005)
    assert int(printed["lu_b_n_active_regions"]) == 2 and total == 0


def test_active_in_a_well_or_under_psd_is_not_n_plus(tmp_path):
    shapes = [n_active(0, 0, 1, 1), (rules.NWELL, (-1, -1, 2, 2)),
              (rules.ACTIV, (50, 0, 51, 1)), (rules.PSD, (49.9, -0.1, 51.1, 1.1))]
    total, printed = run_check(write_gds(tmp_path / "lu.gds", shapes))
    assert printed["lu_b_n_active_regions"] == "0" and printed["lu_b_max_distance_um"] == "none"
    assert total == 0


def test_no_tie_at_all_fails(tmp_path):
    total, printed = run_check(write_gds(tmp_path / "lu.gds", [n_active(0, 0, 1, 1)]))
    assert printed["lu_b_max_distance_um"] == "inf" and total == 1


# WIDE-METAL SPACING

def metal(name, x1, y1, x2, y2):
    return (rules.METALS[name], (x1, y1, x2, y2))


@pytest.mark.parametrize("space, violations", [(0.21, 1), (0.23, 0)])
def test_metal1_space_beside_a_wide_line(tmp_path, space, violations):
    shapes = [metal("Metal1", 0, 0, 0.5, 5), metal("Metal1", 0.5 + space, 0, 0.66 + space, 5)]
    total, printed = run_check(write_gds(tmp_path / "m1.gds", shapes))
    assert float(printed["m1_e_space_min_um"]) == pytest.approx(space, abs=1e-6)
    assert int(printed["m1_e_violations"]) == violations and total == violations


@pytest.mark.parametrize("space, violations", [(0.23, 1), (0.25, 0)])
def test_upper_metal_needs_more_space(tmp_path, space, violations):
    shapes = [metal("Metal3", 0, 0, 0.5, 5), metal("Metal3", 0.5 + space, 0, 0.7 + space, 5)]
    total, printed = run_check(write_gds(tmp_path / "m3.gds", shapes))
    assert int(printed["m3_e_violations"]) == violations and total == violations
    assert printed["m1_e_space_min_um"] == "none"


@pytest.mark.parametrize("order", [0, 1])
def test_wide_line_on_either_side_and_worst_neighbour_in_either_order(tmp_path, order):
    shapes = [metal("Metal2", 0, 0, 0.5, 5),
              metal("Metal2", -0.46, 0, -0.26, 5),  # 0.26 away, passes
              metal("Metal2", 0.72, 0, 0.92, 5)]    # 0.22 away, fails
    if order:
        shapes.reverse()
    total, printed = run_check(write_gds(tmp_path / "m2.gds", shapes))
    assert float(printed["m2_e_space_min_um"]) == pytest.approx(0.22, abs=1e-6)
    assert int(printed["m2_e_violations"]) == 1 and total == 1


def test_narrow_lines_and_short_runs_are_left_to_the_kit_deck(tmp_path):
    shapes = [metal("Metal1", 0, 0, 0.3, 5), metal("Metal1", 0.5, 0, 0.66, 5),  # 0.3 wide is not wider
              metal("Metal1", 10, 0, 10.5, 5), metal("Metal1", 10.71, 2, 10.87, 3)]  # run of 1 um
    total, printed = run_check(write_gds(tmp_path / "m1.gds", shapes))
    assert printed["m1_e_violations"] == "0" and total == 0
    assert int(printed["m1_e_wide_shapes"]) == 1


@pytest.mark.parametrize("space, violations", [(0.55, 1), (0.65, 0)])
def test_very_wide_metal_needs_six_tenths(tmp_path, space, violations):
    # the neighbour is wide by M4.e too, so that space is found from both sides and counted once
    shapes = [metal("Metal4", 0, 0, 12, 20), metal("Metal4", 12 + space, 0, 12.5 + space, 20)]
    total, printed = run_check(write_gds(tmp_path / "m4.gds", shapes))
    assert int(printed["m4_f_violations"]) == violations
    assert float(printed["m4_e_space_min_um"]) == pytest.approx(space, abs=1e-6)
    assert printed["m4_e_violations"] == "0" and total == violations


def test_two_wide_lines_too_close_count_once(tmp_path):
    shapes = [metal("Metal5", 0, 0, 0.5, 5), metal("Metal5", 0.7, 0, 1.2, 5)]
    total, printed = run_check(write_gds(tmp_path / "m5.gds", shapes))
    assert printed["m5_e_violations"] == "1" and total == 1


@pytest.mark.parametrize("space, violations", [(4.9, 1), (5.1, 0)])
def test_topmetal2_wide_line(tmp_path, space, violations):
    shapes = [metal("TopMetal2", 0, 0, 6, 60), metal("TopMetal2", 6 + space, 0, 8 + space, 60)]
    total, printed = run_check(write_gds(tmp_path / "tm2.gds", shapes))
    assert float(printed["tm2_br_space_min_um"]) == pytest.approx(space, abs=1e-6)
    assert int(printed["tm2_br_violations"]) == violations and total == violations


# INPUT

def run_cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "rules.py"), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


def test_cli_exit_codes(tmp_path):
    clean = write_gds(tmp_path / "clean.gds", [n_active(0, 0, 1, 1)] + substrate_tie(3, 0, 4, 1))
    result = run_cli(clean, "top")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["violations"] == "0"
    failing = write_gds(tmp_path / "failing.gds", [n_active(0, 0, 1, 1)] + substrate_tie(30, 0, 31, 1))
    assert run_cli(failing, "top").returncode == 1


def test_missing_garbled_or_empty_input_fails(tmp_path):
    result = run_cli(tmp_path / "absent.gds", "top")
    assert result.returncode == 2 and "GDS not found" in result.stderr
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x07not a stream file")
    result = run_cli(garbled, "top")
    assert result.returncode == 2 and "not a readable layout" in result.stderr
    empty = write_gds(tmp_path / "empty.gds", [])
    result = run_cli(empty, "top")
    assert result.returncode == 2 and "holds no shapes" in result.stderr
    result = run_cli(write_gds(tmp_path / "other.gds", [n_active(0, 0, 1, 1)]), "haspr_column")
    assert result.returncode == 2 and "no cell 'haspr_column'" in result.stderr
    assert "violations" not in result.stdout
