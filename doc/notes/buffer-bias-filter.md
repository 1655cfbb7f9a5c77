# Bias line filters slowed the buffer

## 1 Cause

VBP and VBN were first taken from their diodes through 10 kOhm of rppd into 1 pF of decoupling. The output sink and the tail couple each step into these lines through their gate-drain capacitance. With the series resistor the kicks recovered over tens of nanoseconds and left a tail of about 1 mV.

## 2 Fix

The resistors were removed, so each line is held by its diode and the 1 pF capacitor. The worst settling time of that version fell from 76 ns to 61 ns.
