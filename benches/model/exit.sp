model exit, end of the dead time on the tail of a 0.45 V pulse
* ------------------------------------------------------------------- exit.sp
* Comparator release on the tail of the largest pulse
* ---------------------------------------------------------------------------

.include case.inc

* ----------------------------------------------------------------- supplies
vdd  vdd  0 {vdd}
iref vdd  iref 10u

* ----------------------------------------------------------------- input
* The deck starts {shift} into a 0.45 V pulse, which the runner sets in
* case.inc, well after the read's clear, with HOLD back at VBL.
bsrc src 0 v = 0.45*((time + shift)/1u)*exp(1 - (time + shift)/1u)
xrin src in 0 rppd w=1u l=3.6u

* ------------------------------------------------------------------ device
* WAIT: the baseline switch closed, charging and the leaf switch off. The
* channel leaves WAIT when CMP rises.
xbias vdd 0 iref vbp vbn vbl vmid bias
* Bias lines to the slices and the buffer, outside the bias cell
xwirebp vbp 0 cparasitic C=100f
xwirebn vbn 0 cparasitic C=100f
xwirebl vbl 0 cparasitic C=100f
xwiremid vmid 0 cparasitic C=100f
xs vdd 0 in vbp vbn vbl 0 0 vdd vdd 0 0 vdd path cmp hold hold slice
xrpath vmid path 0 rppd w=1u l=38.5u
xwpath path 0 cparasitic c=10f
xlcmp cmpb cmp vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4 chgtol=1e-15
.tran 1n 1.2u 0 2n

.control
set num_threads=1
save v(in) v(cmp) v(hold)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata exit.dat v(in) v(cmp) v(hold)
.endc
.end
