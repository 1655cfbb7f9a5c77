# suktree datasheet

Eight-channel asynchronous peak-readout multiplexer, IHP SG13G2

## 1 Design

suktree reads eight detector channels out to one shared ADC. Each channel
holds the peak of its CR-RC shaped pulse on a 5 pF MIM capacitor and raises a
flag once the pulse has fallen past that peak by the comparator's threshold. A
clockless tree of seven mutex nodes grants one flagged channel at a time, so a
lone flag gives a valid address within a few gate delays and any number of
simultaneous flags is served one by one. The grants close a matching tree of
transmission gates to a two-stage Miller buffer in unity gain, which drives
the ADC's 2 pF, and they are encoded into a 3-bit address. A sequencer clocked
at 50 MHz waits a settling count set by static pins, strobes the ADC, then
clears the channel and discharges its hold.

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

The analog top (`suktree`) is built from sg13_lv MOS devices, cap_cmim, rppd
and rhigh resistors and kit standard cells. Every leaf cell is drawn and
extracted (section 9); the levels above them, the tree and the top, are
hand-written netlists with estimated wires until the top is drawn. The read
sequencer (`readseq`) is synthesisable SystemVerilog.

The operating conditions are listed below. Every figure of this datasheet is
given at the three corners of the table unless a row names one.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 C | typical |
| ss | slow | 1.08 V | 0 C | worst-speed |
| ff | fast | 1.32 V | 85 C | best-speed |

## 2 Pins

The pins of the analog top and of the sequencer are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IN0 to IN7 | in | CR-RC pulses with 1 us peaking on a 0 V baseline, peaks 0.15 to 0.45 V |
| IREF | in | 10 uA reference current flowing into the block |
| VOUT | out | Held peak of the granted channel into the ADC (2 pF, sampled on the falling edge of SAMPLE) |
| ADDR2 to ADDR0, VALID | out | Address of the granted channel, and its validity |
| CONNECT, PRE | in | Close the granted leaf switch, or precharge the tree to VMID |
| CLR0 to CLR7 | in | Clear the flag of a channel and discharge its hold |
| RST | in | Reset of the arbiter's pointer bits |
| CLK | in (readseq) | 50 MHz sequencer clock |
| RST_N | in (readseq) | Active-low reset. RST_N low holds every CLR high, so after RST_N rises every channel ignores its input until HOLD has risen above that input by the comparator's rising trip. A pulse that starts before then is lost (section 3.1). |
| SETTLE2 to SETTLE0 | in (readseq) | Static settling count, SETTLE + 1 cycles of CONNECT before SAMPLE falls |
| SAMPLE | out (readseq) | ADC strobe, one cycle wide, the ADC samples on its falling edge |

CONNECT, PRE, CLR0 to CLR7 and RST are driven by the sequencer, and VALID and
ADDR2 to ADDR0 go back to it.

## 3 Operation

### 3.1 Channel

A channel in IDLE holds HOLD at the baseline VBL through a switch and about
100 kOhm of rhigh. When its input rises past HOLD less the comparator's
threshold, the channel starts tracking: the baseline switch opens and the peak
detector's PMOS common-source device charges HOLD. Once the input falls below
the held peak by the threshold, FLAG is raised and charging stops, so a later
pulse cannot add to a held peak. A read clears the flag and discharges HOLD to
VSS, never into VBL, and the channel waits in WAIT before it can track again,
so the tail of a pulse that was read cannot trigger it twice.

A clear leaves HOLD at VSS, and HOLD returns to VBL through the baseline
resistor with a time constant near 0.46 us. After a clear a channel ignores
its input until HOLD has risen above that input by the comparator's rising
trip. A pulse that starts before then is lost. This holds for every channel
after RST_N rises. Once the channel has left WAIT, the trigger level lies
below the one of section 10 by VBL less HOLD until HOLD is back, as listed
below from the baseline bench at ss (channel c after its clear, in the CI
run of section 4, every cell of the bench extracted). An 80 mV pulse that starts 0.5 us after a clear is not
flagged (own row after_clear_read, section 4).

| Time since the clear | 0.5 us | 1.0 us | 1.5 us | 2.0 us |
|---|---|---|---|---|
| Trigger level below its settled value, ss | 53.3 mV | 30.0 mV | 16.9 mV | 9.5 mV |

