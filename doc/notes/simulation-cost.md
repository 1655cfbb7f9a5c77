# Simulation cost over the CI budget

## 1 Cause

The signoff run of the first cut took about 19,600 CPU-seconds, which a
machine with two cores cannot finish within the 120 minutes of a CI run. About
80% of that time is the evaluation of the PSP devices, so the cost follows the
number of time points and iterations. Three things inflated them. The
sequencer's clock came from a pulse source through `adc_bridge`, which put four
analog breakpoints in every 20 ns cycle. Every bench ran with chgtol of
0.1 fC, which was set to keep a chctl latch from flipping in 5 ns steps. And
the late-reads case ran in a whole-circuit deck of its own beside all-flags.

## 2 Fix

The clock is now a digital `d_osc` output straight into the d_cosim instance,
with its edges delayed by 110 ps so that they fall where the pulse and its
bridge put them (10.11 ns plus 20 ns steps). The whole-circuit decks run at
the default chgtol with a maximum step of 1 ns. The mismatch bench runs at
chgtol of 1 fC with a 1 ns step, and its reads follow each other 240 ns apart
as the sequencer's 12-cycle read does. The other benches keep chgtol of
0.1 fC on their own option lines, so they run as before. The late reads and
the all-flags reads are one deck: eight 0.15 V peaks read with SETTLE = 7,
then a sequencer reset at 5.5 us, then eight 0.45 V peaks from 6.3 us read
with SETTLE = 3.

Every comparison below is between two runs of the same schematics, made with
`signoff sim signoff/suktree.toml BENCH --corner C` on this machine while other
simulations shared it. CPU seconds are user time of the whole `signoff sim`
command from `/usr/bin/time`. The reads of the whole-circuit runs were
compared with the read parser of the first cut on both tables.

The readout deck gives the same reads at every corner, shown in the table
below.

| Corner | CPU before | CPU after | Reads | Worst error before, after | Largest change of a read |
|---|---|---|---|---|---|
| tt | 2,237 s | 942 s | the same 10 | 3.067, 3.068 mV | 0.004 mV |
| ss | 2,322 s | 816 s | the same 10 | 3.232, 3.231 mV | 0.005 mV |
| ff | 1,609 s | 921 s | the same 9, the same miss | 3.809, 3.810 mV | 0.006 mV |

Each read's time at the falling edge of SAMPLE moved by at most 0.5 ns, one
step of the saved table, except one read at ff that came 20 ns later. There
VALID rose within about 0.2 ns of a clock edge in both runs, so the first
synchronizer stage took it one cycle later. The value read moved by 0.006 mV.

The merged all-flags deck gives the same reads as the two decks before, shown
in the table below. The late reads before at ss were not repeated, so that
figure is the first cut's CI run's.

| Corner | CPU before (allflags, latereads) | CPU after | Reads | queued_error before, after | late_error before, after |
|---|---|---|---|---|---|
| tt | 889 s, 1,115 s | 778 s | the same 16 | 2.329, 2.392 mV | 3.108, 3.109 mV |
| ss | 904 s, not repeated | 1,143 s | the same 16 | 1.727, 1.779 mV | 3.28 (CI run), 3.282 mV |
| ff | 1,317 s, 1,510 s | 1,112 s | the same 8 queued, 8 late with no error | 3.159, 3.226 mV | 3.873, 3.873 mV |

The late reads change by 0.001 mV at tt. The queued reads change by up to
0.069 mV, because the 0.45 V peaks now ride on the tail of the 0.15 V pulses,
4 mV at the peak and falling, which the error takes in through the input pin's
peak (0.454 V). The falling tail also ends each 0.45 V peak sooner, so at ss
the first flag came 9 ns earlier, crossed a clock edge, and every queued read
came one cycle (20 ns) earlier. The read order and the addresses are the same.

The ngspice logs show that the CPU time per iteration varied from 9.5 to
13.4 ms between these runs, because the machine was shared. The merged deck
at ss took 84,740 iterations and the readout at ss 85,142, which took 813 s
of analysis. The whole-circuit runs therefore take about 800 s when the
machine is not loaded, and up to 1,143 s when it is, which exceeds the
15 CPU-minutes aimed at.

