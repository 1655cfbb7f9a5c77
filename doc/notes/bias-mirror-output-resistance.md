# Bias mirror error from NMOS output resistance

## 1 Cause

The first bias cell mirrored IREF with a plain NMOS diode and one NMOS mirror device into the PMOS diode that makes VBP. The diode ran at 0.27 V across it and the mirror device at about 0.8 V. The lv NMOS unit (w = 2 um, l = 1 um) has an output conductance of about 0.9 times its current per volt at 1 uA, so the VBP branch carried about 14.4 uA instead of 10 uA at tt. Every PMOS source in the design then ran about 44 % high, and VMID came out at 0.43 V.

## 2 Fix

The reference diode and its mirror are now both cascoded with unit-density devices whose gates sit on IREF. The mirror device sees the VDS of the diode, and the VBP branch carries 10.07 uA at tt.

## 3 Note for the users of VBN

A VBN unit carries 1 uA only near VDS = VBN (0.19 V at ff to 0.33 V at ss). At 0.5 V across it the biasop bench measures 1.20 uA at tt, 1.04 uA at ss and 1.35 uA at ff. A sink that must be accurate needs a cascode or a VDS near VBN.
