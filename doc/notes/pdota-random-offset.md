# Random offset of the peak detector OTA

## 1 Cause

The folded OTA carries its pair currents through two NMOS mirrors and one PMOS mirror. All of them run in weak inversion at the pair current, so the threshold mismatch of each mirror reaches the input about one to one. With 4 um2 NMOS mirrors and a 4 um2 pair at L of 0.5 um, 20 mismatch samples at ss gave 5 mV of offset for one sigma, and 10 slice samples gave 4 to 6 mV of held peak error for one sigma.

## 2 Fix

The NMOS mirrors are 8u/4u (32 um2 each) and the pair is 16u/1u. The OTA offset is now 1.8 mV for one sigma over 20 samples at ss, and the held peak error 1.7 to 2.1 mV over 10 slice samples. Mirrors of 64 um2 gave 1.5 mV but moved the DN and DP poles close to the loop crossover (phase margin 29 degrees at ff), and a longer PMOS mirror gave no improvement. A pair at L of 0.5 um gave both more offset and less phase margin than at 1 um.
