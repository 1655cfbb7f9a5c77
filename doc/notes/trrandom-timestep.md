# trrandom stalls the mutex bench

The first mutex bench put a `trrandom` source in series with each request source to break an exact tie. Every run stopped with "Timestep too small" at a corner of a PWL source (3 ns, later 6 ns and 16 ns), whatever the step or delay of `trrandom`, and the runs that got further took 9 to 17 s of CPU for 16 ns.

The noise is now a seeded Gaussian PWL of 2 mV in 20 ps steps, written by the bench script over the contest edges only. One fixed seed serves every skew, so the noise is the same in every run and the bisection on the skew stays monotonic. A run takes about 3 s.
