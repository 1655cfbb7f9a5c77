Buffer step settling
* ---------------------------------------------------------------- bufstep.sp
* Buffer settling, 0.3 V steps into 2 pF
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies and bias
Vdd    VDD   0     {vdd}
Vss    VSS   0     0
Iref   VDD   IREF  10u
Xbias  VDD VSS IREF VBP VBN VBL VMID bias

* ---------------------------------------------------------------- step through the tree path
Vin    SRC   0     pulse(0.1 0.4 100n 1n 1n 499n 2u)
Xpath1 SRC   P1    VSS rppd w=1u l=38.6u m=1 b=0
Xcp1   P1    VSS   cparasitic C=33f
Xpath2 P1    P2    VSS rppd w=1u l=38.6u m=1 b=0
Xcp2   P2    VSS   cparasitic C=33f
Xpath3 P2    INP   VSS rppd w=1u l=38.6u m=1 b=0
Xcp3   INP   VSS   cparasitic C=34f

* ---------------------------------------------------------------- buffer and ADC load
Xbuf   VDD VSS INP OUT OUT VBP VBN buffer
Xload  OUT   VSS   cap_cmim w=36.5u l=36.5u m=1

.option method=gear reltol=1e-4

.control
set num_threads=1
save out
tran 0.05n 1100n

* Final values are taken just before the next edge.
meas tran final_up   find v(out) at=595n
meas tran final_down find v(out) at=1095n

let error_up = abs(v(out) - final_up)
let error_down = abs(v(out) - final_down)
meas tran end_up   when error_up=1m   cross=last from=100n to=595n
meas tran end_down when error_down=1m cross=last from=600n to=1095n

let settle_ns = (end_up - 100n)*1e9
print settle_ns
let settle_ns = (end_down - 600n)*1e9
print settle_ns
.endc

.end
