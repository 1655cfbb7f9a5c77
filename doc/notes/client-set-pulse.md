# Bench clients that request twice

A bench client that holds a request until its own grant, delayed, clears it must see its set pulse end before that clear ends. In a trial of all eight flags on the tree, a set pulse 2.5 ns long outlasted the first grant and its release, so the client set again and channel 7 was granted twice. The arbiter was right to serve it again.

The set pulse of each client is now 1.2 ns at the top, and the mutex bench keeps its 1.5 ns pulse, which ends before the first release falls at every skew. The channel controller cannot do this, because its FLAG falls only through WAIT.
