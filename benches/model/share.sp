model share, hold cell and path capacitance at 1 MHz
* ----------------------------------------------------------------- share.sp
* C_hold of the hold cell and C_path of a granted path
* ---------------------------------------------------------------------------

.include case.inc

* ----------------------------------------------------------------- supplies
vdd  vdd  0 {vdd}
iref vdd  iref 10u
xbias vdd 0 iref vbp vbn vbl vmid bias
* Bias lines to the slices and the buffer, outside the bias cell
xwirebp vbp 0 cparasitic C=100f
xwirebn vbn 0 cparasitic C=100f
xwirebl vbl 0 cparasitic C=100f
xwiremid vmid 0 cparasitic C=100f

* ------------------------------------------------------------------ hold
* The hold cell with charging off, its pull-up holding the gate at VDD
xhold vdd 0 gate hold 0 pdhold

* ------------------------------------------------------------------ path
* Channels 0 and 1 share L0 as drawn slices, both leaf switches open and
* both holds at VBL, as before CONNECT.
xs0 vdd 0 0 vbp vbn vbl 0 0 vdd vdd 0 0 vdd l0 cmp0 hold0 hold0 slice
xs1 vdd 0 0 vbp vbn vbl 0 0 vdd vdd 0 0 vdd l0 cmp1 hold1 hold1 slice
xsl0 vdd 0 l0 m0 vdd 0 tgsw
xsl1 vdd 0 l1 m0 0 0 tgsw
xsm0 vdd 0 m0 bus vdd 0 tgsw
xsm1 vdd 0 m1 bus 0 0 tgsw
xpre vdd 0 bus vmid 0 prech
xwl0  l0  0 cparasitic c=10f
xwm0  m0  0 cparasitic c=15f
xwbus bus 0 cparasitic c=15f
xwl1  l1  0 cparasitic c=10f
xwm1  m1  0 cparasitic c=15f
xbuf vdd 0 bus vout vout vbp vbn buffer
cadc vout 0 2p

* ---------------------------------------------------------------- probes
* Each probe holds its node at 0.3 V and measures the charge it takes.
vhold hold 0 dc 0.3 ac 0
vpath l0   0 dc 0.3 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let path_f = abs(imag(i(vpath)))/(2*pi*1e6)
echo "cap path_f $&path_f"
alter vpath acmag = 0
alter vhold acmag = 1
ac lin 1 1meg 1meg
let hold_f = abs(imag(i(vhold)))/(2*pi*1e6)
echo "cap hold_f $&hold_f"
.endc
.end
