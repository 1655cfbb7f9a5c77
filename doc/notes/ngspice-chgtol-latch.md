# Latches flipped by long time steps

In the three-slice bench at tt the WAIT latch of a channel controller fell
within one 4 ns step while nothing drove it, and the channel went to TRK and
FLAG with no input. A run with 0.2 ns steps kept WAIT high. The step control of
ngspice bounds the local error of each node's charge by chgtol, 10 fC by
default, which is more than the whole swing of a standard-cell node, so the
steps across the latch's quiet nodes were not limited at all.

Every bench now runs with chgtol = 0.1 fC (the configuration's spice options
and the decks' own option line). A 0.6 us run of the bench took 6.3 s instead
of 4.4 s, and the latch held at every step size tried.
