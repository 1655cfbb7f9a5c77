# Peak detector loop near the peak with fast passives

## 1 Cause

The OTA drives the common-source gate into a diode-connected replica of the common-source device, so the loop crossover is the ratio of the two devices times the pair's gm over C_hold, whatever the tracking current. The replica's own pole, its gm over the gate capacitance, falls with the tracking current. With a replica of one finger against four, the pdac bench on the slice gave 47.9 degrees at tt and 46.6 degrees at ss at a thirtieth of the steepest tracking current (0.2 uA), and the crossing run at ss with best-speed passives (C_hold 0.9 times nominal) gave 40.1 degrees at 0.45 V in, against 45. A tail of 3 uA in place of 4 uA moved it only to 40.8 degrees, because the NMOS mirror poles of the OTA scale with the tail as well.

## 2 Fix

The replica has two fingers of the four, so it carries half the tracking current. That halves the crossover and doubles the replica's gm. The schematic pdac bench now gives at least 66.0 degrees at tt, ss and ff, and 61.3 degrees at ss with best-speed passives (`signoff run signoff/crossings.toml`), over 6.1, 0.61, 0.2 and 0.061 uA of tracking and 0.15, 0.3 and 0.45 V in. The held errors of the slicetr bench did not grow (at most 2.0 mV, at ff).
