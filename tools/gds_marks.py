# -------------------------------------------------------------- gds_marks.py
# Resistor marker layers that Magic leaves out
# ---------------------------------------------------------------------------
"""Adds EXTBlock (111/0) to every rppd and rhigh cell of a GDS written by
Magic, and nSD (7/0) to every rhigh, each over the cell's pSD (14/0).

Magic's IHP output rules draw neither layer, and without them the resistor
is no device. Run with the Python that has the klayout module:
    $PYTHON_EXE tools/gds_marks.py build/layout/slice.gds
"""

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def mark(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    marked = 0
    for cell in layout.each_cell():
        if cell.name.startswith("rhigh"):
            targets = [EXTBLOCK, NSD]
        elif cell.name.startswith("rppd"):
            targets = [EXTBLOCK]
        else:
            continue
        region = db.Region(cell.begin_shapes_rec(psd))
        if region.is_empty():
            raise SystemExit(f"{path}: resistor cell {cell.name} has no pSD")
        for target in targets:
            cell.shapes(layout.layer(*target)).insert(region)
        marked += 1
    layout.write(path)
    return marked


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: gds_marks.py LAYOUT.gds")
    print(f"resistor cells marked: {mark(sys.argv[1])}")
