# Phase margin lost to the PMOS mirror pole

## 1 Cause

The PMOS mirror that loads the folded cascode was first drawn with w = 10 um and l = 1 um. Its two gates put about 0.2 pF on the diode side, and the pole there fell near 100 MHz. The phase margin dropped to 57 degrees at ff.

## 2 Fix

The mirror devices are now w = 10 um and l = 0.5 um. The pole moved above 200 MHz and the phase margin is 70 degrees or more at every corner. They sit at the edge of saturation (within 30 mV of the model's saturation voltage), which the measured gain includes.
