# suktree

suktree is an eight-channel asynchronous peak-readout multiplexer for a
photon-counting X-ray detector on IHP SG13G2, built as a hard block for
detector tiles. Each channel holds the peak of its shaped pulse on a 5 pF MIM
capacitor and raises a flag once the pulse has fallen past that peak. A
clockless tree of seven mutex nodes grants one flagged channel at a time, the
grants close a matching tree of transmission gates to a unity-gain buffer that
drives the shared ADC, and they are encoded into a 3-bit address. A small
sequencer clocked at 50 MHz waits a settling count, strobes the ADC, then
clears the channel and resets its hold. The supply range is 1.08 to 1.32 V over
0 to 85 C.

```
IN[k] --+--> peak detector --HOLD--+--> leaf TG --> L --> TG --> M --> TG --> BUS --> buffer --> VOUT (ADC, 2 pF)
        |                          |                                      |
        +--> comparator <----------+                                prech to VMID
                 | CMP
               chctl --FLAG--> arbnode x4 --> arbnode x2 --> root arbnode (grant tied high)
                 ^                  grants return down the same path
               CLR[k]               leaf grants --> addrenc --> ADDR[2:0], VALID --> readseq
                                    readseq --> CONNECT, PRE, SAMPLE, CLR[7:0], RST
```

## 1 Status

Every block is transistors, and the channel slice is drawn: DRC clean, LVS
matched and extracted with its capacitances. Every whole-circuit bench, the
mismatch bench and the loop bench run the extracted slice; the bias, channel
controller, mutex tree, switches, precharge and buffer are schematics. Every
locked row with a bench is met at its corners in the CI run of section 7
(slice_peak_error with the extracted slice, but open with a `tool:` reason),
the mismatch row over 40 samples at ss. Not built yet: the Python model and its
bench, the sequencer's own benches and flow script, two planted faults and
the datasheet. They and the plan's design targets that are not reached stand
in `signoff/pending`, which CI prints.

CI (`bash .ci/run`) ends with `SIGNOFF OPEN` for both configurations: every
item that failed is on the pending list, so the IP is not signed off. On two
cores it took 75 minutes and 144 CPU-minutes, within the budget of 120
minutes and 150 CPU-minutes (section 7).

## 2 Results

The table below holds every row of the signoff configurations at each
corner, from the `.ci/run` of commit e31b066 on a clean clone (section 7),
whose netlists and benches are this commit's. "Extracted" marks the rows
whose bench runs the drawn slice as extracted by `make extract` (with the
other blocks as schematics), "schematic" those whose bench holds no slice.
Where a row has several cases, the worst is given. No figure comes from the
model, which is not built yet. The rows marked own are the project's, beside
the specification's.

| Row | Limit | Netlist | tt | ss | ff |
|---|---|---|---|---|---|
| readout_tt (faults) | 0 | extracted | 0 | | |
| readout (faults) | 0 | extracted | 0 | 0 | 0 |
| all_flags (errors) | 0 | extracted | 0 | 0 | 0 |
| latency | 6 ns, at ss | schematic | | 2.109 ns | |
| peak_error | 15 mV | extracted | 3.020 mV | 2.984 mV | 3.349 mV |
| slice_peak_error (slice configuration) | 15 mV | extracted, open with `tool:` | 3.047 mV | 2.734 mV | 3.476 mV |
| mismatch, 40 samples | 25 mV, at ss | extracted | | 7.45 mV (sample 25) | |
| settling (steps into 2 pF) | 60 ns | schematic | 45.1 ns | 46.2 ns | 45.4 ns |
| buffer_pm | 60 deg | schematic | 72.5 deg | 71.0 deg | 69.0 deg |
| pd_pm (four tracking currents, three inputs) | 45 deg | extracted | 56.5 deg | 55.6 deg | 61.5 deg |
| power | 400 uW, at tt | extracted | 344.7 uW | | |
| droop (stretch) | 1 mV, at ff | extracted | | | 0.860 mV |
| model_agree | 3 mV | | not built | not built | not built |
| seq_bench, seq_reset, seq_route, seq_slack_slow, seq_slack_fast | | | not built | | |
| chctl_states (own) | 0 | schematic | 0 | 0 | 0 |
| queued_error (own) | 15 mV | extracted | 3.616 mV | 2.903 mV | 4.066 mV |
| late_reads (own) | 0 | extracted | 0 | 0 | 0 |
| late_error (own) | 15 mV | extracted | 2.787 mV | 3.008 mV | 3.424 mV |
| mutex (own, 28 skews) | 0 | schematic | 0 | 0 | 0 |
| address (own, lone flags settling on a wrong code) | 0 | schematic | 0 | 0 | 0 |
| cmpr_trips (own) | 10 to 35 mV | schematic | 17.9 to 23.9 mV | 18.6 to 25.4 mV | 17.1 to 22.9 mV |
| cmpr_trips_mismatch (own, 40 samples) | 10 to 35 mV, at ss | schematic | | 11.9 to 31.6 mV | |
| cmpr_hysteresis (own) | 3 mV or more | schematic | 4.25 mV | 4.25 mV | 4.00 mV |
| cmpr_delay (own, 10 mV overdrive) | 100 ns | schematic | 55.6 ns | 57.7 ns | 53.0 ns |
| baseline_error (own) | 15 mV | extracted | 2.864 mV | 2.876 mV | 3.900 mV |
| baseline_missed (own) | 0 | extracted | 0 | 0 | 0 |
| dead_time (own) | 4.3 us | extracted | 4.207 us | 4.182 us | 4.280 us |
| vbl_shift (own) | 5 mV | extracted | 2.22 mV | 1.71 mV | 2.82 mV |
| early_event (own, listed miss) | 0 | extracted | 1, pending | 1, pending | 1, pending |
| ota_margin (own) | 0.46 V | extracted | 0.629 V | 0.523 V | 0.576 V |
| cmpr_margin (own) | 0.46 V | extracted | 0.642 V | 0.489 V | 0.833 V |
| buffer_margin (own) | 0.46 V | extracted | 0.730 V | 0.548 V | 0.937 V |
| idle_error (own) | 15 mV, at ff | extracted | | | 4.215 mV |

