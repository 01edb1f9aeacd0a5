"""Writes the butterfly cases for tests/test_snm.py in the layout of ngspice wrdata."""

from pathlib import Path

HERE = Path(__file__).parent
VDD = 1.2
STEP = 0.005
POINTS = round(VDD / STEP) + 1


def step_inverter(threshold):
    return lambda x: VDD if x < threshold - 1e-9 else 0.0


def ramp_inverter(middle, gain):
    return lambda x: min(VDD, max(0.0, middle - gain * (x - middle)))


def write(name, true_inverter, complement_inverter, rows=None):
    sweep = [round(index * STEP, 6) for index in range(POINTS)]
    lines = [" v-sweep         v(qt)           v(qc)"]
    for x in sweep:
        lines.append(f" {x:.8e}  {true_inverter(x):.8e}  {complement_inverter(x):.8e}")
    if rows is not None:
        lines = rows(lines)
    (HERE / name).write_text("\n".join(lines) + "\n")


# KNOWN MARGINS
write("snm_step_equal.txt", step_inverter(0.5), step_inverter(0.5))
write("snm_step_true_low.txt", step_inverter(0.4), step_inverter(0.5))
write("snm_step_complement_low.txt", step_inverter(0.5), step_inverter(0.4))
write("snm_ramp_gain4.txt", ramp_inverter(0.6, 4.0), ramp_inverter(0.6, 4.0))
write("snm_ramp_gain_half.txt", ramp_inverter(0.6025, 0.5), ramp_inverter(0.6025, 0.5))

# BROKEN FILES
(HERE / "snm_empty.txt").write_text("")
write("snm_garbled.txt", step_inverter(0.5), step_inverter(0.5),
      rows=lambda lines: lines[:100] + [" 4.95000000e-01  1.2000000e+00  nan(ind)"] + lines[101:])
write("snm_short_complement.txt", step_inverter(0.5), step_inverter(0.5),
      rows=lambda lines: lines[:150] + [" ".join(line.split()[:2]) for line in lines[150:]])
