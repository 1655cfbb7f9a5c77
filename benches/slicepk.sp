slicepk one drawn slice read through its leaf switch onto the tree path
* ----------------------------------------------------------------- slicepk.sp
* Peak error of one slice through the loaded tree path
* ---------------------------------------------------------------------------

.include spice/tree.spice

.param peak = 0.15

* ----------------------------------------------------------------- supplies
* Supplies ramp up in 100 ns, so the operating point is taken at zero supply.
vdd  vdd  0 pwl 0 0 100n {vdd}
vddd vddd 0 pwl 0 0 100n {vdd}
iref vdd  iref 10u

* ----------------------------------------------------------------- input
bsrc src 0 v = {peak}*((time-0.8u)/1u)*exp(1-(time-0.8u)/1u)*(time>0.8u)
xrin src in 0 rppd w=1u l=3.6u

* ----------------------------------------------------------- read timing
* Sequencer order: PRE falls at 3.0 us, CONNECT rises 20 ns later, VOUT is
* taken 80 ns after CONNECT rises, CONNECT falls 20 ns after that, then PRE
* and CLR rise 20 ns later and CLR stays high for 40 ns. RST and CLR are high
* for the first 150 ns.
* The read starts 1.2 us after the peak, because the sequencer never reads
* before FLAG. The drawn slice flags a 0.15 V peak 1.9 us after its start.
vclr clr_d 0 pwl 0 {vdd} 0.15u {vdd} 0.1505u 0 3.14u 0 3.1405u {vdd} 3.18u {vdd} 3.1805u 0
vrst rst_d 0 pwl 0 {vdd} 0.15u {vdd} 0.1505u 0
vpre pre_d 0 pwl 0 {vdd} 3.0u {vdd} 3.0005u 0 3.14u 0 3.1405u {vdd}
vcon con_d 0 pwl 0 0 3.02u 0 3.0205u {vdd} 3.12u {vdd} 3.1205u 0

* real edges through kit buffers
xbclr clr clr_d vddd 0 sg13g2_buf_1
xbrst rst rst_d vddd 0 sg13g2_buf_1
xbpre pre pre_d vddd 0 sg13g2_buf_4
xbcon con con_d vddd 0 sg13g2_buf_4

* ------------------------------------------------------------------ device
xbias vdd 0 iref vbp vbn vbl vmid bias
* Bias lines to the slices and the buffer, outside the bias cell
xwirebp vbp 0 cparasitic C=100f
xwirebn vbn 0 cparasitic C=100f
xwirebl vbl 0 cparasitic C=100f
xwiremid vmid 0 cparasitic C=100f

* The drawn slice is channel 0, its FB strapped to HOLD as in the top level.
xs0 vdd 0 in vbp vbn vbl clr chg chgb bl blb sel selb l0 cmp hold hold slice
xc0 vdd 0 cmp clr g0 con flag chg chgb bl blb sel selb chctl

* Tree with its estimated wires, prech and its arbiter; only channel 0 flags.
xtree vdd 0 rst pre flag 0 0 0 0 0 0 0 g0 g1 g2 g3 g4 g5 g6 g7 l0 l1 l2 l3 bus vmid tree

* Leaf switches of the seven idle channels as drawn tree switches, the same
* devices as the slice's own, open, their holds at VBL
xi1 vdd 0 vbl l0 0 0 tgsw
xi2 vdd 0 vbl l1 0 0 tgsw
xi3 vdd 0 vbl l1 0 0 tgsw
xi4 vdd 0 vbl l2 0 0 tgsw
xi5 vdd 0 vbl l2 0 0 tgsw
xi6 vdd 0 vbl l3 0 0 tgsw
xi7 vdd 0 vbl l3 0 0 tgsw

* Buffer into the ADC's fixed 2 pF
xbuf vdd 0 bus vout vout vbp vbn buffer
cadc vout 0 2p

* chgtol of 1 fC, as in the mismatch deck, holds the chctl latches and takes
* about 30% less CPU than 0.1 fC, with the same figures within 0.01 mV. The
* maximum step is 1 ns, also as in the mismatch deck, because with 5 ns the
* 0.3 V read at ss stopped as its FLAG rose once the tree switches were drawn.
.option method=gear reltol=1e-4 chgtol=1e-15

.control
set num_threads=1
save v(in) v(vout) v(flag)
foreach amplitude 0.15 0.3 0.45
  alterparam peak = $amplitude
  reset
  tran 0.5n 3.2u 0 1n
  meas tran peak_in max v(in) from=0.5u to=2.9u
  meas tran out find v(vout) at=3.1u
  meas tran flagged when v(flag)=0.6 rise=1

  * a read that starts before FLAG never happens with the sequencer
  let lead = 1e9*(3.0e-6 - flagged)
  let error = 1e3*abs(out - peak_in)
  let signed = 1e3*(out - peak_in)
  echo "peak $amplitude V: signed error $&signed mV, FLAG $&lead ns before PRE falls"
  echo "error_mv = $&error"
  echo "flag_lead_ns = $&lead"
end
rusage time
.endc
.end
