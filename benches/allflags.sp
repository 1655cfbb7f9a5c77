* suktree, all eight flags at once, small peaks read late, then large peaks

.include benches/fixture.spice

* ----------------------------------------------------------------- events
* Eight equal 0.15 V pulses read with SETTLE = 7, so that the last read comes
* about 3 us after its peak on a tail of about 27 mV. The sequencer is then
* reset, and eight equal 0.45 V pulses are read with SETTLE = 3 from that
* reset. A transient has no noise, so the starts of each group are staggered
* by fixed offsets of a few picoseconds to break the ties.
bsrc0 src0 0 v = 0.15*((time-800000.0p)/1u)*exp(1-(time-800000.0p)/1u)*(time>800000.0p)
+ + 0.45*((time-6300000.0p)/1u)*exp(1-(time-6300000.0p)/1u)*(time>6300000.0p)
bsrc1 src1 0 v = 0.15*((time-800003.1p)/1u)*exp(1-(time-800003.1p)/1u)*(time>800003.1p)
+ + 0.45*((time-6300003.1p)/1u)*exp(1-(time-6300003.1p)/1u)*(time>6300003.1p)
bsrc2 src2 0 v = 0.15*((time-800007.3p)/1u)*exp(1-(time-800007.3p)/1u)*(time>800007.3p)
+ + 0.45*((time-6300007.3p)/1u)*exp(1-(time-6300007.3p)/1u)*(time>6300007.3p)
bsrc3 src3 0 v = 0.15*((time-800001.7p)/1u)*exp(1-(time-800001.7p)/1u)*(time>800001.7p)
+ + 0.45*((time-6300001.7p)/1u)*exp(1-(time-6300001.7p)/1u)*(time>6300001.7p)
bsrc4 src4 0 v = 0.15*((time-800009.2p)/1u)*exp(1-(time-800009.2p)/1u)*(time>800009.2p)
+ + 0.45*((time-6300009.2p)/1u)*exp(1-(time-6300009.2p)/1u)*(time>6300009.2p)
bsrc5 src5 0 v = 0.15*((time-800005.4p)/1u)*exp(1-(time-800005.4p)/1u)*(time>800005.4p)
+ + 0.45*((time-6300005.4p)/1u)*exp(1-(time-6300005.4p)/1u)*(time>6300005.4p)
bsrc6 src6 0 v = 0.15*((time-800002.6p)/1u)*exp(1-(time-800002.6p)/1u)*(time>800002.6p)
+ + 0.45*((time-6300002.6p)/1u)*exp(1-(time-6300002.6p)/1u)*(time>6300002.6p)
bsrc7 src7 0 v = 0.15*((time-800008.1p)/1u)*exp(1-(time-800008.1p)/1u)*(time>800008.1p)
+ + 0.45*((time-6300008.1p)/1u)*exp(1-(time-6300008.1p)/1u)*(time>6300008.1p)

* SETTLE = 7 for the small peaks, 3 after the reset at 5.5 us
vsettle2 settle2 0 pwl 0 {vdd} 5.55u {vdd} 5.5505u 0
xseq vddd 0 valid addr2 addr1 addr0 settle2 vddd vddd
+ connect pre sample rst clr0 clr1 clr2 clr3 clr4 clr5 clr6 clr7 harness rearm=5.5u

* KLU solves the matrix of the whole circuit about 7% faster than the
* default solver, with the same iterations. It breaks .noise, which no
* whole-circuit deck runs. Gear integration ran to the end three stimuli
* beyond the benches on which trapezoidal integration, about 17% cheaper
* here, stopped with "Timestep too small". A 2 ns step stopped the
* co-simulation, so it stays 1 ns.
.option method=gear reltol=1e-4 klu
.tran 0.5n 10.3u 0 1n

.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE
* device is present. At 3 it takes about 16% fewer iterations with the same
* reads; trapezoidal integration at 7 stopped with "Timestep too small".
set xtrtol=3
save v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(vout) v(sample)
+ v(addr0) v(addr1) v(addr2) v(valid)
+ v(xdut.gnt0) v(xdut.gnt1) v(xdut.gnt2) v(xdut.gnt3) v(xdut.gnt4) v(xdut.gnt5) v(xdut.gnt6) v(xdut.gnt7)
run
rusage all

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
wrdata allflags.dat v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(vout) v(sample) v(addr0) v(addr1) v(addr2) v(valid) gnt0 gnt1 gnt2 gnt3 gnt4 gnt5 gnt6 gnt7
.endc
.end