A pile-up whose sum passes the 0.45 V input range is held as far as the
peak detector can follow it and read as one event. In the seeded stress runs
(`make stress`, `doc/stress.md`) a pile-up of two 0.45 V pulses 0.1 us apart,
whose sum reaches 0.899 V, was read as 0.839 V at tt, 0.712 V at ss and
0.887 V at ff, and sums up to 1.36 V were read as at most 0.88 V at tt,
0.71 V at ss and 1.09 V at ff. At ss such a read can lie nearer an earlier,
smaller peak of the same channel than the pile-up's own. The pile-up's
longer tail keeps the channel in WAIT for longer, after which it reads its
next event normally: a 0.3 V event 6.2 us after the pile-up was read within
0.44 mV at every corner.

### 3.2 Arbitration

Each of the seven mutex nodes passes the OR of its two requests upward and
grants the winner of its mutex downward, gated by its own grant. The root's
grant is tied high. A pointer bit per node serves the other side first when
both request, and a grant is never withdrawn while its request holds. The
leaf grants are one-hot, and `addrenc` turns them into ADDR and VALID. The
lone-request latency from FLAG to a valid address is 2.27 ns at ss on the
worst path (section 4).

### 3.3 Read cycle

The sequencer starts a read whenever VALID is high after its two-flop
synchronizer. One read takes 9 + SETTLE cycles of 20 ns, as listed below.

| Step | Cycles | Action |
|---|---|---|
| Synchronize | 2 | VALID passes two flip-flops and ADDR is latched |
| Open precharge | 1 | PRE falls, the upper switches of the granted path stay closed |
| Connect | SETTLE + 1 | CONNECT rises and the hold drives BUS and the buffer. SAMPLE is high in the last cycle. |
| After sample | 1 | SAMPLE has fallen and the ADC has taken VOUT and ADDR |
| Disconnect | 1 | CONNECT falls |
| Clear | 2 | PRE rises and CLR of the latched address is high, the flag falls and the tree grants the next request |
| Release | 1 | CLR falls and HOLD returns to VBL |

SETTLE must be 2 or more. SAMPLE falls (SETTLE + 1) cycles of 20 ns after
CONNECT rises, so SETTLE 0 samples after 20 ns, before the buffer has settled
to 1 mV, and SETTLE 1 after 40 ns, which leaves little margin on its
settling (36.2 to 38.7 ns at the three corners, row settling in section 4).
SETTLE 2 samples after 60 ns, within the buffer's 60 ns settling limit.

PRE and CONNECT never overlap, and SAMPLE falls one cycle before CONNECT.
With the default SETTLE of 3 a read takes 240 ns and SAMPLE falls 80 ns after
CONNECT rises, so eight queued flags are read in about 2 us. RST_N low puts
the outputs in their reset state (PRE high, CONNECT and SAMPLE low, every CLR
and RST high).

### 3.4 Sequencer

The sequencer holds 24 flip-flops: two synchronize VALID and the rest run the
read cycle from a clock gated by a latch and an AND gate. The gate opens while
the synchronized VALID is high, while a read runs and in the first cycle after
reset, so only the synchronizer and the gate see every clock edge between
reads. It is placed and routed by the stock OpenROAD flow on ihp-sg13g2
(`flow/seqflow.sh`) with a 5% derate. The routed figures are listed below,
from the `seqflow` bench of the `.ci/run` of commit 70c7d4c.

| Figure | Value |
|---|---|
| Routing and antenna violations | 0 |
| Worst slack at slow (1.08 V, 125 C), setup and hold | 8.483 ns setup, 0.378 ns hold |
| Worst slack at fast (1.32 V, -40 C), setup and hold | 9.259 ns setup, 0.128 ns hold |
| Cell area, utilization | 2,665 um2 of cells, 49% of a 5,481 um2 core |
| Power at typical (1.2 V, 25 C), one read per microsecond | 48.9 uW |

Its own testbench (`seqtb`) compares every output with a reference model of
the read cycle at each falling clock edge over 104 reads: every SETTLE value,
queued grants, VALID falling and ADDR moving during a read, and reset in every
step. It found no failure. With RST_N low and every input unknown, no output
is unknown (`seqreset`).

## 4 Electrical characteristics

