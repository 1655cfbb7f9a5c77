# Leaf switch charge at CONNECT

## 1 Cause

With the leaf NMOS at 1.5u/0.5u, closing the switch onto a tree node at the held voltage raised HOLD by about 1.4 mV at ff with a 0.45 V hold, above the 1 mV that the peak error budget allows for this term.

## 2 Fix

The NMOS is 1u/0.5u. HOLD now rises by about 0.35 mV at ss and 0.9 mV at ff, and the on resistance at 0.45 V is 6.5 kOhm at ss, against the 10 kOhm limit. Note that the charge raises HOLD, which is the opposite sign to the one assumed in the budget.
