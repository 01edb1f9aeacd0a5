import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from haspr import bitline, depletion, netlist, readcheck, waves

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = 16
ROWS = 16
READ_ROW = 1
OFFSET_SAMPLES = 40
OFFSET_SIGMAS = 6  # the least split that the sense delay was sized for
DOUT_LOAD = "10f"
HOST_FLOPS = 41  # the macro testbenches clock 25 input and 16 DOUT flip-flops from the pin's buffer
CELL_SETTLE = 1e-9  # the header, footer and cells settle from uic before the replayed wordline
CELL_MARGIN = 0.1e-9
CONTROL_EDGE = 10e-9  # the supplies, precharge and header settle from uic before the edge
CONTROL_STOP = 14e-9
# LE is a comparison operator in ngspice expressions, so the latch enables are named len and lenb.
REPLAY = ("pre_n", "sae", "iso", "ole", "oleb", "wden", "len", "lenb")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
PARAMETERS = ("VDD_V", "T_CLOCK_PULSE_NS", "T_PULSE_SAE_NS", "T_PULSE_WORDLINE_NS", "T_RESOLVE_NS",
              "T_OUTPUT_NS", "I_CELL_UA", "C_BITLINE_FF", "V_OFFSET_MV", "V_GROUND_SLEEP_MV",
              "I_ARRAY_NA", "I_HEADER_NA", "I_CLAMP_NA", "I_SEQUENCER_NA", "I_PINS_NA")


class ModelBenchError(Exception):
    pass


# RUNS

def figures(text, names, where):
    found = {}
    for line in text.replace("\r", "\n").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise ModelBenchError(f"{where}: unreadable figure in '{line.strip()}'")
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelBenchError(f"{where}: no figure for {', '.join(missing)}")
    return found


def ngspice(folder, deck, names):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(depletion.spiceinit())
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=env)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"timestep too small|singular matrix|error", text, re.I):
        tail = "\n".join(text.splitlines()[-8:])
        raise ModelBenchError(f"ngspice failed in {folder.name}:\n{tail}")
    return figures(text, names, folder.name)


def preamble(title, header, cells):
    return [title, f".include {Path(header).resolve()}", f".include {Path(cells).resolve()}", ""]


def column_instance(name, index, wordlines="wl", din="0", dout=None):
    wl = " ".join(f"{wordlines}{row}" if wordlines else "0" for row in range(ROWS))
    dout = dout or f"dout{index}"
    return (f"{name} {wl}\n+ pre_n sae iso ole oleb clamp wden len lenb {din} {dout} vdd vddp vgnd 0 haspr_column")


def checkerboard(row):
    return 0xAAAA if row % 2 == 0 else 0x5555


def storage_ic(instance, row, bit, vdd, keyword=".ic"):
    high, low = (vdd, 0) if bit else (0, vdd)
    return f"{keyword} v({instance}.q{row})={high:.4g} v({instance}.qb{row})={low:.4g}"


def array_preload(vdd, prefix="", keyword=".ic"):
    return [storage_ic(f"{prefix}xcol{column}", row, checkerboard(row) >> column & 1, vdd, keyword)
            for row in range(ROWS) for column in range(COLUMNS)]


def rowdecs():
    lines = []
    for row in range(ROWS):
        bits = [("ab" if row >> bit & 1 else "a") + str(bit) for bit in range(4)]
        lines.append(f"xr{row} {' '.join(bits)} wlen wl{row} vddp vdd 0 haspr_rowdec")
    return lines


def periphery(wordlines, douts):
    """Header and footer as the core has them, awake, so the block runs see VDDP and VGND as in
    the macro and not as ideal rails."""
    return ["vsleep sleep_act 0 0",
            "xhdr vdd vddp sleep_act clamp " + " ".join(reversed(wordlines))
            + "\n+ " + " ".join(reversed(douts)) + " 0 vdd haspr_header",
            "xftr vgnd sleep_act vdd 0 haspr_footer",
            "cvgnd vgnd 0 7.2f",
            "cvddp vddp 0 19f"]


def host_clock_pins():
    return [f"xhost{index} host_q{index} clk 0 vdd vdd 0 sg13g2_dfrbpq_1" for index in range(HOST_FLOPS)]


