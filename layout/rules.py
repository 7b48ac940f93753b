#!/usr/bin/env python3
"""LU.b and the wide-metal spacing rules of SG13G2, measured apart from the kit's deck."""
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
NSD_BLOCK = (7, 21)
TIE_REACH = 20.0    # LU.b, um
CIRCLE_SIDES = 64

# Rule, layer, width a line must exceed, parallel run it must exceed, least space beside it (um)
SPACING = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    *((f"M{n}.e", layer, 0.39, 1.0, 0.24) for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))),
    *((f"M{n}.f", layer, 10.0, 10.0, 0.6) for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


class RulesError(Exception):
    """A file that cannot be measured."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: unreadable: {error}") from None
    if not list(layout.top_cells()):
        raise RulesError(f"{path}: no cell")
    return layout


def shapes(cell, layer):
    layout = cell.layout()
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def dbu(layout, microns):
    return int(round(microns / layout.dbu))


def latchup(cell):
    """Pieces of N+ active outside an NWell that lie more than 20 um from every substrate tie."""
    layout = cell.layout()
    active, implant, well = shapes(cell, ACTIV), shapes(cell, PSD), shapes(cell, NWELL)
    n_active = active - implant - shapes(cell, NSD_BLOCK) - well
    ties = (active & implant) - well
    # The circle is inscribed, so the reach falls short of 20 um by at most 25 nm, never beyond it
    radius = dbu(layout, TIE_REACH)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                         for k in range(CIRCLE_SIDES)])
    reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
    return (n_active - reach).merged()


def wide_spacing(cell, layer, width, run, space):
    """Gaps narrower than `space` beside a line wider than `width`, over a run longer than `run`, one marker each."""
    layout = cell.layout()
    metal = shapes(cell, layer)
    # Opening by half the width: a line of exactly that width shrinks to nothing and is not wide
    half = dbu(layout, width) // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return db.Region()
    # Unshielded: a wide line is in both inputs and would hide its own gap. Two wide lines give a
    # pair each way across one gap, so the markers are merged.
    pairs = metal.separation_check(wide, dbu(layout, space), False, db.Metrics.Projection, None,
                                   dbu(layout, run) + 1, None, False)
    return pairs.polygons().merged()


def measure(path):
    """[(cell, rule, violations)] for every top cell of the file."""
    layout = read(path)
    found = []
    for cell in layout.top_cells():
        found.append((cell.name, "LU.b", latchup(cell).count()))
        for rule, layer, width, run, space in SPACING:
            found.append((cell.name, rule, wide_spacing(cell, layer, width, run, space).count()))
    return found


def main(paths):
    if not paths:
        print("usage: rules.py FILE.gds [...]", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            found = measure(path)
        except RulesError as error:
            print(f"rules: {error}", file=sys.stderr)
            failed = True
            continue
        for cell, rule, count in found:
            print(f"{Path(path).name} {cell} {rule}: {count} violation{'' if count == 1 else 's'}")
            failed |= count > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
