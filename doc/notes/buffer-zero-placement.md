# Buffer phase margin with its input held as in a read

## 1 Cause

The loop-gain bench drove INP through three rppd segments, about 30 kOhm
with 100 fF. Near the crossover INP then follows INN through the input
pair's gate capacitance, which lowers the loop gain and the crossover and
adds about 13 degrees at ss and 0.3 V. In a read BUS reaches the 5 pF hold through the leaf
switch and two tree switches, which hold INP far more firmly. Held that
way, or by an ideal source, the extracted buffer gave 58.7 and 58.4 degrees
at ss, and 52.5 degrees at slow transistors with 1.32 V and 0 C.

Held as in a read at ss and 0.3 V, the loop gain falls only from 6.6 to
1.0 dB between 20 and 60 MHz, and its phase climbs back to -85 degrees at
20 MHz (-81 degrees with the ideal source at 0.46 V). The left-half-plane
zero of Rnull (rppd, l = 22 um, at its worst-speed value) with the Miller
MIM lies below the crossover there, so it pushes the crossover out to 71 to
81 MHz, where the higher poles take about 21 degrees between 60 and 80 MHz.
A larger Miller capacitor does not move the zero up, because the zero
falls with it.

The first version of the held bench set the hold through 1 GOhm. Leakage
into the path lifted BUS by up to 0.33 V at ff, so the hold is now set
through 1 MOhm, which moves it by at most 5 mV and is still far above the
hold's impedance in the loop's band.

## 2 Fix

Rnull is shortened from 22 to 19 um (5.7 to 4.9 kOhm), which raises the
zero. At ss and 0.3 V held as in a read the crossover falls from 71.0 to
57.7 MHz. The Miller capacitor and every device are unchanged, and the
resistor's lower head, which carries ZERO, stays where it was.

## 3 Results

The figures below come from `signoff sim` of bufac, bufstep and sliceop in
`signoff/suktree.toml` and of bufos in `signoff/core.toml` on the extracted
buffer, at commit 38f5a32, and the CI run of commit 6889973 gave the same.
Each is the worst over its bench's cases.

| Figure | tt | ss | ff |
|---|---|---|---|
| Phase margin, held as in a read | 72.6 deg | 70.9 deg | 67.5 deg |
| Phase margin, ideal source | 75.6 deg | 73.4 deg | 70.2 deg |
| Settling to 1 mV | 38.5 ns | 36.2 ns | 38.7 ns |
| Slew, rising and falling | 17.55, 17.19 V/us | 15.86, 16.65 V/us | 18.34, 16.97 V/us |
| Offset with finite gain | 0.18 mV | 0.21 mV | 0.31 mV |
| Input range, buffer_margin | 0.725 V | 0.544 V | 0.932 V |

Before the fix the slew was 17.96, 17.57 V/us at tt, 16.44, 17.20 V/us at ss
and 18.58, 17.23 V/us at ff. The 20 to 80 % slew falls as Rnull is
shortened (table below), with the same tail current and Miller capacitor.
The rising slew at ss keeps 5.8 % above the 15 V/us of the architecture.

## 4 Variants

The variants below were run on the merged extraction of commit a9f1fda with
the sizes edited in the netlist and in the schematic, at tt, ss, ff and at
slow transistors with 1.32 V and 0 C (ss, 1.32 V). The phase margin is the worst of the held
and ideal cases and of 0.1, 0.3 and 0.46 V in, and the slew the rising one
at ss on the merged extraction (16.82 V/us as drawn before the fix).

| Rnull, Miller capacitor | ss | ff | ss, 1.32 V | Slew | Reason dropped |
|---|---|---|---|---|---|
| 20 um, 0.79 pF | 67.5 deg | 68.2 deg | 63.2 deg | 16.42 V/us | Less margin at ss and at 1.32 V |
| 19 um, 0.79 pF | 70.9 deg | 67.5 deg | 68.2 deg | 16.23 V/us | Kept |
| 18 um, 0.79 pF | 73.4 deg | 66.8 deg | 72.3 deg | 16.05 V/us | Less margin at ff and less slew |
| 15.4 um, 0.79 pF | 75.4 deg | 64.3 deg | 77.1 deg | 15.66 V/us | ff settling 46.7 ns, less slew |
| 13 um, 0.79 pF | 73.3 deg | 61.6 deg | 75.2 deg | 15.40 V/us | ff settling 50.4 ns, less slew |
| 18 um, 0.76 pF | 71.2 deg | 64.5 deg | 70.3 deg | 16.77 V/us | Less margin at ff |
| 20 um, 0.76 pF | 65.7 deg | 65.9 deg | 61.9 deg | 17.10 V/us | Less margin at ss and at 1.32 V |
| 18 um, 0.72 pF | 68.9 deg | 62.3 deg | 68.2 deg | 17.46 V/us | Less margin at ff |
