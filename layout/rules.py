#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db

# layers as in the kit's layer table
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

LATCHUP_DISTANCE = 20.0

# rule, layer, space, line wider than, run above (um), values of the kit's rule table
WIDE_LINE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.30, 1.0),
    ("M1.f", "Metal1", 0.60, 10.0, 10.0),
    ("M2.e", "Metal2", 0.24, 0.39, 1.0),
    ("M2.f", "Metal2", 0.60, 10.0, 10.0),
    ("M3.e", "Metal3", 0.24, 0.39, 1.0),
    ("M3.f", "Metal3", 0.60, 10.0, 10.0),
    ("M4.e", "Metal4", 0.24, 0.39, 1.0),
    ("M4.f", "Metal4", 0.60, 10.0, 10.0),
    ("M5.e", "Metal5", 0.24, 0.39, 1.0),
    ("M5.f", "Metal5", 0.60, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

# 512 vertices keep the inscribed circle within 0.4 nm of a 20 um radius
CIRCLE_VERTICES = 512
BISECTION_STEPS = 24


class InputError(Exception):
    pass


def layer_text(name):
    layer, datatype = LAYERS[name]
    return f"{name} {layer}/{datatype}"


def load(path, cell_name):
    if not os.path.exists(path):
        raise InputError(f"{path}: no such file")
    if not os.path.isfile(path):
        raise InputError(f"{path}: not a file")
    if os.path.getsize(path) == 0:
        raise InputError(f"{path}: empty file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable layout ({str(error).splitlines()[0]})")

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            names = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
            raise InputError(f"{path}: no cell named {cell_name} (top cells: {names})")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) == 0:
        raise InputError(f"{path}: the layout holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops))
        raise InputError(f"{path}: several top cells ({names}), name one with --cell")
    return layout, tops[0]


def flat_regions(layout, cell):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(cell.begin_shapes_rec(index))
    return regions


def circle(radius):
    points = []
    for step in range(CIRCLE_VERTICES):
        angle = 2 * math.pi * step / CIRCLE_VERTICES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def grown(convex_ties, radius):
    # convex pieces only: the sum with a circle then needs no care for holes (tie rings)
    return convex_ties.minkowski_sum(circle(radius)).merged()


def farthest_distance(part, convex_ties, lower):
    box = part.bbox()
    corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]

    # a tie vertex bounds the distance from every point of the box
    upper = None
    for tie in convex_ties.each():
        vertex = next(tie.each_point_hull())
        reach = max(corner.distance(vertex) for corner in corners)
        upper = reach if upper is None else min(upper, reach)

    window = db.Region(box.enlarged(math.ceil(upper), math.ceil(upper)))
    nearby = convex_ties.interacting(window)

    for _ in range(BISECTION_STEPS):
        middle = (lower + upper) / 2
        if (part - grown(nearby, middle)).is_empty():
            upper = middle
        else:
            lower = middle
    return upper


def latchup(regions, chip, dbu):
    # derived layers as in the common derivations of the kit's KLayout deck
    digisub = regions["DigiSub"]
    digisub_frame = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = chip - regions["PWell.block"] - regions["NWell"] - digisub_frame
    active = regions["Activ"]
    nplus = (active - (regions["pSD"] + regions["nSD.block"])) & pwell
    ties = (active & regions["pSD"]) & pwell

    heading = "LU.b (N+ active outside NWell within 20 um of a substrate tie)"
    if active.is_empty():
        return heading, None, ["Activ 1/0 is absent, so LU.b measured nothing"]
    if nplus.is_empty():
        return heading, None, [
            "every Activ 1/0 shape is under pSD 14/0 or nSD block 7/21 or inside NWell 31/0, "
            "so there is no N+ active outside a well and LU.b measured nothing"]

    areas = list(nplus.merged().each())
    limit = round(LATCHUP_DISTANCE / dbu)
    violations = []
    notes = [f"N+ areas {len(areas)}, substrate ties {ties.merged().count()}"]

    if ties.is_empty():
        missing = "pSD 14/0 is absent" if regions["pSD"].is_empty() else \
            "no pSD 14/0 over Activ 1/0 outside NWell 31/0"
        notes.append(f"no substrate tie in the layout ({missing})")
        for area in areas:
            violations.append((area.bbox().center(), "no substrate tie in the layout"))
        return heading, violations, notes

    # The kit's deck flags an N+ area only when no part of it meets the ties grown in octagon
    # steps. Every part of the area is held to the limit here, with a true circle, as LU.b states.
    convex_ties = ties.decompose_convex_to_region()
    uncovered = nplus - grown(convex_ties, limit)
    for area in nplus.merged().interacting(uncovered).each():
        part = uncovered & db.Region(area)
        distance = farthest_distance(part, convex_ties, limit) * dbu
        span = part.bbox()
        violations.append((span.center(),
                           f"farthest part {distance:.2f} um from a substrate tie (limit "
                           f"{LATCHUP_DISTANCE:g} um), the part beyond the limit spans "
                           f"({span.left * dbu:.3f}, {span.bottom * dbu:.3f}) to "
                           f"({span.right * dbu:.3f}, {span.top * dbu:.3f}) um"))
    return heading, violations, notes


