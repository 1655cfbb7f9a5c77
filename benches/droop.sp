droop slice hold droop over 10 us after FLAG
* ------------------------------------------------------------------ droop.sp
* Hold droop of a slice holding a 0.45 V peak
* ---------------------------------------------------------------------------

* ----------------------------------------------------------------- supplies
vdd  vdd  0 pwl 0 0 100n {vdd}
vddd vddd 0 pwl 0 0 100n {vdd}
iref vdd  iref 10u

* ----------------------------------------------------------------- input
bsrc src 0 v = 0.45*((time-1u)/1u)*exp(1-(time-1u)/1u)*(time>1u)
xrin src in 0 rppd w=1u l=3.6u

* ---------------------------------------------------------------- controls
* Cleared at power-up until 0.15 us, then never granted: the sequencer
* rests with PRE high, so the tree holds the leaf's far side at VMID.
vclr clr_d 0 pwl 0 {vdd} 0.15u {vdd} 0.1505u 0
xbclr clr clr_d vddd 0 sg13g2_buf_1
xbpre pre vddd vddd 0 sg13g2_buf_4

* ------------------------------------------------------------------ device
xbias vdd 0 iref vbp vbn vbl vmid bias
xs vdd 0 in vbp vbn vbl clr chg chgb bl blb sel selb l0 cmp hold hold slice
xc vdd 0 cmp clr 0 0 flag chg chgb bl blb sel selb chctl
xlf flag_load flag vddd 0 sg13g2_inv_1

xsw0 vdd 0 l0 m0 0 pre tgsw
xsw2 vdd 0 m0 bus 0 pre tgsw
xpre vdd 0 bus vmid pre prech
xwl0  l0  0 cparasitic c=10f
xwm0  m0  0 cparasitic c=10f
xwbus bus 0 cparasitic c=10f

xbuf vdd 0 bus vout vout vbp vbn buffer
cadc vout 0 2p

.option method=gear reltol=1e-4 chgtol=1e-16
.tran 5n 14u 0 20n

.control
set num_threads=1
save v(hold) v(flag) v(vdd)
run
let half = 0.5*v(vdd)[length(v(vdd)) - 1]

* ---------------------------------------------------------------- droop
* from 100 ns after FLAG, once the hold stage has let go of HOLD
meas tran tflag when v(flag)=half rise=1
let tstart = tflag + 100n
let tend = tstart + 10u
meas tran hstart find v(hold) at=$&tstart
meas tran hend find v(hold) at=$&tend
let change_mv = (hend - hstart)*1000
let droop_mv = abs(change_mv)
print change_mv droop_mv
rusage all
.endc
.end
