# Whole-circuit operating point with the sequencer in d_cosim

The first readout run at tt failed its operating point: gmin and source
stepping failed and the transient operating point stopped on a time step too
small. d_cosim gives its outputs only after the first event, so at the
operating point CLR, PRE and RST were all low and the latches of the eight
channel controllers and seven arbiter nodes had no defined state.

The harness now holds CLR, PRE and RST high with a power-on pulse through kit
OR gates until the sequencer's own reset has acted, and the supplies ramp from
zero in 100 ns, which also made every mismatch sample of the three-slice bench
converge where ten of forty had failed at full supply.
