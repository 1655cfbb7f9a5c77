# Comparator hysteresis at the fast corner

## 1 Cause

The first comparator took its hysteresis from a latch load whose cross-coupled devices were wider than its diodes. At the fast corner and 85 C the load nodes sit near 0.15 to 0.2 V, where the output conductance of the lv NMOS and of the input pair weakens the latch. With a ratio of 9/8 the static hysteresis was 0.4 mV at ff. A ratio of 5/4 raised it to 8 to 12 mV at ss but only 2.2 mV at ff with HOLD at 10 mV, where the pair is close to its triode region. The hysteresis of a latch therefore spread by a factor of four over the corners, and so did the falling trip (12.6 mV at ss, 23 mV at ff), which left no room for a random offset of 3.3 mV (one sigma) inside the 10 to 35 mV that the trips must keep.

## 2 Fix

The latch no longer sets the hysteresis. Its cross-coupled devices equal its diodes, so it only adds gain. The threshold is the drop of the IN device's current across an rppd resistor in its source, and the hysteresis is a quarter VBP unit that is steered into the tail while CMP is low and around the resistor while CMP is high, so it changes the drop by its current times the resistor. Both follow the rppd corner and the bias current, not the NMOS. Over the three corners and holds of 0.01 to 0.45 V the `cmpr` bench gives rising trips of 20.9 to 24.6 mV, falling trips of 17.1 to 20.6 mV and a hysteresis of 3.75 to 4 mV (schematic, DC sweeps).
