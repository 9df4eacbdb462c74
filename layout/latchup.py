#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# latchup.py           The kit's latch-up rule LU.b on every part of N+ Activ
# ------------------------------------------------------------------------------
"""LU.b asks that every part of the N+ Activ in PWell lie within 20 um of a
substrate tie (pSD Activ in PWell). The kit's KLayout deck passes a whole N+
shape as soon as one part of it is that close, so a 200 um gate with a tie at
one end passes there. This check removes from the N+ Activ in PWell all that
lies within 20 um of a tie and reports each part that is left, by the centre
of its bounding box in the top cell's um.

The reach is the ties grown by a 64-sided polygon inscribed in the 20 um
circle, 24 nm short of the circle at its narrowest, so the check is never
more lenient than the rule. Layers are derived as the kit's deck derives them.

    $PYTHON_EXE layout/latchup.py GDS [GDS ...]

Each file's top cell is the one named as the file. The exit status is 1 if any
part is left, and 2 if a file, its cell or its Activ is missing.
"""

import math
import sys
from pathlib import Path

import klayout.db as db

REACH = 20.0                 # LU.b, um
SIDES = 64                   # of the polygon that stands for the reach circle

ACTIV, PSD, NSD_BLOCK = (1, 0), (14, 0), (7, 21)
NWELL, PWELL_BLOCK, DIGISUB = (31, 0), (46, 21), (60, 0)


class LayoutError(ValueError):
    """A file that can't be checked."""


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def reach_polygon(dbu):
    radius = REACH / dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                       round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return db.Polygon(points)


def parts_beyond(path):
    """(N+ area in um^2, tie count, [(x, y) of every part left]) of one GDS."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(path.stem)
    if cell is None:
        raise LayoutError(f"{path}: no cell named {path.stem}")
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise LayoutError(f"{path}: no Activ in {path.stem}")

    chip = db.Region(cell.bbox())
    digisub = region(layout, cell, DIGISUB)
    pwell = chip - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL) - (digisub - digisub.sized(-1))
    p_implant = region(layout, cell, PSD)
    n_activ = activ - (p_implant + region(layout, cell, NSD_BLOCK))
    ties = (activ & p_implant) & pwell
    n_fet = n_activ & pwell

    left = n_fet - ties.minkowski_sum(reach_polygon(layout.dbu)) if not ties.is_empty() else n_fet
    dbu = layout.dbu
    centres = sorted((box.center().x * dbu, box.center().y * dbu) for box in (p.bbox() for p in left.each()))
    return n_fet.area() * dbu * dbu, ties.count(), centres


def main(paths):
    if not paths:
        print("usage: latchup.py GDS [GDS ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            area, ties, centres = parts_beyond(path)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            status = max(status, 2)
            continue
        name = Path(path).stem
        if centres:
            shown = ", ".join(f"({x:.2f}, {y:.2f})" for x, y in centres[:3])
            more = f" and {len(centres) - 3} more" if len(centres) > 3 else ""
            print(f"FAIL {name}: {len(centres)} parts of N+ Activ beyond {REACH:g} um of a substrate tie "
                  f"at {shown}{more}")
            status = max(status, 1)
        elif area == 0:
            print(f"pass {name}: no N+ Activ in PWell")
        else:
            print(f"pass {name}: every part of {area:.0f} um^2 of N+ Activ within {REACH:g} um "
                  f"of its {ties} substrate ties")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
