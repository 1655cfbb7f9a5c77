slicetr slice transient, held peak error at three amplitudes
* --------------------------------------------------------------- slicetr.sp
* Slice peak capture for CR-RC pulses of 0.15, 0.3, 0.45 V
* ---------------------------------------------------------------------------

.param tstart = 2u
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
* WAIT from 0 to 50 ns, IDLE to 1.5 us, TRK to 3.6 us, then FLAG.
vclr    clrsrc   0  pwl(0 {vdd} 50n {vdd} 52n 0)
vbl     blctl    0  pwl(0 {vdd} 1.5u {vdd} 1.502u 0)
vblb    blbctl   0  pwl(0 0 1.5u 0 1.502u {vdd})
vchg    chgsrc   0  pwl(0 0 1.5u 0 1.502u {vdd} 3.6u {vdd} 3.602u 0)
vchgb   chgbsrc  0  pwl(0 {vdd} 1.5u {vdd} 1.502u 0 3.6u 0 3.602u {vdd})
xrclr   clrsrc   clr   vss  rppd  w=1e-6  l=3.6e-6  m=1  b=0
xrbl1   blctl    bl    vss  rppd  w=1e-6  l=3.6e-6  m=1  b=0
xrblb   blbctl   blb   vss  rppd  w=1e-6  l=3.6e-6  m=1  b=0
xrchg   chgsrc   chg   vss  rppd  w=1e-6  l=3.6e-6  m=1  b=0
xrchgb  chgbsrc  chgb  vss  rppd  w=1e-6  l=3.6e-6  m=1  b=0

* ---------------------------------------------------------------- inputs
bin1    src1  0  v = time > tstart ? 0.15*(time-tstart)/tpeak*exp(1-(time-tstart)/tpeak) : 0
bin2    src2  0  v = time > tstart ? 0.30*(time-tstart)/tpeak*exp(1-(time-tstart)/tpeak) : 0
bin3    src3  0  v = time > tstart ? 0.45*(time-tstart)/tpeak*exp(1-(time-tstart)/tpeak) : 0
xrin1   src1  in1  vss  rppd  w=1e-6  l=3.6e-6  m=1  b=0
xrin2   src2  in2  vss  rppd  w=1e-6  l=3.6e-6  m=1  b=0
xrin3   src3  in3  vss  rppd  w=1e-6  l=3.6e-6  m=1  b=0

* ---------------------------------------------------------------- slices
* Each leaf switch stays open onto a tree node held at VMID through 10 kOhm.
x1      vdd vss in1 vbp vbn vbl clr chg chgb bl blb vss vdd out1 cmp1 hold1 hold1 slice
x2      vdd vss in2 vbp vbn vbl clr chg chgb bl blb vss vdd out2 cmp2 hold2 hold2 slice
x3      vdd vss in3 vbp vbn vbl clr chg chgb bl blb vss vdd out3 cmp3 hold3 hold3 slice
xro1    midsrc  out1  vss  rppd  w=1e-6  l=38.5e-6  m=1  b=0
xro2    midsrc  out2  vss  rppd  w=1e-6  l=38.5e-6  m=1  b=0
xro3    midsrc  out3  vss  rppd  w=1e-6  l=38.5e-6  m=1  b=0
xco1    out1  vss  cparasitic  C=50f
xco2    out2  vss  cparasitic  C=50f
xco3    out3  vss  cparasitic  C=50f

.option method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
save in1 in2 in3 hold1 hold2 hold3 cmp1 cmp2 cmp3
tran 2n 4.2u 0 5n

* ---------------------------------------------------------------- held peak error
meas tran inpk1 max v(in1) from=2u to=4.2u
meas tran inpk2 max v(in2) from=2u to=4.2u
meas tran inpk3 max v(in3) from=2u to=4.2u
meas tran held1 find v(hold1) at=4u
meas tran held2 find v(hold2) at=4u
meas tran held3 find v(hold3) at=4u
let error150_mv = (held1 - inpk1)*1000
let error300_mv = (held2 - inpk2)*1000
let error450_mv = (held3 - inpk3)*1000
print error150_mv error300_mv error450_mv

* ---------------------------------------------------------------- flag timing
meas tran tflag1 when v(cmp1)=0.6 rise=1 from=3u
meas tran tflag2 when v(cmp2)=0.6 rise=1 from=3u
meas tran tflag3 when v(cmp3)=0.6 rise=1 from=3u
meas tran hflag1 find v(hold1) at=tflag1
meas tran iflag1 find v(in1) at=tflag1
meas tran hflag3 find v(hold3) at=tflag3
meas tran iflag3 find v(in3) at=tflag3
let flag150_ns = (tflag1 - 3u)*1e9
let flag450_ns = (tflag3 - 3u)*1e9
let trip150_mv = (hflag1 - iflag1)*1000
let trip450_mv = (hflag3 - iflag3)*1000
print flag150_ns flag450_ns trip150_mv trip450_mv
.endc
.end
