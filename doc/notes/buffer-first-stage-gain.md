# Buffer gain limited by NMOS output conductance

## 1 Cause

The first buffer was a plain two-stage op-amp with an NMOS mirror under the PMOS pair and an NMOS common-source output stage. Its DC gain was 40 to 52 dB at tt. The lv NMOS has a ratio of output conductance to current of 0.5 to 1.4 per volt from l = 0.5 um to l = 4 um, so no NMOS drain can hold a high-impedance node. The PMOS is five to ten times better at l = 0.5 um or more.

## 2 Fix

The first stage is now a folded cascode. The pair folds into NMOS sinks and NMOS cascodes, and the high-impedance node is loaded by a cascoded PMOS mirror. The output stage is a PMOS common-source device with an NMOS sink of VBN units. The loop gain is 65 dB at the worst point (ff, output at 0.1 V) and 73 to 81 dB elsewhere. The output sink still sets the second-stage gain at low output voltage.
