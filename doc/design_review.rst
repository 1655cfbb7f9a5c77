=====================
suktree design review
=====================

1 Findings
==========

The plan was reviewed before design work by reading and hand calculation. A
second reading of the plan and the specification added the cases C1 to C3,
and a review of the first cut, by reading its netlists, benches and results
and repeating its signoff run, added R13 to R21.
Each row below gives the failing case, its severity, the fix taken into the
design, and the test or run that covers it. The findings R22 to R24 came
from the runs of the model and of the sequencer's flow, and R25 to R34 from
a review of the built specification, which reran it on a clean clone, read
its netlists, benches, layout script and extracted slice, and ran stimuli
beyond the benches through the whole circuit. R35 came from runs of the
whole read chain with pulses soon after a clear, and R36 from the buffer's
loop with BUS held as in a read.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Clearing a 0.45 V hold into VBL lifts the baseline to about 0.2 V, so
       another channel leaves WAIT high and loses or misreads a small event.
     - Breaks function
     - HOLD is discharged to VSS by a stacked NMOS pair while CLR is high, and
       returns to VBL through the baseline switch and about 100 kOhm.
     - ``readout`` bench: a 0.18 V event on channel 3, 4.5 us after its
       0.45 V event, while the 0.45 V peak of channel 5 is cleared (rows
       readout_tt, readout, peak_error). Read correctly at tt and ss; at ff
       it falls in the channel's own dead time and is listed as a miss.
   * - R2
     - An idle hold held only by the OTA leaks upward at ff and 85 C and the
       channel goes blind in about 140 us.
     - Breaks function
     - The baseline switch stays closed and charging stays off in IDLE.
     - ``idle`` bench: a slice idles 200 us at ff and 85 C before a 0.15 V
       pulse, own row idle_error (15 mV) at ff.
   * - R3
     - Charge sharing with about 110 fF of path at ff and 0.9 times cap_cmim
       reaches -5.2 mV, and the signed budget reaches -15 mV.
     - Blocks peak_error at ff
     - C_hold is 5 pF, C_path is held to 100 fF, and the budget is signed at
       both ends of the range.
     - Row peak_error at every corner with the extracted slice. The C_path
       tally of the ``cpath`` bench (drawn slices, estimated tree wires) is
       in the README.
   * - R4
     - Three switches closing at CONNECT draw 0.8 to 2.2 mV from HOLD at ff.
     - Risks peak_error
     - The upper switches close on their grant or PRE, so only the leaf
       switch closes at CONNECT.
     - Row peak_error at every corner.
   * - R5
     - SAMPLE and CONNECT falling on one edge make the sample depend on buffer
       skew and the ADC's aperture.
     - Risks peak_error
     - SAMPLE falls one full cycle before CONNECT.
     - The ``readout`` measurement takes VOUT at the falling edge of SAMPLE.
       The sequencer's self-checking bench ``seqtb`` checks that SAMPLE is
       high only in the last CONNECT cycle and for one cycle (row seq_bench),
       and the planted fault sample_early (SAMPLE a cycle early) is caught
       by it.
   * - R6
     - At ss, 1.08 V and 0 C the input pairs have 0 to 30 mV of margin at
       0.45 V in, not 80 mV.
     - Risks peak_error and mismatch
     - Each input pair has its own n-well on its common source, runs in weak
       inversion, and has a tail that saturates at 0.1 V.
     - Operating points at ss of the peak detector OTA, the comparator and the
       buffer, recorded in the README.
   * - R7
     - 25 MHz with 20 V/us needs a moderate-inversion pair that the headroom
       does not allow.
     - Risks settling
     - GBW 30 MHz, 60 degrees and about 15 V/us with the pair in weak
       inversion, for about 80 uA.
     - Rows settling and buffer_pm at every corner.
   * - R8
     - A high-gain OTA driving the common-source gate gives under 10 degrees
       at full tracking current.
     - Blocks pd_pm
     - A low-gain OTA, or a lead zero, with no compensation from HOLD to the
       gate.
     - Row pd_pm at the full and a tenth of the steepest tracking current.
   * - R9
     - Slow transistors with fast passives cost the peak detector loop about
       6 degrees and the buffer 4 to 5.
     - Risks pd_pm and buffer_pm
     - The crossings include ss with best-speed passives and ff with
       worst-speed passives.
     - ``make crossings`` runs bufac, bufstep, pdac, cmpr, sliceop and
       slicepk at the four crossings (``signoff/crossings.toml``), and its
       table is committed in ``doc/crossings.md``.
   * - R10
     - A swapped address pair leaves the latency row unchanged.
     - Breaks sign-off
     - The fault is aimed at the latency bench's own address row (R18),
       because all_flags takes a whole-circuit run at every corner.
     - The fault entry addr_swap.
   * - R11
     - A configuration of kind models runs no DRC, LVS or extraction.
     - Contradicts the specification
     - A configuration of kind analog for the drawn slice, with its own
       locked limits.
     - ``signoff run signoff/slice.toml`` in CI: DRC, LVS, extraction,
       the slicepk row, and the planted fault that removes the substrate
       tie, caught by the own LU.b script.
   * - R12
     - An unreset pointer or one that updates on the releasing edge can
       race the mask.
     - Risks all_flags
     - RST sets every pointer, and the pointer updates when the served
       side's grant falls.
     - The ``allflags`` bench starts from reset. The ``mutex`` bench sweeps
       the skew of two requests through zero, with a seeded noise source at
       zero skew, own row mutex at every corner (R21).
   * - C1
     - A comparator still high from FLAG when CLR falls ends WAIT early, and a
       0.15 V peak read 3.1 us late triggers again on its own tail.
     - Breaks function
     - CLR forces the comparator's internal nodes to the CMP-low state.
     - ``allflags`` bench, first part: eight 0.15 V peaks at once with
       SETTLE = 7, own rows late_reads and late_error.
   * - C2
     - No row holds the error of a read that waited in the queue, where droop
       and input-pair coupling grow.
     - Risks peak_error
     - The error of queued reads is measured and held to 15 mV. The peak
       detector's input is switched from IN to HOLD once charging stops, so
       the falling input no longer couples into HOLD through the pair's
       common source (1.3 mV over 10 us before). Coupling stays a budget
       term for the datasheet.
     - ``allflags`` bench, second part: eight 0.45 V peaks, own row
       queued_error.
   * - C3
     - A model compared with a slice alone misses charge sharing, buffer
       offset and settling residue.
     - Risks model_agree
     - The model is compared with VOUT at the falling edge of SAMPLE from a
       nominal run of three slices, chctl, the tree path, precharge, buffer
       and the ADC's 2 pF, with the extracted slice. Its parameters come from
       block runs only.
     - Row model_agree (3 mV) on the ``model`` command bench at every
       corner.
   * - R13
     - A channel leaves WAIT only once its input is below VBL less the
       comparator's rising trip, about 64 mV at ff, so the 0.18 V event of
       channel 3, 4.5 us after its 0.45 V event, falls in the dead time.
     - Breaks readout
     - The comparator's threshold comes from a resistor in the IN side of an
       equal pair, so it follows the resistor corner as VBL does, and its
       hysteresis from a steered tenth of the tail current. VBL comes from
       40 VBP units into a 2.65 kOhm foot, so it stays at 0.1 V or more at
       every corner and its source resistance is about 2.7 kOhm. The exit
       level is 78 mV or more. The drawn comparator switched about 80 ns
       later than the schematic on a pulse's tail, so its tail has 5 units
       and its output followers an L of 1.5 um (see the note on the drawn
       comparator's delay).
     - Rows readout_tt and readout: channel 3's second event at 4.5 us is
       read at every corner. Own row dead_time (4.3 us) on the ``baseline``
       bench. The 4.0 us event is kept there as own row early_event, a
       listed miss in ``signoff/pending``.
   * - R14
     - Channel 3's second event has opened its baseline switch before
       channel 5 is cleared, so the readout bench cannot see a baseline kick.
     - Makes the R1 test empty
     - A bench of its own clears a 0.45 V channel 100 to 300 ns before a
       0.15 V event on a channel in IDLE, and again as a channel leaves WAIT.
     - ``baseline`` bench: own rows baseline_error (15 mV), baseline_missed
       (0) and vbl_shift (5 mV), at every corner.
   * - R15
     - The headroom and comparator figures come from no configured bench,
       and the comparator's random offset spreads its rising trip past
       35 mV at three sigma.
     - Risks peak_error and mismatch
     - The operating points and the comparator are benches of the
       configuration. The comparator pair is 5u/0.5u on both sides.
     - ``sliceop``: own rows ota_margin, cmpr_margin and buffer_margin
       (0.46 V). ``cmpr``: own rows cmpr_trips (10 to 35 mV),
       cmpr_hysteresis (3 mV) and cmpr_delay (100 ns). ``cmprmc``: own row
       cmpr_trips_mismatch over 40 samples at ss.
   * - R16
     - pdac drives the OTA and hold stage, never the slice, and stops at a
       tenth of the steepest tracking current, where near a 0.45 V peak the
       replica's pole meets the crossover.
     - Risks pd_pm and peak_error
     - The OTA's feedback input is the slice pin FB, strapped to HOLD one
       level up, so the loop is broken on the slice. The crossing at ss with
       best-speed passives gave 40.1 degrees at a thirtieth of the current,
       so the replica now has two fingers of the four (note on the peak
       detector loop near the peak).
     - Row pd_pm on the ``pdac`` bench: four tracking currents (6.1, 0.61,
       0.2 and 0.061 uA) and inputs of 0.15, 0.3 and 0.45 V, at every
       corner and at the crossings.
   * - R17
     - bufac and bufstep load the buffer with a cap_cmim that follows the
       corner, bufstep never steps to 0.46 V, and the mismatch bench's path
       is lighter than the tree's.
     - Risks settling, buffer_pm and mismatch
     - bufac and bufstep drive a fixed 2 pF and bufstep steps to 0.46 V
       and back. slicemc's path carries the tree's wires, the open switch of
       channel 3 and the other half of the tree behind its upper switch, and
       reads each channel after its flag.
     - Rows settling, buffer_pm and mismatch.
   * - R18
     - The latency bench judges no address, and a swapped bit voids
       measures instead of failing a figure.
     - Breaks a planted fault
     - latency reads its edges from a uniform grid and counts lone flags
       whose settled code or VALID is wrong. A missing edge counts, and voids
       nothing.
     - Own row address. The planted fault addr_swap (two address bits
       swapped in addrenc) is aimed at it.
   * - R19
     - The read parser accepts a table that stops early, misses an applied
       peak, or has an address that differs from the grant.
     - Risks every whole-circuit row
     - The parser reads the deck, fails on a table that stops early or on
       an applied peak that is missing, counts a read whose address differs
       from the high leaf grant, and matches a read to the pending peak
       nearest its value.
     - pytest cases from cut and edited tables in ``tests/cases/``.
   * - R20
     - The signoff run took about 19,600 CPU-seconds, about 164 minutes on
       two cores.
     - Blocks every landing
     - The sequencer's clock comes from ``d_osc``, the whole-circuit decks
       run at the default chgtol with a 1 ns step, the mismatch, baseline
       and slicepk benches at 1 fC (the mismatch bench with a 2 ns step), the late-read and all-flags cases share one
       deck, latency runs at reltol 1e-3, the whole-circuit decks use KLU,
       the whole-circuit decks integrate with the trapezoidal rule at a
       trtol of 3 in place of the 1 that ngspice sets for decks with XSPICE
       devices, and the extracted slice reaches them with the fingers of
       each device merged (115 fingers into 44 devices).
     - ``.ci/run`` prints its CPU time. The note on simulation cost holds
       each change's runs before and after, and the README each bench's
       CPU time.
   * - R21
     - The mutex bench is a runner of its own, run twice, at tt only, and
       no row holds it.
     - Weakens all_flags
     - The skew sweep is a command bench of the configuration at every
       corner. Its measurement functions are in the ``suktree`` package, and
       the runner of its own is gone.
     - Own row mutex at every corner, and pytest cases of its checks.

   * - R22
     - The stock flow put the read sequencer at 91.3 uW with its inputs
       still and 169.9 uW at its default activity, against about 20 uW in
       the plan, because every register was clocked in every cycle. Beside
       the power row's 344.7 uW the IP would exceed 400 uW.
     - Breaks the power row for the IP
     - The read cycle's registers run from a latch-based clock gate that
       opens only while a read runs or waits and in the first cycle after
       reset. The outputs are the same cycle for cycle. The flow's power
       comes from the routed netlist with the switching of a gate-level run
       at one read per microsecond (48.9 uW, 103.9 uW without the gate).
     - ``seqflow`` prints the sequencer's power, which the README and the
       datasheet add to the power row. ``seqtb`` and the whole-circuit
       benches run the gated sequencer. The plan's 20 uW stays a design
       target in ``signoff/pending``.
   * - R23
     - When PRE falls, the gate charge of the opening precharge and upper
       switches pulls the path below VMID (0.181 V at ff against 0.284 V),
       so the charge-sharing term of a 0.45 V peak at ff is -5.2 mV against
       the -3.8 mV of the budget.
     - Risks peak_error at ff
     - None taken. The leaf switch's charge and the capture offset work
       against it, and the peak error rows hold with a margin of over
       11 mV.
     - The model's terms per corner (model bench), row model_agree, rows
       peak_error and queued_error at ff. The note on charge sharing below
       VMID.
   * - R24
     - A hold capacitor shrunk in the hold cell voids every bench with the
       extracted slice, because the extraction no longer matches the cell,
       so a fault aimed there is never judged on a figure.
     - Breaks a planted fault
     - The model's share of the held charge, C_path / (C_hold + C_path), is
       a figure of its own from the hold cell and a schematic path (bench
       ``holdshare``), held to the budget's 2.17 % (100 fF against 0.9 times
       5 pF).
     - Own row hold_share at every corner. The planted fault hold_quarter
       (the MIM of the hold cell at a quarter of its area) gives 5.5 to
       6.2 % and is caught.

   * - R25
     - The slice row stood open with a reason that blamed signoff, while
       signoff judged it on the schematic exactly as its documentation says
       of a bench that holds cells with no layout.
     - Breaks sign-off
     - A plain pending row that names the undrawn blocks of the row's path,
       until every leaf is drawn. The idle leaf switches of the bench are
       tree switch cells, so that the bench holds cells only.
     - Row slice_peak_error of ``signoff/core.toml`` on extracted netlists.
   * - R26
     - Three of eleven whole-circuit runs of stimuli beyond the benches
       stopped with "Timestep too small" under trapezoidal integration at
       trtol 3.
     - Breaks every whole-circuit row for a user
     - Gear integration in every whole-circuit deck, chosen on a seeded
       stress bench as well as on the benches.
     - ``make stress``: five seeds at tt, ss and ff and one at ff with
       1.08 V (random arrivals to 200 kcps a channel, pile-ups to 0.9 V,
       sub-trigger pulses, pulses soon after a clear), table in
       ``doc/stress.md`` with its failures.
   * - R27
     - The OTA pair and the comparator pair of the slice had no dummy
       fingers, and their well edges stood at unequal distances from the
       two halves.
     - Risks mismatch and the comparator trips
     - A dummy finger at each end of both pairs, and well edges 2 um or more
       from both halves alike.
     - DRC and LVS of the slice in ``signoff/core.toml``, rows mismatch and
       cmpr_trips_mismatch on the redrawn slice.
   * - R28
     - Grant overlaps were found on the 0.5 ns grid, and FLAG before the
       read, the idle channel's false starts and its hold drift were printed
       but judged by no row.
     - Weakens all_flags, slice_peak_error, mismatch and idle
     - Overlaps counted on the simulator's own time points. Own rows
       slice_flag_lead, mismatch_flag_lead, idle_false_starts and
       idle_hold_drift (5 mV, half the smallest threshold).
     - Those rows, each shown once to fail on a copy (a read before FLAG,
       a leak onto HOLD, a comparator glitch), and the parser's test of an
       overlap between two grid points.
   * - R29
     - The droop bench drove the slice from ideal bias voltages, an ideal
       VBL and PWL controls.
     - Contradicts the specification
     - The bias cell, chctl and the tree's switches, as in the idle bench.
     - Stretch row droop at ff.
   * - R30
     - The dead time was judged at nominal only, and after a clear HOLD
       returns to VBL with a time constant near 0.46 us, so the trigger
       level is lower for about 1.5 us. The model's dead time ignored a
       late read.
     - Risks readout at ff and false reads
     - The baseline bench at ff with 1.08 V in the crossings, the dead time
       over 40 mismatch samples at ff as a recorded target, an 80 mV pulse
       0.5 us after a clear as a case, HOLD's return stated against the
       time since the clear, and the model's release time after the end of
       a read.
     - ``make crossings``, ``make deadtime`` (``doc/deadtime.md``), own row
       after_clear_read, the model's release block.
   * - R31
     - The read parser dropped a peak that a larger pile-up followed within
       1.5 us and counted its read as extra.
     - Breaks the readout figures under pile-up
     - Peaks taken from the deck's own sources, each matched on the input
       pin.
     - pytest case of a 0.299 V peak followed by a pile-up.
   * - R32
     - The hold-share row used a path without the drawn slices, kinder than
       the one that cpath measures.
     - Weakens a planted fault
     - The path carries two drawn slices on L0. The planted hold fault is
       drawn in the layout as in the schematic, so the extraction still
       matches.
     - Own row hold_share and the fault hold_quarter.
   * - R33
     - The datasheet offered SETTLE values that sample before the buffer has
       settled, and carried stale figures.
     - Misleads a user
     - SETTLE of 2 or more stated with its reason, figures from the CI run.
     - Reading the datasheet against the CI run's values.
   * - R34
     - The VBL current per channel, the leaf switch's on-resistance and the
       sequencer's flip-flop count were plan targets with no row.
     - Hides a gap
     - A bench for the on-resistance. Pending rows for the VBL current and
       the flip-flop count.
     - Own row tgsw_ron of ``signoff/core.toml``, ``signoff/pending``.
   * - R35
     - The datasheet gave a trigger level 0.25 us after a clear, when a
       channel at ss is still in WAIT and loses pulses.
     - Misleads a user
     - The wait stated in section 3.1 and at RST_N, the column withdrawn.
     - Reading the datasheet.
   * - R36
     - bufac drove INP through 30 kOhm, which hid 58.4 deg at ss with BUS
       held as in a read or by an ideal source.
     - Breaks buffer_pm
     - Rnull from 22 to 19 um, raising the zero.
     - bufac, both holdings, own row buffer_pm_read.

