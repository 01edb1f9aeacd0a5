import argparse
import re
import sys
from pathlib import Path

from haspr.model_bench import PARAMETERS

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "haspr_model.sv"
ENTRY = re.compile(r"^\s*\.(\w+)\(([^()]*)\)\s*,?\s*$")
DEFAULT = re.compile(r"^(\s*parameter real (\w+)\s*= )([^,/\s]+)(,?)(\s*)(//.*)?$")
SOURCE = re.compile(r"^(\s*)// Defaults: .*$")


class DefaultsError(Exception):
    pass


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        match = ENTRY.match(line)
        if not match:
            raise DefaultsError(f"{path}: not a parameter entry: '{line.strip()}'")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DefaultsError(f"{path}: unreadable value in '{line.strip()}'") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise DefaultsError(f"{path}: no value for {', '.join(missing)}")
    return values


def rewrite(text, values, corner, commit):
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise DefaultsError(f"'{commit}' is not a commit hash")
    found, sourced, lines = set(), False, []
    for line in text.splitlines():
        source = SOURCE.match(line)
        if source:
            line = (f"{source.group(1)}// Defaults: the model bench at {corner} on commit {commit}"
                    f" (python3 -m haspr.model_defaults); each names its block run")
            sourced = True
        match = DEFAULT.match(line)
        if match and match.group(2) in values:
            head, name, old, comma, gap, comment = match.groups()
            number = f"{values[name]:.4g}"
            if comment:
                gap = " " * max(1, len(old) + len(comma) + len(gap) - len(number) - len(comma))
            line = f"{head}{number}{comma}{gap}{comment or ''}".rstrip()
            found.add(name)
        lines.append(line)
    missing = [name for name in PARAMETERS if name not in found]
    if missing or not sourced:
        raise DefaultsError("the model has no default for " + ", ".join(missing) if missing
                            else "the model has no '// Defaults:' line to name the run")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haspr.model_defaults",
                                     description="write the model's parameter defaults from one model bench run")
    parser.add_argument("run", help="the run's folder, e.g. build/signoff/haspr.sim.model/spec/model/tt_1p20V_25C")
    parser.add_argument("--commit", required=True, help="the commit that the run was made on")
    parser.add_argument("--model", default=str(MODEL))
    args = parser.parse_args(argv)
    run = Path(args.run)
    try:
        values = read_parameters(run / "model" / "haspr_params.svh")
        model = Path(args.model)
        model.write_text(rewrite(model.read_text(), values, run.name, args.commit))
    except (DefaultsError, OSError) as error:
        print(f"model_defaults: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
