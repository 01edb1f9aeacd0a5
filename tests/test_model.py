import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "tests" / "cases" / "model_top.sv"
SOURCES = [TOP, ROOT / "model" / "haspr_model.sv", ROOT / "rtl" / "haspr_seq.sv"]

# Terms of different sizes, so a doubled term or an added wordline path shows in the sum.
BASE = {
    "VDD_V": 1.2,
    "T_CLOCK_PULSE_NS": 0.1,
    "T_PULSE_SAE_NS": 0.7,
    "T_PULSE_WORDLINE_NS": 0.3,
    "T_RESOLVE_NS": 0.2,
    "T_OUTPUT_NS": 0.4,
    "I_CELL_UA": 20.0,
    "C_BITLINE_FF": 20.0,
    "V_OFFSET_MV": 115.0,
    "V_GROUND_SLEEP_MV": 250.0,
    "I_ARRAY_NA": 1.0,
    "I_HEADER_NA": 2.0,
    "I_CLAMP_NA": 4.0,
    "I_SEQUENCER_NA": 8.0,
    "I_PINS_NA": 16.0,
}


def parameter_text(values):
    return ", ".join(f".{name}({value!r})" for name, value in values.items()) + "\n"


def compile_top(tmp_path, text):
    if text is not None:
        (tmp_path / "haspr_params.svh").write_text(text)
    image = tmp_path / "model_top.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(tmp_path), "-o", str(image)]
        + [str(source) for source in SOURCES],
        capture_output=True, text=True, timeout=120)
    return result, image


def simulate(tmp_path, **changes):
    result, image = compile_top(tmp_path, parameter_text({**BASE, **changes}))
    assert result.returncode == 0, result.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))


def number(found, name):
    return float(found[name])


# ACCESS TIME
def test_access_is_the_four_terms(tmp_path):
    found = simulate(tmp_path)
    assert number(found, "access_ns") == pytest.approx(1.4, abs=1e-4)
    assert number(found, "read_delay_ns") == pytest.approx(1.4, abs=1e-3)
    assert found["dout"] == "a5c3"


def test_access_leaves_out_a_longer_wordline_path(tmp_path):
    found = simulate(tmp_path, T_PULSE_WORDLINE_NS=0.65)
    assert number(found, "access_ns") == pytest.approx(1.4, abs=1e-4)
    assert number(found, "read_delay_ns") == pytest.approx(1.4, abs=1e-3)


# BITLINE SPLIT
def test_develop_and_split(tmp_path):
    found = simulate(tmp_path)
    assert number(found, "develop_ns") == pytest.approx(0.4, abs=1e-6)
    assert number(found, "split_mv") == pytest.approx(400.0, abs=1e-3)
    assert found["read_fail"] == "0"
    assert found["read_failures"] == "0"


def test_chain_shorter_than_wordline_fails_the_read(tmp_path):
    found = simulate(tmp_path, T_PULSE_SAE_NS=0.2, T_PULSE_WORDLINE_NS=0.5)
    assert number(found, "develop_ns") == 0.0
    assert number(found, "split_mv") == 0.0
    assert found["read_fail"] == "1"
    assert found["read_failures"] == "1"
    assert found["dout"] == "xxxx"
    assert number(found, "read_delay_ns") == pytest.approx(0.9, abs=1e-3)


@pytest.mark.parametrize("vdd, clipped", [(1.2, 1200.0), (1.08, 1080.0)])
def test_split_clipped_at_supply(tmp_path, vdd, clipped):
    found = simulate(tmp_path, VDD_V=vdd, I_CELL_UA=200.0, C_BITLINE_FF=10.0)
    assert number(found, "split_mv") == pytest.approx(clipped, abs=1e-3)
    assert found["read_fail"] == "0"


# A 0.2 ns window at 10 uA on 20 fF leaves 100 mV.
@pytest.mark.parametrize("changes, fails", [
    ({"V_OFFSET_MV": 99.0}, False),
    ({"V_OFFSET_MV": 101.0}, True),
    ({"V_OFFSET_MV": 100.0, "I_CELL_UA": 10.1}, False),
    ({"V_OFFSET_MV": 100.0, "I_CELL_UA": 9.9}, True),
])
def test_split_against_offset(tmp_path, changes, fails):
    values = {"I_CELL_UA": 10.0, "T_PULSE_SAE_NS": 0.5, "T_PULSE_WORDLINE_NS": 0.3, **changes}
    found = simulate(tmp_path, **values)
    assert number(found, "develop_ns") == pytest.approx(0.2, abs=1e-6)
    assert found["read_fail"] == ("1" if fails else "0")
    assert found["read_failures"] == ("1" if fails else "0")
    assert found["dout"] == ("xxxx" if fails else "a5c3")


