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

Every part of the specification is built, and every leaf cell is drawn: the
channel slice, the bias cell, the buffer, the mutex node, the channel
controller, the address encoder, the path switch and the precharge switch,
each DRC clean, LVS matched and extracted with its capacitances. The drawn
core is signed off on its own (`signoff/core.toml`, `SIGNOFF PASS`). Every
analog bench of the whole IP runs the extracted leaves, except the
comparator benches, which hold the comparator alone as its schematic. The
levels above the leaves, the tree and the top, are hand-written netlists
whose wires between blocks are still estimates, because the analog top is
not drawn yet. The Python model agrees with the transistors within 0.43 mV
at the worst corner against 3 mV. The read sequencer passes its own testbench and reset
test in Icarus and goes through the stock OpenROAD flow with no violation
and positive slack at its slow and fast corners. All planted faults are
caught. The datasheet is `doc/datasheet.md`.

CI (`bash .ci/run`) ends with `SIGNOFF PASS` for the drawn core and
`SIGNOFF OPEN` for the whole IP, as printed at the end of section 6: every
item that failed is on the pending list, so the IP is not signed off. What
stays open is the listed miss early_event, together with the plan's design
targets that are not reached (`signoff/pending`, which CI prints). With the
drawn buffer the IP with its sequencer draws more than 400 uW at tt (pending
row ip-power, section 2). On two cores CI took 100 minutes, within the 120
minutes of the budget, but 193 CPU-minutes against its 150, because the
machine ran the same decks 1.2 to 1.9 times slower than in the runs before
(section 8, pending row ci-cpu).

## 2 Results

The tables below hold every row of the two signoff configurations at each
corner, from the `.ci/run` of commit 6889973 on a clean clone (section 8).
"Extracted" marks the rows whose bench runs every cell of the IP that it
holds as extracted by `make extract`, with the fingers of each device merged.
Signoff prints those rows as met on the schematic, because the kit gates that
drive a bench's controls (and the hold cell in the model's block runs) have no
extracted layout of their own. The tree's estimated wires between the cells
stay in every bench until the top is drawn. "Schematic" marks the comparator
benches, which hold the comparator alone as its schematic, "model" the
figures of the Python model, "routed" those of the sequencer's routed netlist,
and "logic" the sequencer's Icarus benches. Where a row has several cases, the
worst is given. The rows marked own are the project's, beside the
specification's.

The whole IP (`signoff/suktree.toml`) gives the figures below.

