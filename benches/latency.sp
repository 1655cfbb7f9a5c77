latency bench, lone flags through tree and addrenc
* ------------------------------------------------------------------ latency.sp
* Lone-request flag to address delay, every channel
* ---------------------------------------------------------------------------

.include spice/tree.spice

.param edge   = 1n
.param first  = 10n
.param period = 16n
.param high   = 8n
.option method=gear reltol=1e-3

* ---------------------------------------------------------------- supplies
vdd  vdd         0 {vdd}
vss  vss         0 0
vmid mid_source  0 0.3
xrmid mid_source vmid vss rppd w=1u l=3.6u m=1 b=0

* ---------------------------------------------------------------- drivers
* Every source reaches the circuit through 1 kOhm of rppd and a kit buffer,
* the buffer standing in for the sequencer's output or the channel's FLAG.
vrst rst_source 0 pwl(0 {vdd} 2n {vdd} {2n + edge} 0)
vpre pre_source 0 {vdd}
xrrst rst_source rst_pad vss rppd w=1u l=3.6u m=1 b=0
xrpre pre_source pre_pad vss rppd w=1u l=3.6u m=1 b=0
xbrst rst rst_pad vdd vss sg13g2_buf_1
xbpre pre pre_pad vdd vss sg13g2_buf_1

vf0 f0_source 0 pwl(0 0 {first + 0*period} 0 {first + 0*period + edge} {vdd} {first + 0*period + high} {vdd} {first + 0*period + high + edge} 0)
vf1 f1_source 0 pwl(0 0 {first + 1*period} 0 {first + 1*period + edge} {vdd} {first + 1*period + high} {vdd} {first + 1*period + high + edge} 0)
vf2 f2_source 0 pwl(0 0 {first + 2*period} 0 {first + 2*period + edge} {vdd} {first + 2*period + high} {vdd} {first + 2*period + high + edge} 0)
vf3 f3_source 0 pwl(0 0 {first + 3*period} 0 {first + 3*period + edge} {vdd} {first + 3*period + high} {vdd} {first + 3*period + high + edge} 0)
vf4 f4_source 0 pwl(0 0 {first + 4*period} 0 {first + 4*period + edge} {vdd} {first + 4*period + high} {vdd} {first + 4*period + high + edge} 0)
vf5 f5_source 0 pwl(0 0 {first + 5*period} 0 {first + 5*period + edge} {vdd} {first + 5*period + high} {vdd} {first + 5*period + high + edge} 0)
vf6 f6_source 0 pwl(0 0 {first + 6*period} 0 {first + 6*period + edge} {vdd} {first + 6*period + high} {vdd} {first + 6*period + high + edge} 0)
vf7 f7_source 0 pwl(0 0 {first + 7*period} 0 {first + 7*period + edge} {vdd} {first + 7*period + high} {vdd} {first + 7*period + high + edge} 0)
xrf0 f0_source f0_pad vss rppd w=1u l=3.6u m=1 b=0
xrf1 f1_source f1_pad vss rppd w=1u l=3.6u m=1 b=0
xrf2 f2_source f2_pad vss rppd w=1u l=3.6u m=1 b=0
xrf3 f3_source f3_pad vss rppd w=1u l=3.6u m=1 b=0
xrf4 f4_source f4_pad vss rppd w=1u l=3.6u m=1 b=0
xrf5 f5_source f5_pad vss rppd w=1u l=3.6u m=1 b=0
xrf6 f6_source f6_pad vss rppd w=1u l=3.6u m=1 b=0
xrf7 f7_source f7_pad vss rppd w=1u l=3.6u m=1 b=0
xbf0 f0 f0_pad vdd vss sg13g2_buf_1
xbf1 f1 f1_pad vdd vss sg13g2_buf_1
xbf2 f2 f2_pad vdd vss sg13g2_buf_1
xbf3 f3 f3_pad vdd vss sg13g2_buf_1
xbf4 f4 f4_pad vdd vss sg13g2_buf_1
xbf5 f5 f5_pad vdd vss sg13g2_buf_1
xbf6 f6 f6_pad vdd vss sg13g2_buf_1
xbf7 f7 f7_pad vdd vss sg13g2_buf_1

* ---------------------------------------------------------------- circuit
xtree vdd vss rst pre f0 f1 f2 f3 f4 f5 f6 f7 g0 g1 g2 g3 g4 g5 g6 g7
+     l0 l1 l2 l3 bus vmid tree
xenc  vdd vss g0 g1 g2 g3 g4 g5 g6 g7 a0 a1 a2 valid addrenc

* ---------------------------------------------------------------- loads
* Flag wires from the slices, 100 um each
xwf0 f0 vss cparasitic c=10f
xwf1 f1 vss cparasitic c=10f
xwf2 f2 vss cparasitic c=10f
xwf3 f3 vss cparasitic c=10f
xwf4 f4 vss cparasitic c=10f
xwf5 f5 vss cparasitic c=10f
xwf6 f6 vss cparasitic c=10f
xwf7 f7 vss cparasitic c=10f

