# Comparator output stage

## 1 Cause

The first comparator drove X with a mirror of the A diode against a fixed pull-up of one VBP unit. In the latched state the A diode still carries the A side of the pair current, which follows the input balance and not the latch. X therefore switched near equal pair currents instead of at the latch transitions, and CMP stayed high while the input rose above HOLD.

## 2 Fix

The output stage compares mirrors of both load diodes at a quarter scale, the B side through a PMOS mirror. In either latch state one diode carries no current, so X follows the latch exactly. The stage draws current only while CMP is high, about a quarter of the B side current in the PMOS mirror branch.
