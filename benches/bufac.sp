Buffer loop gain
* ---------------------------------------------------------------- bufac.sp
* Buffer loop gain in unity gain, 2 pF load
* ---------------------------------------------------------------------------

* Two copies of the loop, each on its own bias cell. In the first BUS is held
* as in a read, by channel 0's hold through its leaf switch and the granted
* path. In the second an ideal source holds INP.

* ---------------------------------------------------------------- supplies and bias
Vdd      VDD    0      {vdd}
Vss      VSS    0      0
Iref     VDD    IREF   10u
Xbias    VDD VSS IREF VBP VBN VBL VMID bias
* Bias lines to the slices and the buffer, outside the bias cell
Xwirebp  VBP    VSS    cparasitic C=100f
Xwirebn  VBN    VSS    cparasitic C=100f
Xwirebl  VBL    VSS    cparasitic C=100f
Xwiremid VMID   VSS    cparasitic C=100f

Irefi    VDD    IREFI  10u
Xbiasi   VDD VSS IREFI VBPI VBNI VBLI VMIDI bias
Xwirebpi  VBPI  VSS    cparasitic C=100f
Xwirebni  VBNI  VSS    cparasitic C=100f
Xwirebli  VBLI  VSS    cparasitic C=100f
Xwiremidi VMIDI VSS    cparasitic C=100f

* ---------------------------------------------------------------- controls
* Channel 0 is read: charging off, baseline switch open, leaf switch closed.
* Channel 1 idles on the same pair node.
Vchg     CHG    0      0
Vchgb    CHGB   0      {vdd}
Vsel0    SEL0   0      {vdd}
Vselb0   SELB0  0      0
Vbl0     BL0    0      0
Vblb0    BLB0   0      {vdd}
Vsel1    SEL1   0      0
Vselb1   SELB1  0      {vdd}
Vbl1     BL1    0      {vdd}
Vblb1    BLB1   0      0

* ---------------------------------------------------------------- read path
* The hold is set to the input level through 1 MOhm, far above the 5 pF's
* impedance in the band of the loop. Leakage into the path at ff lifts a
* hold set through 1 GOhm by 0.3 V.
Vhold    HSRC   0      0.3
Rhold    HSRC   HOLD0  1meg
Xs0      VDD VSS VSS VBP VBN VBL VSS CHG CHGB BL0 BLB0 SEL0 SELB0 L0 CMP0 HOLD0 HOLD0 slice
Xs1      VDD VSS VSS VBP VBN VBL VSS CHG CHGB BL1 BLB1 SEL1 SELB1 L0 CMP1 HOLD1 HOLD1 slice

* Granted switches xsl0 and xsm0 closed, the others and prech open, PRE low
Xsl0     VDD VSS L0   M0   VDD  VSS tgsw
Xsl1     VDD VSS L1   M0   VSS  VSS tgsw
Xsl2     VDD VSS L2   M1   VSS  VSS tgsw
Xsl3     VDD VSS L3   M1   VSS  VSS tgsw
Xsm0     VDD VSS M0   BUS  VDD  VSS tgsw
Xsm1     VDD VSS M1   BUS  VSS  VSS tgsw
Xpre     VDD VSS BUS  VMID VSS  prech

* Wire estimates of the tree
Xwl0     L0     VSS    cparasitic c=10f
Xwl1     L1     VSS    cparasitic c=10f
Xwl2     L2     VSS    cparasitic c=10f
Xwl3     L3     VSS    cparasitic c=10f
Xwm0     M0     VSS    cparasitic c=15f
Xwm1     M1     VSS    cparasitic c=15f
Xwbus    BUS    VSS    cparasitic c=15f

* ---------------------------------------------------------------- buffers and ADC loads
Xbuf     VDD VSS BUS  INN  OUT  VBP  VBN  buffer
Xbufi    VDD VSS INPI INNI OUTI VBPI VBNI buffer
Vini     INPI   0      0.3
* The ADC's input, a fixed 2 pF that follows no corner
Cadc     OUT    VSS    2p
Cadci    OUTI   VSS    2p

* Each loop is broken at INN. The inductor closes it at DC and the capacitor
* injects the test signal.
Lbreak   OUT    INN    1G
Cinj     INN    TEST   1
Lbreaki  OUTI   INNI   1G
Cinji    INNI   TEST   1
Vtest    TEST   0      dc 0 ac 1

.control
set num_threads=1
save out inn outi inni bus
set wr_singlescale
set wr_vecnames
foreach level 0.1 0.3 0.46
  alter vhold dc = $level
  alter vini dc = $level
  op
  let bus_v = v(bus)
  echo "input $level V: BUS $&bus_v V"
  destroy all
  ac dec 40 10 1G

  * held as in a read
  let loop = -v(out)/v(inn)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac gain_db find mag at=10
  meas ac crossing_hz when mag=0 fall=1
  meas ac crossing_deg find phase when mag=0 fall=1
  let gbw_mhz = crossing_hz/1e6
  let pm_deg = 180 + crossing_deg
  let pm_read_deg = pm_deg
  echo "input $level V, held as in a read"
  wrdata bufac_$level mag phase
  print gbw_mhz pm_deg pm_read_deg

  * ideal source
  let loop = -v(outi)/v(inni)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac gain_db find mag at=10
  meas ac crossing_hz when mag=0 fall=1
  meas ac crossing_deg find phase when mag=0 fall=1
  let gbw_mhz = crossing_hz/1e6
  let pm_deg = 180 + crossing_deg
  let pm_ideal_deg = pm_deg
  echo "input $level V, ideal source"
  wrdata bufac_ideal_$level mag phase
  print gbw_mhz pm_deg pm_ideal_deg
  destroy all
end
.endc

.end
