# FLAG of a 0.15 V peak after the read starts

## 1 Cause

The first slicepk deck took the read schedule of slicemc, where PRE falls at 2.6 us for a pulse that starts at 0.8 us. The comparator flags a 0.15 V peak only once the input has fallen about 35 mV below the hold, because the input falls slowly there. FLAG rose at 2.645 us at tt on the schematic, after PRE had fallen, and the read passed only because the grant came within the 80 ns before the sample. On the extracted slice the latch nodes carry about 36 and 42 fF of wiring, FLAG rose at 2.727 us at tt (2.708 us at ss, 2.700 us at ff, 0.15 V peaks), after the sample, and the read gave -29.9 mV at tt.

## 2 Fix

A sequencer never reads a channel before its flag, so slicepk now lets PRE fall at 3.0 us and prints how long before that FLAG rose (274, 292 and 301 ns for the 0.15 V peak at tt, ss and ff). slicemc still reads its 0.15 V channel at 2.6 us and will meet the same race with the extracted slice. On the extracted slice at tt, FLAG rose about 380 ns after the input had passed 20 mV below the hold (that crossing taken from the pulse's shape), against the comparator delay of 100 ns at 10 mV overdrive that the architecture targets. That target stays open.
