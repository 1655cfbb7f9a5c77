# Input coupling into the hold

## 1 Cause

While a peak is held the input falls along its tail, and the OTA pair conducts on its input side. The common source and the n-well of the pair follow the input down, and they couple into HOLD through the gate of the device on HOLD. The held voltage fell by 1.2 to 1.4 mV over 10 us at every corner, so the effect was coupling and not leakage.

## 2 Fix

An input switch in the slice moves the OTA input INA from IN to HOLD while CHG is low, using CHG and CHGB. The common source of the OTA then stays fixed in hold. Both switches are minimum L, because an L of 0.5 um on the IN side leaked 4.7 mV off HOLD over 10 us at ff. The droop is now 0.29 to 0.48 mV over 10 us. The comparator pair still follows the input and gives most of what is left, which is why its gate area on HOLD is kept to 1.5 um2.