The mismatch bench was compared over two samples at tt and ss before its
path loads changed, shown in the table below as signed errors of slices a, b
and c (0.15, 0.3 and 0.45 V). Its reads moved by at most 0.02 mV. At tt the
same deck with chgtol of 0.1 fC gave the same holds within 0.002 mV, so the
chctl latches hold at 1 fC. With chgtol of 1 fC and a 1 ns step, all 40
samples at ss ran to the end, where the default chgtol had stopped samples 22
and 29 with "Timestep too small".

| Run | Sample 1 (mV) | Sample 2 (mV) | CPU |
|---|---|---|---|
| tt, before (0.1 fC, 5 ns step, reads 300 ns apart) | +5.079, +0.815, -3.207 | +0.934, -0.156, -3.357 | 149 s |
| tt, after (1 fC, 1 ns step, reads 240 ns apart) | +5.079, +0.833, -3.187 | +0.934, -0.137, -3.335 | 105 s |
| tt, after with 0.1 fC | +5.079, +0.833, -3.188 | +0.934, -0.137, -3.337 | 139 s |
| ss, before | +4.777, +0.736, -3.156 | +0.872, -0.065, -3.004 | 128 s |
| ss, after | +4.776, +0.756, -3.139 | +0.872, -0.046, -2.986 | 107 s |

The latency bench now reads its edges from a uniform grid instead of `meas`
and gives each flag 16 ns instead of 12 ns. At ss its worst delay moved from
2.052 ns to 2.049 ns, and it took 196 s against 217 s. The short benches (bufac, bufstep, pdac, droop, chctl,
latency, slicetr, biasop) keep chgtol of 0.1 fC.

The latency bench then ran at reltol of 1e-3 with the default chgtol, which
took its analysis at ss from 210 s to 41 s (33 s and 44 s at ff and tt).
The worst delays moved from 1.229, 2.049 and 0.819 ns to 1.259, 2.109 and
0.849 ns at tt, ss and ff, and every lone flag still settled on its own
address. The same deck at reltol of 1e-4 with the default chgtol took 79 s at
ss and moved the delay by 0.005 ns.

## 3 Budget before the extracted slice

The CPU time of each bench after the change is given below, from single runs
on the shared machine. The whole CI run holds every row's corners, 40
mismatch samples at ss, and the address fault, which reruns the latency bench
at tt, ss and ff.

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| readout | 942 s | 816 s | 921 s | 2,679 s |
| allflags (merged) | 778 s | 1,143 s | 1,112 s | 3,033 s |
| slicemc, 40 samples | | 2,395 s | | 2,395 s |
| latency | 210 s | 196 s | 202 s | 608 s |
| address fault (latency, patched) | about 210 s | about 196 s | about 202 s | 608 s |
| mutex, 28 runs each | 99 s | 107 s | 111 s | 317 s |
| bufstep | 26 s | 17 s | 16 s | 59 s |
| bufac, pdac, chctl, droop | under 6 s each | | | about 40 s |
| Total | | | | 9,739 s (162 min) |

The total exceeds the 150 CPU-minutes of the budget by 12 minutes before the
extracted slice is in. The runs above took 9.5 to 13.4 ms an iteration as the
shared machine's load changed. At 9.5 ms an iteration, as the readout run at
ss took, the whole-circuit runs would take about 4,800 s and the mismatch
samples about 1,750 s (43.5 s each), about 8,900 s (148 min) in all, which
leaves no room for the extracted slice. The budget is therefore still open.

## 4 The extracted slice

Magic extracts each finger of the drawn slice as a device of its own, 115 in
all, and each is a PSP instance to evaluate. `tools/merge_fingers.py` joins
the fingers of each device into one instance with the summed width and the
number of fingers, which leaves 44 devices beside the extracted capacitors;
`make extract` writes it and the whole-circuit, mismatch and `pdac` decks read
it. The mismatch bench at tt, one nominal run before the comparator's tail
grew, gave signed errors of +2.649, -0.315 and -2.918 mV with the merged
netlist in 51 s, against +2.634, -0.325 and -2.922 mV in 88 s with Magic's.

KLU (`.option klu`) was compared with the default solver on the first 1.5 us
of the readout deck at tt: the same 6,349 iterations in 80 s against 86 s of
analysis. The whole-circuit decks use it.

With the extracted slice, the readout and all-flags decks each took about
1,000 CPU-seconds a corner on this machine, six runs sharing its eight cores,
which is over the 15 minutes aimed at (section 5 gives the figures).

## 5 Trapezoidal integration, and the step of the mismatch bench

