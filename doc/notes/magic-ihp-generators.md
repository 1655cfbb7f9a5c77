# Faults of the kit's Magic generators

## 1 Cause

Three faults of the IHP Magic set-up met the slice layout. The GDS that Magic writes has no EXTBlock (111/0) and no nSD (7/0) on the rhigh resistor, so LVS finds no resistor. The MOS generator puts the gate contact of an L = 0.13 um device with W of 0.5 um or less so close to the source and drain that Metal1, Metal2 and Via1 spacing fail, and on two L = 0.13 um fingers the gate contacts touch. Its cap_cmim refuses sides over 30 um, though the kit's rules set no such limit.

## 2 Fix

`tools/gds_marks.py` copies the pSD of every rhigh cell onto EXTBlock and nSD after Magic has written the GDS, and `make layout` runs it. Narrow short devices get `gate_to_polycont 0.35` and fingers of L = 0.13 um get `conn_gates 1`. The 57.7 um hold capacitor is drawn with the generator's limits raised to 60 um. DRC is clean and LVS matches.
