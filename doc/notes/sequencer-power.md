# Read sequencer power against the plan

## 1 Cause

The plan puts the read sequencer at about 20 uW. The first routed design of
the stock flow (bench seqflow, OpenSTA at the typical corner, 1.2 V and 25 C,
with parasitics extracted from the routed design) drew 91.3 uW with every
input held still and 169.9 uW at the flow's default activity. With the inputs
still, 71.0 uW went into the clock pins of the flip-flops (sg13g2_dfrbpq_1,
about 51 fJ each per cycle at 50 MHz) and 20.3 uW into the clock tree. Every
register was clocked in every cycle whether a read ran or not, so this share
did not fall with the event rate. Note that a vectorless estimate cannot show
a clock gate, because OpenSTA gives a gated clock the full clock activity.

## 2 Fix

The read cycle's registers now run from a clock gated by a latch and an AND
gate (`read_clk` in `rtl/readseq.sv`). The gate is open while the synchronized
VALID is high, while a read runs, and in the first cycle after reset, so only
the two synchronizer flip-flops, the latch and the clock's root buffers see
every edge. The outputs are cycle for cycle the same as before: a random
comparison of the two versions in Icarus over 3.9 ms of VALID, ADDR, SETTLE and
reset changes found no difference, and `seqtb` passes.

The flow's power now comes from a gate-level run of the routed netlist in
Icarus (`flow/activity.sv`, one read per microsecond for 20 us at SETTLE 3),
whose switching is read by OpenSTA. With that activity the routed sequencer
draws 103.9 uW without the gate and 48.9 uW with it (both from `signoff sim
signoff/suktree.toml seqflow`). The slacks went from 0.304 and 0.098 ns to
0.378 and 0.128 ns at slow and fast.

48.9 uW is still above the plan's 20 uW. Beside the power row's 344.7 uW
(readout bench at tt, extracted slice, which holds none of the sequencer
because it runs in d_cosim), the IP draws 393.6 uW against the 400 uW of the
specification.