# SLEEP FIGURES
def test_retention_current_only_in_sleep(tmp_path):
    found = simulate(tmp_path)
    assert number(found, "retention_active_na") == 0.0
    assert number(found, "retention_sleep_na") == pytest.approx(31.0, abs=1e-6)
    assert number(found, "retention_release_na") == 0.0


def test_virtual_ground_only_in_sleep(tmp_path):
    found = simulate(tmp_path)
    assert number(found, "vgnd_active_mv") == 0.0
    assert number(found, "vgnd_sleep_mv") == pytest.approx(250.0, abs=1e-6)
    assert number(found, "vgnd_release_mv") == 0.0
    assert found["dout_sleep"] == "0000"


# PARAMETER FILE
GOOD = parameter_text(BASE)


@pytest.mark.parametrize("text", [
    None,
    "VDD_V = 1.2; T_CLOCK_PULSE_NS = 0.1\n",
    GOOD[:60] + "\n",
    GOOD.replace(".VDD_V(", ".VDD("),
    GOOD.replace("(0.7)", "(0,7)"),
], ids=["missing", "garbled", "truncated", "misspelt", "comma"])
def test_bad_parameter_file_fails_compile(tmp_path, text):
    result, image = compile_top(tmp_path, text)
    assert result.returncode != 0
    assert not image.exists()


def test_impossible_parameter_stops_run(tmp_path):
    result, image = compile_top(tmp_path, parameter_text({**BASE, "C_BITLINE_FF": -20.0}))
    assert result.returncode == 0, result.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "C_BITLINE_FF" in run.stdout + run.stderr


# SEQUENCER BENCH AROUND THE MODEL
BENCH = ROOT / "tests" / "seq_bench.sv"
FAULT = ROOT / "tests" / "faults" / "seq_release_skips_hold.patch"


def run_bench(tmp_path, model=ROOT / "model" / "haspr_model.sv", sequencer=ROOT / "rtl" / "haspr_seq.sv"):
    image = tmp_path / "seq_bench.vvp"
    built = subprocess.run(
        ["iverilog", "-g2012", "-Wno-timescale", "-o", str(image), str(BENCH), str(model), str(sequencer)],
        capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stderr
    run = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-3000:]
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", run.stdout, re.M)}


def test_bench_passes(tmp_path):
    found = run_bench(tmp_path)
    assert found["failures"] == 0
    assert found["checks"] > 5000
    assert found["served_reads"] > 300
    assert found["served_writes"] > 300
    assert found["ignored_accesses"] > 300


def test_bench_catches_planted_fault(tmp_path):
    copy = tmp_path / "project"
    (copy / "rtl").mkdir(parents=True)
    (copy / "rtl" / "haspr_seq.sv").write_text((ROOT / "rtl" / "haspr_seq.sv").read_text())
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert FAULT.read_text().startswith("Deliberate test bug")
    found = run_bench(tmp_path, sequencer=copy / "rtl" / "haspr_seq.sv")
    assert found["failures"] > 0


@pytest.mark.parametrize("old, new", [
    ("served = CE & READY & ~clamp;", "served = CE & ~clamp;"),
    ("    if (clamp === 1'b0) DOUT = word;", "    DOUT = word;"),
    ("if (clamp !== 1'b0) DOUT", "if (clamp === 1'bx) DOUT"),
    ("      memory[ADDR] = DIN;", "      memory[ADDR] = DIN ^ 16'h0001;"),
])
def test_bench_catches_model_fault(tmp_path, old, new):
    text = (ROOT / "model" / "haspr_model.sv").read_text()
    assert old in text
    model = tmp_path / "haspr_model.sv"
    model.write_text(text.replace(old, new, 1))
    assert run_bench(tmp_path, model=model)["failures"] > 0
