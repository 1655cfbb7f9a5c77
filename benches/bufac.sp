Buffer loop gain
* ---------------------------------------------------------------- bufac.sp
* Buffer loop gain in unity gain, 2 pF load
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies and bias
Vdd    VDD   0     {vdd}
Vss    VSS   0     0
Iref   VDD   IREF  10u
Xbias  VDD VSS IREF VBP VBN VBL VMID bias
* Bias lines to the slices and the buffer, outside the bias cell
Xwirebp  VBP   VSS   cparasitic C=100f
Xwirebn  VBN   VSS   cparasitic C=100f
Xwirebl  VBL   VSS   cparasitic C=100f
Xwiremid VMID  VSS   cparasitic C=100f

* ---------------------------------------------------------------- input through the tree path
Vin    SRC   0     0.3
Xpath1 SRC   P1    VSS rppd w=1u l=38.6u m=1 b=0
Xcp1   P1    VSS   cparasitic C=33f
Xpath2 P1    P2    VSS rppd w=1u l=38.6u m=1 b=0
Xcp2   P2    VSS   cparasitic C=33f
Xpath3 P2    INP   VSS rppd w=1u l=38.6u m=1 b=0
Xcp3   INP   VSS   cparasitic C=34f

* ---------------------------------------------------------------- buffer and ADC load
Xbuf   VDD VSS INP INN OUT VBP VBN buffer
* The ADC's input, a fixed 2 pF that follows no corner
Cadc   OUT   VSS   2p

* The loop is broken at INN. The inductor closes it at DC and the capacitor
* injects the test signal.
Lbreak OUT   INN   1G
Cinj   INN   TEST  1
Vtest  TEST  0     dc 0 ac 1

.control
set num_threads=1
save out inn
set wr_singlescale
set wr_vecnames
foreach level 0.1 0.3 0.46
  alter vin dc = $level
  ac dec 40 10 1G
  let loop = -v(out)/v(inn)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac gain_db find mag at=10
  meas ac crossing_hz when mag=0 fall=1
  meas ac crossing_deg find phase when mag=0 fall=1
  let gbw_mhz = crossing_hz/1e6
  let pm_deg = 180 + crossing_deg
  echo "input $level V"
  wrdata bufac_$level mag phase
  print gbw_mhz pm_deg
  destroy all
end
.endc

.end
