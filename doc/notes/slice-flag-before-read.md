# FLAG of a 0.15 V peak after the read starts

## 1 Cause

The first slicepk deck took the read schedule of slicemc, where PRE falls at 2.6 us for a pulse that starts at 0.8 us. The comparator flags a 0.15 V peak late, because the input falls slowly past the hold there. With the comparator of that time, FLAG rose at 2.645 us at tt on the schematic, after PRE had fallen, and the read passed only because the grant came within the 80 ns before the sample. On the extracted slice the latch nodes carried about 36 and 42 fF of wiring, FLAG rose at 2.727 us at tt, after the sample, and the read gave -29.9 mV.

## 2 Fix

A sequencer never reads a channel before its flag, so slicepk lets PRE fall at 3.0 us and prints how long before that FLAG rose. With the comparator that sets its threshold with RT, the drawn slice flags a 0.15 V peak at 2.654, 2.688 and 2.594 us at tt, ss and ff, which is 346, 312 and 406 ns before PRE falls in slicepk. slicemc now reads its 0.45 V channel first and its 0.15 V channel last, so that PRE falls at 3.08 us for it, and prints how long each FLAG leads its read. Nominal runs with the extracted slice give leads of 284 ns or more at tt and ss, and signed errors of +2.42, -0.43 and -3.03 mV at tt and +2.74, +0.04 and -2.42 mV at ss for the 0.15, 0.3 and 0.45 V peaks (`signoff sim signoff/suktree.toml slicemc --samples 0`).
