# Buffer gain limited by NMOS output conductance

## 1 Cause

The first buffer was a plain two-stage op-amp with an NMOS mirror under the PMOS pair and an NMOS common-source output stage. Its DC gain was 40 to 52 dB at tt. With 0.3 to 0.5 V across it, the lv NMOS has an output conductance of 0.4 to 1.1 times its current per volt from l = 4 um down to l = 0.5 um, so no NMOS drain can hold a high-impedance node. The lv PMOS at l = 0.5 um or more has 0.04 to 0.25 per volt.

## 2 Fix

The first stage is now a folded cascode. The pair folds into NMOS sinks and NMOS cascodes, and the high-impedance node is loaded by a cascoded PMOS mirror. The output stage is a PMOS common-source device with an NMOS sink of VBN units. The loop gain is 65 dB at the worst point (ff, output at 0.1 V) and 73 to 81 dB elsewhere. The output sink still sets the second-stage gain at low output voltage.