2 Lesser findings
=================

The lesser findings of the review of the built specification are carried
as follows. The datasheet states what an over-range pile-up reads at each
corner and that the channel recovers (``make stress``). The dead time's
spread over comparator mismatch at ff is in ``doc/deadtime.md``. The
drawn buffer's TAIL carries 48.5 fF of extracted wiring and junctions in
place of the estimated 40 fF, but Magic's extraction for this kit holds no
n-well capacitance to the substrate, so the pair's well on TAIL (about 22
to 30 fF by hand) is still in no simulation; the slew row keeps about
5.8 % of margin at ss, and 10 fF on TAIL costs about 0.9 % of it.

The lesser findings of the first review are carried as follows. The eighth queued
read at SETTLE = 7 comes about 3.1 us after its peak, and the datasheet ties
droop to SETTLE. The sequencer starts a read on the level of VALID. The read cycle's table
does not say how queued reads follow each other. A queued read starts on
VALID as sampled from the edge that ends Clear, because the tree grants the
next request during Clear, so its synchronizer overlaps Release and queued
reads come every SETTLE + 8 cycles (220 ns at SETTLE = 3). ``seqtb``'s
reference model takes this reading, and the all-flags bench shows it. The ADC is a
static 2 pF load sampled on the falling edge of SAMPLE, in every bench. The
lone-request latency is 3 to 4 ns at ss by estimate, against the 6 ns row.
