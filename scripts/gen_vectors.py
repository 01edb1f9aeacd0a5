#!/usr/bin/env python3
"""Write the host stimulus (d_source vectors) and the expected reads of each macro testbench."""
import argparse
import json
import pathlib

PERIOD = 20e-9
FIRST_EDGE = 10e-9
SIGNALS = ["CLK", "RST_N", "SLEEP", "CE", "WE", "ADDR0", "ADDR1", "ADDR2", "ADDR3"] + [
    f"DIN{bit}" for bit in range(16)
]


APPROACH = (1e-6, 100e-9, 10e-9, 1e-9)
PACE_FIRST = 100e-9  # solver pacing through a stopped clock: 100 ns steps for the first 10 us,
PACE_RATIO = 1.01    # then 1% of the time since the last edge
STARTUP_SLEEP = 200e-9


def checkerboard(row):
    return 0xAAAA if row % 2 == 0 else 0x5555


def unique_word(address):
    # Distinct per address, and no word is another's complement.
    nibble = address & 0xF
    return (nibble << 12 | ((nibble + 5) & 0xF) << 8 | ((nibble * 3) & 0xF) << 4 | ((~nibble) & 0xF)) ^ 0x0F00


class Program:
    def __init__(self, preload=None, first_edge=FIRST_EDGE):
        self.ops = []
        self.preload = dict(preload or {})
        self.first_edge = first_edge

    def op(self, reset=False, sleep=0, ce=0, we=0, address=0, data=0, served=True, gap_after=0.0,
           release=False, settle=True):
        self.ops.append(dict(reset=reset, sleep=sleep, ce=ce, we=we, address=address, data=data,
                             served=served, gap_after=gap_after, release=release, settle=settle))

    def reset(self, edges=3):
        for _ in range(edges):
            self.op(reset=True)
        self.op()

    def write(self, address, data):
        self.op(ce=1, we=1, address=address, data=data)

    def read(self, address):
        self.op(ce=1, address=address)

    def idle(self, edges=1):
        for _ in range(edges):
            self.op()

    def sleep(self, duration, release_address=0, settle=True):
        # Edge n samples SLEEP, n+1 completes entry and the clock stops low. CE stays high
        # on the release edge m and on m+1, which must both be ignored. The pins sit high
        # through the sleep (the values the host launched at n+1), so any path from a pin into
        # the unpowered periphery draws current. A sleep with settle False is too short for
        # VGND to settle, and the readcheck does not ask it to.
        self.op(sleep=1)
        self.op(sleep=1, gap_after=duration, settle=settle)
        self.op(ce=1, we=0, address=0xF, data=0xFFFF, served=False, release=True)
        self.op(ce=1, address=release_address, served=False)

    def sleep_pulse(self, ignored_writes):
        """SLEEP sampled high on one edge only. Edge n samples it high, n+1 completes entry
        although SLEEP is low there, n+2 is the release (the first low sample after n+1), and
        n+4 is the first edge served. The host writes on n+1, n+2 and n+3 as a host that took
        n+1 for the release would; none of those writes may land."""
        self.op(sleep=1)
        for index, (address, data) in enumerate(ignored_writes):
            self.op(ce=1, we=1, address=address, data=data, served=False, release=index == 1)

    def edge_times(self):
        times, now = [], self.first_edge
        for op in self.ops:
            times.append(now)
            now += PERIOD + op["gap_after"]
        return times

    def clock(self):
        """(time, level) of every clock change at the source. The clock runs one period past the
        last op so that the last read reaches the load flops."""
        edges = self.edge_times()
        clock = []
        for edge in edges + [edges[-1] + PERIOD]:
            clock += [(edge - 0.05e-9, 1), (edge + PERIOD / 2 - 0.05e-9, 0)]
        return clock

    def clock_source(self, rise=100e-12):
        """A PWL voltage source for the host clock with 100 ps edges. A native source gives the
        solver its own breakpoints at every edge; the XSPICE bridge did not. While the clock is
        stopped, its flat points pace the solver, and points 1 us, 100 ns, 10 ns and 1 ns ahead
        of the first edge bring the step down before the edge arrives (see the design note on
        the clock source)."""
        points, level, last = [(0.0, 0)], 0, 0.0
        for time, value in self.clock():
            if time - last > 2 * PERIOD:
                ahead = [time - lead for lead in APPROACH if time - lead > last + PERIOD]
                points += [(pace, level) for pace in self.pacing(last + rise, ahead[0])]
                points += [(point, level) for point in ahead]
            points += [(time, level), (time + rise, value)]
            level, last = value, time
        pairs = [f"{time * 1e9:.4f}n {'{vdd}' if value else '0'}" for time, value in points]
        lines = ["vclk clk_src 0 pwl("]
        for start in range(0, len(pairs), 6):
            lines.append("+ " + " ".join(pairs[start:start + 6]))
        lines.append("+ )")
        return lines

    @staticmethod
    def pacing(start, stop):
        """Points that hold the solver's step to 100 ns, then to 1% of the time since start.
        As VDDP collapses, latches in the periphery lose their state one by one, and a long
        step through such a flip stopped the run (see the design note on the clock source)."""
        times, offset = [], PACE_FIRST
        while start + offset < stop - PACE_FIRST:
            times.append(start + offset)
            offset = offset + PACE_FIRST if offset < 100 * PACE_FIRST else offset * PACE_RATIO
        return times

    def vectors(self):
        """d_source lines: the host flops capture op j at edge j-1, so its inputs are set half a
        period before that edge."""
        edges = self.edge_times()
        lines = []
        state = {name: 0 for name in SIGNALS}

        def emit(time):
            lines.append(f"{time * 1e9:.4f}n " + " ".join(f"{state[n]}s" for n in SIGNALS))

        emit(0.0)
        for index, op in enumerate(self.ops):
            set_time = (edges[index - 1] if index else edges[0] - PERIOD) - PERIOD / 2
            state.update(RST_N=0 if op["reset"] else 1, SLEEP=op["sleep"], CE=op["ce"], WE=op["we"])
            for bit in range(4):
                state[f"ADDR{bit}"] = op["address"] >> bit & 1
            for bit in range(16):
                state[f"DIN{bit}"] = op["data"] >> bit & 1
            emit(max(set_time, 0.5e-9))
        clock = self.clock()
        merged = {}
        for line in lines:
            time = float(line.split()[0][:-1]) * 1e-9
            merged[round(time, 15)] = line.split()[1:]
        rows = sorted(set(merged) | {round(t, 15) for t, _ in clock})
        out, last, clk = [], None, 0
        clock_map = {round(t, 15): v for t, v in clock}
        for time in rows:
            if time in merged:
                last = merged[time]
            if time in clock_map:
                clk = clock_map[time]
            values = list(last)
            values[0] = f"{clk}s"
            out.append(f"{time * 1e9:.4f}n " + " ".join(values))
        # The run ends 1 ns after the load flops sample the word of the last edge.
        return out, edges[-1] + 1.25 * PERIOD + 1e-9

    def expected(self):
        """Every served read: its macro edge, the time its word is sampled at the load flops,
        and the word. Written words are tracked through the program."""
        edges = self.edge_times()
        memory, reads = dict(self.preload), []
        release, sleeps = None, []
        for index, op in enumerate(self.ops):
            if op["gap_after"]:
                sleeps.append(dict(start=edges[index], stop=edges[index + 1]))
                if not op["settle"]:
                    sleeps[-1]["settled"] = False
            if op["release"]:
                release = edges[index]
            if op["reset"] or not op["ce"] or not op["served"]:
                continue
            if op["we"]:
                memory[op["address"]] = op["data"]
                # A write was the first access after the release, so no read gives a wake figure.
                release = None
            else:
                sample = edges[index + 1] + PERIOD / 4 if index + 1 < len(edges) else edges[index] + 1.25 * PERIOD
                reads.append(dict(edge=edges[index], sample=sample, release=release,
                                  address=op["address"], word=memory.get(op["address"])))
                release = None
        return reads, sleeps