A profile of the first 1.5 us of the readout deck at tt, from its 1,980
accepted time points: in 11 of the 15 windows of 0.1 us the step sat at the
1 ns limit (100 to 112 points each), and the other four, at the supply ramp
and the first read, took 194 to 228 points each. The time step is therefore
mostly set by the limit, and the cost by the number of PSP devices, 1,753
in the whole circuit: 644 in the seven mutex nodes, 544 in the eight channel
controllers, 352 in the slices, 50 in the address encoder, 84 in the
sequencer harness and 20 in the buffer.

A 2 ns step in the readout and all-flags decks, gear as before, took about
10% less CPU, but every one of the six runs (tt, ss, ff) printed "time
reversal in Icarus Shim VPI" and gave no reads. As the plan asks, the step
went back to 1 ns and was not retried.

Trapezoidal integration (`method=trap`) in place of gear took 17% fewer
iterations with the same 1 ns step. The two decks, with the extracted slice
and the 5 uA comparator before its hysteresis source grew, compared as below
(`signoff sim signoff/suktree.toml BENCH --corner C -j 1`, six runs sharing
eight cores, user and system time of the command):

| Deck, corner | CPU, gear | CPU, trap | Reads | Largest change of an error | Largest change of a read time |
|---|---|---|---|---|---|
| readout, tt | 1,020 s | 805 s | the same 10 | 0.00 mV | 0.1 ns |
| readout, ss | 1,024 s | 814 s | the same 10 | 0.01 mV | 0.1 ns |
| readout, ff | 960 s | 792 s | the same 10 | 0.01 mV | 0.0 ns |
| allflags, tt | 1,065 s | 780 s | the same 16 | 0.01 mV | 0.1 ns |
| allflags, ss | 1,016 s | 794 s | the same 16 | 0.00 mV | 0.1 ns |
| allflags, ff | 966 s | 780 s | the same 16 | 0.00 mV | 0.0 ns |

The errors are printed to 0.01 mV. Power at tt, 343.79 uW, and the worst
errors (readout 3.015, 2.989 and 3.352 mV; queued 3.607, 2.900 and 4.062 mV;
late 2.790, 3.009 and 3.424 mV) moved by at most 0.002 mV.

The mismatch bench, which has no co-simulation, was run on six samples at ss
with gear and a 1 ns step (387 s), gear and a 2 ns step (332 s), and trap and
a 2 ns step (231 s). The 18 signed errors of the last moved by at most
0.003 mV from the first, and the flags' leads on their reads by at most
0.01 ns. At tt, two samples with trap and a 2 ns step gave the same errors
with chgtol of 1 fC (72 s) and 0.1 fC (98 s), within 0.0008 mV, so the chctl
latches hold at 1 fC (the latch-hold case).

Over all 40 samples at ss, in the CI run of that change, trap with a 2 ns
step stopped samples 9, 13 and 36 between 0.45 and 0.93 us with "Timestep too
small" on the nodes ina and iref, before any event. Two option sets then ran
all 40 samples (`signoff sim signoff/suktree.toml slicemc --corner ss -j 4`,
two such runs sharing eight cores): gear with a 2 ns step in 2,351 CPU-s, and
trap with a 1 ns step in 2,279 s. Their 120 signed errors agree within
0.005 mV, and with the 37 samples that ran with trap and 2 ns within
0.008 mV; the worst is 7.45 mV (sample 25). The mismatch bench runs gear with
a 2 ns step at 1 fC, the set whose latch-hold case at tt (same holds at 1 fC
and 0.1 fC, within 0.0007 mV, 117 s and 163 s for two samples) was run.

## 6 Measures that did not help

On the same 1.5 us of the readout deck at tt: `bypass=1` left the iterations
and time as they were, since the PSP devices are OSDI models, which ngspice
does not bypass; `itl4` of 20 and 40 left them as they were, so no time point
was rejected for want of Newton iterations; `trtol=15` left them as they
were. A relative tolerance of 1e-3 on a whole-circuit deck stopped with
"Timestep too small" at 6.9 us at tt, and KLU on the mismatch bench gained
nothing.

## 7 Budget with the extracted slice

The `.ci/run` of commit 69b53d1 on a clean clone, pinned to two cores with
`taskset -c 0,1`, ran two simulations at a time and took 4,381 s of wall time
and 8,466 CPU-s (141 min), as its own last lines print. The six whole-circuit
runs took 781 to 834 s each, under the 15 minutes aimed at. Its mismatch
deck ran trap with a 2 ns step, which stopped 3 of the 40 samples (1,721 s
for the 40). With gear and a 2 ns step, which runs all 40, the samples take
about 1.44 times as long (332 s against 231 s for six samples, section 5),
about 2,600 s on two cores, and the whole run about 9,350 CPU-s (156 min):
over the 150 minutes of the budget by about 6 minutes. The budget stays open
in `signoff/pending`.