| Row | Limit | Netlist | tt | ss | ff |
|---|---|---|---|---|---|
| readout_tt (faults) | 0 | extracted | 0 | | |
| readout (faults) | 0 | extracted | 0 | 0 | 0 |
| all_flags (errors) | 0 | extracted | 0 | 0 | 0 |
| latency | 6 ns, at ss | extracted | | 2.274 ns | |
| peak_error | 15 mV | extracted | 3.227 mV | 3.222 mV | 3.708 mV |
| mismatch, 40 samples | 25 mV, at ss | extracted | | 8.92 mV (sample 34) | |
| settling (steps into 2 pF) | 60 ns | extracted | 38.5 ns | 36.2 ns | 38.7 ns |
| buffer_pm (BUS held as in a read, or INP by an ideal source) | 60 deg | extracted | 72.6 deg | 70.9 deg | 67.5 deg |
| pd_pm (four tracking currents, three inputs) | 45 deg | extracted | 56.7 deg | 55.8 deg | 61.7 deg |
| power, analog part | 400 uW, at tt | extracted | 365.6 uW | | |
| droop (stretch) | 1 mV, at ff | extracted | | | 0.961 mV |
| model_agree | 3 mV | model against extracted | 0.317 mV | 0.316 mV | 0.427 mV |
| seq_bench (failures) | 0 | logic | 0 | | |
| seq_reset (unknown outputs) | 0 | logic | 0 | | |
| seq_route (violations) | 0 | routed | 0 | | |
| seq_slack_slow | 0 ns or more | routed, slow 1.08 V 125 C | 0.378 ns | | |
| seq_slack_fast | 0 ns or more | routed, fast 1.32 V -40 C | 0.128 ns | | |
| hold_share (own) | 2.17 % | model, extracted path | 1.971 % | 1.856 % | 2.106 % |
| queued_error (own) | 15 mV | extracted | 3.871 mV | 3.109 mV | 4.218 mV |
| late_reads (own) | 0 | extracted | 0 | 0 | 0 |
| late_error (own) | 15 mV | extracted | 3.019 mV | 3.247 mV | 3.784 mV |
| mutex (own, 28 skews) | 0 | extracted | 0 | 0 | 0 |
| address (own, lone flags settling on a wrong code) | 0 | extracted | 0 | 0 | 0 |
| cmpr_trips (own) | 10 to 35 mV | schematic | 17.9 to 23.9 mV | 18.6 to 25.4 mV | 17.1 to 22.9 mV |
| cmpr_trips_mismatch (own, 40 samples) | 10 to 35 mV, at ss | schematic | | 12.9 to 30.9 mV | |
| cmpr_hysteresis (own) | 3 mV or more | schematic | 4.25 mV | 4.25 mV | 4.00 mV |
| cmpr_delay (own, 10 mV overdrive) | 100 ns | schematic | 55.6 ns | 57.7 ns | 53.0 ns |
| baseline_error (own) | 15 mV | extracted | 3.027 mV | 3.052 mV | 4.092 mV |
| baseline_missed (own) | 0 | extracted | 0 | 0 | 0 |
| dead_time (own) | 4.3 us | extracted | 4.206 us | 4.181 us | 4.280 us |
| vbl_shift (own) | 5 mV | extracted | 2.19 mV | 1.69 mV | 2.76 mV |
| after_clear_read (own, 80 mV pulse 0.5 us after a clear, flagged) | 0 | extracted | 0 | 0 | 0 |
| early_event (own, listed miss) | 0 | extracted | 1, pending | 1, pending | 1, pending |
| ota_margin (own) | 0.46 V | extracted | 0.629 V | 0.523 V | 0.576 V |
| cmpr_margin (own) | 0.46 V | extracted | 0.672 V | 0.507 V | 0.868 V |
| buffer_margin (own) | 0.46 V | extracted | 0.725 V | 0.544 V | 0.932 V |
| buffer_pm_read (own, BUS held as in a read) | 60 deg | extracted | 72.6 deg | 70.9 deg | 67.5 deg |
| mismatch_flag_lead (own, FLAG before the read, 40 samples) | 0 ns or more, at ss | extracted | | 271.2 ns (sample 19) | |
| idle_error (own) | 15 mV, at ff | extracted | | | 4.217 mV |
| idle_false_starts (own, 200 us idle) | 0, at ff | extracted | | | 0 |
| idle_hold_drift (own, 200 us idle) | 5 mV, at ff | extracted | | | 0.031 mV |

The drawn core (`signoff/core.toml`) gives the figures below, each from a
short bench of one drawn cell, or of the slice on the loaded path for
slice_peak_error, with every cell of the bench extracted.

| Row | Limit | Netlist | tt | ss | ff |
|---|---|---|---|---|---|
| slice_peak_error | 15 mV | extracted | 3.308 mV | 2.989 mV | 3.590 mV |
| tgsw_ron (own, A at 0.15 and 0.45 V) | 10 kOhm | extracted | 3.65 kOhm | 6.71 kOhm | 3.12 kOhm |
| slice_flag_lead (own, FLAG before the read) | 0 ns or more | extracted | 396.7 ns | 360.1 ns | 455.1 ns |
| prech_residual (own, BUS less VMID after 80 ns) | 4.6 mV | extracted | 0.001 mV | 0.003 mV | 0.001 mV |
| addrenc_codes (own, wrong bits) | 0 | extracted | 0 | 0 | 0 |
| arbnode_pair (own, contested pair, faults) | 0 | extracted | 0 | 0 | 0 |
| chctl_states (own, wrong outputs) | 0 | extracted | 0 | 0 | 0 |
| buffer_offset (own) | -1.5 to 1.5 mV | extracted | 0.182 mV | 0.212 mV | 0.311 mV |
| buffer_slew (own) | 15 V/us or more | extracted | 17.19 V/us | 15.86 V/us | 16.97 V/us |
| bias_vbl (own, 10 us after a ramp from zero) | 100 to 150 mV | extracted | 109.9 mV | 116.3 mV | 102.7 mV |
| bias_vmid (own, the same) | 273 to 328 mV | extracted | 305.4 mV | 323.0 mV | 285.4 mV |

