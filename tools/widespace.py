# -------------------------------------------------------------- widespace.py
# Wide-metal spacing of Metal1 to Metal5 and TopMetal2
# ---------------------------------------------------------------------------
"""Counts the places where metal comes closer to a wide line than the wide
line rule allows, over a parallel run longer than the rule's, in the
flattened top cell of a GDS.

    widespace.py LAYOUT.gds

Exit status 0 with no violation, 1 with any, 2 when the input cannot be read.
"""

import sys

import klayout.db as db

# name, GDS layer, wider than (um), space (um), run above (um)
RULES = [
    ("M1.e",   (8, 0),   0.30, 0.22, 1.0),
    ("M1.f",   (8, 0),  10.0,  0.60, 10.0),
    ("M2.e",   (10, 0),  0.39, 0.24, 1.0),
    ("M2.f",   (10, 0), 10.0,  0.60, 10.0),
    ("M3.e",   (30, 0),  0.39, 0.24, 1.0),
    ("M3.f",   (30, 0), 10.0,  0.60, 10.0),
    ("M4.e",   (50, 0),  0.39, 0.24, 1.0),
    ("M4.f",   (50, 0), 10.0,  0.60, 10.0),
    ("M5.e",   (67, 0),  0.39, 0.24, 1.0),
    ("M5.f",   (67, 0), 10.0,  0.60, 10.0),
    ("TM2.bR", (134, 0), 5.0,  5.00, 50.0),
]


def check(layout, top, rule):
    name, spec, wider, space, run = rule
    index = layout.find_layer(*spec)
    if index is None:
        return []
    metal = db.Region(top.begin_shapes_rec(index)).merged()
    half = round(wider / 2 / layout.dbu)

    # A line of exactly the width vanishes, anything wider stays
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.separation_check(
        wide, round(space / layout.dbu), False, db.Region.Euclidian, None,
        round(run / layout.dbu) + 1, None)
    centres = [pair.bbox().center() for pair in pairs.each()]
    return [db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu) for centre in centres]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: widespace.py LAYOUT.gds", file=sys.stderr)
        return 2
    layout = db.Layout()
    try:
        layout.read(argv[0])
    except RuntimeError as error:
        print(f"wide-metal spacing: cannot check: {error}", file=sys.stderr)
        return 2
    tops = layout.top_cells()
    metals = {rule[1] for rule in RULES}
    if len(tops) != 1 or not any(layout.find_layer(*spec) is not None for spec in metals):
        print(f"wide-metal spacing: cannot check: {argv[0]} has {len(tops)} top cells "
              "and needs one with metal", file=sys.stderr)
        return 2

    total = 0
    for rule in RULES:
        for centre in check(layout, tops[0], rule):
            print(f"{rule[0]}: space under {rule[3]:g} um beside a line wider than "
                  f"{rule[2]:g} um at ({centre.x:.3f}, {centre.y:.3f}) um")
            total += 1
    print(f"wide-metal spacing violations: {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
