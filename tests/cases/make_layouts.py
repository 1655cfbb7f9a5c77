#!/usr/bin/env python3
# ----------------------------------------------------------- make_layouts.py
# Small drawn layouts for the rule script tests
# ---------------------------------------------------------------------------
"""Each function writes one GDS into a folder that the caller gives, so the
tests draw their layouts afresh and none is kept."""

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")

    def box(self, spec, x1, y1, x2, y2):
        layer = self.layout.layer(*spec)
        self.top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))

    def tie(self, x1, y1, x2, y2):
        """Substrate tie: P+ active with a contact."""
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        self.box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)

    def write(self, path):
        self.layout.write(str(path))
        return path


# ------------------------------------------------------------------- LU.b
def nplus_from_tie(path, distance, contacted=True):
    """A 1 um N+ square whose far side lies `distance` um from a tie."""
    drawing = Drawing()
    if contacted:
        drawing.tie(-1.0, 0.0, 0.0, 1.0)
    else:
        drawing.box(ACTIV, -1.0, 0.0, 0.0, 1.0)
        drawing.box(PSD, -1.2, -0.2, 0.2, 1.2)
    drawing.box(ACTIV, distance - 1.0, 0.0, distance, 1.0)
    return drawing.write(path)


def nplus_in_well(path, distance):
    """The same N+ square inside an NWell, which LU.b leaves to LU.a."""
    drawing = Drawing()
    drawing.tie(-1.0, 0.0, 0.0, 1.0)
    drawing.box(NWELL, distance - 2.0, -1.0, distance + 1.0, 2.0)
    drawing.box(ACTIV, distance - 1.0, 0.0, distance, 1.0)
    return drawing.write(path)


def long_nplus(path, length):
    """An N+ strip running away from a tie along its length."""
    drawing = Drawing()
    drawing.tie(-1.0, 0.0, 0.0, 1.0)
    drawing.box(ACTIV, 0.5, 0.0, 0.5 + length, 1.0)
    return drawing.write(path)


# ------------------------------------------------------- wide-metal spacing
def wide_pair(path, layer, width, space, run, length=None):
    """A line `width` wide and a minimum line beside it, `space` apart,
    facing each other over `run` um."""
    drawing = Drawing()
    length = length or run + 2.0
    drawing.box(layer, 0.0, 0.0, length, width)
    drawing.box(layer, 1.0, width + space, 1.0 + run, width + space + 0.3)
    return drawing.write(path)


def no_metal(path):
    drawing = Drawing()
    drawing.box(ACTIV, 0.0, 0.0, 1.0, 1.0)
    return drawing.write(path)


def garbled(path):
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
    return path
