sliceop input-range margins of the peak detector OTA, comparator and buffer
* ---------------------------------------------------------------- sliceop.sp
* Input-range margins of the three amplifiers on the IN path
* ---------------------------------------------------------------------------

* The margin of an amplifier is the common-mode input at which its tail has
* lost 5 % of its current, which is VDD less the tail's saturation voltage
* less the pair's source-gate voltage. It is read from the supply current
* alone: the current of the amplifier's own supply is swept against its
* common-mode input, and the margin is where it falls 5 % of the tail's
* design current below the straight line through its values at 0.25 and
* 0.35 V in, where every tail is saturated at every corner. The line takes
* out channel-length modulation and the buffer's output stage, whose
* current follows VOUT. Each sweep moves the inputs of one amplifier and
* leaves the others of its slice steady.

* ---------------------------------------------------------------- supplies
vbias vddb 0 {vdd}
vcmp  vddc 0 {vdd}
vota  vddo 0 {vdd}
vbuf  vddf 0 {vdd}
iref  vddb iref 10u
xbias vddb 0 iref vbp vbn vbl vmid bias
* Bias lines to the slices and the buffer, outside the bias cell
xwirebp vbp 0 cparasitic C=100f
xwirebn vbn 0 cparasitic C=100f
xwirebl vbl 0 cparasitic C=100f
xwiremid vmid 0 cparasitic C=100f

* ---------------------------------------------------------------- controls
* CLR, CHG, BL and SEL low: no reset, no charging, the baseline switch and
* the leaf switch open, and the OTA input INA on HOLD
vlow  low  0 0
vhigh high 0 {vdd}

* ---------------------------------------------------------------- inputs
* The swept common mode reaches each pin through 1 kOhm.
vcm cm 0 0.3
xrcin  cm inc   0 rppd w=1u l=3.6u m=1 b=0
xrchd  cm holdc 0 rppd w=1u l=3.6u m=1 b=0
xrohd  cm holdo 0 rppd w=1u l=3.6u m=1 b=0
xrofb  cm fbo   0 rppd w=1u l=3.6u m=1 b=0
xrbin  cm inf   0 rppd w=1u l=3.6u m=1 b=0

* ---------------------------------------------------------------- comparator sweep
* IN and HOLD move together. FB stays at 0 V, so the OTA's pair rests on
* its FB side and draws a steady current.
xsc vddc 0 inc vbp vbn vbl low low high low high low high outc cmpc holdc low slice
xrco outc vmid 0 rppd w=1u l=38.5u m=1 b=0
xlci cmpbc cmpc vddc 0 sg13g2_inv_1
xlca fsetbc cmpc 0 0 vddc 0 sg13g2_a21oi_1

* ---------------------------------------------------------------- OTA sweep
* HOLD and FB move together, and INA follows HOLD. IN stays at 0 V, so the
* comparator rests with CMP high and draws a steady current.
xso vddo 0 low vbp vbn vbl low low high low high low high outo cmpo holdo fbo slice
xroo outo vmid 0 rppd w=1u l=38.5u m=1 b=0
xloi cmpbo cmpo vddo 0 sg13g2_inv_1
xloa fsetbo cmpo 0 0 vddo 0 sg13g2_a21oi_1

* ---------------------------------------------------------------- buffer sweep
* Unity gain into the ADC's 2 pF. The buffer's supply current follows VOUT
* through its output stage, so its margin comes from node voltages instead,
* as VDD less the saturation voltage of one VBP unit less the pair's
* source-gate voltage at 0.46 V in. The buffer is never drawn, so its
* nodes keep their names.
xbuf vddf 0 inf vout vout vbp vbn buffer
cadc vout 0 2p
xpunit punit vbp vddp vddp sg13_lv_pmos w=4u l=1u ng=1 m=1
vddp  vddp 0 {vdd}
vpunit punit 0 0.5

.option method=gear reltol=1e-4

.control
set num_threads=1
dc vcm 0.2 1.0 1m

* ---------------------------------------------------------------- margins
let current_cmpr = -i(vcmp)
let current_ota  = -i(vota)
let tail_cmpr    = 5u
let tail_ota     = 4u
foreach amp cmpr ota
  meas dc at_low  find current_$amp at=0.25
  meas dc at_high find current_$amp at=0.35
  let line = at_low + (at_high - at_low)*(v(cm) - 0.25)/0.1
  let lost = (line - current_$amp)/tail_$amp
  meas dc margin when lost=0.05 rise=1 from=0.4
  set margin_$amp = "$&margin"
  meas dc lost_045 find lost at=0.45
  meas dc lost_046 find lost at=0.46
  let lost_045_pct = lost_045*100
  let lost_046_pct = lost_046*100
  echo "$amp: tail current lost at 0.45 V $&lost_045_pct %, at 0.46 V $&lost_046_pct %"
end
let buffer_vsg = v(xbuf.tail) - v(inf)
meas dc vsg_046 find buffer_vsg at=0.46
set vsg_046 = "$&vsg_046"
let supply_v = v(vddf)[0]
set supply = "$&supply_v"

* Saturation voltage of one VBP unit: 95 % of the current that its line
* from 0.4 V to 0.5 V across it extends to
dc vpunit 0 1.3 2m
let unit_sd = $supply - v(punit)
let unit_i = i(vpunit)
meas dc unit_high find unit_i when unit_sd=0.5
meas dc unit_low  find unit_i when unit_sd=0.4
let slope = (unit_high - unit_low)/0.1
let share = unit_i/(unit_high + slope*(unit_sd - 0.5))
meas dc tail_sat_v find unit_sd when share=0.95
let margin_buffer = $supply - tail_sat_v - $vsg_046

echo "ota_margin_v = $margin_ota"
echo "cmpr_margin_v = $margin_cmpr"
echo "buffer_margin_v = $&margin_buffer"
.endc
.end
