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

This is the first cut: every block exists as transistors, the whole circuit
reads events at the typical corner with the sequencer in the loop, and every
row of the specification has a bench or a line in `signoff/pending`. Corners
and mismatch are not closed, nothing is drawn, and the model, the sequencer's
own benches and flow, the planted faults and the datasheet are not built yet.

## 2 Results

The table below holds every row of the signoff configuration with its figure
at each corner, from `bash .ci/run` on a clean clone (`signoff run
signoff/suktree.toml` in whole). Its last line was `SIGNOFF OPEN`: every item
that failed is on the pending list, so the IP is not signed off. An earlier
run of the same benches gave the same figures. All figures come from schematics (junction areas
from the kit wrappers, estimated wire loads), none from an extracted layout or
the model. The rows marked own are the project's, beside the specification's.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| readout_tt (faults) | 0 | 0 | | |
| readout (faults) | 0 | 0 | 0 | 1, pending |
| all_flags (errors) | 0 | 0 | 0 | 0 |
| latency | 6 ns, at ss | | 2.05 ns | |
| peak_error (schematic) | 15 mV | 3.07 mV | 3.23 mV | 3.81 mV |
| mismatch, 40 samples | 25 mV, at ss | | 8.24 mV | |
| settling (up, down) | 60 ns | 39.0, 45.1 ns | 45.4, 47.8 ns | 33.3, 43.5 ns |
| buffer_pm (worst of 0.1, 0.3, 0.46 V in) | 60 deg | 72.5 deg | 69.6 deg | 71.0 deg |
| pd_pm (full, a tenth of the tracking current) | 45 deg | 63.8, 53.0 deg | 66.3, 56.1 deg | 60.9, 50.3 deg |
| power | 400 uW, at tt | 262.9 uW | | |
| model_agree | 3 mV | not built | not built | not built |
| seq_bench, seq_reset, seq_route, seq_slack_slow, seq_slack_fast | | not built | | |
| droop (stretch) | 1 mV, at ff | | | 0.46 mV |
| chctl_states (own) | 0 | 0 | 0 | 0 |
| queued_error (own) | 15 mV | 2.33 mV | 1.73 mV | 3.16 mV |
| late_reads (own) | 0 | 0 | 0 | 0 |
| late_error (own) | 15 mV | 3.11 mV | 3.28 mV | 3.87 mV |

The readout at ff misses the second event of channel 3, which comes 4.5 us
after its 0.45 V event. At ff that channel leaves WAIT, where the tail of the
first pulse must fall below VBL less the comparator threshold, only about
4.5 us after the first event, so the second arrives while the channel still
rejects its own tail. The dead time after a 0.45 V event is therefore 4.3 us
at tt and about 4.5 us at ff. The lone-request latency is held at ss only, and
power at tt only, as the specification gives them.

## 3 Operating points

The amplifiers were biased from the bias cell with 10 uA of IREF. The
headroom is VDD less the tail's saturation voltage less the input pair's
source-gate voltage at the highest input (0.45 V, 0.46 V for the buffer), and
must be at least 0.46 V at ss. All figures are from schematics. The buffer and
bias figures come from the `biasop` bench (`signoff sim signoff/suktree.toml
biasop --corner tt`, and `ss`), which is in the configuration but backs no
row. The peak detector and comparator figures come from operating-point decks
of the slice run while it was designed, which are not committed.

| Amplifier | Current at tt | Current at ss | Headroom at tt | Headroom at ss |
|---|---|---|---|---|
| Peak detector OTA (tail) | 4.00 uA | 3.86 uA | 0.729 V | 0.557 V |
| Peak detector OTA (whole, at balance) | about 9 uA | | | |
| Comparator (tail) | 1.99 uA | 1.90 uA | 0.682 V | 0.507 V |
| Buffer (tail / whole) | 16.3 uA / 93.5 uA | 15.7 uA / 90.5 uA | 0.730 V | 0.548 V |
| Bias (with IREF and ladder) | 30.5 uA | 30.2 uA | | |

The OTA draws about 9 uA against the 4 uA planned, because its cascoded
mirrors and the replica branch cost current, and the buffer draws about 93 uA
against 80 uA, because its output sink must discharge the 2 pF faster than the
first stage slews. The power row holds with both. VBL and VMID come from a
ladder whose source resistance is 9.6 kOhm, so a channel returning to the
baseline moves VBL by up to about 10 mV, against the 5 mV that the plan
expects. That item is open in `signoff/pending`.

## 4 Use

The required tools are installed with the machine image: ngspice 45, xschem,
Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
is on the pending list. The two commands below do all the set-up on a fresh
machine.

```
bash tools/setup.sh && make readout     # the readout bench at tt, with its reads and errors
bash tools/setup.sh && make test        # pytest, the mutex bench, then signoff run
```

`make test` is the test command that CI (`.ci/run`) calls. It runs the pytest
tests of the measurement code, the mutex bench (`tools/mutex.py`), and
`signoff run signoff/suktree.toml` in whole, then CI prints `signoff/pending`.

## 5 Files

The files are laid out as follows.

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells, one block a schematic: slice, pdota, pdhold, cmpr, chctl, arbnode, tgsw, prech, addrenc, buffer, bias |
| `spice/` | Hand-written upper levels: `tree.spice`, `suktree.spice` |
| `rtl/readseq.sv` | Read sequencer |
| `benches/` | ngspice decks, the sequencer harness for d_cosim and its wrapper |
| `suktree/` | Python measurement code (reads at the falling edge of SAMPLE) |
| `tools/` | Set-up, and the mutex bench's runner |
| `tests/` | pytest tests; `tests/cases/` holds the inputs they read, with their generator |
| `signoff/` | Configuration, the locked limits (a copy), and the pending list |
| `doc/` | The design review table and the notes on design failures |

## 6 Run times

The times below are wall times of single-threaded ngspice runs in that CI run,
with eight runs sharing the eight cores, so they are close to CPU times. The
whole `.ci/run` took 3035 s (51 minutes) of wall time on eight cores, over the
30 minutes aimed at, because one readout run takes about 45 minutes.

| Bench | tt | ss | ff |
|---|---|---|---|
| readout (11.6 us) | 2633 s | 2802 s | 2323 s |
| allflags (4.8 us) | 1291 s | 1233 s | 1210 s |
| latereads (6.8 us) | 1526 s | 1580 s | 1480 s |
| slicemc (3.5 us), one sample | | 63 s | |
| latency | | 206 s | |
| mutex bench, 28 runs at tt | 93 s of CPU | | |