def function_program():
    # The array starts from the inverse of the words, so every write flips every cell. Started
    # with every cell at VSS on both sides, the deck stopped 0.43 ns in at trtol 3.
    program = Program(preload={address: unique_word(address) ^ 0xFFFF for address in range(16)})
    program.reset()
    for address in range(16):
        program.write(address, unique_word(address))
    for address in range(16):
        program.read(address)
    return program


def retention_pattern(row):
    # A checkerboard whose one-hot rows carry distinct words, so a row decoded twice, or in place
    # of another, reads wrong. The inverse pattern still flips every cell.
    return unique_word(row) if row in (0, 1, 2, 4, 8) else checkerboard(row)


def retention_program(duration):
    # The array starts from the inverse of the first pattern, so the first writes flip every
    # cell. A cold start with every cell at VSS on both sides stopped the solver at ff.
    program = Program(preload={row: retention_pattern(row) ^ 0xFFFF for row in range(16)})
    program.reset()
    for inverse in (False, True):
        for address in range(16):
            word = retention_pattern(address)
            program.write(address, word ^ 0xFFFF if inverse else word)
        program.sleep(duration)
        for address in range(16):
            program.read(address)
    program.idle()
    return program


def checkerboard_rows():
    return {row: checkerboard(row) for row in range(16)}


def address_checkerboard(row):
    # The checkerboard taken over the address bits, so every row one address bit away from
    # another holds the other word.
    return 0xAAAA if bin(row).count("1") % 2 == 0 else 0x5555


# Each row one address bit from the last, so a late ADDR capture can only hit the next row.
ACCESS_WALK = (1, 0, 2, 6, 14)


