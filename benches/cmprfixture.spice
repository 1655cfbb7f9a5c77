* ------------------------------------------------------------ cmprfixture.spice
* Four comparators at four hold levels, with bias and loads
* ---------------------------------------------------------------------------------

.param level1 = 0.01
.param level2 = 0.10
.param level3 = 0.15
.param level4 = 0.45
.param rise1 = 0.03  fall1 = 0.01
.param rise2 = 0.03  fall2 = 0.01
.param rise3 = 0.03  fall3 = 0.01
.param rise4 = 0.03  fall4 = 0.01

* ---------------------------------------------------------------- supplies
* CLR holds every comparator in the CMP-low state until 1 us of the transient.
vdd   vdd   0  {vdd}
iref  vdd   iref  10u
vclr  clr_source 0 dc 0 pwl 0 {vdd} 1u {vdd} 1.01u 0
xrclr clr_source clr_pad 0 rppd w=1u l=3.6u m=1 b=0
xbclr clr clr_pad vdd 0 sg13g2_buf_1

xbias vdd 0 iref vbp vbn vbl vmid bias
* Bias lines to the slices and the buffer, outside the bias cell
xwirebp vbp 0 cparasitic C=100f
xwirebn vbn 0 cparasitic C=100f
xwirebl vbl 0 cparasitic C=100f
xwiremid vmid 0 cparasitic C=100f

* ---------------------------------------------------------------- inputs
* IN is the hold level less the swept difference and less a step, which
* goes to the rising trip plus 10 mV at 3 us and to the falling trip less
* 10 mV at 5 us. Plain sources in series keep the DC sweeps to a few
* iterations a point.
vlevel1 level1 0 {level1}
vlevel2 level2 0 {level2}
vlevel3 level3 0 {level3}
vlevel4 level4 0 {level4}
vdiff1 level1 swept1 0
vdiff2 level2 swept2 0
vdiff3 level3 swept3 0
vdiff4 level4 swept4 0
vstep1 swept1 src1 dc 0 pwl 0 0 3u 0 3.01u {rise1 + 0.01} 5u {rise1 + 0.01} 5.01u {fall1 - 0.01}
vstep2 swept2 src2 dc 0 pwl 0 0 3u 0 3.01u {rise2 + 0.01} 5u {rise2 + 0.01} 5.01u {fall2 - 0.01}
vstep3 swept3 src3 dc 0 pwl 0 0 3u 0 3.01u {rise3 + 0.01} 5u {rise3 + 0.01} 5.01u {fall3 - 0.01}
vstep4 swept4 src4 dc 0 pwl 0 0 3u 0 3.01u {rise4 + 0.01} 5u {rise4 + 0.01} 5.01u {fall4 - 0.01}
xrin1 src1 in1 0 rppd w=1u l=3.6u m=1 b=0
xrin2 src2 in2 0 rppd w=1u l=3.6u m=1 b=0
xrin3 src3 in3 0 rppd w=1u l=3.6u m=1 b=0
xrin4 src4 in4 0 rppd w=1u l=3.6u m=1 b=0

* HOLD as in the slice: 5 pF, fed through the 100 kOhm baseline resistor
vh1 hsrc1 0 {level1}
vh2 hsrc2 0 {level2}
vh3 hsrc3 0 {level3}
vh4 hsrc4 0 {level4}
xrh1 hold1 hsrc1 0 rhigh w=0.5u l=34u m=1 b=0
xrh2 hold2 hsrc2 0 rhigh w=0.5u l=34u m=1 b=0
xrh3 hold3 hsrc3 0 rhigh w=0.5u l=34u m=1 b=0
xrh4 hold4 hsrc4 0 rhigh w=0.5u l=34u m=1 b=0
xch1 hold1 0 cap_cmim w=57.7u l=57.7u m=1
xch2 hold2 0 cap_cmim w=57.7u l=57.7u m=1
xch3 hold3 0 cap_cmim w=57.7u l=57.7u m=1
xch4 hold4 0 cap_cmim w=57.7u l=57.7u m=1

* ---------------------------------------------------------------- comparators
* Each drives the two gates of the channel controller that CMP drives
xc1 vdd 0 hold1 in1 vbp clr cmp1 cmpr
xc2 vdd 0 hold2 in2 vbp clr cmp2 cmpr
xc3 vdd 0 hold3 in3 vbp clr cmp3 cmpr
xc4 vdd 0 hold4 in4 vbp clr cmp4 cmpr
xli1 cmpb1 cmp1 vdd 0 sg13g2_inv_1
xli2 cmpb2 cmp2 vdd 0 sg13g2_inv_1
xli3 cmpb3 cmp3 vdd 0 sg13g2_inv_1
xli4 cmpb4 cmp4 vdd 0 sg13g2_inv_1
xla1 fsetb1 cmp1 0 0 vdd 0 sg13g2_a21oi_1
xla2 fsetb2 cmp2 0 0 vdd 0 sg13g2_a21oi_1
xla3 fsetb3 cmp3 0 0 vdd 0 sg13g2_a21oi_1
xla4 fsetb4 cmp4 0 0 vdd 0 sg13g2_a21oi_1
xw1 cmp1 0 cparasitic c=5f
xw2 cmp2 0 cparasitic c=5f
xw3 cmp3 0 cparasitic c=5f
xw4 cmp4 0 cparasitic c=5f
