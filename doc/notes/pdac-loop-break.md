# Loop gain scattered on the extracted slice

## 1 Cause

The pdac bench broke the peak detector loop with 1 MH from HOLD to FB and 1 F from the test source to FB. With the extracted slice, which adds about 300 small capacitors, the loop gain above 1 MHz jumped by several decibels and tens of degrees from point to point, and at ss one point came out exactly zero, so the run stopped on the logarithm. The two elements differ by about 1e19 in impedance at 1 MHz, past what double precision can solve beside femtofarad capacitors.

## 2 Fix

The break uses 1 kH and 1 uF, and the sweep starts at 10 kHz, where they still separate the loop by a factor of 1e4. The schematic slice gives the same 66.92 degrees at tt as before, and the extracted slice now gives a smooth loop gain with 55.7, 54.8 and 60.8 degrees at tt, ss and ff (`signoff sim signoff/suktree.toml pdac`).
