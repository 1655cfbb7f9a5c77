# VBL moves about 10 mV per microampere drawn

## 1 Cause

VMID is fed by a current source of VBP units, so all of the ladder current reaches VBL whatever the load, and the DC source resistance of VBL is that of the bottom resistor alone. With 10 uA into three 9.6 kOhm units, a steady draw of 1 uA from VBL lowered it by 9.5 mV at tt, 10.4 mV at ss and 8.7 mV at ff. The 2 pF of decoupling sets a time constant of about 20 ns, so it does not hold VBL through a return to baseline, which lasts about 0.5 us. A channel returning from a clear draws VBL over its 100 kOhm baseline resistor, up to 1.45 uA at ff where rhigh is lowest. The architecture (section 4.1) expects a shift of less than 5 mV per channel.

## 2 Fix

The ladder now takes 40 VBP units, about 41 uA, and its bottom resistor is 2.65 kOhm (rppd 1u/10u), so the source resistance of VBL is a quarter of what it was. The upper resistors are shortened to keep VMID near 0.3 V. The bias cell draws 61.8 uA at tt instead of 30.5 uA. The `baseline` bench measures the dip of VBL while one channel returns from its clear: 2.33 mV at tt, 1.76 mV at ss and 3.05 mV at ff (schematic, `signoff sim signoff/suktree.toml baseline`), held by the row vbl_shift.

The same change raises VBL to 110.1 mV at tt, 117.9 mV at ss and 102.2 mV at ff, and VMID to 305.9, 327.4 and 284.0 mV (`biasop` bench, schematic). The reason for the higher VBL is in the note on the dead time at ff.
