# Ringing with compensation into the fold node

## 1 Cause

Compensation through the NMOS cascode (the Miller capacitor from OUT to the fold node) raised GBW from about 25 MHz to about 36 MHz and gave 74 to 80 degrees in the loop-gain bench. The step bench still rang at about 110 MHz after a step down and took 77 to 105 ns to settle. The inner loop from OUT through the capacitor, the cascode and the output device has its own crossover well above the pole of the fold node, which is loaded by the whole capacitor. That loop is not broken at INN, so the loop-gain bench does not show its damping.

## 2 Fix

The capacitor goes to the first-stage output through a nulling resistor of rppd (plain Miller compensation with a left-half-plane zero). The ringing is gone, and the worst settling time at the three corners is 48 ns (ss).
