#!/usr/bin/env python3
# ------------------------------------------------------------ pairnode_caps.py
# Capacitance of the trial pair node's path nets
# ---------------------------------------------------------------------------
"""usage: pairnode_caps.py FOLDER

Reads pairnode.flat.spice and pairnode.hier.spice that layout/trial/pairnode.tcl
wrote in FOLDER. Each figure is the sum of the capacitors on a net, to ground
and to every other net."""

import re
import sys
from collections import defaultdict

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def value(text):
    match = re.fullmatch(r"([-+0-9.e]+)([afpnu]?)", text.lower())
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def totals(path):
    """Capacitance of each net, per subcircuit."""
    caps = defaultdict(lambda: defaultdict(float))
    cell = None
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            cell = words[1]
        elif words[0][0] in "Cc" and len(words) >= 4:
            farads = value(words[3])
            caps[cell][words[1]] += farads
            caps[cell][words[2]] += farads
    return caps


def main(folder):
    flat = totals(f"{folder}/pairnode.flat.spice")[None]
    hier = totals(f"{folder}/pairnode.hier.spice")
    out, a, b = hier["slice"]["OUT"], hier["tgsw"]["A"], hier["tgsw"]["B"]
    rows = [
        ("L, whole net (two OUT, switch A, corridor wire)", flat["L"]),
        ("M, whole net (switch B, stub)", flat["M"]),
        ("OUT inside one slice", out),
        ("A inside the switch", a),
        ("B inside the switch", b),
        ("L beyond the cells", flat["L"] - 2 * out - a),
        ("M beyond the cells", flat["M"] - b),
    ]
    for name, farads in rows:
        print(f"{name:50s} {farads * 1e15:7.2f} fF")


if __name__ == "__main__":
    main(sys.argv[1])
