# Time step of the slice peak-error deck

## 1 Cause

Once the tree switches were drawn, the slicepk deck stopped at ss with "Timestep too small" at 2.379 us of its 0.3 V read, just before FLAG rose, reporting node rst and, after a small change to the switch layout, node iref. The deck ran with a 5 ns maximum step. The stop is marginal rather than tied to one element: the same netlist ran to its end when the two 8 and 14 aF capacitors on the internal node of the switch's NOR were left out, and also when one unrelated 0.43 fF capacitor of the switch was raised by 1%. The mismatch deck had met the same stop, on node iref, with its first options.

## 2 Fix

The deck now uses a 1 ns maximum step, as the mismatch deck does, and keeps chgtol at 1 fC. On the drawn slice and switches it ran at every corner. Against the 5 ns step, every error moved by 0.005 mV or less at tt and ff and every FLAG time by 0.1 ns or less. The deck costs about 25 CPU-s more a corner (91 and 93 s of analysis at tt and ff, 103 s at ss). Those are the analysis times that `rusage time` prints after the loop, which cover the last of the deck's three transients only: in the `.ci/run` of commit 70c7d4c the three took 286, 302 and 296 s at tt, ss and ff, from the deck's file to its log.