def address_levels(row):
    lines = []
    for bit in range(4):
        high = row >> bit & 1
        lines.append(f"va{bit} a{bit} 0 {'{vdd}' if high else 0}")
        lines.append(f"vab{bit} ab{bit} 0 {0 if high else '{vdd}'}")
    return lines


# CONTROL PATH

def control_deck(header, cells, vdd):
    lines = preamble("* Model block: clock buffer, timing chain, row decoder and wordline drivers", header, cells)
    lines += [
        "vdd vdd 0 {vdd}",
        f"vclk clk_src 0 pwl(0 0 {CONTROL_EDGE:.4g} 0 {CONTROL_EDGE + 100e-12:.4g} {{vdd}})",
        "xclk clk clk_src vdd 0 sg13g2_buf_8",
        "cclk clk 0 10f",
        *host_clock_pins(),
        "",
        "* LATCHED READ OF ONE ROW",
        "vce ce_l 0 {vdd}",
        "vwe we_l 0 0",
        "vweb we_lb 0 {vdd}",
        "vclamp clamp 0 0",
        *address_levels(READ_ROW),
        "",
        "* BLOCK AND ITS LOADS",
        *periphery([f"wl{row}" for row in range(ROWS)], [f"dout{bit}" for bit in range(COLUMNS)]),
        "xtim clk ce_l we_l we_lb clamp len lenb pre_n wlen sae iso ole oleb wden vddp vdd 0 haspr_timing",
        *rowdecs(),
        *[column_instance(f"xcol{column}", column) for column in range(COLUMNS)],
        *[f"cdout{column} dout{column} 0 {DOUT_LOAD}" for column in range(COLUMNS)],
        *[f"xl{index} 0 vddp len lenb latch_q{index} latch_qb{index} vddp vdd 0 haspr_latch" for index in range(6)],
        "cwlen wlen 0 5.3f",
        *[f"c{name}{bit} {name}{bit} 0 5.3f" for name in ("a", "ab") for bit in range(4)],
        *array_preload(vdd),
        "",
        # uic from the preload, because a DC solution of sixteen columns costs more than the run
        f".tran 10p {CONTROL_STOP:.3g} uic",
        ".control",
        "save " + " ".join(f"v({name})" for name in REPLAY) + f" v(clk) v(xtim.acc) v(wl{READ_ROW})",
        "run",
        "wrdata control.dat " + " ".join(f"v({name})" for name in REPLAY),
        f"wrdata edges.dat v(clk) v(xtim.acc) v(sae) v(wl{READ_ROW}) v(pre_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines).replace("{vdd}", f"{vdd:g}") + "\n"


def control_edges(rows, vdd):
    """Clock, access pulse, SAE, wordline and precharge-off times at half the supply, each the first
    rise after the clock's. A wordline that never gets there is given the run's end, so the cell
    is taken to develop nothing."""
    half = vdd / 2
    clock = crossing(rows, 1, half, CONTROL_EDGE - 0.5e-9, 1)
    if clock is None:
        raise ModelBenchError("the clock never rises in the control run")
    edges = {"t_clk": clock}
    for name, index in (("t_pulse", 2), ("t_sae", 3), ("t_wordline", 4), ("t_precharge_off", 5)):
        edges[name] = crossing(rows, index, half, clock, 1)
    for name in ("t_pulse", "t_sae", "t_precharge_off"):
        if edges[name] is None:
            raise ModelBenchError(f"{name[2:]} never rises in the control run")
    edges["wordline_late"] = edges["t_wordline"] is None
    if edges["wordline_late"]:
        edges["t_wordline"] = rows[-1][0]
    return edges


def read_replay(path):
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(value) for value in fields]
        except ValueError:
            continue
        if len(values) != 2 * len(REPLAY):
            raise ModelBenchError(f"{path.name}: expected {2 * len(REPLAY)} columns, found {len(values)}")
        rows.append(values)
    if len(rows) < 10:
        raise ModelBenchError(f"{path.name}: too few points")
    return {name: [(row[0], row[2 * index + 1]) for row in rows] for index, name in enumerate(REPLAY)}


