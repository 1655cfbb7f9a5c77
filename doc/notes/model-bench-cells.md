# Model bench without the kit inverter

## 1 Cause

In the `.ci/run` of commit 71b8b5f the model bench gave no value at any
corner, and model_agree failed with "ngspice exit 1". Its read deck drives
the select lines through the kit's `sg13g2_inv_1`, which the chctl
schematic had brought into the bench's netlist. With chctl replaced by its
extraction, flattened to MOS devices, no cell of the bench defined the
inverter any more, and ngspice stopped on the unknown subcircuit.

## 2 Fix

The kit inverter is listed among the model bench's cells in
`signoff/suktree.toml`. `signoff sim signoff/suktree.toml model --corner tt`
then gave agree_mv 0.3167 mV, and the `.ci/run` of commit 70c7d4c ran the
bench at every corner.
