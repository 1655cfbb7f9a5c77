# Slow settling from a high-impedance cascode bias

## 1 Cause

The gate bias of the NMOS cascodes (VCN) was first made by a VBP unit feeding a diode that sat on a VBN unit. Two current sources in series left the node at about 1 MOhm, set only by their output resistances. Charge coupled in through the cascode gates during a step pulled VCN down by 57 mV, and it recovered with a time constant near 100 ns. The 1 mV settling of a 0.3 V step then took about 150 ns.

## 2 Fix

The VBN unit under the diode was replaced by a diode of two sink units, so VCN is two diode drops above VSS with an impedance of tens of kOhm. The fold nodes still follow the VBN level across corners (0.17 V at ff, 0.24 V at tt and 0.29 V at ss). Both cascode gate lines also got 0.49 pF of cap_cmim decoupling.
