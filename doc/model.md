# suktree model

## 1 Design

The model predicts the untrimmed peak error of one read, VOUT at the falling
edge of SAMPLE less the peak at the channel's input pin, as a sum of terms for
a given peak, corner and read time. Its parameters come from short block runs
at the same corner, never from the three-slice run that it is compared with.
It also estimates the noise of a read and the loss of events under Poisson
arrivals on all eight channels. The equations are in `suktree/model.py`, the
measurements of the block runs in `suktree/blocks.py`, and the command bench
`model` of `signoff/suktree.toml` (`benches/model.py`) makes the runs and
prints the figures.

The terms of the peak error are listed below. V_pk is the peak at the input
pin, V_h the hold at CONNECT, V_p the level of the path at CONNECT and V_bus
the level that hold and path share after it.

| Term | Expression | Parameters |
|---|---|---|
| Capture | (g - 1) V_pk + V_0 | gain g and offset V_0 of the channel |
| Droop | r(V_h) (t_CONNECT - t_FLAG - 20 ns) | hold slope r at 0.15 and 0.45 V |
| Charge sharing | (V_p - V_h) C_path / (C_hold + C_path) | C_hold, C_path, V_p |
| Leaf switch charge | (q_0 + q_1 V_h) / (C_hold + C_path) | q_0, q_1 |
| Buffer offset and gain | e_0 + e_1 V_bus | e_0, e_1 |
| Buffer settling | residue of the step at PRE's fall and of the step at CONNECT | crossover, phase margin, slew up and down |

The buffer settles as an integrator with a second pole, A(s) = w_u / (s (1 +
s / w_2)), closed in unity gain, with w_2 and w_u taken from the loop's
crossover and phase margin. It slews while the remaining step exceeds the slew
rate over w_u and settles in two poles from there. With SETTLE = 3, SAMPLE
falls 80 ns after CONNECT and 100 ns after PRE falls, where the residue is
below 1 uV at every corner.

## 2 Block runs

Each block run is a short ngspice deck in `benches/model/`, written into the
bench's run folder with the corner's header and netlist. Every drawn cell in
a deck is its extracted netlist. The hold cell of the cap deck, which is part
of the slice and not drawn alone, and the kit gates that drive the controls
are netlists. The decks and what each gives are listed below.

| Deck | Circuit | Gives |
|---|---|---|
| channel | bias, two slices with chctl, CR-RC pulses of 0.15 and 0.45 V through 1 kOhm | g, V_0, FLAG after the pulse's start, HOLD 20 ns after FLAG |
| droop | bias, two holding slices preset to 0.15 and 0.45 V, leaf switches open | r, slope over 1 to 4 us |
| read | bias, two slices preset to 0.2 and 0.4 V on L0, the tree path with its loads, buffer and 2 pF, read in the sequencer's order | precharge level, V_p, q_0 and q_1 |
| cap | hold cell (pdhold), granted path with two slices on L0, AC probes at 1 MHz and 0.3 V | C_hold, C_path |
| buffer | buffer behind the tree's path impedance into 2 pF | e_0, e_1 over 0.1 to 0.5 V, loop gain at 0.3 V, slew on 0.36 V steps, noise at VOUT |
| noise | bias, three slices tracking 0.15, 0.3 and 0.45 V with a thirtieth of the steepest tracking current, two rppd in series | noise at HOLD, the rppd check |
| exit | bias, one slice in WAIT on the tail of a 0.45 V pulse | dead time |
| release | bias, one slice at rest cleared by a read's 40 ns clear | time from the clear's fall to the rise of CMP |

The same command then runs `benches/slicemc.sp` once, nominal, with every
cell extracted: three slices, chctl, tgsw, prech, the buffer and the ADC's
2 pF on the loaded path. agree_mv is the largest difference between the
model's peak error and that run's error at each of its three peaks, at the
read times of that run.

## 3 Parameters

The parameters of the model at each corner are listed below, from the model
bench of the `.ci/run` of commit 6889973, every drawn cell extracted.

