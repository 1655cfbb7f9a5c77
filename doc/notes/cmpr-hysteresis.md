# Comparator hysteresis at the fast corner

## 1 Cause

The latch was first drawn with a cross-coupled to diode ratio of 9/8 in 0.5u/1u fingers. At the fast corner and 85 C the load nodes sit near 0.15 V, where the output conductance of the lv NMOS weakens the cross-coupled devices. The static hysteresis measured only 0.4 mV at ff, 2.1 mV at tt and 2.4 mV at ss, against the 3 mV needed.

## 2 Fix

The loads are 0.5u/2u fingers with a ratio of 5/4, and the INP side of the pair has 6 fingers against 4 so that the threshold stays near 20 mV. Static trip points are 24 to 27 mV for a rising CMP and 12 to 22 mV for a falling one over the three corners, which gives a hysteresis of 6 to 12 mV.
