* suktree readout, one event per microsecond for 10 us

.include benches/fixture.spice

* ----------------------------------------------------------------- events
* CR-RC pulses with 1 us peaking. Channel 3 takes a second, small event
* 4.5 us after its first, once its tail has fallen below the baseline less
* the threshold, and the 0.45 V peak of channel 5 is cleared while it rises.
bsrc0 src0 0 v = 0.40*((time-6.3u)/1u)*exp(1-(time-6.3u)/1u)*(time>6.3u)
bsrc1 src1 0 v = 0.15*((time-2.8u)/1u)*exp(1-(time-2.8u)/1u)*(time>2.8u) + 0.42*((time-9.9u)/1u)*exp(1-(time-9.9u)/1u)*(time>9.9u)
bsrc2 src2 0 v = 0.35*((time-8.3u)/1u)*exp(1-(time-8.3u)/1u)*(time>8.3u)
bsrc3 src3 0 v = 0.45*((time-0.8u)/1u)*exp(1-(time-0.8u)/1u)*(time>0.8u) + 0.18*((time-5.3u)/1u)*exp(1-(time-5.3u)/1u)*(time>5.3u)
bsrc4 src4 0 v = 0.20*((time-9.3u)/1u)*exp(1-(time-9.3u)/1u)*(time>9.3u)
bsrc5 src5 0 v = 0.45*((time-4.1u)/1u)*exp(1-(time-4.1u)/1u)*(time>4.1u)
bsrc6 src6 0 v = 0.30*((time-1.8u)/1u)*exp(1-(time-1.8u)/1u)*(time>1.8u)
bsrc7 src7 0 v = 0.25*((time-7.3u)/1u)*exp(1-(time-7.3u)/1u)*(time>7.3u)

* SETTLE = 3
xseq vddd 0 valid addr2 addr1 addr0 0 vddd vddd
+ connect pre sample rst clr0 clr1 clr2 clr3 clr4 clr5 clr6 clr7 harness

* KLU solves the matrix of the whole circuit about 7% faster than the
* default solver, with the same iterations. It breaks .noise, which no
* whole-circuit deck runs. Gear integration ran to the end three stimuli
* beyond the benches on which trapezoidal integration, about 17% cheaper
* here, stopped with "Timestep too small". A 2 ns step stopped the
* co-simulation, so it stays 1 ns.
.option method=gear reltol=1e-4 klu
.tran 0.5n 11.6u 0 1n

.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE
* device is present. At 3 it takes about 16% fewer iterations with the same
* reads; trapezoidal integration at 7 stopped with "Timestep too small".
set xtrtol=3
save v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(vout) v(sample)
+ v(addr0) v(addr1) v(addr2) v(valid) v(vdd) i(vdd)
+ v(xdut.gnt0) v(xdut.gnt1) v(xdut.gnt2) v(xdut.gnt3) v(xdut.gnt4) v(xdut.gnt5) v(xdut.gnt6) v(xdut.gnt7)
run
rusage all

* supply power after reset
let supply_power = -v(vdd)*i(vdd)
meas tran power_w avg supply_power from=0.5u to=11.6u
let power_uw = power_w*1e6
print power_uw

* leaf grants under plain names
let gnt0 = v(xdut.gnt0)
let gnt1 = v(xdut.gnt1)
let gnt2 = v(xdut.gnt2)
let gnt3 = v(xdut.gnt3)
let gnt4 = v(xdut.gnt4)
let gnt5 = v(xdut.gnt5)
let gnt6 = v(xdut.gnt6)
let gnt7 = v(xdut.gnt7)

* grants on the simulator's own time points, where an overlap shorter
* than the linearized grid still shows
set wr_singlescale
set wr_vecnames
wrdata grants.dat gnt0 gnt1 gnt2 gnt3 gnt4 gnt5 gnt6 gnt7

* the rest on a 0.5 ns grid for the read parser
linearize v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(vout) v(sample) v(addr0) v(addr1) v(addr2) v(valid) gnt0 gnt1 gnt2 gnt3 gnt4 gnt5 gnt6 gnt7
wrdata readout.dat v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(vout) v(sample) v(addr0) v(addr1) v(addr2) v(valid) gnt0 gnt1 gnt2 gnt3 gnt4 gnt5 gnt6 gnt7
.endc
.end
