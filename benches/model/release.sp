model release, end of WAIT after a clear that comes late
* ---------------------------------------------------------------- release.sp
* Comparator release after a clear with the input at rest
* ---------------------------------------------------------------------------

.include case.inc

* ----------------------------------------------------------------- supplies
vdd  vdd  0 {vdd}
iref vdd  iref 10u

* ----------------------------------------------------------------- clears
* A power-up clear, then the clear of a read that came after the tail had
* fallen, with HOLD back at VBL: high from 2.0 to 2.04 us, as the sequencer's
* two cycles of Clear.
vclr clr_d 0 pwl 0 {vdd} 0.15u {vdd} 0.1505u 0 2.0u 0 2.0005u {vdd} 2.04u {vdd} 2.0405u 0
xbclr clr clr_d vdd 0 sg13g2_buf_1
xrin 0 in 0 rppd w=1u l=3.6u

* ------------------------------------------------------------------ device
* WAIT: the baseline switch closed, charging and the leaf switch off. The
* channel leaves WAIT when CMP rises.
xbias vdd 0 iref vbp vbn vbl vmid bias
xs vdd 0 in vbp vbn vbl clr 0 vdd vdd 0 0 vdd path cmp hold hold slice
xrpath vmid path 0 rppd w=1u l=38.5u
xwpath path 0 cparasitic c=10f
xlcmp cmpb cmp vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4 chgtol=1e-15
.tran 1n 3.5u 0 2n

.control
set num_threads=1
save v(clr) v(cmp) v(hold)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata release.dat v(clr) v(cmp) v(hold)
.endc
.end
