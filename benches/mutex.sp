mutex bench, one arbnode with skewed requests
* ------------------------------------------------------------------ mutex.sp
* One arbnode, two requests swept through zero skew
* ---------------------------------------------------------------------------

* benches/mutex.py runs this deck once per skew. It writes case.inc, which
* includes the corner's header and netlist, sets skew and prime, and defines
* the seeded noise sources vnoise0 and vnoise1.
.include case.inc

.param edge     = 1n
.param sedge    = 0.2n
.param width    = 0.4n
.param tprime   = 3n
.param tcontest = 8n
.param t1       = {tcontest + skew}
.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ---------------------------------------------------------------- stimulus
* Sources reach the cells through 1 kOhm of rppd and a kit buffer.
vrst rst_source 0 pwl(0 {vdd} 1n {vdd} {1n + edge} 0)
xrrst rst_source rst_pad vss rppd w=1u l=3.6u m=1 b=0
xbrst rst rst_pad vdd vss sg13g2_buf_1

* Side 1 is served alone first when prime=1, so its pointer says side 1.
* Set pulses are 0.4 ns long, so that they end before a grant, delayed,
* releases its request at ff; 1.5 ns pulses set the clients again there.
vset0 set0_source 0 pwl(0 0 {tcontest} 0 {tcontest + sedge} {vdd}
+                       {tcontest + width} {vdd} {tcontest + width + sedge} 0)
vset1 set1_source 0 pwl(0 0 {tprime} 0 {tprime + sedge} {vdd * prime}
+                       {tprime + width} {vdd * prime} {tprime + width + sedge} 0
+                       {t1} 0 {t1 + sedge} {vdd}
+                       {t1 + width} {vdd} {t1 + width + sedge} 0)

* The seeded noise of case.inc, in series with each source, breaks an exact
* tie. trrandom is not used because its steps stall the timestep at the
* corners of these sources.
xrset0 set0_noisy set0_pad vss rppd w=1u l=3.6u m=1 b=0
xrset1 set1_noisy set1_pad vss rppd w=1u l=3.6u m=1 b=0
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
xdut vdd vss r0 r1 vdd rst rout g0 g1 arbnode

* Each grant also drives the gate driver of a tree switch.
xload0 switch0 g0 vss vdd vss sg13g2_nor2_1
xload1 switch1 g1 vss vdd vss sg13g2_nor2_1

* ---------------------------------------------------------------- run
.save v(r0) v(r1) v(g0) v(g1)
.control
set num_threads=1
tran 2p 16n 0 20p
set wr_singlescale
set wr_vecnames
wrdata mutex.dat v(r0) v(r1) v(g0) v(g1)
.endc
.end