The rows of the specification are listed below with their limits and their
worst value at each corner. The figures come from the `.ci/run` of commit
6889973 on a clean clone. "Extracted" marks the rows whose bench runs every
cell of the IP that it holds as extracted from its layout, with the tree's
estimated wires between the cells, "schematic" the comparator benches, which
hold the comparator alone as its schematic, "model" the figures of the Python
model, "routed" those of the sequencer's routed netlist, and "logic" its
Icarus testbenches. The margin is the distance of the worst corner from the
limit.

| Row | Limit | Source | tt | ss | ff | Margin |
|---|---|---|---|---|---|---|
| readout_tt, reads missing, extra or misaddressed | 0 | extracted | 0 | | | |
| readout, the same at every corner | 0 | extracted | 0 | 0 | 0 | |
| all_flags, eight flags at once | 0 | extracted | 0 | 0 | 0 | |
| latency, lone flag to address | 6 ns, at ss | extracted | | 2.274 ns | | 3.73 ns |
| peak_error, peaks 0.15 to 0.45 V | 15 mV | extracted | 3.227 mV | 3.222 mV | 3.708 mV | 11.29 mV |
| mismatch, 40 samples | 25 mV, at ss | extracted | | 8.92 mV | | 16.08 mV |
| settling, 0.3 V steps into 2 pF to 1 mV | 60 ns | extracted | 38.5 ns | 36.2 ns | 38.7 ns | 21.3 ns |
| buffer_pm, BUS held as in a read or by an ideal source | 60 deg or more | extracted | 72.6 deg | 70.9 deg | 67.5 deg | 7.5 deg |
| pd_pm, peak detector loop | 45 deg or more | extracted | 56.7 deg | 55.8 deg | 61.7 deg | 10.8 deg |
| power, analog part, one event per microsecond | 400 uW, at tt | extracted | 365.6 uW | | | 34.4 uW (the sequencer's 48.9 uW exceeds it, section 8) |
| droop over 10 us (stretch) | 1 mV, at ff | extracted | | | 0.961 mV | 0.04 mV |
| model_agree | 3 mV | model against extracted | 0.317 mV | 0.316 mV | 0.427 mV | 2.57 mV |
| seq_bench, failures | 0 | logic | 0 | | | |
| seq_reset, unknown outputs | 0 | logic | 0 | | | |
| seq_route, routing and antenna violations | 0 | routed | 0 | | | |
| seq_slack_slow | 0 ns or more | routed | 0.378 ns | | | 0.378 ns |
| seq_slack_fast | 0 ns or more | routed | 0.128 ns | | | 0.128 ns |
| slice_peak_error, the drawn core | 15 mV | extracted | 3.308 mV | 2.989 mV | 3.590 mV | 11.41 mV |

The project's own rows are listed below. They hold the cases of the design
review (the readout's queued and late reads, the comparator, the input-range
margins, the baseline, the dead time and the idle channel) and the short
benches of the drawn core, one for each drawn cell.

| Row | Limit | Source | tt | ss | ff | Margin |
|---|---|---|---|---|---|---|
| queued_error, eight 0.45 V peaks at once | 15 mV | extracted | 3.871 mV | 3.109 mV | 4.218 mV | 10.78 mV |
| late_reads, eight 0.15 V peaks at SETTLE = 7 | 0 | extracted | 0 | 0 | 0 | |
| late_error, the same reads | 15 mV | extracted | 3.019 mV | 3.247 mV | 3.784 mV | 11.22 mV |
| mutex, 28 skews through zero | 0 | extracted | 0 | 0 | 0 | |
| address, lone flags on a wrong code | 0 | extracted | 0 | 0 | 0 | |
| cmpr_trips | 10 to 35 mV | schematic | 17.9 to 23.9 mV | 18.6 to 25.4 mV | 17.1 to 22.9 mV | 7.1 mV |
| cmpr_trips_mismatch, 40 samples | 10 to 35 mV, at ss | schematic | | 12.9 to 30.9 mV | | 2.9 mV |
| cmpr_hysteresis | 3 mV or more | schematic | 4.25 mV | 4.25 mV | 4.00 mV | 1.00 mV |
| cmpr_delay, 10 mV overdrive | 100 ns | schematic | 55.6 ns | 57.7 ns | 53.0 ns | 42.3 ns |
| baseline_error, reads next to clears | 15 mV | extracted | 3.027 mV | 3.052 mV | 4.092 mV | 10.91 mV |
| baseline_missed | 0 | extracted | 0 | 0 | 0 | |
| dead_time after a 0.45 V event | 4.3 us | extracted | 4.206 us | 4.181 us | 4.280 us | 0.020 us |
| vbl_shift | 5 mV | extracted | 2.19 mV | 1.69 mV | 2.76 mV | 2.24 mV |
| after_clear_read, an 80 mV pulse 0.5 us after a clear flagged | 0 | extracted | 0 | 0 | 0 | |
| early_event, listed miss | 0 | extracted | 1 | 1 | 1 | open (section 10) |
| ota_margin | 0.46 V or more | extracted | 0.629 V | 0.523 V | 0.576 V | 0.063 V |
| cmpr_margin | 0.46 V or more | extracted | 0.672 V | 0.507 V | 0.868 V | 0.047 V |
| buffer_margin | 0.46 V or more | extracted | 0.725 V | 0.544 V | 0.932 V | 0.084 V |
| buffer_pm_read, BUS held as in a read | 60 deg or more | extracted | 72.6 deg | 70.9 deg | 67.5 deg | 7.5 deg |
| mismatch_flag_lead, FLAG before the read, 40 samples | 0 ns or more, at ss | extracted | | 271.2 ns | | 271.2 ns |
| idle_error after 200 us idle | 15 mV, at ff | extracted | | | 4.217 mV | 10.78 mV |
| idle_false_starts, TRK or FLAG in 200 us idle | 0, at ff | extracted | | | 0 | |
| idle_hold_drift over 200 us idle | 5 mV, at ff | extracted | | | 0.031 mV | 4.97 mV |
| hold_share, C_path / (C_hold + C_path) | 2.17 % | model, extracted path | 1.971 % | 1.856 % | 2.106 % | 0.064 % |
| slice_flag_lead, FLAG before the read, the drawn core | 0 ns or more | extracted | 396.7 ns | 360.1 ns | 455.1 ns | 360.1 ns |
| tgsw_ron, A at 0.15 and 0.45 V | 10 kOhm | extracted | 3.65 kOhm | 6.71 kOhm | 3.12 kOhm | 3.29 kOhm |
| prech_residual, BUS less VMID after 80 ns | 4.6 mV | extracted | 0.001 mV | 0.003 mV | 0.001 mV | 4.6 mV |
| addrenc_codes, wrong bits | 0 | extracted | 0 | 0 | 0 | |
| arbnode_pair, contested pair on one node | 0 | extracted | 0 | 0 | 0 | |
| chctl_states, wrong outputs | 0 | extracted | 0 | 0 | 0 | |
| buffer_offset | -1.5 to 1.5 mV | extracted | 0.182 mV | 0.212 mV | 0.311 mV | 1.19 mV |
| buffer_slew, 20 to 80 % of 0.3 V into 2 pF | 15 V/us or more | extracted | 17.19 V/us | 15.86 V/us | 16.97 V/us | 0.86 V/us |
| bias_vbl, 10 us after a supply ramp from zero | 100 to 150 mV | extracted | 109.9 mV | 116.3 mV | 102.7 mV | 2.7 mV |
| bias_vmid, the same | 273 to 328 mV | extracted | 305.4 mV | 323.0 mV | 285.4 mV | 5.0 mV |

The peak error of every read of the readout bench (ten reads, peaks of 0.15
to 0.45 V) is plotted below at each corner, with the model's prediction at
0.15, 0.3 and 0.45 V. It falls with the peak, because the charge that the hold
shares with the path, which sits near VMID, changes sign across the range.

![Peak error against peak](plots/peak-error.png)

The buffer's step response into 2 pF and its loop gain at 0.3 V in, from the
`bufstep` and `bufac` benches (drawn buffer and bias cell, extracted), are
plotted below. The loop is broken at INN, with BUS held as in a read by
channel 0's hold through its leaf switch and the granted path. The
buffer_pm row also takes a copy of the loop whose INP an ideal source holds,
and the worst of both is given above.

![Buffer step and loop gain](plots/buffer.png)

The spread of the 120 reads of the mismatch bench (40 samples of three
slices, the path, precharge and buffer at ss, every cell extracted) is
plotted below. The largest is 8.92 mV (sample 34), against 25 mV.

![Mismatch spread](plots/mismatch.png)

## 5 Dead time and event loss

The dead time of a channel runs from the start of its pulse to the end of
WAIT, when the channel can track again. After a 0.45 V pulse it is limited by
the pulse's own tail, which must fall below VBL less the comparator's rising
trip. The baseline bench (every cell extracted, with two clears on other
channels just before) gives 4.206, 4.181 and 4.280 us at tt, ss and ff,
against the 4.3 us of the design.
A second event that starts within the dead time rides on the tail and is lost
(the listed miss early_event in section 10).

Comparator mismatch moves the rising trip, and with it the exit level and the
dead time. Over 40 mismatch samples at ff (`make deadtime`, `doc/deadtime.md`,
the slice extracted and the other blocks as schematics) the dead time after a
0.45 V event spreads from 4.14 to 4.38 us, median 4.29 us, and 18 samples
exceed 4.3 us. On the worst sample (4.38 us) the event 4.5 us after the
0.45 V event, where the readout bench places its second one, is still read.

Event loss under Poisson arrivals on all eight channels comes from the model
(`model` bench of the `.ci/run` of commit 6889973): an event-level
simulation of 20,000 events a channel with a fixed seed, each taken as
0.45 V, with the dead time of the model's own exit deck (4.164, 4.073 and
4.258 us at tt, ss and ff), the flag delay, the release after a read, and one
reader that takes 12 cycles of 20 ns a read. The dead time is paralyzable, because a lost event's
tail keeps the channel dead, and the simulation follows 1 - exp(-n t_dead)
within 0.13 points. The queue adds almost nothing: at 100 kcps a channel the
reader waits 26 ns on average. The loss at the typical corner is listed below
and plotted after it.

