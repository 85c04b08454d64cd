#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing on drawn blocks."""

import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# Wide-line spacing: (rule, layers, space, line wider than, run above), in um
SPACING = [
    ("M1.e", ["Metal1"], 0.22, 0.3, 1.0),
    ("M1.f", ["Metal1"], 0.6, 10.0, 10.0),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.24, 0.39, 1.0),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.6, 10.0, 10.0),
    ("TM2.wide", ["TopMetal2"], 5.0, 5.0, 50.0),
]
TIE_DISTANCE = 20.0


class Unreadable(Exception):
    """The layout cannot be judged."""


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def disc(radius, dbu, sides=64):
    """Polygon inscribed in a circle, so a covered point is truly within the radius."""
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / sides)),
                       round(radius / dbu * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def tie_distance(layout, top):
    """Parts of N+ active outside a well that lie farther than 20 um from a substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if ties.is_empty():
        return [box for box in (p.bbox() for p in nplus.each())]
    reach = ties.minkowski_sum(disc(TIE_DISTANCE, layout.dbu))
    far = nplus - reach
    return [p.bbox() for p in far.each()]


def touches(shapes, point, dbu):
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return not (shapes & probe).is_empty()


def wide_spacing(layout, top, layer, space, wider, run):
    """Spaces under the rule beside a line wider than the limit, over a run above the limit."""
    dbu = layout.dbu
    metal = region(layout, top, layer)
    if metal.is_empty():
        return []
    half = int(round(wider / 2 / dbu)) + 1
    wide = metal.sized(-half).sized(half)
    pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None,
                              int(round(run / dbu)) + 1, None)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
            dx, dy = edge.dy(), -edge.dx()
            length = math.hypot(dx, dy) or 1
            side = [db.Point(middle.x + round(sign * 2 * dx / length), middle.y + round(sign * 2 * dy / length))
                    for sign in (1, -1)]
            inner = [point for point in side if touches(metal, point, dbu)]
            if any(touches(wide, point, dbu) for point in inner):
                found.append(pair.bbox())
                break
    return found


def judge(path):
    """Return a list of (rule, location) for every violation in the layout."""
    layout, top = load(path)
    found = []
    for box in tie_distance(layout, top):
        found.append(("LU.b", box))
    for rule, layers, space, wider, run in SPACING:
        for name in layers:
            for box in wide_spacing(layout, top, METALS[name], space, wider, run):
                found.append((f"{rule} {name}", box))
    return layout, top, found


def main(arguments):
    if not arguments:
        print("usage: rules.py LAYOUT.gds ...", file=sys.stderr)
        return 2
    failed = False
    for path in arguments:
        try:
            layout, top, found = judge(path)
        except Unreadable as error:
            print(f"rules: {error}", file=sys.stderr)
            failed = True
            continue
        for rule, box in found:
            print(f"rules: {top.name}: {rule} at ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f})")
        print(f"rules: {top.name}: {len(found)} violations of the tie distance and wide-metal spacing")
        failed = failed or bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
