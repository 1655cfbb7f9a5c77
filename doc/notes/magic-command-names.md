# A layout helper that hid a Magic command

## 1 Cause

The first bias cell script defined a Tcl procedure named `units` for its lists of source and drain strips. Magic has a command of that name, and the kit's device generators call it, so every MOS, rppd and cap_cmim of the cell was written as an empty subcell. Magic reported no error. LVS found no device in the layout, and `tools/gds_marks.py` stopped on an rppd cell without pSD.

## 2 Fix

The procedure is named `shared`. A cell script must not define a procedure under the name of a Magic command (`units`, `box`, `paint`, `label`, `port`, `select` and the like), because the generators run in the same interpreter.