def replay_sources(waves, start, stride=4):
    lines = []
    for name, points in waves.items():
        kept = [point for index, point in enumerate(points) if point[0] >= start and index % stride == 0]
        text = " ".join(f"{time - start:.5e} {value:.5g}" for time, value in kept)
        lines.append(f"v{name} {name} 0 pwl({text})")
    return lines


# CELL READ CHARGE

def read_bits():
    return [checkerboard(READ_ROW) >> column & 1 for column in range(COLUMNS)]


def wordline_source(rows, start, stop, index=4):
    """The control run's read wordline from start to stop, moved to begin at CELL_SETTLE."""
    kept = [(row[0], row[index]) for row in rows if start <= row[0] <= stop]
    if len(kept) < 2:
        raise ModelBenchError("the control run has too few wordline points between the access pulse and SAE")
    text = " ".join(f"{time - start + CELL_SETTLE:.6e} {value:.5g}" for time, value in kept)
    return f"vwl wl_read 0 pwl(0 {kept[0][1]:.5g} {text})"


def cell_deck(header, cells, vdd, wordline, stop):
    lines = preamble("* Model block: charge that the read cells take from the held bitlines as the wordline rises",
                     header, cells)
    wordlines = ["wl_read" if row == READ_ROW else "0" for row in range(ROWS)]
    lines += ["vdd vdd 0 {vdd}",
              "vpre pre_n 0 {vdd}", "vsae sae 0 0", "viso iso 0 0", "vole ole 0 0", "voleb oleb 0 {vdd}",
              "vclamp clamp 0 0", "vwden wden 0 0", "vlen len 0 0", "vlenb lenb 0 {vdd}",
              wordline,
              *periphery(wordlines, [f"dout{column}" for column in range(COLUMNS)])]
    for column in range(COLUMNS):
        lines.append(f"xcol{column} {' '.join(wordlines)}\n"
                     f"+ pre_n sae iso ole oleb clamp wden len lenb 0 dout{column} vdd vddp vgnd 0 haspr_column")
        lines.append(f"vbl{column} xcol{column}.bl 0 {{vdd}}")
        lines.append(f"vblb{column} xcol{column}.blb 0 {{vdd}}")
        lines.append(f"cdout{column} dout{column} 0 {DOUT_LOAD}")
    lines += array_preload(vdd)
    lines.append(".ic v(vddp)={vdd}")

    # A transient from the stored state, because a DC solution of a cell with its wordline up and
    # both bitlines at VDD fell onto the metastable point at sf.
    bits = read_bits()
    high, low = bits.index(1), bits.index(0)
    currents = " ".join(f"i(vbl{column}) i(vblb{column})" for column in range(COLUMNS))
    lines += [
        f".tran 5p {stop:.6e} uic",
        ".control",
        "save " + " ".join(f"vbl{column}#branch vblb{column}#branch" for column in range(COLUMNS))
        + f" v(xcol{high}.q{READ_ROW}) v(xcol{low}.q{READ_ROW})",
        "run",
        f"wrdata cell.dat {currents}",
        f"let q_high = v(xcol{high}.q{READ_ROW})[length(v(xcol{high}.q{READ_ROW})) - 1]",
        f"let q_low = v(xcol{low}.q{READ_ROW})[length(v(xcol{low}.q{READ_ROW})) - 1]",
        "print q_low q_high",
        ".endc",
        ".end",
    ]
    return "\n".join(lines).replace("{vdd}", f"{vdd:g}") + "\n"


def integral(rows, index, start, stop):
    """Trapezoidal integral of column index over [start, stop], both ends interpolated."""
    if not rows or not rows[0][0] <= start < stop <= rows[-1][0]:
        raise ModelBenchError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")
    total = 0.0
    for previous, current in zip(rows, rows[1:]):
        left, right = max(previous[0], start), min(current[0], stop)
        if right <= left:
            continue
        span = current[0] - previous[0]
        slope = (current[index] - previous[index]) / span
        at_left = previous[index] + slope * (left - previous[0])
        at_right = previous[index] + slope * (right - previous[0])
        total += 0.5 * (at_left + at_right) * (right - left)
    return total


