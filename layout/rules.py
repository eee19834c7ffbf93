#!/usr/bin/env python3
"""Latch-up tie distance and wide-line spacing of a drawn GDS, measured on its own shapes."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "m1": (8, 0),
    "m2": (10, 0),
    "m3": (30, 0),
    "m4": (50, 0),
    "m5": (67, 0),
    "tm2": (134, 0),
}

TIE_REACH_UM = 20.0

# A circle with this many sides stands in for the tie's reach. Inscribed, it
# falls short of the true circle by 20 um * (1 - cos(pi/256)), 1.5 nm, so
# a point it leaves out is at most that much inside the reach.
CIRCLE_SIDES = 256


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    wider_um: float
    run_um: float
    space_um: float


WIDE_RULES = [
    WideRule("m1_wide", "m1", 0.3, 1.0, 0.22),
    *(WideRule(f"{layer}_wide", layer, 0.39, 1.0, 0.24) for layer in ("m2", "m3", "m4", "m5")),
    *(WideRule(f"{layer}_wide10", layer, 10.0, 10.0, 0.6) for layer in ("m1", "m2", "m3", "m4", "m5")),
    WideRule("tm2_wide", "tm2", 5.0, 50.0, 5.0),
]


class RuleError(RuntimeError):
    pass


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} cannot be read: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES))) for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def reach(ties, radius):
    """Everything within radius of a tie, in database units."""
    if radius <= 0:
        return ties.dup()
    return ties.minkowski_sum(circle(radius)) + ties


def tie_distance(layout, top):
    """Worst distance from N+ active outside the wells to a contacted substrate tie, and the areas beyond 20 um."""
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        raise RuleError("the layout has no active area, so its layers are not the kit's")
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    contacts = region(layout, top, CONT)

    n_plus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(contacts)
    dbu = layout.dbu

    if n_plus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        box = n_plus.bbox()
        return math.hypot(box.width(), box.height()) * dbu, n_plus.count()

    limit = round(TIE_REACH_UM / dbu)
    beyond = n_plus - reach(ties, limit)
    violations = beyond.count()

    # bisection on the reach that leaves nothing out, to 10 nm
    low, high = 0, limit
    if violations:
        while not (n_plus - reach(ties, high)).is_empty():
            low, high = high, 2 * high
    while high - low > round(0.01 / dbu):
        middle = (low + high) // 2
        if (n_plus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu, violations


def wide_space(layout, top, rule):
    """Smallest space beside a line wider than the rule's width over a run above its length, and the count below it."""
    metal = region(layout, top, METALS[rule.layer])
    dbu = layout.dbu
    if metal.is_empty():
        return None, 0, 0

    half = round(rule.wider_um / dbu / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, 0, 0
    wide_edges = wide.edges()

    # search further than the limit, so the worst space is a measured one
    search = round((rule.space_um + 1.0) / dbu)
    run = round(rule.run_um / dbu) + 1
    pairs = metal.space_check(search, False, db.Metrics.Euclidian, None, run, None)

    worst, violations = None, 0
    for pair in pairs.each():
        beside = db.Edges([pair.first, pair.second]) & wide_edges
        if beside.is_empty():
            continue
        space = pair.distance() * dbu
        worst = space if worst is None else min(worst, space)
        if space < rule.space_um - dbu / 2:
            violations += 1
    return worst, violations, wide.count()


def extracted_cells(netlist):
    path = Path(netlist)
    if not path.is_file():
        raise RuleError(f"{path} is missing")
    return set(re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.IGNORECASE | re.MULTILINE))


def measure(path, netlist=None):
    layout, top = read_layout(path)
    lines = []

    # Under the sign-off, the drawing measured must be the cell that was extracted.
    if netlist is None:
        lines.append("# the top cell was not compared with an extracted netlist")
    elif top.name not in extracted_cells(netlist):
        raise RuleError(f"the top cell {top.name} is not a subcircuit of {netlist}")

    worst, violations = tie_distance(layout, top)
    lines.append(f"tie_worst_um = {worst:.3f}")
    lines.append(f"tie_violations = {violations}")

    total = 0
    for rule in WIDE_RULES:
        worst, violations, count = wide_space(layout, top, rule)
        lines.append(f"{rule.name}_lines = {count}")
        if worst is not None:
            lines.append(f"{rule.name}_space_um = {worst:.3f}")
        else:
            lines.append(f"# {rule.name}: nothing within {rule.space_um + 1.0:.2f} um of a wide line")
        lines.append(f"{rule.name}_violations = {violations}")
        total += violations
    lines.append(f"wide_space_violations = {total}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build/layout/core.gds"))
    arguments = parser.parse_args()
    try:
        lines = measure(arguments.gds, os.environ.get("SIGNOFF_NETLIST"))
    except RuleError as error:
        sys.exit(f"rules: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
