model droop, two holds left alone with the leaf switch open
* ------------------------------------------------------------------ droop.sp
* Hold droop at both ends of the input range
* ---------------------------------------------------------------------------

.include case.inc

* ----------------------------------------------------------------- supplies
vdd  vdd  0 {vdd}
iref vdd  iref 10u

* ------------------------------------------------------------------ device
* Both slices hold, with charging, the baseline switch and the clear off,
* and their open leaf switches face a pair node at VMID.
xbias vdd 0 iref vbp vbn vbl vmid bias
* Bias lines to the slices and the buffer, outside the bias cell
xwirebp vbp 0 cparasitic C=100f
xwirebn vbn 0 cparasitic C=100f
xwirebl vbl 0 cparasitic C=100f
xwiremid vmid 0 cparasitic C=100f
xsa vdd 0 0 vbp vbn vbl 0 0 vdd 0 vdd 0 vdd path cmpa holda holda slice
xsb vdd 0 0 vbp vbn vbl 0 0 vdd 0 vdd 0 vdd path cmpb holdb holdb slice
.ic v(holda)=0.15 v(holdb)=0.45
xrpath vmid path 0 rppd w=1u l=38.5u
xwpath path 0 cparasitic c=10f

* Nothing switches, so steps of 20 ns are enough.
.option method=gear reltol=1e-4 chgtol=1e-15
.tran 10n 4u 0 20n

.control
set num_threads=1
save v(holda) v(holdb)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata droop.dat v(holda) v(holdb)
.endc
.end
