model channel, peak capture and flag at both ends of the input range
* ---------------------------------------------------------------- channel.sp
* Peak capture of two slices with their controllers
* ---------------------------------------------------------------------------

.include case.inc

* ----------------------------------------------------------------- supplies
* Supplies ramp up in 100 ns, so the operating point is taken at zero supply.
vdd  vdd  0 pwl 0 0 100n {vdd}
vddd vddd 0 pwl 0 0 100n {vdd}
iref vdd  iref 10u

* ----------------------------------------------------------------- inputs
* The pulses start at {start}, which the runner sets in case.inc.
.func pulse(height) {height*((time - start)/1u)*exp(1 - (time - start)/1u)*(time > start)}
bsrca srca 0 v = pulse(0.15)
bsrcb srcb 0 v = pulse(0.45)
xrina srca ina 0 rppd w=1u l=3.6u
xrinb srcb inb 0 rppd w=1u l=3.6u

* ----------------------------------------------------------------- controls
* Every channel is cleared at power-up until 0.15 us, then waits for its
* pulse. No read follows, so GNT and CONNECT stay low.
vclr clr_d 0 pwl 0 {vdd} 0.15u {vdd} 0.1505u 0
xbclr clr clr_d vddd 0 sg13g2_buf_1

* ------------------------------------------------------------------ device
xbias vdd 0 iref vbp vbn vbl vmid bias
* Bias lines to the slices and the buffer, outside the bias cell
xwirebp vbp 0 cparasitic C=100f
xwirebn vbn 0 cparasitic C=100f
xwirebl vbl 0 cparasitic C=100f
xwiremid vmid 0 cparasitic C=100f
xsa vdd 0 ina vbp vbn vbl clr chga chgba bla blba sela selba path cmpa holda holda slice
xsb vdd 0 inb vbp vbn vbl clr chgb chgbb blb blbb selb selbb path cmpb holdb holdb slice
xca vdd 0 cmpa clr 0 0 flaga chga chgba bla blba sela selba chctl
xcb vdd 0 cmpb clr 0 0 flagb chgb chgbb blb blbb selb selbb chctl

* Open leaf switches onto a pair node held at VMID
xrpath vmid path 0 rppd w=1u l=38.5u
xwpath path 0 cparasitic c=10f

.option method=gear reltol=1e-4 chgtol=1e-15
.tran 0.5n 2.6u 0 2n

.control
set num_threads=1
save v(ina) v(inb) v(holda) v(holdb) v(flaga) v(flagb)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(ina) v(inb) v(holda) v(holdb) v(flaga) v(flagb)
.endc
.end
