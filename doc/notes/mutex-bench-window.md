# Mutex bench too short at the slow and fast corners

## 1 Cause

The skew sweep was first run at tt only, where both grants of a contest have
risen and fallen within its 12 ns. Run at every corner, it counted 8 errors at
ss and 16 at ff: the losing side's grant rose at about 11.0 ns at ss, its
client released the request at 11.6 ns through the delay cell, and the grant
fell after the run had stopped, so the check saw a grant that never fell.

## 2 Fix

The bench runs 16 ns. The requests, the contest and the noise are unchanged.
