# Undershoot on the step down

## 1 Cause

The output stage is class A. On a step down the PMOS output device turns off and only the NMOS sink discharges the 2 pF load and the Miller capacitor. With a 42 uA sink the output slewed more slowly than the first stage, which drove the first-stage output to the rail. The output then undershot the 0.1 V target by 35 to 67 mV, and the step down took 63 to 76 ns to settle against 60 ns.

## 2 Fix

The sink was raised to 54 VBN units, so that it slews the load faster than the first stage slews the Miller capacitor. The step down now settles in 44 to 48 ns at the three corners. The buffer draws 90 to 97 uA with its input at VMID instead of the planned 80 uA. The sink current also rises with the output voltage, because of the NMOS output conductance.
