import json
import pathlib
import subprocess
import sys

from scripts_path import ROOT  # noqa: F401  (puts the project root on sys.path)

import gen_vectors


def test_committed_vectors_are_current(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "scripts/gen_vectors.py"), "--out", str(tmp_path)],
                   check=True, capture_output=True)
    for made in tmp_path.iterdir():
        committed = ROOT / "benches/vectors" / made.name
        assert committed.read_text() == made.read_text(), f"{made.name} is stale: run make vectors"


def test_function_words_are_address_unique():
    words = [gen_vectors.unique_word(a) for a in range(16)]
    assert len(set(words)) == 16
    assert not {w ^ 0xFFFF for w in words} & set(words)


def test_retention_reads_one_hot_rows_with_distinct_words():
    program = json.loads((ROOT / "benches/vectors/retention.json").read_text())
    reads = program["reads"]
    assert len(reads) == 32
    first, second = reads[:16], reads[16:]
    for wake in (first, second):
        words = {r["address"]: r["word"] for r in wake}
        assert sorted(words) == list(range(16))
        one_hot = [words[row] for row in (0, 1, 2, 4, 8)]
        others = {words[row] for row in range(16) if row not in (0, 1, 2, 4, 8)}
        assert len(set(one_hot)) == 5 and not set(one_hot) & others
    # Every cell holds both values: the second pattern is the first inverted.
    assert all(b["word"] == a["word"] ^ 0xFFFF for a, b in zip(first, second))


def test_reads_follow_writes_through_the_program():
    program = gen_vectors.Program()
    program.reset()
    program.write(3, 0x1234)
    program.write(3, 0x4321)
    program.read(3)
    program.sleep(1e-6)
    program.read(3)
    reads, _ = program.expected()
    assert [r["word"] for r in reads] == [0x4321, 0x4321]
    # The two edges after the sleep carry CE high but are never counted as reads.
    assert len(reads) == 2
    edges = program.edge_times()
    assert abs(edges[-1] - edges[-2] - gen_vectors.PERIOD) < 1e-15
    assert edges[9] - edges[8] > 1e-6


def _tran_stop(deck):
    units = {"n": 1e-9, "u": 1e-6, "m": 1e-3}
    for line in deck.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".tran":
            stop = fields[2]
            return float(stop[:-1]) * units[stop[-1]] if stop[-1] in units else float(stop)
    raise AssertionError(f"{deck.name} has no .tran line")


def test_every_deck_runs_to_the_end_of_its_program():
    for program in sorted((ROOT / "benches/vectors").glob("*.json")):
        deck = ROOT / "benches" / (program.stem + ".sp")
        stop = json.loads(program.read_text())["stop"]
        assert _tran_stop(deck) >= stop * (1 - 1e-9), f"{deck.name} stops before its program does"


def test_one_edge_sleep_pulse_ignores_the_three_edges_after_it():
    program = gen_vectors.Program()
    program.reset()
    program.write(9, 0x1111)
    program.sleep_pulse([(9, 0x2222), (9, 0x3333), (9, 0x4444)])
    program.read(9)
    reads, sleeps = program.expected()
    assert [r["word"] for r in reads] == [0x1111]
    assert sleeps == []
    edges = program.edge_times()
    # The release is the second edge after the pulse, and the read is two edges after it.
    assert reads[0]["release"] == edges[-3]
    assert reads[0]["edge"] == edges[-1]


def test_committed_read_mc_vectors_are_current(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "scripts/gen_read_mc.py"), "--out", str(tmp_path)],
                   check=True, capture_output=True)
    made = sorted(tmp_path.iterdir())
    assert [m.name for m in made] == ["read_mc.ic", "read_mc.json", "read_mc.vec"]
    for each in made:
        committed = ROOT / "benches/vectors" / each.name
        assert committed.read_text() == each.read_text(), f"{each.name} is stale: run make vectors"


def test_clock_source_rises_through_half_supply_at_each_edge():
    program = gen_vectors.startup_program()
    lines = program.clock_source()
    assert lines[0] == "vclk clk_src 0 pwl(" and lines[-1] == "+ )"
    fields = " ".join(line[2:] for line in lines[1:-1]).split()
    points = [(float(t[:-1]) * 1e-9, v) for t, v in zip(fields[0::2], fields[1::2])]
    rises = [(a[0] + b[0]) / 2 for a, b in zip(points, points[1:]) if a[1] == "0" and b[1] == "{vdd}"]
    edges = program.edge_times()
    assert len(rises) == len(edges) + 1
    assert all(abs(rise - edge) < 1e-12 for rise, edge in zip(rises, edges))


def test_startup_sleeps_before_its_first_access():
    program = gen_vectors.startup_program()
    first_access = next(index for index, op in enumerate(program.ops) if op["ce"])
    entry = next(index for index, op in enumerate(program.ops) if op["sleep"])
    assert entry < first_access
    assert not any(op["ce"] for op in program.ops[:entry])
    reads, sleeps = program.expected()
    edges = program.edge_times()
    assert sleeps == [dict(start=edges[entry + 1], stop=edges[entry + 2], settled=False)]
    assert sleeps[0]["stop"] - sleeps[0]["start"] >= gen_vectors.STARTUP_SLEEP
    # The writes after the wake are served, so the first read is no wake read.
    assert reads[0]["release"] is None
    words = [read["word"] for read in reads[:3]]
    assert words[0] ^ words[1] == 0xFFFF and words[1] ^ words[2] == 0xFFFF


def test_a_write_after_the_release_ends_the_wake_read():
    program = gen_vectors.Program()
    program.reset()
    program.sleep(1e-6)
    program.read(2)
    program.sleep(1e-6, settle=False)
    program.write(2, 0x1234)
    program.read(2)
    reads, sleeps = program.expected()
    assert reads[0]["release"] is not None
    assert reads[1]["release"] is None
    assert "settled" not in sleeps[0] and sleeps[1]["settled"] is False
