cpath capacitance that shares charge with the hold during a read
* ------------------------------------------------------------------- cpath.sp
* C_path of a granted path, with drawn slices on its pair node
* ---------------------------------------------------------------------------

* ----------------------------------------------------------------- supplies
vdd  vdd  0 {vdd}
iref vdd  iref 10u
xbias vdd 0 iref vbp vbn vbl vmid bias
* Bias lines to the slices and the buffer, outside the bias cell
xwirebp vbp 0 cparasitic C=100f
xwirebn vbn 0 cparasitic C=100f
xwirebl vbl 0 cparasitic C=100f
xwiremid vmid 0 cparasitic C=100f

* ----------------------------------------------------------------- slices
* Channels 0 and 1 share the pair node L0, both leaf switches open and both
* holds at VBL, as before CONNECT. Channel 2 is on its own node for the
* capacitance of one slice's OUT.
xs0 vdd 0 0 vbp vbn vbl 0 0 vdd vdd 0 0 vdd l0 cmp0 hold0 hold0 slice
xs1 vdd 0 0 vbp vbn vbl 0 0 vdd vdd 0 0 vdd l0 cmp1 hold1 hold1 slice
xs2 vdd 0 0 vbp vbn vbl 0 0 vdd vdd 0 0 vdd out2 cmp2 hold2 hold2 slice

* ----------------------------------------------------------------- path
* Granted path L0, M0, BUS with the tree's estimated wires, the idle side
* switches open, prech open, and the buffer on BUS
xsl0 vdd 0 l0 m0 vdd 0 tgsw
xsl1 vdd 0 l1 m0 0 0 tgsw
xsm0 vdd 0 m0 bus vdd 0 tgsw
xsm1 vdd 0 m1 bus 0 0 tgsw
xpre vdd 0 bus vmid 0 prech
xwl0 l0  0 cparasitic c=10f
xwm0 m0  0 cparasitic c=15f
xwbus bus 0 cparasitic c=15f
xwl1 l1  0 cparasitic c=10f
xwm1 m1  0 cparasitic c=15f
xbuf vdd 0 bus vout vout vbp vbn buffer
cadc vout 0 2p

* Probes hold L0 and OUT of channel 2 at the precharge level of 0.3 V; each
* measures the charge that its node takes, one at a time.
vpath l0 0 dc 0.3 ac 1
vout2 out2 0 dc 0.3 ac 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let cpath_ff = 1e15*abs(imag(i(vpath)))/(2*pi*1e6)
echo "cpath_ff = $&cpath_ff"
alter vpath acmag = 0
alter vout2 acmag = 1
ac lin 1 1meg 1meg
let cout_ff = 1e15*abs(imag(i(vout2)))/(2*pi*1e6)
echo "cout_ff = $&cout_ff"
.endc
.end