| Rate per channel | Events lost | 1 - exp(-n t_dead) | Reads of piled-up events |
|---|---|---|---|
| 1 kcps | 0.42 % | 0.42 % | 0.13 % |
| 10 kcps | 4.07 % | 4.08 % | 1.39 % |
| 50 kcps | 18.92 % | 18.79 % | 5.65 % |
| 100 kcps | 34.16 % | 34.06 % | 8.96 % |
| 200 kcps | 56.53 % | 56.51 % | 11.07 % |
| 500 kcps | 87.52 % | 87.53 % | 6.44 % |

At 100 kcps a channel the loss is 34.16, 33.57 and 34.81 % at tt, ss and ff.

![Event loss against rate](plots/event-loss.png)

## 6 Noise

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the noise of a read is an estimate from `.noise` (model bench,
KLU off). The hold keeps the noise that the tracking loop leaves on it when
charging stops, taken as the noise at HOLD of a slice tracking a DC input with
a thirtieth of the steepest tracking current, integrated from 1 kHz to
10 GHz, the worst of 0.15, 0.3 and 0.45 V. The buffer adds its own noise and
that of the path at VOUT, which the ADC's 2 pF samples. The two add in power.
The kit's rppd resistors carry their thermal noise in `.noise`, which the bench
checks on two in series at every corner. The estimates below come from the
model bench of the `.ci/run` of commit 6889973.

