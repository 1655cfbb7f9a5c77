# Latches in DC sweeps and long transient steps

## 1 Cause

Two simulator effects gave wrong comparator figures.

A DC sweep of four comparators at once, each inside its hysteresis band, gave the same falling trip for all four in many mismatch samples. When one latch flips, the Newton step that finds its new state can flip the others, which sit in either of two valid states.

In the idle bench, a 0.5 us maximum step raised TRK and FLAG together just as the 0.15 V pulse started, and the channel read its baseline. The input is a B source, which gives the simulator no breakpoint at the start of the pulse, so one step went from rest to well up the pulse.

## 2 Fix

The `cmpr` bench sweeps one comparator at a time, with the others held outside their hysteresis bands, and feeds the inputs from plain sources in series, which keeps the sweeps to two or three iterations a point where a B source took about seventeen. The `idle` bench puts a breakpoint at the start of the pulse through a point of a PWL source and steps at most 20 ns, which reads within 0.03 mV of a run with 5 ns steps.
