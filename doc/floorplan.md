# suktree floorplan

## 1 Outline

The eight slices abut at their 60 um pitch in one row of 480 by 63.66 um,
IN0 to IN7 on its upper edge. Everything else lies in one strip under the
row: the buffer and the bias cell at its centre, the tree as a balanced H
between them and the slices, the channel controllers each under its slice,
addrenc beside the buffer, and the digital pins on the strip's lower edge,
facing the sequencer. The path (L, M and BUS) runs in its own corridor along
the top of the strip, where the slices' OUT pins land on their lower edge.
The analog top may take at most 45,000 um2 (architecture, section 9.2), so
the strip may be at most 30.1 um tall over the row's 480 um.

## 2 Area table

The table below gives each drawn cell's outline from its GDS as built by its
script in `layout/`, and its share of the top. The areas are signoff's
`CELL.area_um2` figures of `signoff run signoff/core.toml` in the `.ci/run`
of commit 71b8b5f.

| Cell | Outline | Area | Count | Total |
|---|---|---|---|---|
| slice | 60.00 x 63.66 um | 3,819.3 um2 | 8 | 30,554 um2 |
| bias | 161.77 x 28.30 um | 4,578.1 um2 | 1 | 4,578 um2 |
| buffer | 122.24 x 28.11 um | 3,435.6 um2 | 1 | 3,436 um2 |
| arbnode | 22.08 x 8.00 um | 176.6 um2 | 7 | 1,236 um2 |
| chctl | 34.08 x 4.39 um | 149.6 um2 | 8 | 1,197 um2 |
| tgsw | 5.04 x 10.65 um | 53.7 um2 | 6 | 322 um2 |
| addrenc | 19.68 x 4.39 um | 86.4 um2 | 1 | 86 um2 |
| prech | 4.56 x 4.39 um | 20.0 um2 | 1 | 20 um2 |
| Cells | | | | 41,430 um2 |
| Left for the corridor, straps and tracks | | | | 3,570 um2 |

The buffer and the bias cell were shaped to one height, 28.3 um at most, with
every MIM over their devices, so the two form one band of 284 by 28.3 um at the
centre of the strip. That leaves 196 um of the strip's width for the tree's
middle and root nodes, prech and addrenc, while the leaf nodes, their tree
switches and the channel controllers lie under the slices on either side of
the band. About 8 % of the top is left for wiring, so the strip has no room
for a wider corridor or a larger hold capacitor.

## 3 The path

C_path must stay within 100 fF at every corner, and the eight channels
within 5 fF of one another (architecture, section 9.2). The `cpath` bench
(`signoff sim signoff/core.toml cpath --corner C`, drawn slices, tgsw, prech
and buffer, the tree's estimated wires) gives 104.2, 107.7 and 100.5 fF at
tt, ss and ff at commit 5a88efa. Its estimates of 10 fF on L0 and 15 fF each on M0 and BUS
are larger than the drawn pair node gives (section 4).

## 4 Pair node

`make pairnode` draws one pair node outside the product cells
(`layout/trial/pairnode.tcl`): two slices at the 60 um pitch, the odd one
mirrored so that the two OUT pins face each other on the slices' lower edge,
L on its corridor track between them, the upper tgsw, and a 120 um Metal3
stub of M standing for its run to the middle node. Magic extracts it with
capacitance only, at the typical corner of the extraction. The figures are
listed below.

| Node | Capacitance |
|---|---|
| L, whole net (two OUT, the switch's A, the corridor wire) | 24.61 fF |
| OUT inside one slice | 10.87 fF |
| L beyond the cells | 2.07 fF |
| M, whole net (the switch's B, the stub) | 6.15 fF |
| M beyond the cells, 120 um | 5.28 fF |

With these wires in place of the estimates of 10 and 15 fF on L0 and M0,
and BUS still at its estimated 15 fF, the cpath deck gives 86.5, 88.3 and
84.6 fF at tt, ss and ff (a copy of the deck with those two loads changed,
run at commit 5a88efa), within the 100 fF of the plan.
In a balanced H the M wire runs about 180 um rather than 120 um, which adds
about 2.6 fF at the isolated line's 0.044 fF/um, and a real corridor with
neighbours reads higher. The floorplan therefore keeps C_hold at 5 pF and
the slice at its height, and the top's own extraction replaces this
estimate.
