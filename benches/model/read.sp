model read, two preset holds read through the tree path
* ------------------------------------------------------------------- read.sp
* Leaf switch charge, path level and buffer transfer of two reads
* ---------------------------------------------------------------------------

.include case.inc

* ----------------------------------------------------------------- supplies
vdd  vdd  0 {vdd}
iref vdd  iref 10u

* ----------------------------------------------------------- read timing
* Reads of a and b start at 0.1 and 0.34 us, in the sequencer's order:
* PRE falls, CONNECT rises 20 ns later, SAMPLE falls 80 ns after CONNECT,
* CONNECT falls 20 ns after that and PRE rises 20 ns later.
vgnt_a gnta_d 0 pwl 0 0 0.08u 0 0.0805u {vdd} 0.26u {vdd} 0.2605u 0
vgnt_b gntb_d 0 pwl 0 0 0.32u 0 0.3205u {vdd} 0.5u {vdd} 0.5005u 0
vpre   pre_d  0 pwl 0 {vdd} 0.1u {vdd} 0.1005u 0 0.24u 0 0.2405u {vdd}
+ 0.34u {vdd} 0.3405u 0 0.48u 0 0.4805u {vdd}
vsel_a sela_d 0 pwl 0 0 0.12u 0 0.1205u {vdd} 0.22u {vdd} 0.2205u 0
vsel_b selb_d 0 pwl 0 0 0.36u 0 0.3605u {vdd} 0.46u {vdd} 0.4605u 0

* Real edges through kit cells. The leaf switch of a granted channel is
* driven by a buffer and an inverter, as chctl drives SEL and SELB.
xbgnta gnta  gnta_d vdd 0 sg13g2_buf_1
xbgntb gntb  gntb_d vdd 0 sg13g2_buf_1
xbpre  pre   pre_d  vdd 0 sg13g2_buf_4
xbsela sela  sela_d vdd 0 sg13g2_buf_1
xisela selba sela   vdd 0 sg13g2_inv_1
xbselb selb  selb_d vdd 0 sg13g2_buf_1
xiselb selbb selb   vdd 0 sg13g2_inv_1
xgl0 l0grant gnta gntb vdd 0 sg13g2_or2_1

* ------------------------------------------------------------------ device
* Both slices hold, with charging, the baseline switch and the clear off.
xbias vdd 0 iref vbp vbn vbl vmid bias
* Bias lines to the slices and the buffer, outside the bias cell
xwirebp vbp 0 cparasitic C=100f
xwirebn vbn 0 cparasitic C=100f
xwirebl vbl 0 cparasitic C=100f
xwiremid vmid 0 cparasitic C=100f
xsa vdd 0 0 vbp vbn vbl 0 0 vdd 0 vdd sela selba l0 cmpa holda holda slice
xsb vdd 0 0 vbp vbn vbl 0 0 vdd 0 vdd selb selbb l0 cmpb holdb holdb slice
* Holds preset to 0.2 and 0.4 V, inside the input range but apart from
* the peaks that the model is compared at
.ic v(holda)=0.2 v(holdb)=0.4

xsw0 vdd 0 l0 m0 l0grant pre tgsw
xsw1 vdd 0 l1 m0 0 pre tgsw
xsw2 vdd 0 m0 bus l0grant pre tgsw
xpre vdd 0 bus vmid pre prech

* ------------------------------------------------------------- tree loads
xwl0  l0  0 cparasitic c=10f
xwl1  l1  0 cparasitic c=10f
xwl2  l2  0 cparasitic c=10f
xwl3  l3  0 cparasitic c=10f
xwm0  m0  0 cparasitic c=15f
xwm1  m1  0 cparasitic c=15f
xwbus bus 0 cparasitic c=15f
xsw3 vdd 0 m1 bus 0 pre tgsw
xsw4 vdd 0 l2 m1 0 pre tgsw
xsw5 vdd 0 l3 m1 0 pre tgsw

* Open leaf switches of the idle channels 2 to 7, their holds at VBL
xmsn2 vbl 0 l1 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xmsp2 l1 vdd vbl vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xmsn3 vbl 0 l1 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xmsp3 l1 vdd vbl vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xmsn4 vbl 0 l2 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xmsp4 l2 vdd vbl vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xmsn5 vbl 0 l2 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xmsp5 l2 vdd vbl vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xmsn6 vbl 0 l3 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xmsp6 l3 vdd vbl vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xmsn7 vbl 0 l3 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xmsp7 l3 vdd vbl vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1

xbuf vdd 0 bus vout vout vbp vbn buffer
cadc vout 0 2p

.option method=gear reltol=1e-4 chgtol=1e-15
.tran 0.1n 0.5u 0 1n

.control
set num_threads=1
save v(holda) v(holdb) v(l0) v(bus) v(vout) v(sela) v(selb)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata read.dat v(holda) v(holdb) v(l0) v(bus) v(vout) v(sela) v(selb)
.endc
.end
