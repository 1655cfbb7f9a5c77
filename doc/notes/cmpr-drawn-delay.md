# Comparator slower on the drawn slice

## 1 Cause

With the extracted slice in the whole-circuit configuration, the `baseline`
bench missed the 0.15 V event's read at ss (its FLAG rose at 4.580 us, 30 ns
after the read started at 4.55 us) and gave a dead time of 4.337 us at ff,
against 4.3 us. On the schematic the same bench gave 4.505 us for that FLAG
and 4.264 us for the dead time.

DC sweeps of IN against HOLD = 0.1 V gave the same static trips on both
netlists (rising 22.7, 24.1 and 21.3 mV at tt, ss and ff), so the layout moved
no threshold. The drawn comparator is slower. On a falling ramp of 60 mV/us at
ss, the slope of a pulse's tail near the exit level, the schematic switched
108 ns after IN passed the static trip and the extracted slice 186 ns. Taking
groups of extracted capacitors out of that ramp deck showed where the time
goes: the latch nodes A and B, each with about 35 fF to VSS and 8.9 fF between
them from their long Metal3 tracks across the 43 um latch rows, cost 46 ns;
the output node X, with about 15 fF, cost 38 ns, since its quarter-scale
followers drive it with about 0.3 uA.

## 2 Attempts

All on the ramp deck at ss with the extracted netlist edited, RT scaled so
that the static trips stay:

| Change | Delay after the static trip |
|---|---|
| none (3 uA tail) | 186 ns |
| tail 4 units, RT 16.5 um | 164 ns |
| tail 5 units, RT 13.2 um | 148 ns |
| tail 6 units, RT 11 um | 137 ns |
| tail 5 units, followers at half scale by width | 139 ns |
| tail 5 units, followers at L 1.5 um | 133 ns |
| tail 5 units, followers at L 1 um | 127 ns |

The tail alone gains little, since near balance the latch integrates the pair
current and the delay falls only with the square root of the current. With
5 units alone the baseline bench still gave 4.303 us at ff.

## 3 Fix

The tail has 5 VBP units (5 uA), RT is 13.16 um, so that its contacts land on a
TAILC and an S2 strip as before, MH is 2u/1u, a tenth of the tail current, so
that the hysteresis times RT stays at 3.75 mV or more at the crossings of the
corners (with 1.67u, a twelfth as before, it came to 3.0 mV at ss_fastpass),
and the output followers MO and MOB have
an L of 1.5 um, which doubles their current and halves their gate area on A
and B. Drawn and extracted again (DRC and LVS pass), the ramp deck gives 130 ns
after the static rising trip, which is now 23.1, 24.5 and 21.7 mV at tt, ss
and ff. On the extracted slice, `signoff sim signoff/suktree.toml baseline`
gives dead times of 4.207, 4.182 and 4.280 us at tt, ss and ff with no read
missed. The `cmpr` bench gives delays at 10 mV overdrive of 55.6, 57.7 and
53.0 ns and a hysteresis of 4.0 mV or more, `cmprmc` gives trips between 11.9
and 31.6 mV over 40 samples at ss, and `sliceop` gives the comparator an
input-range margin of 0.489 V at ss.

The comparator now draws 5.7 uA with CMP low and 7.6 uA with CMP high at tt
(an operating point of the `cmpr` cell alone), against 3.3 and 4.2 uA before.
The 80 ns of the plan on the tail of a pulse is still not reached; the dead
time row holds.
