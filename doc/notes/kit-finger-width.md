# Finger width of the kit MOS devices

## 1 Cause

The `w` of `sg13_lv_nmos` and `sg13_lv_pmos` is the total width over all fingers, and `ng` only divides it. The first OTA and comparator tails were drawn as `w=4u ng=4` and `w=4u ng=2`, which is one VBP unit and not four or two. With the testbench VBP diode drawn the same way, the OTA pair ran at 4.5 uA per side instead of 2 uA.

## 2 Fix

N bias units are drawn as `w=4N u` with `ng=N` (PMOS) and `w=2N u` with `ng=N` (NMOS). Every tail, mirror and testbench diode was checked against the drain currents of an operating point.
