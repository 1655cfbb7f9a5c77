addrenc bench, one-hot grants to ADDR and VALID
* ----------------------------------------------------------------- addrenc.sp
* Code of the address encoder for each one-hot grant
* ---------------------------------------------------------------------------

* Patterns of 3 ns: all grants low, grant 0 to grant 7 alone, all low again.
* Each is read 2.5 ns after its edge, long after the OR4's 0.2 ns at ss.
.param edge   = 0.2n
.param period = 3n
.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ---------------------------------------------------------------- drivers
* Grant k is high in pattern k + 1. Each source reaches the encoder through
* 1 kOhm of rppd and a kit buffer, standing for the leaf node's grant gate.
vg0 g0_source 0 pwl(0 0 {1*period} 0 {1*period + edge} {vdd} {2*period} {vdd} {2*period + edge} 0)
vg1 g1_source 0 pwl(0 0 {2*period} 0 {2*period + edge} {vdd} {3*period} {vdd} {3*period + edge} 0)
vg2 g2_source 0 pwl(0 0 {3*period} 0 {3*period + edge} {vdd} {4*period} {vdd} {4*period + edge} 0)
vg3 g3_source 0 pwl(0 0 {4*period} 0 {4*period + edge} {vdd} {5*period} {vdd} {5*period + edge} 0)
vg4 g4_source 0 pwl(0 0 {5*period} 0 {5*period + edge} {vdd} {6*period} {vdd} {6*period + edge} 0)
vg5 g5_source 0 pwl(0 0 {6*period} 0 {6*period + edge} {vdd} {7*period} {vdd} {7*period + edge} 0)
vg6 g6_source 0 pwl(0 0 {7*period} 0 {7*period + edge} {vdd} {8*period} {vdd} {8*period + edge} 0)
vg7 g7_source 0 pwl(0 0 {8*period} 0 {8*period + edge} {vdd} {9*period} {vdd} {9*period + edge} 0)
xrg0 g0_source g0_pad vss rppd w=1u l=3.6u m=1 b=0
xrg1 g1_source g1_pad vss rppd w=1u l=3.6u m=1 b=0
xrg2 g2_source g2_pad vss rppd w=1u l=3.6u m=1 b=0
xrg3 g3_source g3_pad vss rppd w=1u l=3.6u m=1 b=0
xrg4 g4_source g4_pad vss rppd w=1u l=3.6u m=1 b=0
xrg5 g5_source g5_pad vss rppd w=1u l=3.6u m=1 b=0
xrg6 g6_source g6_pad vss rppd w=1u l=3.6u m=1 b=0
xrg7 g7_source g7_pad vss rppd w=1u l=3.6u m=1 b=0
xbg0 g0 g0_pad vdd vss sg13g2_buf_1
xbg1 g1 g1_pad vdd vss sg13g2_buf_1
xbg2 g2 g2_pad vdd vss sg13g2_buf_1
xbg3 g3 g3_pad vdd vss sg13g2_buf_1
xbg4 g4 g4_pad vdd vss sg13g2_buf_1
xbg5 g5 g5_pad vdd vss sg13g2_buf_1
xbg6 g6 g6_pad vdd vss sg13g2_buf_1
xbg7 g7 g7_pad vdd vss sg13g2_buf_1

* ---------------------------------------------------------------- circuit
xdut vdd vss g0 g1 g2 g3 g4 g5 g6 g7 a0 a1 a2 valid addrenc

* ---------------------------------------------------------------- loads
* Grant k also runs 200 um to channel controller k. ADDR and VALID each
* drive a synchronizer's kit buffer and 100 um.
xwg0 g0 vss cparasitic c=20f
xwg1 g1 vss cparasitic c=20f
xwg2 g2 vss cparasitic c=20f
xwg3 g3 vss cparasitic c=20f
xwg4 g4 vss cparasitic c=20f
xwg5 g5 vss cparasitic c=20f
xwg6 g6 vss cparasitic c=20f
xwg7 g7 vss cparasitic c=20f
xla0 a0_load a0 vdd vss sg13g2_buf_1
xla1 a1_load a1 vdd vss sg13g2_buf_1
xla2 a2_load a2 vdd vss sg13g2_buf_1
xlvalid valid_load valid vdd vss sg13g2_buf_1
xwa0 a0 vss cparasitic c=10f
xwa1 a1 vss cparasitic c=10f
xwa2 a2 vss cparasitic c=10f
xwvalid valid vss cparasitic c=10f

* ---------------------------------------------------------------- checks
.save v(vdd) v(a0) v(a1) v(a2) v(valid)
.control
set num_threads=1
tran 5p 30n 0 200p
rusage all

let half = 0.5 * vecmax(v(vdd))
compose sample_at    values 2.5n 5.5n 8.5n 11.5n 14.5n 17.5n 20.5n 23.5n 26.5n 29.5n
compose expect_a0    values 0    0    1    0     1     0     1     0     1     0
compose expect_a1    values 0    0    0    1     1     0     0     1     1     0
compose expect_a2    values 0    0    0    0     0     1     1     1     1     0
compose expect_valid values 0    1    1    1     1     1     1     1     1     0

let errors = 0
let k = 0
repeat 10
  let when = sample_at[k]
  meas tran a0_level    find v(a0) at=$&when
  meas tran a1_level    find v(a1) at=$&when
  meas tran a2_level    find v(a2) at=$&when
  meas tran valid_level find v(valid) at=$&when
  let wrong = ((a0_level gt half) ne expect_a0[k]) + ((a1_level gt half) ne expect_a1[k])
  let wrong = wrong + ((a2_level gt half) ne expect_a2[k]) + ((valid_level gt half) ne expect_valid[k])
  set step = "$&k"
  echo "pattern $step wrong outputs $&wrong"
  let errors = errors + wrong
  let k = k + 1
end
print errors
.endc
.end
