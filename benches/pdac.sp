pdac peak detector loop gain in tracking
* ------------------------------------------------------------------ pdac.sp
* Peak detector loop gain at two tracking currents
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vdd     vdd  0  {vdd}
vss     vss  0  0

* ---------------------------------------------------------------- bias
* Ten diode-connected VBP units carry 10 uA, so each unit mirrors 1 uA.
ibp     vbp  0  10u
xbp     vbp  vbp  vdd  vdd  sg13_lv_pmos  w=40u  l=1u  ng=10

* ---------------------------------------------------------------- input
vin     src  0  0.3
xrin    src  in  vss  rppd  w=1e-6  l=3.6e-6  m=1  b=0

* ---------------------------------------------------------------- full tracking current
* The inductor closes the loop at DC and opens it for AC, and the
* capacitor injects the test signal at the OTA's feedback input.
xota1   vdd  vss  fb1  in  gate1  vbp  pdota
xhold1  vdd  vss  gate1  hold1  vdd  pdhold
xcmp1   vdd  vss  hold1  in  vbp  vss  cmp1  cmpr
lbrk1   hold1  fb1  1e6
cbrk1   fb1  acs  1
itrk1   hold1  0  6u

* ---------------------------------------------------------------- one tenth of it
xota2   vdd  vss  fb2  in  gate2  vbp  pdota
xhold2  vdd  vss  gate2  hold2  vdd  pdhold
xcmp2   vdd  vss  hold2  in  vbp  vss  cmp2  cmpr
lbrk2   hold2  fb2  1e6
cbrk2   fb2  acs  1
itrk2   hold2  0  0.6u

vac     acs  0  dc 0  ac 1

.control
set num_threads=1
save hold1 fb1 hold2 fb2 in gate1 gate2
op
print v(in) v(hold1) v(hold2) v(gate1) v(gate2)
ac dec 50 10k 10G

* ---------------------------------------------------------------- loop gain
let loop1 = -v(hold1)/v(fb1)
let loop2 = -v(hold2)/v(fb2)
let mag1  = db(loop1)
let mag2  = db(loop2)
let ph1   = 180/pi*cph(loop1)
let ph2   = 180/pi*cph(loop2)
meas ac fc1 when mag1=0 fall=1
meas ac fc2 when mag2=0 fall=1
meas ac phc1 find ph1 at=fc1
meas ac phc2 find ph2 at=fc2
let pm1 = 180 + phc1
let pm2 = 180 + phc2
let fc1_mhz = fc1/1e6
let fc2_mhz = fc2/1e6
echo "pm_deg = $&pm1"
echo "pm_deg = $&pm2"
echo "fc_full_mhz = $&fc1_mhz"
echo "fc_tenth_mhz = $&fc2_mhz"
.endc
.end
