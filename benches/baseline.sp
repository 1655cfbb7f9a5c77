baseline clears against the baseline, dead time after a 0.45 V event
* --------------------------------------------------------------- baseline.sp
* Baseline kicks from clears, dead time and the event inside it
* ---------------------------------------------------------------------------

* ----------------------------------------------------------------- supplies
vdd  vdd  0 pwl 0 0 100n {vdd}
vddd vddd 0 pwl 0 0 100n {vdd}
iref vdd  iref 10u

* ----------------------------------------------------------------- inputs
* Events and reads, in us:
*   a1  0.45 V at 0.8, read at 2.4, so that its clear precedes b1
*   b1  0.15 V at 2.69 on a channel in IDLE, 150 ns after a1's clear, read at 4.55
*   c1  0.45 V at 1.3, read at 4.81, so that its clear falls as a leaves WAIT
*   a2  0.3 V at 5.3, after a has left WAIT, read at 7.0
*   c2  0.18 V at 5.3, 4.0 us after c1 and inside its dead time
*   b2  80 mV at 5.23, 0.5 us after b's clear, below the settled trigger level
.func pulse(height, start) {height*((time - start)/1u)*exp(1 - (time - start)/1u)*(time > start)}
bsrca srca 0 v = pulse(0.45, 0.8u) + pulse(0.3, 5.3u)
bsrcb srcb 0 v = pulse(0.15, 2.69u) + pulse(0.08, 5.23u)
bsrcc srcc 0 v = pulse(0.45, 1.3u) + pulse(0.18, 5.3u)
xrina srca ina 0 rppd w=1u l=3.6u
xrinb srcb inb 0 rppd w=1u l=3.6u
xrinc srcc inc 0 rppd w=1u l=3.6u

* ----------------------------------------------------------- read timing
* A read that starts at T: PRE falls at T, CONNECT rises at T + 20 ns,
* VOUT is taken at T + 100 ns, CONNECT falls at T + 120 ns, PRE and CLR rise
* at T + 140 ns and CLR falls at T + 180 ns. Every channel is cleared at
* power-up until 0.15 us.
vclr_a clra_d 0 pwl 0 {vdd} 0.15u {vdd} 0.1505u 0
+ 2.54u 0 2.5405u {vdd} 2.58u {vdd} 2.5805u 0 7.14u 0 7.1405u {vdd} 7.18u {vdd} 7.1805u 0
vclr_b clrb_d 0 pwl 0 {vdd} 0.15u {vdd} 0.1505u 0
+ 4.69u 0 4.6905u {vdd} 4.73u {vdd} 4.7305u 0
vclr_c clrc_d 0 pwl 0 {vdd} 0.15u {vdd} 0.1505u 0
+ 4.95u 0 4.9505u {vdd} 4.99u {vdd} 4.9905u 0
vgnt_a gnta_d 0 pwl 0 0 2.38u 0 2.3805u {vdd} 2.56u {vdd} 2.5605u 0
+ 6.98u 0 6.9805u {vdd} 7.16u {vdd} 7.1605u 0
vgnt_b gntb_d 0 pwl 0 0 4.53u 0 4.5305u {vdd} 4.71u {vdd} 4.7105u 0
vgnt_c gntc_d 0 pwl 0 0 4.79u 0 4.7905u {vdd} 4.97u {vdd} 4.9705u 0
vpre pre_d 0 pwl 0 {vdd} 2.4u {vdd} 2.4005u 0 2.54u 0 2.5405u {vdd}
+ 4.55u {vdd} 4.5505u 0 4.69u 0 4.6905u {vdd} 4.81u {vdd} 4.8105u 0 4.95u 0 4.9505u {vdd}
+ 7.0u {vdd} 7.0005u 0 7.14u 0 7.1405u {vdd}
vcon con_d 0 pwl 0 0 2.42u 0 2.4205u {vdd} 2.52u {vdd} 2.5205u 0
+ 4.57u 0 4.5705u {vdd} 4.67u {vdd} 4.6705u 0 4.83u 0 4.8305u {vdd} 4.93u {vdd} 4.9305u 0
+ 7.02u 0 7.0205u {vdd} 7.12u {vdd} 7.1205u 0

* real edges through kit buffers
xbclra clra  clra_d vddd 0 sg13g2_buf_1
xbclrb clrb  clrb_d vddd 0 sg13g2_buf_1
xbclrc clrc  clrc_d vddd 0 sg13g2_buf_1
xbgnta gnta  gnta_d vddd 0 sg13g2_buf_1
xbgntb gntb  gntb_d vddd 0 sg13g2_buf_1
xbgntc gntc  gntc_d vddd 0 sg13g2_buf_1
xbpre  pre   pre_d  vddd 0 sg13g2_buf_4
xbcon  con   con_d  vddd 0 sg13g2_buf_4

* grant into the leaf node of each pair
xgl0 l0grant gnta gntb vddd 0 sg13g2_or2_1
xgm0 m0grant l0grant gntc vddd 0 sg13g2_or2_1

* ------------------------------------------------------------------ device
xbias vdd 0 iref vbp vbn vbl vmid bias
* Bias lines to the slices and the buffer, outside the bias cell
xwirebp vbp 0 cparasitic C=100f
xwirebn vbn 0 cparasitic C=100f
xwirebl vbl 0 cparasitic C=100f
xwiremid vmid 0 cparasitic C=100f

