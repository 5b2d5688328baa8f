"""Latch-up tie distance and wide-line spacing of the kit, measured on a GDS."""

import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)

TIE_DISTANCE = 20.0    # LU.b

# layer, wider than (um), space (um), over a parallel run above (um)
WIDE_SPACING = [
    ("Metal1", (8, 0), 0.3, 0.22, 1.0),
    ("Metal1", (8, 0), 10.0, 0.6, 10.0),
] + [
    (name, number, width, space, run)
    for name, number in (("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)),
                         ("Metal5", (67, 0)))
    for width, space, run in ((0.39, 0.24, 1.0), (10.0, 0.6, 10.0))
] + [
    ("TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius, dbu, points=256):
    # The inscribed polygon is inside the true circle, so the check errs on the strict side.
    steps = [2 * math.pi * k / points for k in range(points)]
    return db.Polygon([db.Point(round(radius / dbu * math.cos(a)), round(radius / dbu * math.sin(a)))
                       for a in steps])


def tie_distance(layout, top):
    """N+ active outside NWell farther than 20 um from every substrate tie."""
    activ, psd, nwell = (region(layout, top, number) for number in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = (activ & psd - nwell).interacting(region(layout, top, CONT))
    if nplus.is_empty():
        return []
    reach = ties.minkowski_sum(circle(TIE_DISTANCE, layout.dbu)) if not ties.is_empty() else db.Region()
    far = nplus - reach
    return [("LU.b", box.to_dtype(layout.dbu)) for box in (polygon.bbox() for polygon in far.each())]


def wide_spacing(layout, top):
    """Space beside lines wider than the rule's width, where the parallel run is long enough."""
    found = []
    scale = 1 / layout.dbu
    for name, number, width, space, run in WIDE_SPACING:
        metal = region(layout, top, number)
        if metal.is_empty():
            continue
        half = round(width / 2 * scale)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        borders = wide.edges()
        pairs = metal.space_check(round(space * scale), False, db.Metrics.Projection, None,
                                  round(run * scale))
        for pair in pairs.each():
            # one side of the gap must be a wide line's own edge
            if not (db.Edges([pair.first, pair.second]) & borders).is_empty():
                box = pair.bbox().to_dtype(layout.dbu)
                found.append((f"{name} wider than {width:g} um: {space:g} um", box))
    return found


def check(path):
    layout, top = read(path)
    return tie_distance(layout, top) + wide_spacing(layout, top)


def main(paths):
    if not paths:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            violations = check(path)
        except (FileNotFoundError, ValueError) as error:
            print(f"rules: {error}", file=sys.stderr)
            failed = True
            continue
        for rule, box in violations:
            print(f"rules: {path}: {rule} at {box}")
        print(f"rules: {path}: {len(violations)} violations")
        failed |= bool(violations)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
