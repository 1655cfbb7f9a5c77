# VBL moves about 10 mV per microampere drawn

## 1 Cause

VMID is fed by a current source of ten VBP units, so all of the ladder current reaches VBL whatever the load, and the DC source resistance of VBL is that of the bottom resistor alone (9.6 kOhm at tt). A steady draw of 1 uA from VBL lowers it by 9.5 mV at tt, 10.4 mV at ss and 8.7 mV at ff, and VMID by the same amount. The 2 pF of decoupling sets a time constant of about 20 ns, so it does not hold VBL through a return to baseline, which lasts about 0.5 us. The architecture (section 4.1) expects a shift of less than 5 mV per channel.

## 2 Status

This is not fixed. The bias keeps the 10 uA ladder that the architecture (section 2) gives it, so VBL and VMID stay high-impedance nodes. A shift below 5 mV needs a source resistance below 5 kOhm, which takes about 20 uA in the bottom resistor or an active follower on VBL. The effect on a neighbouring channel has to be judged in the readout bench.