The lone-request latency and the mismatch are held at ss only, power at tt
only and droop at ff only, as the specification gives them. early_event is a
listed miss: a 0.18 V event 4.0 us after a 0.45 V event on the same channel
falls in that channel's dead time (4.18 to 4.28 us) and is lost, as the tail
rejection intends; the readout bench's second event at 4.5 us is read at every
corner. The sequencer's rows run once, at no corner of their own: its flow
times the routed netlist at the kit's slow and fast libraries itself. The
power row holds the analog part only, because the sequencer runs in d_cosim.
The routed sequencer adds 48.9 uW at tt with one read per microsecond
(`seqflow`), so the IP draws 414.5 uW against 400 uW, since the drawn buffer
draws 111.1 uA (pending row ip-power). The four crossings of the corners
(`make crossings`, outside CI, at commit 38f5a32) are tabled in
`doc/crossings.md`.

## 3 The drawn cells

![The slice, buffer and bias cell](doc/cells-analog.png)

![arbnode, chctl, addrenc, tgsw and prech](doc/cells-logic.png)

Every leaf cell is drawn in Magic by one short script in `layout/`, from the
kit's device generators and the kit's standard cells (read from the kit's
GDS), with the drawing primitives shared in `layout/draw.tcl` and no router:
device rows with Metal2 stubs into Metal3 channel tracks and Metal4 risers
between them. Each cell is DRC clean and LVS matched in
`signoff/core.toml`, and its extraction, with the fingers of each device
merged (`tools/merge_fingers.py`), replaces its schematic in every deck of
`signoff/suktree.toml`. Besides signoff's checks, `make rules` runs two own
checks on every GDS: the distance of every active area from a substrate or
well tie (LU.b) and the spacing of wide metal, both with no violation. The
planted fault `no_substrate_tie` removes the slice's substrate tie in a copy
and is caught by the first. The cells are listed below.

| Cell | Outline | Area | Matching and placement |
|---|---|---|---|
| slice | 60.00 x 63.66 um | 3,819.3 um2 | OTA and comparator pairs in common centroid with a dummy finger at each end, their wells 2 um or more from both halves; 5 pF MIM over every device row; VDD, VSS, VBP, VBN and VBL across on Metal3, so that slices abut; IN on the upper edge, OUT on the lower edge, the odd slice of a pair mirrored |
| buffer | 122.24 x 28.11 um | 3,435.6 um2 | Input pair in common centroid with dummies in its own n-well on TAIL, mirror load interleaved, Miller MIM over the second stage |
| bias | 161.77 x 28.30 um | 4,578.1 um2 | Mirror units interleaved, ladder segments side by side with a dummy segment at each end, every MIM over the devices |
| arbnode | 22.08 x 8.00 um | 176.6 um2 | The NAND pair and its filter drawn as mirror images about the VDD rail, the cross-coupling on two equal Metal4 risers |
| chctl | 34.08 x 4.39 um | 149.6 um2 | One row of kit cells |
| addrenc | 19.68 x 4.39 um | 86.4 um2 | One row of kit cells |
| tgsw | 5.04 x 10.65 um | 53.7 um2 | NMOS and PMOS side by side, the leaf switch's devices, an empty track between A and B |
| prech | 4.56 x 4.39 um | 20.0 um2 | One MOS and one kit cell |

The cells add up to 41,430 um2 for the eight channels, against the 45,000
um2 of the analog top, which is not drawn yet. The floorplan note
(`doc/floorplan.md`) gives the area table, the outline and the extracted
pair node. Extracted capacitance of the slice's nodes to everything else
(typical corner of the extraction): HOLD 56.8 fF, IN 23.8 fF, OUT 11.2 fF, FB
12.3 fF, the OTA output 23.2 fF, CMP 20.5 fF and the comparator's latch nodes
58.2 and 60.1 fF.

The C_path tally is the capacitance that shares charge with the hold
capacitor during a read: the granted path from the leaf pair node L0 through
M0 to BUS, with both drawn slices of the pair on L0. It comes from the
`cpath` bench (`signoff sim signoff/core.toml cpath --corner C`), an AC probe
at 1 MHz with L0 at the precharge level, with every leaf drawn and the
tree's estimated wires, and from a copy of that deck with the wires of L0
and M0 from the extracted pair node (`make pairnode`, 2.07 and 5.28 fF), both
at commit 5a88efa.

| Part of C_path | tt | ss | ff |
|---|---|---|---|
| OUT of one slice, its extracted leaf-switch terminal | 12.21 fF | 12.24 fF | 12.19 fF |
| C_path, estimated wires of 10, 15 and 15 fF on L0, M0 and BUS | 104.2 fF | 107.7 fF | 100.5 fF |
| C_path, L0 and M0 from the pair node, BUS estimated | 86.5 fF | 88.3 fF | 84.6 fF |

