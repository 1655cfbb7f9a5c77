# ---------------------------------------------------------------- latchup.py
# LU.b: N+ outside a well near a substrate tie
# ---------------------------------------------------------------------------
"""Counts the N+ areas outside NWell that have any part farther than 20 um
from a substrate tie, in the flattened top cell of a GDS.

An N+ area is Activ outside NWell, pSD and GatPoly. A substrate tie is Activ
under pSD outside NWell that carries a contact. The reach of each tie is
grown by a polygon inscribed in the 20 um circle, so a part that the count
passes lies within 20 um.

    latchup.py LAYOUT.gds [--reach 20]

Exit status 0 with no violation, 1 with any, 2 when the input cannot be read.
"""

import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
SIDES = 64


def flat(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius_dbu):
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / SIDES)),
                       round(radius_dbu * math.sin(2 * math.pi * k / SIDES)))
              for k in range(SIDES)]
    return db.Polygon(points)


def violations(path, reach_um=20.0):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]

    activ = flat(layout, top, ACTIV)
    if activ.is_empty():
        raise ValueError(f"{path}: no Activ in {top.name}")
    nwell = flat(layout, top, NWELL)
    psd = flat(layout, top, PSD)
    outside = activ - nwell

    nplus = outside - psd - flat(layout, top, GATPOLY)
    ties = (outside & psd).interacting(flat(layout, top, CONT))

    radius = reach_um / layout.dbu
    covered = ties.minkowski_sum(disk(radius)) if not ties.is_empty() else db.Region()
    far = nplus - covered
    found = [poly for poly in nplus.each() if not (db.Region(poly) & far).is_empty()]
    centres = [poly.bbox().center() for poly in found]
    return [db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu) for centre in centres]


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b on a drawn layout")
    parser.add_argument("gds")
    parser.add_argument("--reach", type=float, default=20.0, help="um")
    args = parser.parse_args(argv)
    try:
        found = violations(args.gds, args.reach)
    except (RuntimeError, OSError, ValueError) as error:
        print(f"LU.b: cannot check: {error}", file=sys.stderr)
        return 2
    for centre in found:
        print(f"LU.b: N+ area centred at ({centre.x:.3f}, {centre.y:.3f}) um "
              f"lies in part over {args.reach:g} um from every substrate tie")
    print(f"LU.b violations: {len(found)}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