The same CI on all eight cores of this machine, with other simulations beside
it, took longer per run: CPU time per iteration grows when every core is
busy, which the figures of section 3 show as well.
The `.ci/run` of commit 73a2d69, with the gear mismatch deck, on all eight
cores beside other simulations: 1,871 s of wall time and 10,901 CPU-s, each
whole-circuit run 1,189 to 1,240 s, every figure the same as in the two-core
run and the mismatch row 7.45 mV over 40 samples.

## 8 The time-step tolerance of the whole-circuit decks

Once a deck holds an XSPICE device (`d_osc`, `d_cosim` and their bridges),
ngspice lowers trtol, the factor on the local truncation error, from 7 to 1
for the whole circuit, and prints "Reducing trtol to 1 for xspice 'A'
devices". An option line cannot change it, but the control variable
`xtrtol` can, so trtol=15 of section 6 never took effect. With `set
xtrtol=3` the readout and all-flags decks, trapezoidal as before, gave the
results below against the `.ci/run` of commit a6e0b6f on a clean clone
(`signoff sim signoff/suktree.toml BENCH --corner C -j 1`, up to eleven
simulations sharing eight cores, so the analysis times are given only as
logged).

| Deck, corner | Iterations before | Iterations after | Reads | Largest change of an error | Largest change of a read time |
|---|---|---|---|---|---|
| readout, tt | 71,915 | 61,074 | the same 10 | 0.00 mV | 0.1 ns |
| readout, ss | 72,922 | 62,052 | the same 10 | 0.01 mV | 0.1 ns |
| readout, ff | 69,311 | 59,102 | the same 10 | 0.01 mV | 0.1 ns |
| allflags, tt | 70,256 | 58,089 | the same 16 | 0.00 mV | 0.1 ns |
| allflags, ss | 70,332 | 57,731 | the same 16 | 0.01 mV | 0.1 ns |
| allflags, ff | 68,250 | 57,118 | the same 16 | 0.01 mV | 0.1 ns |

Every figure that the decks and the read parser print (errors, power, read
counts) moved by at most 0.002 in its printed unit, and the power at tt by
0.003 uW. The time of each input's peak in the parser's table, the top of a
flat pulse on the 0.5 ns grid of the saved table, moved by one or two grid
steps; it is not a figure.

Three other settings on the readout deck at tt stopped with "Timestep too
small": trtol 7 with trapezoidal integration at 5.45 us, the same with the
trapezoidal damping factor `xmu` of 0.49 at 6.85 us, and (section 6) a
relative tolerance of 1e-3 at 6.9 us. Gear at trtol 7 ran, with the same
reads, in 62,033 iterations, no fewer than trapezoidal at 3.

The mismatch bench, which has no XSPICE device, already runs at trtol 7.
Raised there it broke in every trial at ss: trtol 14 (gear, 2 ns) stopped
sample 34 of 40 at 0.46 us with "Timestep too small" on the node iref;
trtol 30 set the flag of the 0.15 V channel of sample 27 during its rise
(error 72.6 mV); trtol 60, and trtol 30 with a 4 ns step, did the same on
two of four samples; a relative tolerance of 1e-3 on three of four; and
trapezoidal integration with `xmu` of 0.49 and a 2 ns step stopped sample
32 at 0.48 us on the node ina. The first four samples at trtol 14 and 30
had their errors within 0.005 mV of the run before, so the trouble is the
start-up of the channels near 0.45 us and the tracking of the 0.15 V
channel, which a looser step control crosses, and not the reads. The
mismatch bench therefore keeps gear, trtol 7 and its 2 ns step.

## 9 Budget met

The `.ci/run` of commit e31b066 on a clean clone, pinned to two cores with
`taskset -c 0,1` on an otherwise idle machine, ended with exit 0 and
`SIGNOFF OPEN` for both configurations in 4,495 s of wall time and 8,633
CPU-s (143.9 min), within the 150 CPU-minutes. The six whole-circuit runs
took 711 to 861 s each, the 40 mismatch samples 1,945 s. Every figure
equals that of commit a6e0b6f within 0.002 mV (peak_error at ff 3.349 mV
against 3.347 mV, queued and late errors by 0.001 to 0.002 mV) and the power
at tt within 0.003 uW. The whole-circuit runs took 12.3 to 14.0 ms of CPU an
iteration there, against 11.7 ms in the run of a6e0b6f, so the margin of
about 6 minutes depends on the machine's speed.

