# Dead time after a 0.45 V event at the fast corner

## 1 Cause

A channel leaves WAIT once its input is below VBL less the comparator's rising
trip. VBL came from 10 uA in an rppd ladder and followed the resistor corner
down to 92.7 mV at ff, while the rising trip, set by the width ratio of the
pair, stayed at 25 to 27 mV. The exit level was therefore about 64 mV at ff,
which the tail of a 0.45 V pulse reaches about 4.45 us after it starts, and
the readout bench lost channel 3's second event at 4.5 us. The comparator also
takes about 110 ns on that tail to switch after its input passes the static
trip, since the tail falls only about 58 mV/us there, where the architecture
(section 4.1) allows 80 ns.

## 2 Fix

VBL is set to 0.1 V at ff, where rppd is lowest, which makes it 0.11 V at tt
and 0.118 V at ss. The comparator's threshold now comes from a resistor in the
source of its IN device, so it falls at ff with VBL instead of rising. The
rising trip at HOLD = 0.1 V is 21.4 mV at ff, 22.6 mV at tt and 24.1 mV at ss
(`cmpr` bench), and the exit level at ff was about 81 mV, 6 mV above the 75 mV
that 80 ns of switching would need, which covers the slower switching on the
tail.

The `baseline` bench measures the dead time from the start of a 0.45 V pulse
to the fall of WAIT, with two other channels cleared within 0.3 us before the
exit: 4.184 us at tt, 4.152 us at ss and 4.264 us at ff (schematic), against
4.3 us. The trigger level, the input that starts tracking, rises with VBL to
VBL less the falling trip, about 85 mV at ff and 98 mV at ss.

On the extracted slice this fix was not enough: the drawn comparator switched
later and the dead time at ff came to 4.337 us, which the note on the drawn
comparator's delay takes up.
