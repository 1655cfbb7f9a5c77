# Offset from the fold sinks

## 1 Cause

The fold sinks were first made of VBN units. They carry 16 uA each, twice the current of a pair device, and run in weak inversion at a gm/Id near 23. Referred to the input their threshold mismatch was larger than that of the pair, and 20 mismatch samples at ss gave a random offset of 2.45 mV for one sigma.

## 2 Fix

The sinks are now l = 4 um devices (w = 32 um) on a local gate line, fed by two VBP units into a diode of one eighth of a sink. Their gm/Id falls to 12 to 16, and 40 samples at ss give 1.38 mV for one sigma. The systematic offset with finite gain is 0.12 to 0.27 mV across corners and inputs.