With the pair node's wires C_path stays under the 100 fF of the plan at
every corner, so C_hold stays at 5 pF. The redrawn slice's OUT, which now
runs to the lower edge for the path corridor, carries 3.8 fF more than
before (pending row c-path).

## 4 Operating points

The amplifiers are biased from the bias cell with 10 uA of IREF. The
input-range margin is VDD less the tail's saturation voltage less the input
pair's source-gate voltage at the highest input (0.45 V, 0.46 V for the
buffer), and must be at least 0.46 V at ss (rows ota_margin, cmpr_margin and
buffer_margin of the `sliceop` bench, in the tables above). The bias figures
come from the `biasop` bench (`signoff sim signoff/suktree.toml biasop
--corner C` at commit 71b8b5f, drawn bias cell and buffer extracted), which
backs no row; the comparator's currents from an operating point of the `cmpr`
cell alone at tt.

| Figure | tt | ss | ff |
|---|---|---|---|
| VBP, VBN | 0.800 V, 0.270 V | 0.620 V, 0.334 V | 1.005 V, 0.187 V |
| VBL, VMID | 110.1 mV, 305.9 mV | 117.9 mV, 327.4 mV | 102.2 mV, 284.0 mV |
| Bias cell, with IREF and the ladder | 61.8 uA | 60.8 uA | 62.7 uA |
| Buffer, whole | 111.1 uA | 112.1 uA | 110.0 uA |
| Comparator, CMP low and high | 5.7 uA, 7.6 uA | | |
| Peak detector OTA, at balance | about 9 uA | | |

The OTA, the comparator and the buffer draw more than the plan's 4, 3 and
80 uA (the pending row supply-current gives the reasons); the power row holds
with 365.6 uW at tt for the analog part. VBL stays at 0.1 V or more at every
corner, so that a channel leaves WAIT in time after a 0.45 V event, which puts
the baseline above the plan's 0.1 V at tt and ss (pending row vbl-level).

## 5 The model and the sequencer

`suktree/model.py` predicts the peak error of a read as the sum of its terms
(capture gain and offset, droop, charge sharing with the path, the leaf
switch's charge, the buffer's offset and settling), with parameters from short
block runs at each corner that the `model` command bench makes
(`benches/model/`). It is compared with a nominal run of three slices on the
loaded path, never fitted to it. It also estimates the read noise from
`.noise` and the event loss under Poisson arrivals; `doc/model.md` gives its
equations, parameters and results, and the datasheet its curves.

The read sequencer (`rtl/readseq.sv`) runs its read cycle from a gated clock,
so that only the VALID synchronizer is clocked between reads. `seqtb` checks
it cycle by cycle against a reference model of the read cycle, `seqreset`
counts unknown outputs after reset, and `flow/seqflow.sh` takes it through the
stock OpenROAD flow on ihp-sg13g2 with a 5% derate, times the routed netlist
at the slow and fast corners and reports its power from a gate-level run at
one read per microsecond.

## 6 Use

The required tools come with the machine image: ngspice 45, xschem, Magic,
KLayout's Python module, Icarus Verilog, OpenROAD and Yosys with
OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list, and is not a sign-off. `tools/setup.sh`
installs the packages that the build needs and checks the rest.

```
bash tools/setup.sh && make readout     # the readout bench at tt on the drawn leaves: its reads, errors and time
bash tools/setup.sh && make test        # build, pytest, own layout checks, then signoff run of both configurations
make layout extract rules picture       # draw every leaf, extract it, run the own layout checks, redraw the pictures
make pairnode                           # the trial pair node of the floorplan, drawn and extracted (doc/floorplan.md)
make crossings                          # block benches at four crossings of the corners (outside CI), into doc/crossings.md
make stress RUN="commit X"              # seeded stress runs of the whole circuit (outside CI), into doc/stress.md
make deadtime                           # the dead time over 40 mismatch samples at ff (outside CI), into doc/deadtime.md
make plots RUN="CI run of commit X"     # datasheet curves from build/signoff/suktree of a whole run (needs matplotlib)
```

`make test` is the test command that CI (`.ci/run`) calls: it builds the
netlists, the sequencer, the layout and its extraction, runs the pytest
tests, the own layout checks, then `signoff run signoff/core.toml` and
`signoff run signoff/suktree.toml`, and fails if either fails. CI then prints
`signoff/pending` and its own CPU time. The last lines of the two signoff
runs in the CI run of section 8 were:

```
SIGNOFF PASS core: 5 passed; not applicable: lock, lef, rebuilt, goals
SIGNOFF OPEN suktree (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
```

