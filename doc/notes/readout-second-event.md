# Second event on a channel lost in its own tail

The first readout schedule put channel 3's second event 4 us after its 0.45 V
event. A channel leaves WAIT only once its input is below HOLD less the
threshold, about 75 mV, and the tail of a 0.45 V pulse is still 90 mV 4 us
after it starts, so the second event arrived while the channel was in WAIT and
was lost, as the tail rejection intends. The second event now comes 4.5 us
after the first, when the tail is 61 mV, and the 0.45 V peak of channel 5 is
cleared while it rises. The dead time after a 0.45 V event is therefore about
4.4 us, and the datasheet must state it.
