chctl bench, channel state sequence
* ------------------------------------------------------------------ chctl.sp
* Channel controller walked through WAIT, IDLE, TRK, FLAG, clear
* ---------------------------------------------------------------------------

.param edge = 1n
.option method=gear reltol=1e-4 chgtol=1e-16

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ---------------------------------------------------------------- drivers
* Sources reach the controller through 1 kOhm of rppd and a kit buffer. CMP
* stays low while CLR is high, as the comparator is forced then.
vclr clr_source 0 pwl(0 {vdd} 5n {vdd} {5n + edge} 0
+                     63n 0 {63n + edge} {vdd} 70n {vdd} {70n + edge} 0)
vcmp cmp_source 0 pwl(0 0 15n 0 {15n + edge} {vdd} 25n {vdd} {25n + edge} 0
+                     35n 0 {35n + edge} {vdd} 45n {vdd} {45n + edge} 0
+                     85n 0 {85n + edge} {vdd})
vgnt gnt_source 0 pwl(0 0 50n 0 {50n + edge} {vdd} 65n {vdd} {65n + edge} 0)
vcon con_source 0 pwl(0 0 55n 0 {55n + edge} {vdd} 60n {vdd} {60n + edge} 0)
xrclr clr_source clr_pad vss rppd w=1u l=3.6u m=1 b=0
xrcmp cmp_source cmp_pad vss rppd w=1u l=3.6u m=1 b=0
xrgnt gnt_source gnt_pad vss rppd w=1u l=3.6u m=1 b=0
xrcon con_source con_pad vss rppd w=1u l=3.6u m=1 b=0
xbclr clr clr_pad vdd vss sg13g2_buf_1
xbcmp cmp cmp_pad vdd vss sg13g2_buf_1
xbgnt gnt gnt_pad vdd vss sg13g2_buf_1
xbcon connect con_pad vdd vss sg13g2_buf_1

* ---------------------------------------------------------------- circuit
xdut vdd vss cmp clr gnt connect flag chg chgb bl blb sel selb chctl

* ---------------------------------------------------------------- loads
* FLAG: the three gate inputs of a leaf node and 100 um. Switch controls:
* one gate each in the slice.
xlf0 flag_a flag vdd vss sg13g2_inv_1
xlf1 flag_b flag vdd vss sg13g2_inv_1
xlf2 flag_c flag vdd vss sg13g2_inv_1
xwf  flag vss cparasitic c=10f
xlc  chg_load  chg  vdd vss sg13g2_inv_1
xlcb chgb_load chgb vdd vss sg13g2_inv_1
xlb  bl_load   bl   vdd vss sg13g2_inv_1
xlbb blb_load  blb  vdd vss sg13g2_inv_1
xls  sel_load  sel  vdd vss sg13g2_inv_1
xlsb selb_load selb vdd vss sg13g2_inv_1

* ---------------------------------------------------------------- checks
.save v(vdd) v(xdut.wait) v(flag) v(chg) v(chgb) v(bl) v(blb) v(sel) v(selb)
.control
set num_threads=1
tran 10p 95n 0 200p

let half = 0.5 * vecmax(v(vdd))

* One column per sample: reset, WAIT after CLR, IDLE, TRK, FLAG, FLAG with
* CMP low again, CONNECT, clear, WAIT after clear, IDLE again
compose sample_at   values 4n 12n 22n 32n 42n 52n 58n 68n 78n 92n
compose expect_wait values 1  1   0   0   0   0   0   1   1   0
compose expect_flag values 0  0   0   0   1   1   1   0   0   0
compose expect_chg  values 0  0   0   1   0   0   0   0   0   0
compose expect_bl   values 1  1   1   0   0   0   0   1   1   1
compose expect_sel  values 0  0   0   0   0   0   1   0   0   0

let errors = 0
let k = 0
repeat 10
  let when = sample_at[k]
  meas tran wait_level   find v(xdut.wait) at=$&when
  meas tran flag_level   find v(flag) at=$&when
  meas tran chg_level    find v(chg)  at=$&when
  meas tran chgb_level   find v(chgb) at=$&when
  meas tran bl_level     find v(bl)   at=$&when
  meas tran blb_level    find v(blb)  at=$&when
  meas tran sel_level    find v(sel)  at=$&when
  meas tran selb_level   find v(selb) at=$&when
  let wrong = ((wait_level gt half) ne expect_wait[k]) + ((flag_level gt half) ne expect_flag[k])
  let wrong = wrong + ((chg_level gt half) ne expect_chg[k]) + ((chgb_level gt half) eq expect_chg[k])
  let wrong = wrong + ((bl_level gt half) ne expect_bl[k]) + ((blb_level gt half) eq expect_bl[k])
  let wrong = wrong + ((sel_level gt half) ne expect_sel[k]) + ((selb_level gt half) eq expect_sel[k])
  set step = "$&k"
  echo "step $step wrong outputs $&wrong"
  let errors = errors + wrong
  let k = k + 1
end
print errors
.endc
.end
