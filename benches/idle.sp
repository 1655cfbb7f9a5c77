idle one slice idles 200 us, then reads a 0.15 V pulse
* ------------------------------------------------------------------- idle.sp
* Idle hold for 200 us, then one read of a 0.15 V pulse
* ---------------------------------------------------------------------------

* ----------------------------------------------------------------- supplies
vdd  vdd  0 pwl 0 0 100n {vdd}
vddd vddd 0 pwl 0 0 100n {vdd}
iref vdd  iref 10u

* ----------------------------------------------------------------- input
bsrc src 0 v = 0.15*((time - 200u)/1u)*exp(1 - (time - 200u)/1u)*(time > 200u)
xrin src in 0 rppd w=1u l=3.6u

* ----------------------------------------------------------- read timing
* The channel is cleared at power-up until 0.15 us and read at 202 us: PRE
* falls at 202 us, CONNECT is high from 202.02 to 202.12 us, VOUT is taken at
* 202.1 us, and PRE and CLR rise at 202.14 us.
vclr clr_d 0 pwl 0 {vdd} 0.15u {vdd} 0.1505u 0 202.14u 0 202.1405u {vdd} 202.18u {vdd} 202.1805u 0
vgnt gnt_d 0 pwl 0 0 200u 0 201.98u 0 201.9805u {vdd} 202.16u {vdd} 202.1605u 0
vpre pre_d 0 pwl 0 {vdd} 202u {vdd} 202.0005u 0 202.14u 0 202.1405u {vdd}
vcon con_d 0 pwl 0 0 202.02u 0 202.0205u {vdd} 202.12u {vdd} 202.1205u 0

* real edges through kit buffers
xbclr clr clr_d vddd 0 sg13g2_buf_1
xbgnt gnt gnt_d vddd 0 sg13g2_buf_1
xbpre pre pre_d vddd 0 sg13g2_buf_4
xbcon con con_d vddd 0 sg13g2_buf_4

* ------------------------------------------------------------------ device
xbias vdd 0 iref vbp vbn vbl vmid bias
* Bias lines to the slices and the buffer, outside the bias cell
xwirebp vbp 0 cparasitic C=100f
xwirebn vbn 0 cparasitic C=100f
xwirebl vbl 0 cparasitic C=100f
xwiremid vmid 0 cparasitic C=100f
xs vdd 0 in vbp vbn vbl clr chg chgb bl blb sel selb l0 cmp hold hold slice
xc vdd 0 cmp clr gnt con flag chg chgb bl blb sel selb chctl
xlf flag_load flag vddd 0 sg13g2_inv_1

xsw0 vdd 0 l0 m0 gnt pre tgsw
xsw2 vdd 0 m0 bus gnt pre tgsw
xpre vdd 0 bus vmid pre prech
xwl0  l0  0 cparasitic c=10f
xwm0  m0  0 cparasitic c=10f
xwbus bus 0 cparasitic c=10f

xbuf vdd 0 bus vout vout vbp vbn buffer
cadc vout 0 2p

* Steps of up to 20 ns while the slice idles. With the chgtol of 0.1 fC that
* the configuration sets, the latches of chctl hold across them, and a run
* with 5 ns steps gave the same flags and a read within 0.05 mV. Steps of
* 0.1 and 0.5 us moved the read by 0.4 mV. The point at 200 us in the GNT
* source is a breakpoint, because the input pulse is a B source and a long
* step across its start raised TRK and FLAG together.
.option method=gear reltol=1e-4 chgtol=1e-16
.tran 1n 202.3u 0 20n

.control
set num_threads=1
save v(in) v(hold) v(vbl) v(flag) v(xc.wait) v(xc.trk) v(vout) v(vdd)
run
let half_v = v(vdd)[length(v(vdd)) - 1]/2
set half = "$&half_v"

* ---------------------------------------------------------------- idle
* TRK and FLAG must stay low while the input rests, and HOLD on VBL
meas tran trk_idle max v(xc.trk) from=3u to=200u
meas tran flag_idle max v(flag) from=3u to=200u
meas tran hold_start find v(hold) at=3u
meas tran hold_end find v(hold) at=200u
meas tran vbl_end find v(vbl) at=200u
let drift_mv = 1e3*(hold_end - hold_start)
let offset_mv = 1e3*(hold_end - vbl_end)
let false_starts = (trk_idle gt $half) + (flag_idle gt $half)
let hold_drift_mv = max(abs(drift_mv), abs(offset_mv))
echo "HOLD moved $&drift_mv mV over the idle and sits $&offset_mv mV from VBL"
echo "false_starts = $&false_starts"
echo "hold_drift_mv = $&hold_drift_mv"

* ---------------------------------------------------------------- read
meas tran peak max v(in) from=200u to=202u
meas tran flag_read find v(flag) at=202u
meas tran out find v(vout) at=202.1u
let signed_mv = 1e3*(out - peak)
let error_mv = abs(signed_mv)
echo "flag at the read $&flag_read V, signed error $&signed_mv mV"
echo "error_mv = $&error_mv"
rusage all
.endc
.end