def split_charge_fc(rows, bits, start, stop):
    """The least charge over the columns, in fC, that the read cell takes from its low bitline
    beyond what leaves the high one. Rows hold time, then the currents of each column's BL and BLB
    sources, which are negative while a source feeds its bitline."""
    if len(rows[0]) != 1 + 2 * len(bits):
        raise ModelBenchError(f"expected the currents of {len(bits)} columns, found {(len(rows[0]) - 1) / 2:g}")
    charges = []
    for column, bit in enumerate(bits):
        bl = integral(rows, 1 + 2 * column, start, stop)
        blb = integral(rows, 2 + 2 * column, start, stop)
        low, high = (blb, bl) if bit else (bl, blb)
        charges.append((high - low) * 1e15)
    return min(charges)


# SENSE AMPLIFIER AND OUTPUT

def sense_deck(header, cells, vdd, waves, start, split, low_side, dout_start):
    """Every column resolves the split at once behind the header, as in a read of the checkerboard,
    and the run reads column 0. Odd columns take the other side and the other starting level, so
    every DOUT toggles together or none does."""
    lines = preamble("* Model block: sense amplifiers resolving a given split, output latches and drivers", header, cells)
    lines += ["vdd vdd 0 {vdd}", "vclamp clamp 0 0",
              *replay_sources(waves, start),
              *periphery(["0"] * ROWS, [f"dout{column}" for column in range(COLUMNS)]),
              "vclkl clk_low 0 0"]
    high = f"{vdd:.6g}"
    low = f"{vdd - split:.6g}"
    levels = []
    for column in range(COLUMNS):
        side = low_side if column % 2 == 0 else {"bl": "blb", "blb": "bl"}[low_side]
        level = dout_start if column % 2 == 0 else 1 - dout_start
        bl, blb = (low, high) if side == "bl" else (high, low)
        lines += [column_instance(f"xcol{column}", column, wordlines=""),
                  f"xload{column} dout_q{column} clk_low dout{column} 0 vdd 0 sg13g2_dfrbpq_1",
                  f"cdout{column} dout{column} 0 {DOUT_LOAD}"]
        # The output latch's own nodes set where DOUT starts; an .ic on DOUT alone is undone by the latch.
        levels.append(f".ic v(xcol{column}.bl)={bl} v(xcol{column}.blb)={blb}"
                      f" v(xcol{column}.xsa_ol)={level * vdd:.4g} v(xcol{column}.xsa_oln)={(1 - level) * vdd:.4g}")
    lines += levels
    lines += [
        ".tran 2p 3n",
        ".control",
        "save v(sae) v(xcol0.xsa_sat) v(xcol0.xsa_sab) v(dout0)",
        "run",
        "wrdata sense.dat v(sae) v(xcol0.xsa_sat) v(xcol0.xsa_sab) v(dout0)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines).replace("{vdd}", f"{vdd:g}") + "\n"


def read_table(path, columns):
    rows = []
    for line in path.read_text().splitlines():
        try:
            values = [float(value) for value in line.split()]
        except ValueError:
            continue
        if not values:
            continue
        if len(values) != 2 * columns:
            raise ModelBenchError(f"{path.name}: expected {2 * columns} columns, found {len(values)}")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 10:
        raise ModelBenchError(f"{path.name}: too few points")
    return rows


def crossing(rows, index, level, after=0.0, direction=0):
    """First time after 'after' at which column index crosses level (direction +1 rising, -1 falling,
    0 either), linearly interpolated; None if it never does."""
    for previous, current in zip(rows, rows[1:]):
        if current[0] <= after:
            continue
        a, b = previous[index] - level, current[index] - level
        if a == b or (a < 0) == (b < 0) and a != 0:
            continue
        rising = b > a
        if direction and (direction > 0) != rising:
            continue
        fraction = a / (a - b)
        return previous[0] + fraction * (current[0] - previous[0])
    return None


def sense_timing(rows, vdd):
    """SAE to the falling sense node, and that node to DOUT, both at half the supply."""
    half = vdd / 2
    sae = crossing(rows, 1, half, direction=1)
    if sae is None:
        raise ModelBenchError("SAE never rises in the sense run")

    # A split wider than half the supply puts the low sense node below half before SAE fires,
    # so the amplifier has nothing left to resolve and the output counts from SAE.
    time = [row[0] for row in rows]
    if min(waves.value_at(time, [row[node] for row in rows], sae) for node in (2, 3)) < half:
        return sae, sae, crossing(rows, 4, half, sae)

    falls = [time for time in (crossing(rows, 2, half, sae, -1), crossing(rows, 3, half, sae, -1)) if time is not None]
    if not falls:
        raise ModelBenchError("neither sense node falls after SAE")
    resolved = min(falls)
    dout = crossing(rows, 4, half, sae)
    return sae, resolved, dout


# SENSE AMPLIFIER OFFSET

def mismatch_header(header_text, seed):
    lines = []
    for line in header_text.splitlines():
        match = re.match(r"^(\.lib\s+\S+cornerMOS(lv|hv)\.lib\s+)(mos_\w+)\s*$", line.strip())
        if match and not match.group(3).endswith("_mismatch"):
            line = f"{match.group(1)}{match.group(3)}_mismatch"
        if re.match(r"^\.option\s+seed\s*=", line.strip()):
            line = f".option seed={seed}"
        lines.append(line)
    if not any(line.endswith("_mismatch") for line in lines):
        raise ModelBenchError("the header names no MOS corner library to put mismatch on")
    return "\n".join(lines) + "\n"


def offset_deck(header_file, cells):
    # The model keeps the ideal-source offset deck: the sa_offset testbench on the extracted
    # column costs about 26 s a sample, 17 minutes for the model's 40 at every corner.
    body = (ROOT / "benches" / "model_offset.sp").read_text().splitlines()[1:]
    return "\n".join(["* Model block: sense amplifier offset on one mismatch sample",
                      f".include {Path(header_file).resolve()}", f".include {Path(cells).resolve()}", *body]) + "\n"


def offset_statistics(values):
    if len(values) < 2:
        raise ModelBenchError("the offset needs at least two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


# SLEEP

PINS = ["clk", "rst_n", "sleep", "ce", "we"] + [f"addr{bit}" for bit in range(4)] + [f"din{bit}" for bit in range(16)]


def core_asleep():
    """The macro's core with the sequencer's outputs held at their ASLEEP levels, since a DC solution
    cannot choose the state of its flip-flops. The sequencer's own current comes from its own run."""
    text = (ROOT / "spice" / "haspr_macro.sp").read_text()
    match = re.search(r"^\.subckt haspr_core .*?^\.ends", text, re.S | re.M)
    if not match:
        raise ModelBenchError("no haspr_core in spice/haspr_macro.sp")
    lines = match.group(0).splitlines()
    seq = [index for index, line in enumerate(lines) if line.split() and line.split()[-1] == "haspr_seq"]
    if len(seq) != 1 or not lines[seq[0]].split()[1:8] == ["CLK", "RST_N", "SLEEP", "READY", "wl_block", "sleep_act", "clamp"]:
        raise ModelBenchError("the core's sequencer instance is not the one the sleep run expects")
    lines[0] = lines[0].replace("haspr_core", "haspr_core_asleep", 1)
    lines[seq[0]] = "\n".join(["vready READY VSS 0", "vwl_block wl_block VSS {vdd}",
                                "vsleep_act sleep_act VSS {vdd}", "vclamp_state clamp VSS {vdd}"])
    return lines


def state_holders(vdd, prefix):
    """A DC solution of the whole array falls onto the metastable point of every cell, nodesets or
    not, where the crowbar current lifts VGND to about 0.56 V at tt. 100 nA from the array supply
    into each high node picks the stored state. It returns through the cell's conducting PMOS, so
    the array's supply current is unchanged, and the high node rises about 1 mV above VDD."""
    lines = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            node = "q" if checkerboard(row) >> column & 1 else "qb"
            lines.append(f"ihold{column}_{row} vdda {prefix}xcol{column}.{node}{row} 100n")
    return lines


def sleep_deck(header, cells, vdd):
    lines = preamble("* Model block: footer, array leakage, header, clamps and pins in settled sleep", header, cells)
    lines += core_asleep()
    lines += ["varray vdda 0 {vdd}", "vheader vddh 0 {vdd}", "vclamps vddc 0 {vdd}", "vseq vdds 0 {vdd}"]
    # The clock stops low, and every other pin sits high through the sleep.
    lines += [f"vpin_{pin} {pin} 0 {0 if pin == 'clk' else '{vdd}'}" for pin in PINS]
    lines += ["xcore " + " ".join(PINS) + "\n+ " + " ".join(f"dout{bit}" for bit in range(16))
              + " ready vdda vddh vddc vdds 0 haspr_core_asleep",
              *[f"cdout{bit} dout{bit} 0 {DOUT_LOAD}" for bit in range(16)],
              *array_preload(vdd, "xcore.", ".nodeset"),
              *state_holders(vdd, "xcore."),
              # The switched periphery held at 0: left to find its own level it took 7.5 minutes at
              # ss and did not converge in 17 on a patched copy. The header's off current is then
              # an upper bound.
              "vvddp_collapsed xcore.vddp 0 0",
              ".control",
              "op",
              "let i_array_na = -i(varray) * 1e9",
              "let i_header_na = -i(vheader) * 1e9",
              "let i_clamp_na = -i(vclamps) * 1e9",
              "let i_pins_na = -(" + " + ".join(f"i(vpin_{pin})" for pin in PINS) + ") * 1e9",
              "let v_ground_sleep_mv = v(xcore.vgnd) * 1e3",
              "print i_array_na i_header_na i_clamp_na i_pins_na v_ground_sleep_mv",
              ".endc",
              ".end"]
    return "\n".join(lines).replace("{vdd}", f"{vdd:g}") + "\n"


def sequencer_deck(header, cells, vdd):
    lines = preamble("* Model block: the sequencer clocked into sleep, then its leakage with the clock stopped", header, cells)
    lines += ["vseq vdds 0 {vdd}",
              "vclk clk_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0"
              " 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0)",
              "rclk clk_src clk 50",
              "vrst rst_n_src 0 pwl(0 0 2n 0 2.1n {vdd})",
              "rrst rst_n_src rst_n 50",
              "vsleep sleep_src 0 pwl(0 0 25n 0 25.1n {vdd})",
              "rsleep sleep_src sleep 50",
              "xseq clk rst_n sleep ready wl_block sleep_act clamp vdds 0 haspr_seq",
              ".tran 100p 1u",
              ".control",
              "run",
              "meas tran i_seq avg i(vseq) from=0.9u to=1u",
              "let i_sequencer_na = -i_seq * 1e9",
              "let sleep_act_v = v(sleep_act)[length(v(sleep_act)) - 1]",
              "let clamp_v = v(clamp)[length(v(clamp)) - 1]",
              "print i_sequencer_na sleep_act_v clamp_v",
              ".endc",
              ".end"]
    return "\n".join(lines).replace("{vdd}", f"{vdd:g}") + "\n"


# TRANSISTOR ACCESS

def access_deck(header, cells, vdd):
    """benches/model.sp, run from its own folder: the project's files by absolute path, and the
    header and cells that signoff gives the command in place of the deck's own."""
    body = (ROOT / "benches" / "model.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    lines = preamble(body[0], header, cells)
    for line in body[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {ROOT / match.group(1)}"
        lines.append(line)
    return "\n".join(lines).replace("{vdd}", f"{vdd:g}") + "\n"


# MODEL

def parameter_file(values):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelBenchError(f"no value for the model parameters {', '.join(missing)}")
    return ",\n".join(f".{name}({values[name]:.6g})" for name in PARAMETERS) + "\n"


def run_model(folder, values):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "haspr_params.svh").write_text(parameter_file(values))
    sources = [ROOT / "rtl" / "haspr_seq.sv", ROOT / "model" / "haspr_model.sv", ROOT / "benches" / "model_tb.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model.vvp")]
                              + [str(path) for path in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelBenchError(f"the model did not compile:\n{compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(folder / "model.vvp")], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelBenchError(f"the model run failed:\n{result.stderr.strip()}")
    return figures(result.stdout, ("model_access_ns", "model_split_mv", "model_read_failures",
                                   "model_vgnd_mv", "model_retention_na"), "model")


# BENCH

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelBenchError(f"{name} is not set")
    return value


def characterise(header, cells, run_dir, corner, process, temp, vdd, log):
    values = {"VDD_V": vdd}

    # Bitline capacitance from the depletion-law module
    column = bitline.read_column([cells], bitline.TOP)
    path, _ = depletion.fit_corner(corner, process, temp, vdd, run_dir / "depletion")
    module = bitline.module_figure(column, depletion.load_params(path), vdd)
    values["C_BITLINE_FF"] = module["total"] * 1e15

    # Timing chain, decoder and wordline driver
    ngspice(run_dir / "control", control_deck(header, cells, vdd), ())
    edges = read_table(run_dir / "control" / "edges.dat", 5)
    control = control_edges(edges, vdd)
    if control["wordline_late"]:
        log("note: the wordline never reached half the supply in the control run")
    values["T_CLOCK_PULSE_NS"] = (control["t_pulse"] - control["t_clk"]) * 1e9
    values["T_PULSE_SAE_NS"] = (control["t_sae"] - control["t_pulse"]) * 1e9
    values["T_PULSE_WORDLINE_NS"] = (control["t_wordline"] - control["t_pulse"]) * 1e9

    # Charge from the bitlines between the access pulse and SAE, the weakest column
    first = control["t_pulse"] - CELL_MARGIN
    last = control["t_sae"] + CELL_MARGIN
    shift = CELL_SETTLE - first
    deck = cell_deck(header, cells, vdd, wordline_source(edges, first, last), last + shift)
    cell = ngspice(run_dir / "cell", deck, ("q_low", "q_high"))
    if not cell["q_low"] < 0.5 * vdd < cell["q_high"]:
        raise ModelBenchError("a read cell lost its value in the cell run")
    charge = split_charge_fc(read_table(run_dir / "cell" / "cell.dat", 2 * COLUMNS), read_bits(),
                             control["t_pulse"] + shift, control["t_sae"] + shift)
    log(f"cell_charge_fc = {charge:.4g}")

    # The model splits the bitlines at a steady current from the wordline's midpoint, so the
    # charge is given to it as its mean over that time.
    develop = max(0.0, values["T_PULSE_SAE_NS"] - values["T_PULSE_WORDLINE_NS"])
    if develop == 0.0:
        log("note: the wordline's midpoint comes after SAE, so the model's cell develops nothing")
        values["I_CELL_UA"] = 0.0
    elif charge <= 0.0:
        raise ModelBenchError(f"the read cells took {charge:.4g} fC from their low bitlines by SAE")
    else:
        values["I_CELL_UA"] = charge / develop

    # Offset: the mean and OFFSET_SIGMAS sigmas of the amplifier on fixed-seed mismatch samples
    header_text = Path(header).read_text()
    offsets = []
    for seed in range(1, OFFSET_SAMPLES + 1):
        folder = run_dir / "offset" / f"sample_{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(mismatch_header(header_text, seed))
        offsets.append(ngspice(folder, offset_deck(folder / "header.spice", cells), ("offset_mv",))["offset_mv"])
    mean, sigma = offset_statistics(offsets)
    values["V_OFFSET_MV"] = abs(mean) + OFFSET_SIGMAS * sigma
    log(f"offset_mean_mv = {mean:.3f}")
    log(f"offset_sigma_mv = {sigma:.3f}")
    values["_offset"] = (mean, sigma)

    # Sense amplifier and output, resolving the split that the model predicts
    split_v = min(vdd, values["I_CELL_UA"] * develop / values["C_BITLINE_FF"])
    stimulus = max(split_v, values["V_OFFSET_MV"] * 1e-3)
    waves_in = read_replay(run_dir / "control" / "control.dat")
    start = control["t_precharge_off"] + 20e-12
    if start >= control["t_sae"]:
        raise ModelBenchError("precharge is still on when SAE rises")

    def sense(side, dout_start):
        folder = run_dir / "sense" / f"{side}_low_dout_{dout_start}"
        ngspice(folder, sense_deck(header, cells, vdd, waves_in, start, stimulus, side, dout_start), ())
        sae, resolved, dout = sense_timing(read_table(folder / "sense.dat", 4), vdd)
        return None if dout is None else (resolved - sae, dout - resolved)

    # The run with BL low shows which level it reads, so BLB low needs only the run that toggles.
    # Each sense run carries sixteen columns, and the two left out would cost minutes.
    first = sense("bl", 0)
    level = 1 if first else 0
    timed = [first or sense("bl", 1), sense("blb", level)]
    if None in timed:
        raise ModelBenchError("DOUT did not toggle in a sense run where the other side's read said it would")
    resolve, output = zip(*timed)
    values["T_RESOLVE_NS"] = max(resolve) * 1e9
    values["T_OUTPUT_NS"] = max(output) * 1e9

    # Footer, array leakage and the rest of the core in settled sleep
    sleep = ngspice(run_dir / "sleep", sleep_deck(header, cells, vdd),
                    ("i_array_na", "i_header_na", "i_clamp_na", "i_pins_na", "v_ground_sleep_mv"))
    values["V_GROUND_SLEEP_MV"] = sleep["v_ground_sleep_mv"]
    for name in ("array", "header", "clamp", "pins"):
        values[f"I_{name.upper()}_NA"] = sleep[f"i_{name}_na"]
    sequencer = ngspice(run_dir / "sequencer", sequencer_deck(header, cells, vdd),
                        ("i_sequencer_na", "sleep_act_v", "clamp_v"))
    if sequencer["sleep_act_v"] < 0.9 * vdd or sequencer["clamp_v"] < 0.9 * vdd:
        raise ModelBenchError("the sequencer did not reach sleep in its run")
    values["I_SEQUENCER_NA"] = sequencer["i_sequencer_na"]
    return values


def transistor_access(header, cells, run_dir, vdd):
    folder = run_dir / "access"
    ngspice(folder, access_deck(header, cells, vdd), ())
    program = json.loads((ROOT / "benches" / "vectors" / "model.json").read_text())
    time, traces = waves.read_wrdata(str(folder / "model_access.dat"), readcheck.trace_names())
    return readcheck.check(program, time, traces, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haspr.model_bench")
    parser.add_argument("--model-only", action="store_true",
                        help="block runs and the model alone, for the sweeps; no transistor access")
    args = parser.parse_args(argv)
    try:
        header = environment("SIGNOFF_HEADER")
        cells = environment("SIGNOFF_NETLIST")
        run_dir = Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        process = environment("SIGNOFF_PROCESS")
        temp = netlist.parse_value(environment("SIGNOFF_TEMP"), "temperature: ")
        vdd = netlist.parse_value(environment("SIGNOFF_VDD"), "supply: ")

        values = characterise(header, cells, run_dir, corner, process, temp, vdd, print)
        model = run_model(run_dir / "model", values)
        access = None if args.model_only else transistor_access(header, cells, run_dir, vdd)
    except (ModelBenchError, bitline.BitlineError, depletion.DepletionError, netlist.NetlistError,
            OSError, ValueError, KeyError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 2

    print(f"temp_c = {temp:g}")
    for name in PARAMETERS:
        print(f"{name.lower()} = {values[name]:.6g}")
    print(f"model_access_ns = {model['model_access_ns']:.4f}")
    print(f"model_split_mv = {model['model_split_mv']:.2f}")
    mean, sigma = values["_offset"]
    print(f"sense_margin_sigma = {(model['model_split_mv'] - abs(mean)) / sigma:.2f}")
    print(f"model_read_failures = {int(model['model_read_failures'])}")
    print(f"model_vgnd_mv = {model['model_vgnd_mv']:.2f}")
    print(f"model_retention_na = {model['model_retention_na']:.3f}")
    if access is None:
        return 0
    print(f"transistor_read_errors = {access['errors']}")
    print(f"read_failures = {access['errors'] + int(model['model_read_failures'])}")
    if access["t_access_ns"] is None or model["model_read_failures"]:
        print("model: no access time to compare, as a read failed", file=sys.stderr)
        return 0
    error_pct = 100 * (model["model_access_ns"] - access["t_access_ns"]) / access["t_access_ns"]
    print(f"transistor_access_ns = {access['t_access_ns']:.4f}")
    print(f"access_error_signed_pct = {error_pct:.2f}")
    print(f"access_error_pct = {abs(error_pct):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