def access_program():
    # The writes invert the rows of the walk, and each is followed by the write one address bit
    # on, so a write that lands a row late leaves its own row unwritten. The reads then go back
    # down the walk, and every DOUT bit toggles on every read.
    program = Program(preload={row: address_checkerboard(row) for row in range(16)})
    program.reset()
    memory = dict(program.preload)
    for address in ACCESS_WALK:
        memory[address] ^= 0xFFFF
        program.write(address, memory[address])
    for address in reversed(ACCESS_WALK):
        program.read(address)

    # Row 1 is read and row 0 written with the word it already holds, the complement of row 1.
    # A read that a late WE turns into a write leaves that word or DIN in row 1, and the last
    # read finds it.
    program.write(0, memory[0])
    program.read(0)
    program.read(1)
    program.idle()
    return program


def sleep_program(duration):
    # Row 0 holds all ones and row 1 all zeros, so every DOUT bit rises out of its sleep clamp
    # on the first read after wake and falls on the second.
    rows = checkerboard_rows()
    rows.update({0: 0xFFFF, 1: 0x0000})
    program = Program(preload=rows)
    program.reset()
    program.read(2)
    program.sleep(duration)
    for address in (0, 1):
        program.read(address)
    program.idle()
    return program


def energy_program(reads=10):
    program = Program(preload=checkerboard_rows())
    program.reset()
    program.read(1)
    for index in range(reads):
        program.read(index % 2)
    program.idle()
    return program


def model_program():
    # The model bench's one transistor access: rows 0 and 1 hold complements, so every DOUT bit
    # toggles on the second and third reads.
    program = Program(preload=checkerboard_rows())
    program.reset(edges=2)
    program.read(1)
    program.read(0)
    program.read(1)
    program.idle()
    return program


def startup_program(sleep=STARTUP_SLEEP):
    # Sleep straight after reset, before any access, so the periphery collapses from its
    # power-up state. Rows 8 and 9 hold complements, so every DOUT bit rises and falls on the
    # reads 8, 9 and 6.
    program = Program()
    program.reset(edges=6)
    program.sleep(sleep, settle=False)
    program.write(9, 0xA5C3)
    program.write(8, 0x5A3C)
    program.write(6, 0x5A3C)
    program.read(8)
    program.read(9)
    program.read(6)
    # A one-edge SLEEP pulse, then both words read back: a write on an edge that must be
    # ignored shows as a wrong word.
    program.sleep_pulse([(9, 0x3C5A), (6, 0xC3A5), (9, 0x0FF0)])
    program.read(9)
    program.read(6)
    program.idle()
    return program


# The sleep testbench instantiates the core itself, to measure each block's supply apart.
CORE_PATH = {"sleep": "xcore"}

BENCHES = {
    "function": lambda args: function_program(),
    "retention": lambda args: retention_program(args.sleep),
    "startup": lambda args: startup_program(),
    "access": lambda args: access_program(),
    "sleep": lambda args: sleep_program(args.sleep),
    "energy": lambda args: energy_program(),
    "model": lambda args: model_program(),
}


def cell_ic(column, row, bit):
    """The .ic line that stores one bit in a row of the column at hierarchical path column. The
    storage nodes are nets of the column itself, so the same name reaches the schematic and the
    flat extracted column."""
    true, complement = f"{column}.q{row}", f"{column}.qb{row}"
    return f".ic v({true})={'{vdd}' if bit else '0'} v({complement})={'0' if bit else '{vdd}'}"


def initial_conditions(rows, prefix):
    """.ic lines that preload the array, for testbenches that read a pattern they did not write."""
    lines = []
    for row in range(16):
        word = rows.get(row, checkerboard(row))
        for column in range(16):
            lines.append(cell_ic(f"{prefix}.xcol{column}", row, word >> column & 1))
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="benches/vectors")
    parser.add_argument("--sleep", type=float, default=6e-3, help="settled-sleep length in seconds")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, make in BENCHES.items():
        program = make(args)
        lines, stop = program.vectors()
        header = [f"* Generated by scripts/gen_vectors.py: host inputs of the {name} testbench.",
                  "* Columns: time " + " ".join(SIGNALS)]
        (out / f"{name}.vec").write_text("\n".join(header + lines) + "\n")
        (out / f"{name}.clk").write_text("\n".join(
            [f"* Generated by scripts/gen_vectors.py: host clock source of the {name} testbench."]
            + program.clock_source()) + "\n")
        reads, sleeps = program.expected()
        (out / f"{name}.json").write_text(json.dumps(
            dict(generated_by="scripts/gen_vectors.py", period=PERIOD, stop=stop,
                 edges=program.edge_times(), sleeps=sleeps, reads=reads), indent=1) + "\n")
        if program.preload:
            ic = [f"* Generated by scripts/gen_vectors.py: the pattern preloaded by the {name} testbench."]
            (out / f"{name}.ic").write_text("\n".join(ic + initial_conditions(program.preload, CORE_PATH.get(name, "xmacro.xcore"))) + "\n")
        print(f"{name}: {len(program.ops)} edges, {len(reads)} reads, stop {stop * 1e9:.1f} ns")


if __name__ == "__main__":
    main()
