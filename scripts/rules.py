#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# LAYERS
# Drawing layers of sg13g2.map (libs.tech/klayout/tech in the kit)
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES
# Main rules of the SG13G2 layout rules, sections 5.16, 5.17, 5.25 and 7.2
LATCHUP_DISTANCE_UM = 20.0
CIRCLE_POINTS = 256


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width_um: float  # a line wider than this
    run_um: float    # over a parallel run longer than this
    space_um: float


WIDE_RULES = [WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22), WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for _index in range(2, 6):
    WIDE_RULES += [WideRule(f"M{_index}.e", f"Metal{_index}", 0.39, 1.0, 0.24),
                   WideRule(f"M{_index}.f", f"Metal{_index}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

SEARCH_BEYOND_UM = 1.0  # spaces up to this much above the rule are reported as the worst figure


class RulesError(Exception):
    pass


# INPUT

def read_layout(path, top):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"GDS not found: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    if not layout.has_cell(top):
        names = ", ".join(sorted(cell.name for cell in layout.each_cell())) or "none"
        raise RulesError(f"{path}: no cell '{top}' (have: {names})")
    cell = layout.cell(top)
    if cell.bbox().empty():
        raise RulesError(f"{path}: cell '{top}' holds no shapes")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


# LU.B

def disk(radius):
    # Vertices lie on the circle, so the disk is covered from inside and a distance never reads short.
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def covered(targets, ties, distance):
    if distance <= 0:
        return (targets - ties).is_empty()
    return (targets - ties.minkowski_sum(disk(distance))).is_empty()


def latchup(layout, cell):
    activ = region(layout, cell, ACTIV)
    implant_n = region(layout, cell, NSD) + (activ - (region(layout, cell, NSD_BLOCK) + region(layout, cell, PSD)))
    n_active = activ & implant_n
    p_active = activ - n_active
    well = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    targets = (n_active - well).merged()
    ties = (p_active - well).merged()
    result = {"regions": targets.count(), "ties": ties.count(), "max_distance_um": None, "violations": 0}
    if targets.is_empty():
        return result
    if ties.is_empty():
        result["max_distance_um"] = math.inf
        result["violations"] = targets.count()
        return result

    # WORST DISTANCE
    dbu = layout.dbu
    low, high = 0, 1
    while not covered(targets, ties, high):
        low, high = high, high * 2
    while high - low > 1:
        middle = (low + high) // 2
        if covered(targets, ties, middle):
            high = middle
        else:
            low = middle
    result["max_distance_um"] = 0.0 if covered(targets, ties, 0) else high * dbu

    # VIOLATIONS
    limit = round(LATCHUP_DISTANCE_UM / dbu)
    far = targets - ties.minkowski_sum(disk(limit))
    result["violations"] = targets.interacting(far).count()
    return result


# WIDE-METAL SPACING

def wide_spacing(layout, cell, rule):
    dbu = layout.dbu
    metal = region(layout, cell, METALS[rule.layer])
    half = round(rule.width_um / 2 / dbu)
    space = round(rule.space_um / dbu)
    run = round(rule.run_um / dbu)

    # An opening by half the width keeps the parts wider than the rule's width. Only the edges
    # they share with the metal's outline face a neighbour.
    wide = (metal.sized(-half).sized(half) & metal).merged()
    result = {"wide": wide.count(), "min_space_um": None, "violations": 0, "places": []}
    if wide.is_empty():
        return result
    outline = wide.edges() & metal.edges()
    search = space + round(SEARCH_BEYOND_UM / dbu)
    pairs = outline.separation_check(metal.edges(), search, False, db.Metrics.Projection, None, run + 1, None)
    # Where both lines are wide, each space is found from either side: count it once.
    distances, seen = [], set()
    for pair in pairs.each():
        key = frozenset(tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))
                        for edge in (pair.first, pair.second))
        if key in seen:
            continue
        seen.add(key)
        distance = round(pair.distance())
        distances.append(distance)
        if distance < space:
            result["violations"] += 1
            box = pair.bbox()
            result["places"].append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    if distances:
        result["min_space_um"] = min(distances) * dbu
    return result


# REPORT

def figure(value):
    if value is None:
        return "none"
    return "inf" if math.isinf(value) else f"{value:.4f}"


def check(path, top, out=sys.stdout):
    layout, cell = read_layout(path, top)
    total = 0

    lu = latchup(layout, cell)
    print(f"lu_b_n_active_regions = {lu['regions']}", file=out)
    print(f"lu_b_substrate_ties = {lu['ties']}", file=out)
    print(f"lu_b_max_distance_um = {figure(lu['max_distance_um'])}", file=out)
    print(f"lu_b_violations = {lu['violations']}", file=out)
    total += lu["violations"]

    for rule in WIDE_RULES:
        key = rule.name.lower().replace(".", "_")
        result = wide_spacing(layout, cell, rule)
        print(f"{key}_wide_shapes = {result['wide']}", file=out)
        print(f"{key}_space_min_um = {figure(result['min_space_um'])}", file=out)
        print(f"{key}_violations = {result['violations']}", file=out)
        for left, bottom, right, top_edge in result["places"]:
            print(f"  {rule.name} under {rule.space_um:g} um at ({left:.3f}, {bottom:.3f}; "
                  f"{right:.3f}, {top_edge:.3f})", file=out)
        total += result["violations"]

    print(f"violations = {total}", file=out)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("top")
    args = parser.parse_args(argv)
    try:
        total = check(args.gds, args.top)
    except RulesError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
