# Rising slew of the drawn buffer at ss

## 1 Cause

On the rising step the input device on INP turns off, so its fold sink pulls FIRST down through the NMOS cascode, while the device on INN takes the whole tail current and the mirror sources almost nothing into FIRST. The net current on FIRST is therefore the tail current less the current that charges TAIL, which follows OUT up at the slew rate. On the falling step TAIL discharges into the pair instead, and the fold sink on FOLDN sets the current. The slew is the current on FIRST divided by the Miller capacitor and the direct capacitance from FIRST to OUT. FIRST itself moves by only about 12 mV during the measured window, so its capacitance to ground costs no slew. Raising the fold sinks alone buys nothing, and extra tail current helps only while the sinks carry at least the whole tail.

The drawn buffer adds 48.5 fF of wiring on TAIL and 12.4 fF from FIRST to OUT. Most of the TAIL wiring lies inside the input pair and the tail device, beside FOLDP, FOLDN and VDD. The bufos deck of the extracted buffer at ss was run by hand with one capacitor added at a time, and the rising slew changed as listed below.

| Capacitor added | Rising slew |
|---|---|
| None, as drawn | 14.82 V/us |
| 48.5 fF from TAIL to ground | 14.20 V/us |
| 50 fF from FIRST to ground | 14.83 V/us |
| 12.4 fF from FIRST to OUT | 14.60 V/us |

The candidate fixes cost the following. A smaller Miller capacitor raises GBW as much as it raises the slew, and at ss the phase margin falls quickly because GBW there is already near 60 MHz. Tail and fold sinks raised together cost twice the added sink current from VDD, and they raise GBW by the same ratio. Shortening the TAIL and FIRST wiring costs nothing, but it can recover only part of the 5 % that the layout costs.

## 2 Fix

The tail is now 18 VBP units and the fold sinks carry 18 uA each. Mfoldref is drawn as a kit device of its own, 3.56 um wide, beside the 16 sink fingers, so that each sink of 8 fingers is 9 times the reference at 2 uA. The higher GBW cost phase margin at ss, so Rnull was shortened from 25 um to 22 um (6.5 to 5.7 kOhm). Rnull's lower head, which carries ZERO, stays at its old height, clear of the Miller capacitor's bottom plate. The input pair, its dummies and well, the interleaved mirror and the Miller MIM beside the second stage are unchanged.

The supply current of the buffer rises by 4.8 uA at tt (biasop, extracted buffer, 106.2 to 111.1 uA), mostly the added current of the two sinks.

## 3 Results

The figures below come from `signoff sim` on the extracted buffer (bufos in core.toml, bufac, bufstep and sliceop in suktree.toml with the merged extraction). Each figure other than the slew is the worst over its bench's cases.

| Figure | As drawn | Fix, tt | Fix, ss | Fix, ff |
|---|---|---|---|---|
| Slew, rising and falling | 14.82, 16.43 V/us (ss), 16.18, 16.92 V/us (tt), 16.63, 16.93 V/us (ff) | 17.57, 17.96 V/us | 16.44, 17.20 V/us | 17.23, 18.58 V/us |
| Offset with finite gain | 0.15 mV (ss) | 0.18 mV | 0.21 mV | 0.31 mV |
| Settling to 1 mV | 47.3 ns (ss), 41.7 ns (ff) | not run | 40.2 ns | 39.6 ns |
| Phase margin | 69.2 deg (ss), 69.0 deg (ff) | 71.2 deg | 71.6 deg | 65.7 deg |
| Input range, buffer_margin | not run | | 0.544 V | |

On the schematic the rising slew at ss is 17.29 V/us. DRC, LVS and extraction of every drawn cell pass (`signoff run signoff/core.toml --only drc,lvs,pex`).

## 4 Variants not kept

The variants below were run by hand on the merged extraction of the first layout with the sizes edited in the netlist, at ss and ff. The slew comes from the unmerged extraction, as in core.toml.

| Variant | Rising slew, ss | Phase margin, ss and ff | Reason dropped |
|---|---|---|---|
| Miller 0.72 pF, Rnull 27.5 um | 16.47 V/us | 57.7 and 64.6 deg | Phase margin at ss |
| Miller 0.74 pF, Rnull 23 um | 15.39 V/us | 72.0 and 64.8 deg | 2.6 % above the limit only |
| Tail and sinks 18 uA, Rnull 25 um | 16.94 V/us | 61.1 and 66.4 deg | Phase margin at ss |
| Tail and sinks 17 uA (reference 3.765 um), Rnull 24 um | 15.78 V/us | 68.8 and 67.5 deg | Half the added current, but 5 % above the limit only |

A spare track on each side of TAIL in the upper channel lowered its wiring from 50.5 fF to 44.1 fF, which is worth about 0.5 % of slew, and it made the cell 0.84 um taller. It was not kept.

The n-well of the input pair sits on TAIL, and its capacitance to the substrate is in neither the schematic nor the extracted netlist. Each 10 fF on TAIL costs about 0.9 % of the rising slew, so the fix keeps about 9 % above the limit at ss.

## Output sink

The drawn buffer's Msink has 27 fingers of 4 um in place of the schematic's
54 of 2 um, and its VBN reference in the bias cell has 2 um fingers, so the
sink carries about a fifth more than its 54 units: the buffer drew 106.2 uA
at tt against 93.8 uA before it was drawn (biasop). With 22 fingers of 4 um
(98.4 uA at tt with the 18 uA tail) the falling slew came to 14.83 V/us at ss
and 14.99 V/us at tt and ff, below the 15 V/us of the architecture, section
2, and the phase margin at ff to 61.7 degrees (bufos and bufac on the
extracted buffer). The 27 fingers stay, so the buffer draws 111.1 uA at tt
and the sink's current follows its fingers' width as well as VBN.