xsa vdd 0 ina vbp vbn vbl clra chga chgba bla blba sela selba l0 cmpa holda holda slice
xsb vdd 0 inb vbp vbn vbl clrb chgb chgbb blb blbb selb selbb l0 cmpb holdb holdb slice
xsc vdd 0 inc vbp vbn vbl clrc chgc chgbc blc blbc selc selbc l1 cmpc holdc holdc slice
xca vdd 0 cmpa clra gnta con flaga chga chgba bla blba sela selba chctl
xcb vdd 0 cmpb clrb gntb con flagb chgb chgbb blb blbb selb selbb chctl
xcc vdd 0 cmpc clrc gntc con flagc chgc chgbc blc blbc selc selbc chctl

xsw0 vdd 0 l0 m0 l0grant pre tgsw
xsw1 vdd 0 l1 m0 gntc pre tgsw
xsw2 vdd 0 m0 bus m0grant pre tgsw
xpre vdd 0 bus vmid pre prech

* Estimated wire loads of the path. Slices a and b share L0 and slice c
* sits on L1, as channels 0, 1 and 2 do in the tree.
xwl0  l0  0 cparasitic c=10f
xwl1  l1  0 cparasitic c=10f
xwm0  m0  0 cparasitic c=10f
xwbus bus 0 cparasitic c=10f

xbuf vdd 0 bus vout vout vbp vbn buffer
cadc vout 0 2p

* chgtol of 1 fC, as in the mismatch deck, holds the chctl latches and takes
* about 30% less CPU than 0.1 fC, with the same figures within 0.01 mV.
.option method=gear reltol=1e-4 chgtol=1e-15
.tran 0.5n 7.2u 0 5n

.control
set num_threads=1
save v(ina) v(inb) v(inc) v(vout) v(vbl) v(flaga) v(flagb) v(flagc) v(xca.wait) v(vdd) v(holdc)
run
let half_v = v(vdd)[length(v(vdd)) - 1]/2
set half = "$&half_v"

* ---------------------------------------------------------------- reads
meas tran peak_a1 max v(ina) from=0.8u to=2.4u
meas tran peak_b1 max v(inb) from=2.69u to=4.55u
meas tran peak_c1 max v(inc) from=1.3u to=4.81u
meas tran peak_a2 max v(ina) from=5.3u to=7.0u
meas tran out_a1 find v(vout) at=2.5u
meas tran out_b1 find v(vout) at=4.65u
meas tran out_c1 find v(vout) at=4.91u
meas tran out_a2 find v(vout) at=7.1u
meas tran flag_a1 find v(flaga) at=2.4u
meas tran flag_b1 find v(flagb) at=4.55u
meas tran flag_c1 find v(flagc) at=4.81u
meas tran flag_a2 find v(flaga) at=7.0u

* A read is missed when its channel shows no flag as the read starts. Only
* the reads that found a flag give an error.
let missed = 0
foreach read a1 b1 c1 a2
  let flagged = flag_$read gt $half
  let missed = missed + 1 - flagged
  let signed = 1e3*(out_$read - peak_$read)
  echo "read $read: flag $&flagged, signed error $&signed mV"
  if flagged
    let error = abs(signed)
    echo "error_mv = $&error"
  end
end
echo "missed = $&missed"

* c2 starts 4.0 us after the 0.45 V event c1, inside its dead time. Caught,
* it would raise FLAG by 7.0 us.
meas tran flag_c2 max v(flagc) from=5.3u to=7.2u
let early_missed = 1 - (flag_c2 gt $half)
echo "early_missed = $&early_missed"

* b2 comes while HOLD of b is still on its way back to VBL after the clear,
* where the trigger level is lower than once it has settled.
meas tran flag_b2 max v(flagb) from=5.23u to=7.2u
let after_clear_flagged = flag_b2 gt $half
echo "after_clear_flagged = $&after_clear_flagged"

* HOLD of c after its clear at 4.99 us, in WAIT, against VBL: the trigger
* level lies lower than its settled value by VBL less HOLD
foreach since 0.25 0.5 1.0 1.5 2.0
  let at_time = 4.99e-6 + $since*1e-6
  meas tran hold_c find v(holdc) at=$&at_time
  meas tran vbl_c find v(vbl) at=$&at_time
  let below_mv = 1e3*(vbl_c - hold_c)
  echo "HOLD $since us after a clear: $&below_mv mV below VBL"
end

* ---------------------------------------------------------------- dead time
* From the start of a1 to the fall of WAIT on channel a, with b and c
* cleared shortly before
meas tran wait_end when v(xca.wait)=$half fall=1 from=2.7u
let dead_time_us = (wait_end - 0.8u)*1e6
echo "dead_time_us = $&dead_time_us"

* ---------------------------------------------------------------- VBL
* Dip of VBL after the clear of a1 alone, against its level just before
meas tran vbl_before find v(vbl) at=2.53u
meas tran vbl_low min v(vbl) from=2.54u to=3.5u
let vbl_shift_mv = 1e3*(vbl_before - vbl_low)
echo "vbl_shift_mv = $&vbl_shift_mv"
rusage all
.endc
.end
