# Phase margin lost to the PMOS mirror pole

## 1 Cause

The PMOS mirror that loads the folded cascode was first drawn with w = 10 um and l = 1 um. Its two gates loaded the diode side, and the pole there fell near 100 MHz. In the version compensated into the fold node the phase margin dropped to 57 degrees at ff, and l = 0.5 um raised it to 82 degrees.

## 2 Fix

The mirror devices are now w = 10 um and l = 0.5 um, and the final buffer has a phase margin of 69.6 degrees or more at every corner. They sit at the edge of saturation (within 30 mV of the model's saturation voltage), which the measured gain includes.
