# Coupling between the slice's wires

## 1 Cause

The first routing of the slice ran the nets of each differential pair on neighbouring tracks and risers, and every riser in a column at the right edge, so tracks crossed the cell. The extracted slice had 34 fF between the latch nodes A and B, 36 fF between the OTA nodes DN and DP, 12.5 fF between GATE and the mirror node, 10.9 fF from IN to HOLD, and 23 fF on OUT, which every channel adds to the tree path.

## 2 Fix

Each riser stands beside the devices that it joins, an empty track or a quiet line separates the two sides of each pair, and the leaf switch NMOS sits next to its PMOS half and the OUT riser. With the comparator drawn as it now stands (latch in two rows, threshold resistor on top), the extracted slice has 8.9 fF between A and B, 6.1 fF between DN and DP, 1.3 fF between GATE and the mirror node, 0.4 fF from IN to HOLD and 7.5 fF of wiring on OUT.