| Parameter | tt | ss | ff |
|---|---|---|---|
| Channel gain g | 0.998850 | 0.999056 | 0.997412 |
| Channel offset V_0 | +0.442 mV | +0.255 mV | +1.704 mV |
| Droop at 0.15 V, at 0.45 V | +2.2, +0.9 uV/us | +0.7, +0.5 uV/us | +21.9, -35.1 uV/us |
| C_hold (hold cell) | 5.004 pF | 5.503 pF | 4.506 pF |
| C_path (drawn slices on L0) | 100.59 fF | 104.09 fF | 96.94 fF |
| Precharge level, V_p at CONNECT | 0.306 V, 0.249 V | 0.328 V, 0.293 V | 0.284 V, 0.197 V |
| Switch charge q_0, q_1 | +3.55 fC, +1.23 fC/V | +2.11 fC, +1.58 fC/V | +5.16 fC, +0.21 fC/V |
| Buffer e_0, e_1 | +0.201 mV, -0.137 mV/V | +0.231 mV, -0.136 mV/V | +0.344 mV, -0.231 mV/V |
| Buffer crossover, phase margin | 41.4 MHz, 71.0 deg | 46.4 MHz, 75.7 deg | 33.8 MHz, 63.5 deg |
| Buffer slew up, down | 26.4, 18.9 V/us | 27.3, 19.7 V/us | 23.4, 17.9 V/us |

C_path comes from the cap deck's AC probe with the path at its precharge
level. The `cpath` bench of the drawn core, an AC probe of the same path at
L0, gives 104.2, 107.7 and 100.5 fF at tt, ss and ff. The equations
reproduce VOUT of the read deck's own two reads within 0.02 mV at every
corner.

## 4 Agreement with the transistors

The model's peak error and that of the nominal slicemc run (every cell extracted)
are compared below, in mV. The specification's row `model_agree` holds the
largest difference to 3 mV at every corner.

| Corner | Peak | Transistors | Model | Difference |
|---|---|---|---|---|
| tt | 0.15 V | +2.884 | +3.129 | 0.245 |
| tt | 0.30 V | -0.297 | +0.020 | 0.317 |
| tt | 0.45 V | -2.990 | -3.090 | 0.100 |
| ss | 0.15 V | +3.165 | +3.398 | 0.233 |
| ss | 0.30 V | +0.180 | +0.496 | 0.316 |
| ss | 0.45 V | -2.377 | -2.405 | 0.028 |
| ff | 0.15 V | +3.454 | +3.723 | 0.269 |
| ff | 0.30 V | -0.285 | +0.142 | 0.427 |
| ff | 0.45 V | -3.254 | -3.434 | 0.180 |

agree_mv is 0.317, 0.316 and 0.427 mV at tt, ss and ff. The terms at the two
ends of the range are given below in mV. Charge sharing with the path, which
sits below VMID after PRE falls, is the largest term, and the leaf switch's
charge and the capture offset work against it. The settling residue is below
1 uV everywhere and is left out of the table.

| Corner, peak | Capture | Droop | Sharing | Switch | Buffer |
|---|---|---|---|---|---|
| tt, 0.15 V | +0.269 | +0.001 | +1.948 | +0.731 | +0.180 |
| tt, 0.45 V | -0.076 | +0.000 | -3.957 | +0.803 | +0.140 |
| ss, 0.15 V | +0.113 | +0.000 | +2.656 | +0.418 | +0.211 |
| ss, 0.45 V | -0.170 | +0.000 | -2.908 | +0.503 | +0.171 |
| ff, 0.15 V | +1.315 | +0.012 | +0.960 | +1.127 | +0.309 |
| ff, 0.45 V | +0.539 | -0.013 | -5.342 | +1.141 | +0.241 |

## 5 Noise at the falling edge of SAMPLE

ngspice has no periodic noise analysis, so the noise of a read is an estimate
from `.noise`, run with KLU off. The hold keeps the noise that the tracking
loop leaves on it when charging stops, estimated as the noise at HOLD of a
slice that tracks a DC input with a thirtieth of the steepest tracking current
(0.203 uA), integrated from 1 kHz to 10 GHz, the worst of 0.15, 0.3 and
0.45 V. The buffer adds its own noise and that of the path's resistance at
VOUT, which the ADC's 2 pF samples. The two add in power. The estimates are
listed below, beside kT/C of the hold cell's capacitance.

| Figure | tt | ss | ff |
|---|---|---|---|
| kT/C of C_hold (ktc_uv) | 28.8 uV | 26.2 uV | 33.1 uV |
| Hold while tracking | 123.7 uV | 130.7 uV | 136.9 uV |
| Buffer and path at VOUT | 315.0 uV | 316.1 uV | 324.5 uV |
| Read noise, rms (noise_uv) | 338.4 uV | 342.0 uV | 352.2 uV |