def parallel_run(pair):
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0.0
    dx = (first.p2.x - first.p1.x) / length
    dy = (first.p2.y - first.p1.y) / length
    ends = [(point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy for point in (second.p1, second.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def wide_line(regions, dbu):
    heading = "wide-line spacing (M1.e, M1.f, M2.e to M5.f, TM2.bR)"
    present = [name for name in METALS if not regions[name].is_empty()]
    absent = [name for name in METALS if regions[name].is_empty()]
    if not present:
        return heading, None, [
            "no shapes on Metal1 8/0, Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0 or "
            "TopMetal2 134/0: wide-line spacing measured nothing"]

    notes = ["measured on " + ", ".join(present)]
    if absent:
        notes.append("no shapes on " + ", ".join(layer_text(name) for name in absent))

    violations = []
    for rule, layer, space, width, run in WIDE_LINE_RULES:
        metal = regions[layer]
        if metal.is_empty():
            continue

        # Width and run as the kit's deck measures them (Metal1, Metaln and TopMetal2 tables).
        # The wide part is the metal opened by half the width in octagon sizing, and a pair
        # counts when one edge projects onto the other by the run plus 1 nm. TopMetal2 leaves
        # out IND. The deck runs TM2.bR only among its recommended rules.
        half = round(width / 2 / dbu)
        wide_source = metal - regions["IND"] if layer == "TopMetal2" else metal
        wide = wide_source.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = metal.separation_check(
            wide, round(space / dbu), False, db.Region.Euclidian,
            min_projection=round((run + 0.001) / dbu))
        if pairs.is_empty():
            continue

        for marker in pairs.polygons(1).merged().each():
            inside = list(pairs.interacting(db.Region(marker)).each())
            gap = min(pair.distance() for pair in inside)
            length = max(parallel_run(pair) for pair in inside)
            violations.append((marker.bbox().center(),
                               f"{rule} space {gap * dbu:.3f} um over a run of {length * dbu:.3f} um "
                               f"(limit {space:g} um beside {layer} wider than {width:g} um, "
                               f"run above {run:g} um)"))
    return heading, violations, notes


def report(heading, violations, notes, dbu):
    if violations is None:
        print(f"{heading}: not measured")
    else:
        count = len(violations)
        print(f"{heading}: {count} violation{'' if count == 1 else 's'}")
    for note in notes:
        print(f"  {note}")
    for place, figure in violations or []:
        print(f"  at ({place.x * dbu:.3f}, {place.y * dbu:.3f}) um: {figure}")
    return violations is not None and not violations


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of a flattened cell")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args()

    try:
        layout, cell = load(arguments.gds, arguments.cell)
    except InputError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        print("rules: fail")
        return 2

    dbu = layout.dbu
    regions = flat_regions(layout, cell)
    print(f"cell {cell.name} of {arguments.gds}, flattened")

    held = []
    held.append(report(*latchup(regions, db.Region(cell.bbox()), dbu), dbu))
    held.append(report(*wide_line(regions, dbu), dbu))

    passed = all(held)
    print("rules: pass" if passed else "rules: fail")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
