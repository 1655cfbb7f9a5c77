# Mutex bench at the slow and fast corners

## 1 Cause

The skew sweep was first run at tt only. Run at every corner, it counted 8
errors at ss and 16 at ff, for two reasons in the bench. At ss the losing
side's grant rose at about 11.0 ns, its client released the request at
11.6 ns through the delay cell, and the grant fell after the run had stopped
at 12 ns. At ff a client's 1.5 ns set pulse outlasted its own grant and the
delayed release, so the client requested twice, as the note on bench clients
describes for the tree.

## 2 Fix

The bench runs 16 ns, and each set pulse is 0.4 ns long with 0.2 ns edges.
The skews, the contest time and the noise are unchanged.
