# arbnode: latch nodes of unequal load

## 1 Cause

The two sides of arbnode are drawn as mirror images about the shared VDD rail, and each side pair of tracks lies at mirrored heights. A mirror cannot carry the cross-coupling itself: N0 must reach the upper row and N1 the lower row, and a mirrored pair of such wires meets on the axis. The crossing is therefore made by two M4 risers of equal length, 0.6 um apart. In the first drawing the filter output M0, which also feeds the pointer cells in the upper row, ran at 3.38 um along most of the lower row, beside the N1 segment of the lower row, while nothing ran beside the mirrored N0 segment. The extraction gave 5.60 fF of wiring on N0 against 5.99 fF on N1, 7 % apart, which favours one request in a close contest.

## 2 Fix

M0 now runs to the pointer cells along the bottom of the lower row and rises at x4, clear of both latch nodes, and a short M0 segment above the filter PMOS mirrors the one of M1. The extracted wiring is 5.640 fF on N0 and 5.657 fF on N1 (0.3 %), 2.163 and 2.143 fF on Q0 and Q1, and 2.39 and 2.53 fF on K0 and K1. M0 (7.03 fF) keeps more wire than M1 (5.90 fF), because only M0 reaches the upper row.
