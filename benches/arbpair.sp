arbpair bench, one contested request pair per pointer state
* ----------------------------------------------------------------- arbpair.sp
* Two requests a few ps apart at an arbnode, at both pointer states
* ---------------------------------------------------------------------------

* The first contest comes from reset, when the pointer favours side 1. Side
* 1 is then served alone, so that the pointer favours side 0 in the second.
* In each contest the side against the pointer leads by 3 ps, where the
* mask races the latch.
.param edge    = 1n
.param sedge   = 0.2n
.param width   = 0.4n
.param first   = 3n
.param prime   = 9n
.param second  = 14n
.param lead    = 3p
.option method=gear reltol=1e-4

* A lone flag has 6 ns to its address at ss. Seven cells of the path lie
* outside the contested node (three ORs, three ANDs and the OR4), each
* 210 ps or less in the kit's slow library, which leaves the node 4.5 ns.
.csparam budget = 4.5n

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ---------------------------------------------------------------- stimulus
* Sources reach the cells through 1 kOhm of rppd and a kit buffer.
vrst rst_source 0 pwl(0 {vdd} 1n {vdd} {1n + edge} 0)
xrrst rst_source rst_pad vss rppd w=1u l=3.6u m=1 b=0
xbrst rst rst_pad vdd vss sg13g2_buf_1

vset0 set0_source 0 pwl(0 0 {first - lead} 0 {first - lead + sedge} {vdd}
+                       {first - lead + width} {vdd} {first - lead + width + sedge} 0
+                       {second} 0 {second + sedge} {vdd}
+                       {second + width} {vdd} {second + width + sedge} 0)
vset1 set1_source 0 pwl(0 0 {first} 0 {first + sedge} {vdd}
+                       {first + width} {vdd} {first + width + sedge} 0
+                       {prime} 0 {prime + sedge} {vdd}
+                       {prime + width} {vdd} {prime + width + sedge} 0
+                       {second - lead} 0 {second - lead + sedge} {vdd}
+                       {second - lead + width} {vdd} {second - lead + width + sedge} 0)
xrset0 set0_source set0_pad vss rppd w=1u l=3.6u m=1 b=0
xrset1 set1_source set1_pad vss rppd w=1u l=3.6u m=1 b=0
xbset0 set0 set0_pad vdd vss sg13g2_buf_1
xbset1 set1 set1_pad vdd vss sg13g2_buf_1

* ---------------------------------------------------------------- clients
* Each client holds its request until its own grant, delayed, clears it.
xc0q r0  release0 rst r0b vdd vss sg13g2_nor3_1
xc0b r0b set0 r0 vdd vss sg13g2_nor2_1
xc1q r1  release1 rst r1b vdd vss sg13g2_nor3_1
xc1b r1b set1 r1 vdd vss sg13g2_nor2_1
xd0 release0 g0 vdd vss sg13g2_dlygate4sd3_1
xd1 release1 g1 vdd vss sg13g2_dlygate4sd3_1

* ---------------------------------------------------------------- node
* Grant tied high, as at the root
xdut vdd vss r0 r1 vdd rst rout g0 g1 arbnode

* ---------------------------------------------------------------- loads
* Requests and grants run 100 um to the next node, each grant also drives
* a tree switch's gate driver, and the request out drives a parent input.
xwr0 r0 vss cparasitic c=10f
xwr1 r1 vss cparasitic c=10f
xwg0 g0 vss cparasitic c=10f
xwg1 g1 vss cparasitic c=10f
xsw0 switch0 g0 vss vdd vss sg13g2_nor2_1
xsw1 switch1 g1 vss vdd vss sg13g2_nor2_1
xpar parent rout vss vdd vss sg13g2_or2_1

* ---------------------------------------------------------------- checks
.save v(vdd) v(r0) v(r1) v(g0) v(g1)
.control
set num_threads=1
tran 2p 20n 0 100p
rusage all

* Every check reads the simulator's own time points. An edge is counted
* where a level is passed between two points, rounded because the count
* comes from a mean. A runt is a pulse through a tenth of the supply that
* never reaches nine tenths. Each window holds one contest or, in the
* middle, the lone grant of side 1.
let supply = vecmax(v(vdd))
let half   = 0.5 * supply
let low    = 0.1 * supply
let high   = 0.9 * supply
let points = length(time)
compose opens     values 2.5n 8.5n  13.5n
compose closes    values 8.5n 13.5n 20n
compose wanted0   values 1    0    1
compose contested values 1    0    1

let errors = 0
let k = 0
repeat 3
  let open  = opens[k]
  let close = closes[k]
  let from  = floor(mean(time lt open) * points + 0.5)
  let to    = floor(mean(time le close) * points + 0.5) - 1
  let span  = time
  let span  = span[$&from,$&to]
  let steps = length(span) - 1
  let prior = steps - 1
  set contest = "$&k"

  foreach side 0 1
    let grant = v(g$side)
    let grant = grant[$&from,$&to]
    let request = v(r$side)
    let request = request[$&from,$&to]
    let up    = grant gt half
    let above = grant gt low
    let full  = grant gt high
    let held  = request gt half
    let rises = floor(mean(up[1,$&steps] gt up[0,$&prior]) * steps + 0.5)
    let falls = floor(mean(up[1,$&steps] lt up[0,$&prior]) * steps + 0.5)
    let lifts = floor(mean(above[1,$&steps] gt above[0,$&prior]) * steps + 0.5)
    let runts = lifts - floor(mean(full[1,$&steps] gt full[0,$&prior]) * steps + 0.5)
    let withdrawn = floor(mean((up[1,$&steps] lt up[0,$&prior]) * held[1,$&steps]) * steps + 0.5)
    let settled$side = vecmin(span * full + (1 - full))
    let requested$side = vecmin(span * held + (1 - held))
    let wanted = contested[k] * wanted0[k] + (1 - contested[k]) * $side
    echo "window $contest side $side: $&rises rises, $&falls falls, $&runts runts, $&withdrawn withdrawn"
    let errors = errors + (rises ne wanted) + (falls ne wanted) + runts + withdrawn
  end

  let grant0 = v(g0)
  let grant1 = v(g1)
  let both = (grant0 + grant1 - abs(grant0 - grant1)) / 2
  let both = both[$&from,$&to]
  let overlap = vecmax(both)
  let winner_at = (settled0 + settled1 - abs(settled0 - settled1)) / 2
  let later = (requested0 + requested1 + abs(requested0 - requested1)) / 2
  let settle_ns = (winner_at - later) * 1e9
  let winner = settled1 lt settled0
  echo "window $contest: side $&winner first, settled $&settle_ns ns after the later request, overlap $&overlap V"
  let late = (settle_ns gt budget * 1e9) + (settle_ns lt 0)
  let errors = errors + (overlap ge half) + contested[k] * late
  let k = k + 1
end
print errors
.endc
.end