* Grant k: the GNT gates of channel controller k and 200 um to it and addrenc
xsel0 sel0 g0 vss vdd vss sg13g2_and2_1
xsel1 sel1 g1 vss vdd vss sg13g2_and2_1
xsel2 sel2 g2 vss vdd vss sg13g2_and2_1
xsel3 sel3 g3 vss vdd vss sg13g2_and2_1
xsel4 sel4 g4 vss vdd vss sg13g2_and2_1
xsel5 sel5 g5 vss vdd vss sg13g2_and2_1
xsel6 sel6 g6 vss vdd vss sg13g2_and2_1
xsel7 sel7 g7 vss vdd vss sg13g2_and2_1
xselb0 selb0 g0 vss vdd vss sg13g2_nand2_1
xselb1 selb1 g1 vss vdd vss sg13g2_nand2_1
xselb2 selb2 g2 vss vdd vss sg13g2_nand2_1
xselb3 selb3 g3 vss vdd vss sg13g2_nand2_1
xselb4 selb4 g4 vss vdd vss sg13g2_nand2_1
xselb5 selb5 g5 vss vdd vss sg13g2_nand2_1
xselb6 selb6 g6 vss vdd vss sg13g2_nand2_1
xselb7 selb7 g7 vss vdd vss sg13g2_nand2_1
xwg0 g0 vss cparasitic c=20f
xwg1 g1 vss cparasitic c=20f
xwg2 g2 vss cparasitic c=20f
xwg3 g3 vss cparasitic c=20f
xwg4 g4 vss cparasitic c=20f
xwg5 g5 vss cparasitic c=20f
xwg6 g6 vss cparasitic c=20f
xwg7 g7 vss cparasitic c=20f

* Address and VALID: a synchronizer's kit buffer and 100 um each
xla0 a0_load a0 vdd vss sg13g2_buf_1
xla1 a1_load a1 vdd vss sg13g2_buf_1
xla2 a2_load a2 vdd vss sg13g2_buf_1
xlv  valid_load valid vdd vss sg13g2_buf_1
xwa0 a0 vss cparasitic c=10f
xwa1 a1 vss cparasitic c=10f
xwa2 a2 vss cparasitic c=10f
xwv  valid vss cparasitic c=10f

* ---------------------------------------------------------------- measures
* No meas is used, because one that finds no edge fails and voids the run.
* Each signal is read on a uniform 5 ps grid instead. Within a window of
* 8 ns from just before each flag, a signal that is high at the window's end
* rose where the share of the window spent below half ends. One that is low
* there never rose, and its edge is placed 1 us late, as is the address of
* a flag that never rose.
.save v(vdd) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7)
+     v(a0) v(a1) v(a2) v(valid)
.control
set num_threads=1
tran 5p 138n 0 100p
rusage all
linearize v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(a0) v(a1) v(a2) v(valid) v(vdd)

let half = 0.5 * vecmax(v(vdd))
let step = 5p
let window = 8n
let never = 1u
compose bit0 values 0 1 0 1 0 1 0 1
compose bit1 values 0 0 1 1 0 0 1 1
compose bit2 values 0 0 0 0 1 1 1 1

* Delay to the last rising address bit and VALID, and the settled code
let address_errors = 0
let k = 0
repeat 8
  set channel = "$&k"
  let start = 9.5n + k * 16n
  let first = floor(start / step + 0.5)
  let last = floor((start + window) / step + 0.5)

  let trace = v(f$channel)
  let flag_at = (trace[$&last] gt half) ? start + window * mean(trace[$&first,$&last] lt half) : never
  let trace = v(valid)
  let valid_high = trace[$&last] gt half
  let settled_at = valid_high ? start + window * mean(trace[$&first,$&last] lt half) : never

  let code = 0
  let bit = 0
  foreach name a0 a1 a2
    let trace = v($name)
    let high = trace[$&last] gt half
    let code = code + high * 2^bit
    let rise_at = high ? start + window * mean(trace[$&first,$&last] lt half) : never
    let wanted = (bit eq 0) ? bit0[k] : ((bit eq 1) ? bit1[k] : bit2[k])
    if wanted = 1
      let settled_at = (rise_at gt settled_at) ? rise_at : settled_at
    end
    let bit = bit + 1
  end

  let wrong = (code ne k) or (valid_high eq 0)
  let address_errors = address_errors + wrong
  echo "channel $channel reads address $&code, valid $&valid_high"
  let delay_ns = (flag_at eq never) ? 1e3 : (settled_at - flag_at) * 1e9
  print delay_ns
  let k = k + 1
end
print address_errors
.endc
.end