The lone-request latency and the mismatch are held at ss only, power at tt
only and droop at ff only, as the specification gives them. early_event is a
listed miss: a 0.18 V event 4.0 us after a 0.45 V event on the same channel
falls in that channel's dead time (4.18 to 4.28 us) and is lost, as the tail
rejection intends; the readout bench's second event at 4.5 us is read at every
corner. slice_peak_error is open with a `tool:` reason: signoff counts it as
met only on the schematic, since its deck holds schematic blocks beside the
drawn slice, and its `slice_peak_error/schematic` item, which runs the
extracted slice, stands in. The four crossings of the corners (`make
crossings`, outside CI) are tabled in `doc/crossings.md`.

## 3 The drawn slice

![Layout of the slice](doc/slice-layout.png)

`layout/slice.tcl` draws the slice in Magic from the kit's device generators,
with no router: device rows with Metal2 stubs up into Metal3 channel tracks
and Metal4 risers between them. The OTA pair is in common centroid in its own
n-well tied to its common source, the comparator pair in common centroid in a
well on its own common source, the 5 pF MIM lies over all devices with its
bottom plate on VSS, and VDD, VSS, VBP, VBN and VBL run across the cell on
Metal3 so that slices abut. The cell is 60 um wide and 3,819.3 um2 (signoff's
figure `slice.area_um2`), against 4,000 um2. Besides signoff's DRC and LVS,
`make rules` runs two own checks on the GDS: the distance of every active area
from a substrate or well tie (LU.b) and the spacing of wide metal, both with
no violation; the planted fault `no_substrate_tie` removes the substrate tie
in a copy and is caught by the first.

Extracted capacitance of the slice's nodes to everything else, summed from
`build/extracted/slice.merged.spice` (typical corner of the extraction):
HOLD 56.9 fF, IN 23.0 fF, OUT 7.4 fF, FB 12.6 fF, the OTA output 23.4 fF, CMP
22.6 fF and the comparator's latch nodes 58.6 and 59.9 fF.

The C_path tally is the capacitance that shares charge with the hold
capacitor during a read: the granted path from the leaf pair node L0 through
M0 to BUS, with both drawn slices of the pair on L0. It comes from the `cpath`
bench of `signoff/slice.toml` (`signoff sim signoff/slice.toml cpath --corner
C`), an AC probe at 1 MHz with L0 at the precharge level, with the extracted
slice and schematic switches, precharge and buffer. It stays under the 100 fF
of the plan at every corner, so C_hold stays at 5 pF.

| Part of C_path | tt | ss | ff |
|---|---|---|---|
| OUT of one slice, its extracted leaf-switch terminal | 8.42 fF | 8.45 fF | 8.39 fF |
| Two slices on L0 | 16.8 fF | 16.9 fF | 16.8 fF |
| Estimated wires on L0, M0 and BUS (10, 15 and 15 fF) | 40.0 fF | 40.0 fF | 40.0 fF |
| Switches, precharge and buffer input (the remainder) | 35.5 fF | 38.7 fF | 32.0 fF |
| C_path | 92.3 fF | 95.6 fF | 88.8 fF |

## 4 Operating points

The amplifiers are biased from the bias cell with 10 uA of IREF. The
input-range margin is VDD less the tail's saturation voltage less the input
pair's source-gate voltage at the highest input (0.45 V, 0.46 V for the
buffer), and must be at least 0.46 V at ss (rows ota_margin, cmpr_margin and
buffer_margin of the `sliceop` bench, in the table above). The bias figures
come from the `biasop` bench (`signoff sim signoff/suktree.toml biasop
--corner tt`, and `ss`), schematic, which backs no row; the comparator's
currents from an operating point of the `cmpr` cell alone at tt.