| Figure (model, from `.noise`) | tt | ss | ff |
|---|---|---|---|
| kT/C of the hold | 28.8 uV | 26.2 uV | 33.1 uV |
| Hold while tracking | 123.7 uV | 130.7 uV | 136.9 uV |
| Buffer and path at VOUT | 315.0 uV | 316.1 uV | 324.5 uV |
| Read noise, rms | 338.4 uV | 342.0 uV | 352.2 uV |

The read noise is about 0.35 mV rms, small beside the peak error. No
figure of section 4 includes noise, because a transient has none.

## 7 Droop and the settling count

A held peak droops while it waits for its read, and the wait of the last
of eight queued flags grows with SETTLE. A lone read takes 9 + SETTLE cycles,
and queued reads follow each other every SETTLE + 8 cycles, because the
synchronizer of the next read overlaps the release of the last. The eighth of
eight simultaneous flags is therefore sampled about (8 SETTLE + 61) cycles
after the flags rise. The droop estimate below takes the hold's slope from the
droop bench at ff and 85 C (every cell extracted, 0.961 mV over 10 us, the
specification's stretch row), where leakage is largest.

| SETTLE | Lone read | Queued reads apart | Eighth read after FLAG | Droop at ff, estimate |
|---|---|---|---|---|
| 2 | 220 ns | 200 ns | 1.54 us | 0.15 mV |
| 3 | 240 ns | 220 ns | 1.70 us | 0.16 mV |
| 5 | 280 ns | 260 ns | 2.02 us | 0.19 mV |
| 7 | 320 ns | 300 ns | 2.34 us | 0.22 mV |

The all-flags bench reads eight 0.15 V peaks at SETTLE = 7, the last about
3.1 us after its peak, within 3.019, 3.247 and 3.784 mV at tt, ss and ff
(own row late_error), and eight 0.45 V peaks at SETTLE = 3 within 3.871,
3.109 and 4.218 mV (own row queued_error). Between the first and the
eighth 0.45 V read the error grows by about 0.6 mV at tt, which is more than
droop alone, because the input pair's coupling into HOLD continues while the
pulse falls.

## 8 Power

The supply power at tt with one event per microsecond is listed below. The
analog part comes from the readout bench, whose sequencer runs in d_cosim and
draws nothing from VDD, so the sequencer's power comes from the stock flow:
OpenSTA on the routed netlist with the switching of a gate-level run at one
read per microsecond (section 3.4). Both come from the `.ci/run` of commit
6889973.

| Part | Power at tt | Source |
|---|---|---|
| Analog part (row power) | 365.6 uW | readout bench, every cell extracted |
| Read sequencer | 48.9 uW | seqflow, routed netlist |
| Total | 414.5 uW | |

The analog part meets the power row of 400 uW, but the IP with its sequencer
draws 14.5 uW more than that at tt. The drawn buffer draws 17 uA more than its
schematic did before it was drawn, because its output sink has 4 um fingers
against the 2 um of its VBN reference and its tail and fold sinks grew to
18 uA for the slew on the drawn cell (section 10).

The analog blocks draw the currents below at tt. The bias cell and the buffer
come from the `biasop` bench at commit 71b8b5f (`signoff sim
signoff/suktree.toml biasop --corner tt`, both cells extracted), the
comparator and the OTA from operating points of those cells alone, schematic,
in earlier runs of the same netlists.

| Block | Current |
|---|---|
| Bias cell, with IREF and the ladder | 61.8 uA |
| Buffer | 111.1 uA |
| Comparator, CMP low and high, each channel | 5.7 uA, 7.6 uA |
| Peak detector OTA, each channel | about 9 uA |

## 9 Area and layout

Every leaf cell is drawn in Magic by a short script of its own in `layout/`,
from the kit's device generators and the kit's standard cells, with the
drawing primitives shared in `layout/draw.tcl` and no router. Each passes
signoff's DRC with no error, its LVS matches, and it is extracted with its
capacitances. The kit's LU.b distance and the wide-metal spacing, measured
by the project's own scripts, show no violation on any of them. The cells
are listed below with their matching.

| Cell | Outline | Area | Matching |
|---|---|---|---|
| slice | 60.00 x 63.66 um | 3,819.3 um2 | OTA and comparator pairs in common centroid, a dummy finger at each end, their wells 2 um or more from both halves; 5 pF MIM over the devices; IN on the upper edge, OUT on the lower edge |
| buffer | 122.24 x 28.11 um | 3,435.6 um2 | Input pair in common centroid with dummies in its own n-well on TAIL, mirror load interleaved, Miller MIM over the second stage |
| bias | 161.77 x 28.30 um | 4,578.1 um2 | Mirror units interleaved, ladder segments side by side with a dummy at each end, decoupling MIMs over the devices |
| arbnode | 22.08 x 8.00 um | 176.6 um2 | NAND pair and filter drawn as mirror images about the VDD rail |
| chctl | 34.08 x 4.39 um | 149.6 um2 | One row of kit cells |
| addrenc | 19.68 x 4.39 um | 86.4 um2 | One row of kit cells |
| tgsw | 5.04 x 10.65 um | 53.7 um2 | NMOS and PMOS side by side, the leaf switch's devices |
| prech | 4.56 x 4.39 um | 20.0 um2 | One MOS and one kit cell |

![The slice, buffer and bias cell](cells-analog.png)

![arbnode, chctl, addrenc, tgsw and prech](cells-logic.png)

The slice's layout in detail is shown below.

![Layout of the slice](slice-layout.png)

The cells add up to 41,430 um2 for eight channels, against the analog top's
45,000 um2. The floorplan note (`doc/floorplan.md`) gives the area table and
the extracted pair node that fixes the path's capacitance. The analog top
itself is not drawn yet, so no outline or pin map of the whole block is
given. The sequencer's placed and routed area from the stock flow is given
in section 3.4.

## 10 Limits not met

Every row of the specification is built and judged. The items below stay
open in `signoff/pending`, with their reasons.

| Item | Figure | Reason |
|---|---|---|
| early_event (own row, listed miss) | 1 event lost at every corner | A 0.18 V event 4.0 us after a 0.45 V event on the same channel falls inside the dead time and is lost, as the tail rejection intends. The readout bench's second event at 4.5 us is read. |

The design targets of the plan that are not reached are listed below. The
power of the IP with its sequencer stands among them, because the power row
is judged on the transistors of the analog part, which meet it.

| Target | Plan | Reached | Consequence |
|---|---|---|---|
| Buffer GBW | 30 MHz | 30.5 MHz at ff with 0.1 V in, 27.9 to 28.8 MHz at the hot crossings (`make crossings`) | Settling and phase margin hold |
| Buffer DC gain | 66 dB | 65 dB at ff, 63 dB at ff with 1.08 V | Its offset and gain error stay under 0.3 mV (model) |
| Supply currents | OTA 4 uA, comparator 3 uA, buffer 80 uA | about 9 uA, 5.7 to 7.6 uA, 111.1 uA at tt for the drawn buffer | The power row holds |
| Comparator delay on a pulse's tail | 80 ns | 130 ns at ss on a 60 mV/us ramp, with the comparator as drawn before its dummy fingers | The dead time holds at the three corners, because the exit level at ff lies above 75 mV (table below) |
| Dead time over comparator mismatch at ff | 4.3 us | 4.14 to 4.38 us over 40 samples, 18 above 4.3 us (`make deadtime`) | The event 4.5 us after a 0.45 V event is still read on the worst sample. On two samples a 0.15 V event had not flagged when the bench's fixed read came, 1.86 us after its start |
| Dead time at ff with 1.08 V | 4.3 us | 4.3008 us (`make crossings`) | As above |
| C_path | 100 fF | 104.2 fF at tt with the tree's estimated wires, 86.5 fF with the drawn pair node's | hold_share holds (section 4); the top's extraction decides |
| VBL current per channel after a clear | 1 uA | about 1.1 to 1.2 uA | vbl_shift holds |
| Sequencer flip-flops | about 20 | 24 | Its routed power is counted in section 8 |
| Baseline VBL | 0.1 V | 110, 118 and 102 mV at tt, ss and ff | See below |
| Sequencer power | about 20 uW | 48.9 uW at tt | With the drawn buffer the IP draws more than 400 uW at tt (section 8) |
| IP power with the sequencer | 400 uW | 414.5 uW at tt | The analog part meets the power row with 365.6 uW (section 8) |
| Charge-sharing term at ff, 0.45 V | -3.8 mV | -5.34 mV (model), because the path sits below VMID after PRE falls | The peak error holds with over 11 mV of margin |

VBL stays at 0.1 V or more at every corner so that the exit level after a
0.45 V event stays above 75 mV at ff. The baseline and the levels that follow
from it are listed below, from VBL of the `biasop` bench (`signoff sim
signoff/suktree.toml biasop --corner C` at commit 71b8b5f, the drawn bias
cell extracted) and the comparator's trips at HOLD = 0.1 V of the `cmpr`
bench in the CI run of section 4 (the comparator's schematic). A channel in
IDLE starts tracking once its input rises past VBL less the falling trip, and
with HOLD back at VBL it leaves WAIT once its input is below VBL less the
rising trip. A
pulse whose peak lies between the trigger level and VBL is read as VBL.

| Level | tt | ss | ff |
|---|---|---|---|
| Baseline VBL | 110.1 mV | 117.9 mV | 102.2 mV |
| Trigger level, VBL less the falling trip | 91.5 mV | 98.0 mV | 84.8 mV |
| Exit level, VBL less the rising trip | 87.0 mV | 93.3 mV | 80.6 mV |
