pdac peak detector loop gain of the slice in tracking
* ------------------------------------------------------------------ pdac.sp
* Peak detector loop gain on the slice, four tracking currents
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies and bias
vdd     vdd   0     {vdd}
vss     vss   0     0
iref    vdd   iref  10u
xbias   vdd   vss   iref  vbp  vbn  vbl  vmid  bias
* Bias lines to the slices and the buffer, outside the bias cell
xwirebp  vbp   vss   cparasitic C=100f
xwirebn  vbn   vss   cparasitic C=100f
xwirebl  vbl   vss   cparasitic C=100f
xwiremid vmid  vss   cparasitic C=100f

* ---------------------------------------------------------------- input
vin     src   0     0.3
xrin    src   in    vss   rppd  w=1e-6  l=3.6e-6  m=1  b=0

* ---------------------------------------------------------------- controls
* Tracking: CHG high, baseline switch and leaf switch open, no clear.
vchg    chg   0     {vdd}
vchgb   chgb  0     0
vclr    clr   0     0
vbl     bl    0     0
vblb    blb   0     {vdd}
vsel    sel   0     0
vselb   selb  0     {vdd}

* ---------------------------------------------------------------- slices
* The steepest CR-RC input (0.45 V, 1 us peaking) rises at 1.22 V/us, which
* asks 6.1 uA of the 5 pF hold. Each slice sinks one share of it at HOLD, so
* the common-source device runs at that tracking current. The loop is broken
* between HOLD and FB: the inductor closes it at DC and the capacitor injects
* the test signal. 1 kH and 1 uF keep the matrix well conditioned with the
* extracted slice, where 1 MH and 1 F gave a loop gain scattered by noise
* above 1 MHz. They separate the loop by a factor of 1e4 or more from 10 kHz.
x1      vdd vss in vbp vbn vbl clr chg chgb bl blb sel selb out1 cmp1 hold1 fb1 slice
x2      vdd vss in vbp vbn vbl clr chg chgb bl blb sel selb out2 cmp2 hold2 fb2 slice
x3      vdd vss in vbp vbn vbl clr chg chgb bl blb sel selb out3 cmp3 hold3 fb3 slice
x4      vdd vss in vbp vbn vbl clr chg chgb bl blb sel selb out4 cmp4 hold4 fb4 slice
itrk1   hold1 0     6.1u
itrk2   hold2 0     0.61u
itrk3   hold3 0     0.203u
itrk4   hold4 0     0.061u
lbrk1   hold1 fb1   1e3
lbrk2   hold2 fb2   1e3
lbrk3   hold3 fb3   1e3
lbrk4   hold4 fb4   1e3
cbrk1   fb1   acs   1e-6
cbrk2   fb2   acs   1e-6
cbrk3   fb3   acs   1e-6
cbrk4   fb4   acs   1e-6
vac     acs   0     dc 0  ac 1

* Open leaf switches onto a tree node held at VMID
xro1    vmid  out1  vss   rppd  w=1e-6  l=38.5e-6  m=1  b=0
xro2    vmid  out2  vss   rppd  w=1e-6  l=38.5e-6  m=1  b=0
xro3    vmid  out3  vss   rppd  w=1e-6  l=38.5e-6  m=1  b=0
xro4    vmid  out4  vss   rppd  w=1e-6  l=38.5e-6  m=1  b=0

.control
set num_threads=1
save hold1 fb1 hold2 fb2 hold3 fb3 hold4 fb4
foreach level 0.15 0.3 0.45
  alter vin dc = $level
  ac dec 50 10k 1G
  compose tracking_ua values 6.1 0.61 0.203 0.061
  let k = 1
  repeat 4
    let share_ua = tracking_ua[k-1]
    let loop = -v(hold$&k)/v(fb$&k)
    let mag = db(loop)
    let phase = 180/pi*cph(loop)
    meas ac crossing_hz when mag=0 fall=1
    meas ac crossing_deg find phase at=crossing_hz
    let pm_deg = 180 + crossing_deg
    let fc_mhz = crossing_hz/1e6
    echo "input $level V, tracking $&share_ua uA: crossing $&fc_mhz MHz"
    echo "pm_deg = $&pm_deg"
    let k = k + 1
  end
  destroy all
end
.endc
.end
