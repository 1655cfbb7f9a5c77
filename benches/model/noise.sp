model noise, slice in tracking and a poly resistor check
* ----------------------------------------------------------------- noise.sp
* Hold noise of the peak detector while it tracks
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

* ----------------------------------------------------------------- slices
* Tracking: CHG high, the baseline switch, the leaf switch and the clear
* off. Each hold sinks a thirtieth of the steepest tracking current, as
* near the peak where charging ends.
vin1 src1 0 dc 0.15 ac 1
vin2 src2 0 dc 0.30 ac 0
vin3 src3 0 dc 0.45 ac 0
xrin1 src1 in1 0 rppd w=1u l=3.6u
xrin2 src2 in2 0 rppd w=1u l=3.6u
xrin3 src3 in3 0 rppd w=1u l=3.6u
xs1 vdd 0 in1 vbp vbn vbl 0 vdd 0 0 vdd 0 vdd out1 cmp1 hold1 hold1 slice
xs2 vdd 0 in2 vbp vbn vbl 0 vdd 0 0 vdd 0 vdd out2 cmp2 hold2 hold2 slice
xs3 vdd 0 in3 vbp vbn vbl 0 vdd 0 0 vdd 0 vdd out3 cmp3 hold3 hold3 slice
itrk1 hold1 0 0.203u
itrk2 hold2 0 0.203u
itrk3 hold3 0 0.203u
xro1 vmid out1 0 rppd w=1u l=38.5u
xro2 vmid out2 0 rppd w=1u l=38.5u
xro3 vmid out3 0 rppd w=1u l=38.5u

* ------------------------------------------------------- poly resistor check
* Two equal rppd from a 0.1 V source: the node between them must show the
* thermal noise of the pair in parallel.
vres rtop 0 dc 0.1 ac 0
xr1 rtop rmid 0 rppd w=1u l=38.5u
xr2 rmid 0    0 rppd w=1u l=38.5u

.control
set num_threads=1
op
let resistance = 0.1/abs(i(vres))
echo "noise pair_ohm $&resistance"
destroy all

noise v(rmid) vres lin 2 1meg 2meg
setplot noise1
let density = onoise_spectrum[0]
echo "noise pair_density $&density"
destroy all

noise v(hold1) vin1 dec 20 1k 10G
setplot noise2
echo "noise hold1_v $&onoise_total"
destroy all
noise v(hold2) vin2 dec 20 1k 10G
setplot noise2
echo "noise hold2_v $&onoise_total"
destroy all
noise v(hold3) vin3 dec 20 1k 10G
setplot noise2
echo "noise hold3_v $&onoise_total"
rusage all
.endc
.end
