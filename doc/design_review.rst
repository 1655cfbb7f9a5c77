=====================
suktree design review
=====================

1 Findings
==========

The plan was reviewed before design work by reading and hand calculation. A
second reading of the plan and the specification added the cases C1 to C3.
Each row below gives the failing case, its severity, the fix taken into the
design, and the test or run that covers it. A test marked *later* is not built
yet, and its part stands in ``signoff/pending``.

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
     - *Later*: a slice idles 200 us at ff and 85 C before a 0.15 V pulse, at
       the crossings.
   * - R3
     - Charge sharing with about 110 fF of path at ff and 0.9 times cap_cmim
       reaches -5.2 mV, and the signed budget reaches -15 mV.
     - Blocks peak_error at ff
     - C_hold is 5 pF, C_path is held to 100 fF, and the budget is signed at
       both ends of the range.
     - Row peak_error at every corner (schematic now, extracted slice
       *later*). The C_path tally from the layout comes with the slice
       layout, *later*.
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
       The sequencer's self-checking bench is *later*.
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
     - *Later*: bufac, pdac, bufstep and a slice transient at the crossings.
   * - R10
     - A swapped address pair leaves the latency row unchanged.
     - Breaks sign-off
     - The fault is declared against the all_flags row.
     - *Later*: the fault entry itself.
   * - R11
     - A configuration of kind models runs no DRC, LVS or extraction.
     - Contradicts the specification
     - A configuration of kind analog for the drawn slice, with its own
       locked limits.
     - *Later*: ``signoff run signoff/slice.toml``.
   * - R12
     - An unreset pointer or one that updates on the releasing edge can
       race the mask.
     - Risks all_flags
     - RST sets every pointer, and the pointer updates when the served
       side's grant falls.
     - The ``allflags`` bench starts from reset. The mutex bench
       (``tools/mutex.py``) sweeps the skew of two requests through zero,
       with a seeded noise source at zero skew.
   * - C1
     - A comparator still high from FLAG when CLR falls ends WAIT early, and a
       0.15 V peak read 3.1 us late triggers again on its own tail.
     - Breaks function
     - CLR forces the comparator's internal nodes to the CMP-low state.
     - ``latereads`` bench: eight 0.15 V peaks at once with SETTLE = 7, own
       rows late_reads and late_error.
   * - C2
     - No row holds the error of a read that waited in the queue, where droop
       and input-pair coupling grow.
     - Risks peak_error
     - The error of queued reads is measured and held to 15 mV. The peak
       detector's input is switched from IN to HOLD once charging stops, so
       the falling input no longer couples into HOLD through the pair's
       common source (1.3 mV over 10 us before). Coupling stays a budget
       term for the datasheet.
     - ``allflags`` bench with 0.45 V peaks, own row queued_error.
   * - C3
     - A model compared with a slice alone misses charge sharing, buffer
       offset and settling residue.
     - Risks model_agree
     - The model is to be compared with VOUT at the falling edge of SAMPLE
       from a nominal run of the slice, tree path, precharge and buffer.
     - *Later*: the model bench.

2 Lesser findings
=================

The lesser findings of the review are carried as follows. The eighth queued
read at SETTLE = 7 comes about 3.1 us after its peak, and the datasheet will tie
droop to SETTLE. The sequencer starts a read on the level of VALID. The ADC is a
static 2 pF load sampled on the falling edge of SAMPLE, in every bench. The
lone-request latency is 3 to 4 ns at ss by estimate, against the 6 ns row.