The kit's rppd is an OSDI model, and the bench checks that `.noise` gives it
its thermal noise: two rppd in series show 1.000 of 4kTR at their middle at
every corner. The bench fails when that ratio leaves 1/1.2 to 1.2.

## 6 Dead time and event loss

The dead time runs from the start of a 0.45 V pulse to the rise of CMP on its
tail with HOLD at VBL, where chctl clears WAIT. It is 4.164, 4.073 and
4.258 us at tt, ss and ff (exit deck). The baseline bench, which clears two
channels just before, gives 4.206, 4.181 and 4.280 us.

The event-level simulation draws Poisson arrivals on all eight channels, 20,000
a channel with a fixed seed. Every event is taken as 0.45 V, so the loss is the
worst case. An accepted event flags 1.46 us (tt) after its start and queues
for the one reader, which starts each read on the next clock edge and takes
12 cycles of 20 ns. A channel stays dead until the later of its dead time
and the end of its read plus the release time, which HOLD takes to come back
from the clear far enough for the comparator to end WAIT (223.9, 283.5 and
154.4 ns at tt, ss and ff in the release deck). An event that arrives while its channel is dead is lost,
and its own tail keeps the channel dead, so the dead time is paralyzable and
the loss follows 1 - exp(-n t_dead). A lost event that arrives before the
accepted one's FLAG also adds to that peak, and such reads are counted as
piled up. The loss at the typical corner is listed below. The bench writes the
curve at its corner as `loss.csv` in its run folder.

| Rate per channel | Simulated loss | 1 - exp(-n t_dead) | n t_dead / (1 + n t_dead) | Piled-up reads |
|---|---|---|---|---|
| 1 kcps | 0.42 % | 0.42 % | 0.41 % | 0.13 % |
| 10 kcps | 4.07 % | 4.08 % | 4.00 % | 1.39 % |
| 50 kcps | 18.92 % | 18.79 % | 17.23 % | 5.65 % |
| 100 kcps | 34.16 % | 34.06 % | 29.40 % | 8.96 % |
| 200 kcps | 56.53 % | 56.51 % | 45.44 % | 11.07 % |
| 500 kcps | 87.52 % | 87.53 % | 67.55 % | 6.44 % |

At 100 kcps a channel (loss_pct_100k) the loss is 34.16, 33.57 and 34.81 % at
tt, ss and ff. The reader waits 26 ns on average there, so the queue adds
almost nothing to a dead time of over 4 us.

## 7 The hold_share row and its fault

The error budget of the suktree architecture (section 5.1) shares the hold with at
most 100 fF of path against 0.9 times 5 pF at ff, a ratio of 2.17 %. The
short bench `holdshare` gives the model's ratio C_path / (C_hold + C_path)
from the hold cell and a granted path that carries two drawn slices on L0,
with the drawn switches, precharge and buffer extracted and the tree's
estimated wires, as the `cpath` bench has it. The own row `hold_share` holds
the ratio to 2.17 % at every corner. The figures below come from the
`.ci/run` of commit 70c7d4c.

| Run | tt | ss | ff |
|---|---|---|---|
| As built | 1.971 % | 1.856 % | 2.106 % |
| Planted fault `hold_quarter` (hold capacitor at a quarter) | 7.09 % | 6.71 % | 7.54 % |

The fault draws the MIM capacitor of `pdhold` at a quarter of its area in a
copy, in the hold cell's schematic and in the slice's layout alike (57.7 by
14.425 um), so that the copy's extraction still matches, and signoff's faults
check caught it on `hold_share` at all three corners.

## 8 Run time

The model bench runs its eight decks and then slicemc one after another.
ngspice took 86.3, 83.0 and 98.2 s of CPU at tt, ss and ff in the `.ci/run` of
section 3, two simulations at a time, of which the slicemc run took 53.5, 56.9
and 69.6 s and the channel and read decks 6 to 15 s each. The run of commit
70c7d4c took 54.7, 54.8 and 50.7 s with the buffer before its shorter Rnull.
The work is about the same: the nominal slicemc deck at ss takes 16,601
iterations with the present buffer and 16,738 with that one, so the
difference is the machine's speed (README, section 8). The holdshare bench
takes about 3 s a corner.
