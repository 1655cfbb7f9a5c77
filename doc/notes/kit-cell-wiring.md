# Wiring kit cells in the cell scripts

## 1 Cause

The first drawn rows of kit cells failed DRC in five ways. A Via1 on a pin with an M2 stub that left in one direction only had no M2 endcap on the other side (M2.c1). A stub to a track just beside its pin was under the M2 minimum area of 0.144 um2 (M2.d). Pin centres taken from the kit's LEF lie on a 2.5 nm grid, so the via and its stub were rounded apart into 5 nm slivers (M2.a). The upper arm of the NOR4 input C is 0.17 um wide, too narrow for the Via1 enclosure (V1.c). In arbnode, the filter PMOS from the kit's generator put its pSD 0.065 um from the pSD of the kit cells beside it (pSD.b, 0.31 um), and the 0.42 um NMOS strips were under the Metal1 minimum area (M1.d).

Several kit cells also have an input straight below their output (the B inputs of nor2 and nor3, input A of nand3 and or2, input B1 of a21oi), so two M2 stubs at the same x would meet.

## 2 Fix

`attach` in `layout/draw.tcl` puts every pin spot on the 5 nm grid, draws the M2 pad 0.15 um past the via on both sides, and runs a stub that is too short on past its track to 0.72 um. The NOR4 input C is taken at x = 1.45 um in the cell, and the outputs of x6 and x7 of chctl and x12 of arbnode on their lower arms. In each cell the lower pin of such a pair leaves downwards and the upper one upwards, which the track lists follow. The arbnode filter column is 2.4 um wide, so the PMOS implant lies 0.55 um from the kit cells' implant, and the NMOS strips get 0.46 um more Metal1. DRC is clean on all four cells.