That clone stood where signoff finds no locked originals to compare, so its
lock check was not applicable; `signoff lock` in the working checkout of
the same commit passed.

## 7 Files

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells, one block a schematic: slice, pdota, pdhold, cmpr, chctl, arbnode, tgsw, prech, addrenc, buffer, bias |
| `spice/` | Hand-written upper levels: `tree.spice`, `suktree.spice` |
| `layout/` | One Magic script per drawn leaf (slice, buffer, bias, arbnode, chctl, addrenc, tgsw, prech), the shared drawing primitives `draw.tcl`, and the trial pair node in `trial/` |
| `rtl/readseq.sv` | Read sequencer |
| `flow/` | The sequencer's stock OpenROAD flow: script, settings, constraints, timing and the activity testbench |
| `benches/` | ngspice decks, the sequencer harness for d_cosim and its wrapper, the sequencer's testbenches, the mutex and model command benches with the model's block decks, and the stress decks with their generator (`stress.py`, `stress/`) |
| `suktree/` | Python model and measurement code (reads at the falling edge of SAMPLE, the mutex sweep, the model's block measurements) |
| `tools/` | Set-up, the finger merge of the extracted cells, the own LU.b and wide-metal checks, the layout pictures, the datasheet's curves, the GDS marker layers |
| `tests/` | pytest tests; `tests/cases/` holds their inputs with their generators, `tests/faults/` the planted bugs |
| `signoff/` | The configurations of the drawn core and of the whole IP, the locked limits (copies), the crossings, stress and dead-time configurations, and the pending list |
| `doc/` | Datasheet with its curves, the model's document, the floorplan note, design review table, notes on design failures, the crossings, stress and dead-time tables, and the layout pictures |

## 8 Run times

The figures below are ngspice's elapsed time of each run in the `.ci/run` of
commit 6889973 on a clean clone with an empty HOME, pinned to two cores
(`taskset -c 6,7`), where signoff ran two simulations at a time and no other
simulation ran on the machine, so they are close to CPU time. The model bench
prints its own ngspice CPU time. The rows marked (files) are the time from a
run's deck to its last log in that run, for benches that print no time of
their own, and slicepk, whose deck prints the time of its last transient
only.

| Bench | tt | ss | ff |
|---|---|---|---|
| readout (11.6 us, whole circuit) | 905 s | 928 s | 928 s |
| allflags (10.3 us, whole circuit) | 938 s | 957 s | 959 s |
| slicemc, 40 samples | | 2,902 s | |
| slicepk (drawn core, three peaks, files) | 381 s | 393 s | 353 s |
| cmprmc, 40 samples | | 244 s | |
| mutex, 28 runs each (files) | 115 s | 95 s | 117 s |
| model (ngspice CPU, its slicemc run 53 to 70 s of it) | 86 s | 83 s | 98 s |
| baseline | 83 s | 83 s | 65 s |
| latency | 53 s | 71 s | 62 s |
| idle | | | 39 s |
| bufstep (files) | 26 s | 22 s | 16 s |
| cmpr, sliceop, droop, bufac, pdac, holdshare and the other benches of the drawn core | under 12 s each | | |
| seqflow (user and system time, once, in a `signoff sim` beside other runs, at commit 71b8b5f) | 80 s | | |
| seqtb, seqreset (time, once) | under 2 s each | | |

That CI run ended with exit 0, `SIGNOFF PASS` for the drawn core and
`SIGNOFF OPEN` for the whole IP in 6,029 s of wall time and 11,597 CPU-s
(193 min). The wall time is within the 120 minutes of the budget, but the
CPU time exceeds its 150 CPU-minutes, and readout and allflags each exceed
the 15 CPU-minutes of a whole-circuit run (pending row ci-cpu). The work is
about the same as before: readout at tt takes 68,067 iterations, and 67,788 with
the buffer before its shorter Rnull, and allflags at tt 66,961 against
66,663. The machine was slower. The whole-circuit decks took 13.3 to 14.8 ms
of CPU an iteration, against 10.2 to 11.5 ms in the `.ci/run` of commit
70c7d4c (7,948 CPU-s, 132 min, on the same two cores), and the latency deck,
whose netlist is unchanged since that run, took 53 to 71 s against 35 to
39 s, and cmprmc, which holds the comparator alone, 244 s against 145 s. Run outside CI after it, readout and allflags at tt with the earlier
buffer took 1,035 and 1,050 s, and a fixed Python loop took 1.9 to 3.6 s of
CPU on idle cores of the same machine from one run to the next.
