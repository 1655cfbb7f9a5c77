# arbpair: edge counts and the client schedule

## 1 Cause

The arbpair testbench counts grant edges on the simulator's own time points as the mean of a 0/1 vector times its length. That product is not an exact integer, so a count of one compared unequal to one, and a sound node was reported with eight errors at ff. In its first schedule the lone side-1 request came 3 ns after the first contest and the second contest 3 ns after that. At ss each client's delay gate still held its release high when the next set pulse came, so the request was lost and one grant was missing.

## 2 Fix

Every count is rounded before it is compared. The lone request comes at 9 ns and the second contest at 14 ns, which leaves each client's release low at its next set pulse at ss, and the run lasts 20 ns.
