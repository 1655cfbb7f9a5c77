# Random offset of the comparator

## 1 Cause

The first comparator had a pair of 1.5 and 1 um2 and latch loads of 4 to 5 um2. Every one of these devices reaches the input nearly one to one, the NMOS loads at about 0.6 to 0.9 of their threshold mismatch because they run in weak inversion too. Forty mismatch samples at ss (comparator bench, four comparators each) gave 3.2 to 4.6 mV for one sigma, and 27 of the trips fell outside 10 to 35 mV, from 4.1 to 33.7 mV.

## 2 Fix

The pair is 5u/0.5u on both sides (2.5 um2 each) and the four latch loads are 3u/3u (9 um2 each). The HOLD side of the pair cannot grow much more, because the common source follows IN down after FLAG and couples into HOLD through that gate: with 2.5 um2 the droop over 10 us at ff is 0.68 mV (0.46 mV before), and with 6 um2 it was 1.48 mV. The loads cannot grow much either, because their gate capacitance sets the delay: with loads at an L of 4 um the delay at 10 mV overdrive was 120 to 170 ns. The tail carries 3 uA instead of 2 uA for the same reason. Over forty samples at ss the trips now lie between 11.9 and 31.4 mV, with one sigma of 2.0 to 3.0 mV (schematic).
