# Buffer GBW, gain and current against the plan's targets

## 1 Cause

The plan's targets for the buffer are GBW of 30 MHz and 60 degrees at the worst corner, 66 dB of gain and 80 uA. They serve the settling and buffer_pm rows. The pair runs in weak inversion, so its gm, and with it GBW, falls by about 16% from 27 C to 85 C. The bufac bench (schematic, 2 pF cap_cmim load, inputs 0.1, 0.3 and 0.46 V) gives the lowest GBW with 0.1 V in: 28.5 MHz at ff, 26.8 MHz at ff with worst-speed passives and 27.0 MHz at ss and 85 C (`signoff run signoff/crossings.toml`). Two changes were run at tt, ss, ff and the four crossings with the bufac and bufstep benches.

| Change | Lowest GBW, hot crossings | Lowest GBW, ff | Least phase margin | Longest settling |
|---|---|---|---|---|
| As built (16 uA tail, 0.79 pF) | 26.8 MHz | 28.5 MHz | 67.0 deg (ss, best-speed passives) | 51.5 ns (ss, 85 C) |
| Miller capacitor 0.69 pF | 28.7 MHz | 30.8 MHz | 61.0 deg (ss, best-speed passives) | 52.5 ns (ss, 85 C) |
| Tail 18 uA | 29.9 MHz | 31.3 MHz | 63.2 deg (ss) | 54.9 ns (ss, 85 C) |

## 2 Status

The buffer stays as built. Either change buys GBW only with the phase margin and settling time that the binding rows hold, and neither reaches 30 MHz at the hot crossings. The 30 MHz target stays open. The gain of 65 dB at ff with 0.1 V out (63 dB at 1.08 V) is set by the output conductance of the NMOS sink at a low output voltage, where no cascode fits. The current of about 93 uA comes from the sink that slews 2 pF down faster than the first stage slews (note on the undershoot on the step down), and the power row holds with it.
