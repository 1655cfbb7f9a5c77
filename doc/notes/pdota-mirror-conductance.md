# Output conductance of the OTA mirrors

## 1 Cause

In weak inversion the lv NMOS has an output conductance of about 1.5 uS at 2 uA and L of 1 um. The first OTA folded its two pair currents through plain NMOS mirrors whose diodes sit at 0.27 V while their outputs sit at 0.6 to 0.9 V. The outputs then carried up to 40% more than the diodes, and the peak detector settled 8 mV (typical) to 13 mV (fast) above its input at low tracking current.

## 2 Fix

Both mirror outputs are cascoded. The cascode gate comes from one VBP unit into two stacked NMOS diodes at the cascode current density, so both mirror drains stay near the diode voltage. With 20 nA drawn from HOLD the loop now settles 0.9 mV (typical), 0.6 mV (slow) and 2.1 mV (fast) above its input. The fast figure shows as the larger positive held error at 0.15 V.
