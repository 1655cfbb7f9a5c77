Buffer step settling
* ---------------------------------------------------------------- bufstep.sp
* Buffer settling, 0.3 V steps up to 0.46 V into 2 pF
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies and bias
Vdd    VDD   0     {vdd}
Vss    VSS   0     0
Iref   VDD   IREF  10u
Xbias  VDD VSS IREF VBP VBN VBL VMID bias
* Bias lines to the slices and the buffer, outside the bias cell
Xwirebp  VBP   VSS   cparasitic C=100f
Xwirebn  VBN   VSS   cparasitic C=100f
Xwirebl  VBL   VSS   cparasitic C=100f
Xwiremid VMID  VSS   cparasitic C=100f

* ---------------------------------------------------------------- step through the tree path
* 0.3 V up and down from 0.1 V, then up to 0.46 V and down from it
Vin    SRC   0     pwl(0 0.1 100n 0.1 101n 0.4 600n 0.4 601n 0.1
+                      1100n 0.1 1101n 0.16 1600n 0.16 1601n 0.46 2100n 0.46 2101n 0.16)
Xpath1 SRC   P1    VSS rppd w=1u l=38.6u m=1 b=0
Xcp1   P1    VSS   cparasitic C=33f
Xpath2 P1    P2    VSS rppd w=1u l=38.6u m=1 b=0
Xcp2   P2    VSS   cparasitic C=33f
Xpath3 P2    INP   VSS rppd w=1u l=38.6u m=1 b=0
Xcp3   INP   VSS   cparasitic C=34f

* ---------------------------------------------------------------- buffer and ADC load
Xbuf   VDD VSS INP OUT OUT VBP VBN buffer
* The ADC's input, a fixed 2 pF that follows no corner
Cadc   OUT   VSS   2p

.option method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
save out src
tran 0.05n 2600n

* waveform for the datasheet
set wr_singlescale
set wr_vecnames
wrdata bufstep.dat v(src) v(out)

* Final values are taken just before the next edge.
meas tran final_up   find v(out) at=595n
meas tran final_down find v(out) at=1095n
meas tran final_top  find v(out) at=2095n
meas tran final_off  find v(out) at=2595n

let error_up = abs(v(out) - final_up)
let error_down = abs(v(out) - final_down)
let error_top = abs(v(out) - final_top)
let error_off = abs(v(out) - final_off)
meas tran end_up   when error_up=1m   cross=last from=100n  to=595n
meas tran end_down when error_down=1m cross=last from=600n  to=1095n
meas tran end_top  when error_top=1m  cross=last from=1600n to=2095n
meas tran end_off  when error_off=1m  cross=last from=2100n to=2595n

let settle_ns = (end_up - 100n)*1e9
print settle_ns
let settle_ns = (end_down - 600n)*1e9
print settle_ns
let settle_ns = (end_top - 1600n)*1e9
print settle_ns
let settle_ns = (end_off - 2100n)*1e9
print settle_ns
.endc

.end
