# Read sequencer power against the plan

## 1 Cause

The plan puts the read sequencer at about 20 uW. The final design of the stock flow (bench seqflow, OpenSTA at the typical corner, 1.2 V and 25 C, with parasitics extracted from the routed design) draws 91.3 uW with every input held still and 169.9 uW at the flow's default activity. With the inputs still, 71.0 uW goes into the clock pins of the 28 flip-flops (sg13g2_dfrbpq_1, about 51 fJ each per cycle at 50 MHz) and 20.3 uW into the clock tree. The registers are clocked in every cycle whether a read runs or not, so this share does not fall with the event rate.

## 2 Status

Open. The power row is simulated with the sequencer in d_cosim, so its 344.7 uW at tt holds none of the sequencer's power. Counted beside it, the sequencer's 91.3 uW with its inputs still would take the IP past 400 uW. A clock gate that stops every register but the synchronizer while no read runs would save most of the flip-flops' share, since a read takes 12 of the 50 cycles in a microsecond at one event per microsecond. It has not been tried, and the RTL is unchanged.
