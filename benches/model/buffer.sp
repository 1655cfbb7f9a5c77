model buffer, transfer, loop gain, slew and noise into the ADC
* ----------------------------------------------------------------- buffer.sp
* Buffer in unity gain behind the tree's path impedance
* ---------------------------------------------------------------------------

.include case.inc

* ----------------------------------------------------------------- supplies
vdd  vdd  0 {vdd}
iref vdd  iref 10u
xbias vdd 0 iref vbp vbn vbl vmid bias
* Bias lines to the slices and the buffer, outside the bias cell
xwirebp vbp 0 cparasitic C=100f
xwirebn vbn 0 cparasitic C=100f
xwirebl vbl 0 cparasitic C=100f
xwiremid vmid 0 cparasitic C=100f

* ----------------------------------------------------------------- buffer
* 0.36 V steps up and down for the slew rate, DC for the rest
vin  src 0 dc 0.3 ac 0 pwl(0 0.1 50n 0.1 50.5n 0.46 250n 0.46 250.5n 0.1)
xp1  src p1  0 rppd w=1u l=38.6u m=1 b=0
xcp1 p1  0 cparasitic c=33f
xp2  p1  p2  0 rppd w=1u l=38.6u m=1 b=0
xcp2 p2  0 cparasitic c=33f
xp3  p2  inp 0 rppd w=1u l=38.6u m=1 b=0
xcp3 inp 0 cparasitic c=34f
xbuf vdd 0 inp out out vbp vbn buffer
* The ADC's input, a fixed 2 pF that follows no corner
cadc out 0 2p

* ------------------------------------------------------------ loop buffer
* A second buffer with its loop broken at INN: 1 GOhm closes it at DC and
* 1 F injects the test signal. A resistor in place of the usual inductor
* spares the operating point a singular matrix.
vloop lsrc 0 0.3
xl1  lsrc l1  0 rppd w=1u l=38.6u m=1 b=0
xcl1 l1  0 cparasitic c=33f
xl2  l1  l2  0 rppd w=1u l=38.6u m=1 b=0
xcl2 l2  0 cparasitic c=33f
xl3  l2  linp 0 rppd w=1u l=38.6u m=1 b=0
xcl3 linp 0 cparasitic c=34f
xbufl vdd 0 linp linn lout vbp vbn buffer
cadcl lout 0 2p
rbreak lout linn 1G
cinj   linn test 1
vtest  test 0 dc 0 ac 1

.option method=gear reltol=1e-4 chgtol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* transfer
dc vin 0.1 0.5 5m
wrdata transfer.dat v(inp) v(out)
destroy all

* loop gain at 0.3 V in
ac dec 40 10k 1G
let loop = -v(lout)/v(linn)
wrdata loop.dat real(loop) imag(loop)
destroy all

* output noise at 0.3 V in, as the ADC samples it
noise v(out) vin dec 20 1k 10G
setplot noise2
echo "noise buffer_v $&onoise_total"
destroy all

* steps, from an operating point at their first level
alter vin dc = 0.1
tran 0.1n 450n 0 0.5n
wrdata step.dat v(inp) v(out)
rusage all
.endc
.end