## 10 Charge tolerance of the baseline and slicepk decks

The model bench, the sequencer's benches and its flow add about 350 CPU-s to
the CI run, more than the margin of section 9. The baseline and slicepk decks,
which hold slices and channel controllers like the mismatch deck, still ran at
chgtol of 0.1 fC. At 1 fC, the mismatch deck's setting whose latch-hold case
is given in section 5, they compared as below (`signoff sim
signoff/suktree.toml baseline --corner C -j 1` and `signoff sim
signoff/slice.toml slicepk --corner C -j 1` on commit f01d883 and a copy with
the changed option line, seven simulations sharing eight cores, user and
system time of the command).

| Deck, corner | CPU at 0.1 fC | CPU at 1 fC | Largest change of a figure |
|---|---|---|---|
| baseline, tt | 80.0 s | 56.3 s | 0.0022 mV (baseline_error), 0.00001 us (dead_time) |
| baseline, ss | 80.3 s | 57.1 s | 0.0057 mV (baseline_error), 0.00003 us |
| baseline, ff | 74.6 s | 52.6 s | 0.0017 mV (vbl_shift), 0.00001 us |
| slicepk, tt | 249.8 s | 162.6 s | 0.0021 mV, FLAG's lead on PRE 0.04 ns |
| slicepk, ss | 250.9 s | 182.6 s | 0.0049 mV, 0.08 ns |
| slicepk, ff | 222.1 s | 146.2 s | 0.0024 mV, 0.04 ns |

Every count (missed reads, early_event) is the same. Both decks now run at
1 fC. Trapezoidal integration at 1 fC on the same decks moved the errors by
up to 0.020 mV and saved about a further 10% on slicepk, and on the latency
deck it moved the delays by up to 0.06 ns and saved about 20%. Neither was
taken, so that these decks keep gear, which the mismatch deck needs for the
start-up of its channels (section 8). The idle deck gained nothing at 1 fC (30.9 s
and 30.8 s at ff) and stays at 0.1 fC.

A trtol of 5 (`set xtrtol=5`) in the two whole-circuit decks was tried as
well, in the same way. The readout deck at tt stopped at 10.04 us with
"Timestep too small", while the other five runs gave the figures of the
decks at 3 (allflags queued_error and late_error within 0.004 mV, readout
peak_error within 0.001 mV). The decks stay at 3.

## 11 Budget with the model and the sequencer

The `.ci/run` of commit 8aeaac4 on a clean clone with an empty HOME, pinned to
two cores with `taskset -c 6,7` on an otherwise idle machine, ended with exit
0 and `SIGNOFF OPEN` for both configurations in 3,847 s of wall time and
7,411 CPU-s (123.5 min), with the model bench, the hold-share bench, the
sequencer's benches and flow, and the three faults of the suktree
configuration. Its whole-circuit runs took 9.7 to 10.8 ms of CPU an
iteration, against 12.3 to 14.0 ms in the run of section 9 on cores 0 and 1,
with the same iterations within 0.1%. The same work on the slower pair would
come to about 8,600 to 8,900 CPU-s, still within the 150 CPU-minutes.

## 12 Gear integration chosen on stress stimuli

Trapezoidal integration at trtol 3, chosen on the benches' own stimuli,
stopped three of eleven whole-circuit runs of other stimuli with "Timestep
too small" between 6.8 and 7.8 us, and gear with the same step and trtol ran
them to the end. The readout and all-flags decks therefore run gear, KLU, a
1 ns step and trtol 3, and the seeded stress decks of `make stress` (five
seeds at tt, ss and ff, the first seed at ff with 1.08 V, and a recovery case)
were run with the same options: all nineteen ran to their end
(`doc/stress.md`, runs of commit 613b8dd with the decks of that commit and
the recovery deck of commit dbf4db4, up to eleven simulations sharing the
eight cores). On the readout deck at tt, with the drawn leaves of commit
d14191c, gear took 68,684 iterations against 61,074 for trapezoidal
integration in section 8, 12.5 % more; its 1,060 s of analysis were taken
with every core of the machine busy, so they overstate the cost on an idle
core.
