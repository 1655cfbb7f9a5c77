# Second event on a channel lost in its own tail

## 1 Cause

The first readout schedule put channel 3's second event 4 us after its 0.45 V
event. A channel leaves WAIT only once its input is below HOLD less the
comparator's rising trip, and the tail of a 0.45 V pulse is still 90 mV 4 us
after it starts, so the second event arrived while the channel was in WAIT and
was lost, as the tail rejection intends.

## 2 Status

The readout schedule puts the second event 4.5 us after the first, when the
tail is 61 mV, and clears the 0.45 V peak of channel 5 while it rises. The
4.0 us case is kept in the `baseline` bench (event c2) and is listed in
`signoff/pending` as a miss that the design intends: the dead time after a
0.45 V event is 4.15 to 4.27 us over the corners, so an event 4.0 us after it
always falls inside it. The datasheet must state the dead time.
