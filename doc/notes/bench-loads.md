# Bench loads kinder than the circuit

## 1 Cause

bufac and bufstep loaded the buffer with a cap_cmim of 2 pF, which follows
the capacitor corner (about 2.2 pF at ss and 1.8 pF at ff), where the ADC's
input is a fixed 2 pF. bufstep never stepped to 0.46 V. The mismatch bench's
path carried 10 fF on M0 and BUS where the tree has 15 fF, and none of the
switches of the other channels.

## 2 Fix

bufac and bufstep load the buffer with a fixed 2 pF, and bufstep adds a step
from 0.16 V up to 0.46 V and back. The mismatch bench carries the tree's
wires, the open leaf switch of channel 3 on L1, and the other half of the tree
behind its upper switch on BUS: M1, L2 and L3 with their wires, their two
upper switches, and the open leaf switches of channels 4 to 7, whose grants
are low and which PRE closes as in the tree. The figures below come from the
schematics, one `signoff sim` run each.

| Figure | tt | ss | ff |
|---|---|---|---|
| settling, 0.3 V up and down, before (first cut's CI run) | 39.0, 45.1 ns | 45.4, 47.8 ns | 33.3, 43.5 ns |
| settling, 0.3 V up and down, after | 39.0, 45.1 ns | 45.8, 43.7 ns | 33.1, 45.4 ns |
| settling, up to 0.46 V and back, after | 39.3, 42.1 ns | 46.3, 40.4 ns | 33.3, 43.2 ns |
| buffer_pm, worst of 0.1, 0.3 and 0.46 V in, before | 72.5 deg | 69.6 deg | 71.0 deg |
| buffer_pm, after | 72.5 deg | 71.0 deg | 69.0 deg |
| mismatch bench, two samples, worst error before | 5.08 mV | 4.78 mV | |
| mismatch bench, two samples, worst error after | 4.85 mV | | 5.45 mV |

The tree's loads move the 0.45 V read of the mismatch bench by about -1.1 mV
and the 0.15 V read by about -0.3 mV at tt, in the direction of the charge
shared with the lower path node. Over 40 samples at ss the worst error is
7.29 mV (sample 38), against 8.24 mV in the first cut's CI run, and every
sample ran. The rows hold at every corner.
