import itertools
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


# LATE CAPTURE
# A late capture is modelled at the word level: the latches of one op take some of the next op's
# ADDR bits, its WE, or its DIN.
def _replay(preload, ops, fault=None):
    memory, seen, states = dict(preload), {}, []
    for index, op in enumerate(ops):
        states.append(dict(memory))
        if op["reset"] or not op["ce"] or not op["served"]:
            continue
        we, address, data = fault[1] if fault and fault[0] == index else (op["we"], op["address"], op["data"])
        if we:
            memory[address] = data
            if not op["we"]:
                seen[index] = None  # a read turned into a write leaves DOUT as it was
        elif not op["we"]:
            seen[index] = memory[address]
    states.append(memory)
    return seen, states


def _late_captures(ops):
    for index, (op, following) in enumerate(zip(ops, ops[1:])):
        if op["reset"] or not op["ce"] or not op["served"]:
            continue
        moved = op["address"] ^ following["address"]
        bits = [1 << bit for bit in range(4) if moved >> bit & 1]
        addresses = {op["address"] ^ sum(chosen) for size in range(len(bits) + 1)
                     for chosen in itertools.combinations(bits, size)}
        for address in addresses:
            for we in {op["we"], following["we"]}:
                for data in {op["data"], following["data"]}:
                    if not we and not op["we"] and address == op["address"]:
                        continue
                    if (we, address, data) != (op["we"], op["address"], op["data"]):
                        yield index, (we, address, data)


def late_capture_escapes(program):
    """Late captures that change the memory and that no read of the program sees. A read that a
    late WE turns into a write is seen by that read, so it counts as seen only by later reads,
    unless the write lands in the row that the next op writes anyway."""
    ops = program.ops
    good, states = _replay(program.preload, ops)
    escapes = []
    for index, fault in _late_captures(ops):
        bad, bad_states = _replay(program.preload, ops, (index, fault))
        if bad_states == states:
            continue
        following = ops[index + 1]
        overwritten = following["we"] and following["ce"] and fault[1] == following["address"]
        first = index + 1 if not ops[index]["we"] and fault[0] and not overwritten else index
        if all(bad.get(k) == word for k, word in good.items() if k >= first):
            escapes.append((index, fault))
    return escapes


def test_late_capture_model_finds_the_checkerboard_blind_spot():
    # The access program before the walk. Its read of row 0 was followed by a write of row 15, and
    # a late WE there stores DIN (0x0000) in row 0, which is never read again.
    program = gen_vectors.Program(preload=gen_vectors.checkerboard_rows())
    program.reset()
    program.read(14)
    for address in (0, 15, 2, 13):
        program.write(address, gen_vectors.checkerboard(address) ^ 0xFFFF)
        program.read(address)
    program.idle()
    escapes = late_capture_escapes(program)
    read_of_row_0 = 6
    assert program.ops[read_of_row_0]["address"] == 0 and not program.ops[read_of_row_0]["we"]
    assert (read_of_row_0, (1, 0, 0)) in escapes


def test_late_capture_model_needs_both_rows_of_a_write_read_back():
    program = gen_vectors.Program(preload={0: 0x1111, 1: 0x2222})
    program.write(0, 0x3333)
    program.read(1)
    escapes = late_capture_escapes(program)
    assert (0, (0, 0, 0x3333)) in escapes and (0, (1, 1, 0x3333)) not in escapes
    program.read(0)
    assert late_capture_escapes(program) == []


def test_late_capture_model_needs_the_row_of_a_read_read_again():
    program = gen_vectors.Program(preload={0: 0x1111, 1: 0x2222})
    program.read(0)
    program.write(1, 0x3333)
    program.read(1)
    assert set(late_capture_escapes(program)) == {(0, (1, 0, 0)), (0, (1, 0, 0x3333))}
    program.read(0)
    assert late_capture_escapes(program) == []


def test_access_program_sees_every_late_capture():
    assert late_capture_escapes(gen_vectors.access_program()) == []


def test_access_preload_differs_in_every_neighbouring_row():
    rows = gen_vectors.access_program().preload
    assert sorted(rows) == list(range(16))
    assert all(rows[row] != rows[row ^ 1 << bit] for row in range(16) for bit in range(4))


def test_access_reads_toggle_every_dout_bit_and_columns_write_both_values():
    program = gen_vectors.access_program()
    reads, _ = program.expected()
    assert all(b["word"] == a["word"] ^ 0xFFFF for a, b in zip(reads, reads[1:]))
    memory, flips = dict(program.preload), set()
    for op in program.ops:
        if op["ce"] and op["we"] and not op["reset"]:
            changed = memory[op["address"]] ^ op["data"]
            flips |= {(column, op["data"] >> column & 1) for column in range(16) if changed >> column & 1}
            memory[op["address"]] = op["data"]
    assert flips == {(column, value) for column in range(16) for value in (0, 1)}
    assert len(program.ops) <= 20
