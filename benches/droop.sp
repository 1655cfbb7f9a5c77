droop slice hold droop over 10 us after FLAG
* ------------------------------------------------------------------ droop.sp
* Hold droop of a slice holding a 0.45 V peak
* ---------------------------------------------------------------------------

.param tstart = 1u
.param tpeak  = 1u

* ---------------------------------------------------------------- supplies
vdd     vdd  0  {vdd}
vss     vss  0  0

* ---------------------------------------------------------------- bias
ibp     vbp  0  10u
xbp     vbp  vbp  vdd  vdd  sg13_lv_pmos  w=40u  l=1u  ng=10
ibn     vdd  vbn  10u
xbn     vbn  vbn  vss  vss  sg13_lv_nmos  w=20u  l=1u  ng=10
vblsrc  blsrc  0  0.1
xrbl    blsrc  vbl  vss  rppd  w=1e-6  l=38.5e-6  m=1  b=0
xcbl    vbl  vss  cap_cmim  w=36.5e-6  l=36.5e-6  m=1
vmid    midsrc  0  0.3

* ---------------------------------------------------------------- controls
* WAIT to 50 ns, TRK from 0.6 us, FLAG at 2.5 us, just after CMP rises.
vclr    clrsrc   0  pwl(0 {vdd} 50n {vdd} 52n 0)
vbl     blctl    0  pwl(0 {vdd} 0.6u {vdd} 0.602u 0)
vblb    blbctl   0  pwl(0 0 0.6u 0 0.602u {vdd})
vchg    chgsrc   0  pwl(0 0 0.6u 0 0.602u {vdd} 2.5u {vdd} 2.502u 0)
vchgb   chgbsrc  0  pwl(0 {vdd} 0.6u {vdd} 0.602u 0 2.5u 0 2.502u {vdd})
xrclr   clrsrc   clr   vss  rppd  w=1e-6  l=3.6e-6  m=1  b=0
xrbl1   blctl    bl    vss  rppd  w=1e-6  l=3.6e-6  m=1  b=0
xrblb   blbctl   blb   vss  rppd  w=1e-6  l=3.6e-6  m=1  b=0
xrchg   chgsrc   chg   vss  rppd  w=1e-6  l=3.6e-6  m=1  b=0
xrchgb  chgbsrc  chgb  vss  rppd  w=1e-6  l=3.6e-6  m=1  b=0

* ---------------------------------------------------------------- input
bin     src  0  v = time > tstart ? 0.45*(time-tstart)/tpeak*exp(1-(time-tstart)/tpeak) : 0
xrin    src  in  vss  rppd  w=1e-6  l=3.6e-6  m=1  b=0

* ---------------------------------------------------------------- slice
x1      vdd vss in vbp vbn vbl clr chg chgb bl blb vss vdd out cmp hold hold slice
xro     midsrc  out  vss  rppd  w=1e-6  l=38.5e-6  m=1  b=0
xco     out  vss  cparasitic  C=50f

.option method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
save hold cmp
tran 5n 12.6u 0 20n

* ---------------------------------------------------------------- droop
meas tran tflag when v(cmp)=0.6 rise=1 from=2u
meas tran hstart find v(hold) at=2.6u
meas tran hend find v(hold) at=12.6u
let change_mv = (hend - hstart)*1000
let droop_mv = abs(change_mv)
print change_mv droop_mv
.endc
.end