| Figure | tt | ss |
|---|---|---|
| VBP, VBN | 0.800 V, 0.270 V | 0.620 V, 0.334 V |
| VBL, VMID | 110.1 mV, 305.9 mV | 117.9 mV, 327.4 mV |
| Bias cell, with IREF and the ladder | 61.8 uA | 60.8 uA |
| Buffer, whole | 93.8 uA | 90.8 uA |
| Comparator, CMP low and high | 5.7 uA, 7.6 uA | |
| Peak detector OTA, at balance | about 9 uA | |

The OTA, the comparator and the buffer draw more than the plan's 4, 3 and
80 uA (the pending row supply-current gives the reasons); the power row holds
with 344.7 uW at tt. VBL stays at 0.1 V or more at every corner (102 mV at
ff), so that a channel leaves WAIT in time after a 0.45 V event, which puts
the baseline above the plan's 0.1 V at tt and ss (pending row vbl-level).

## 5 Use

The required tools come with the machine image: ngspice 45, xschem, Magic,
KLayout's Python module, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off command. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list, and is not a sign-off. `tools/setup.sh`
installs the packages that the build needs and checks the rest.

```
bash tools/setup.sh && make readout     # the readout bench at tt, extracted slice: its reads, errors and time
bash tools/setup.sh && make test        # build, pytest, own layout checks, then signoff run of both configurations
make layout extract rules picture       # draw the slice, extract it, run the own layout checks, redraw the picture
make crossings                          # block benches at four crossings of the corners (outside CI), into doc/crossings.md
```

`make test` is the test command that CI (`.ci/run`) calls: it builds the
netlists, the sequencer, the layout and its extraction, runs the pytest
tests, the own layout checks, then `signoff run signoff/slice.toml` and
`signoff run signoff/suktree.toml`, and fails if either fails. CI then prints
`signoff/pending` and its own CPU time.

## 6 Files

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells, one block a schematic: slice, pdota, pdhold, cmpr, chctl, arbnode, tgsw, prech, addrenc, buffer, bias |
| `spice/` | Hand-written upper levels: `tree.spice`, `suktree.spice` |
| `layout/slice.tcl` | The slice drawn in Magic |
| `rtl/readseq.sv` | Read sequencer |
| `benches/` | ngspice decks, the sequencer harness for d_cosim and its wrapper, the mutex command bench |
| `suktree/` | Python measurement code (reads at the falling edge of SAMPLE, the mutex sweep) |
| `tools/` | Set-up, the finger merge of the extracted slice, the own LU.b and wide-metal checks, the layout picture, the GDS marker layers |
| `tests/` | pytest tests; `tests/cases/` holds their inputs with their generators, `tests/faults/` the planted bugs |
| `signoff/` | Configurations, the locked limits (copies), the crossings configuration and the pending list |
| `doc/` | Design review table, notes on design failures, the crossings table and the layout picture |

## 7 Run times

The figures below are ngspice's elapsed time of each run in the `.ci/run` of
commit e31b066 on a clean clone, pinned to two cores (`taskset -c 0,1`),
where signoff ran two simulations at a time on an otherwise idle machine, so
they are close to CPU time. The rows marked (time) are user and system time
of `signoff sim signoff/suktree.toml BENCH --corner C -j 1` under
`/usr/bin/time` from earlier runs beside other simulations, since those
benches print no time of their own.

| Bench | tt | ss | ff |
|---|---|---|---|
| readout (11.6 us, whole circuit) | 861 s | 860 s | 738 s |
| allflags (10.3 us, whole circuit) | 718 s | 723 s | 711 s |
| slicemc, 40 samples | | 1,945 s | |
| latency | 48 s | 48 s | 42 s |
| address fault (latency, patched) | 54 s | 56 s | 45 s |
| mutex, 28 runs each (time) | 114 s | 108 s | 106 s |
| baseline | 98 s | 98 s | 82 s |
| cmprmc, 40 samples | | 196 s | |
| idle | | | 30 s |
| bufstep (time) | 19 s | 20 s | 23 s |
| cmpr, sliceop, droop, bufac, pdac, chctl (time) | under 12 s each | | |
| slicepk (slice configuration, analysis time) | 83 s | 107 s | 90 s |

That CI run ended with exit 0 and `SIGNOFF OPEN` for both configurations in
4,495 s of wall time and 8,633 CPU-s (143.9 min), within the 120 minutes and
the 150 CPU-minutes of the budget. Every whole-circuit run stays under
15 CPU-minutes. The whole-circuit decks there took 12.3 to 14.0 ms of CPU an
iteration, against about 11.7 ms in earlier runs on this machine, so the
same run can come out a few percent faster; the note on simulation cost
gives the measures taken and tried.
