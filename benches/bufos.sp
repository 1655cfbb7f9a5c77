Buffer offset and slew in unity gain
* ------------------------------------------------------------------ bufos.sp
* Buffer offset at three inputs, slew into the ADC's 2 pF
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies and bias
* IREF comes from the tile's reference through a kit PMOS mirror on VDD.
Vdd      VDD   0     {vdd}
Vss      VSS   0     0
Iref0    REFD  0     10u
Xref0    REFD  REFD  VDD VDD sg13_lv_pmos w=8u l=4u ng=2 m=1
Xref1    IREF  REFD  VDD VDD sg13_lv_pmos w=8u l=4u ng=2 m=1
Xbias    VDD VSS IREF VBP VBN VBL VMID bias
* Bias lines to the slices and the buffer, outside the bias cell
Xwirebp  VBP   VSS   cparasitic C=100f
Xwirebn  VBN   VSS   cparasitic C=100f
Xwirebl  VBL   VSS   cparasitic C=100f
Xwiremid VMID  VSS   cparasitic C=100f

* ---------------------------------------------------------------- input
* 1 kOhm source; DC levels for the offset, then 0.3 V steps up and down
Vin      SRC   0     dc 0.3 pwl(0 0.15 200n 0.15 201n 0.45 600n 0.45 601n 0.15)
Xrin     SRC   INP   VSS rppd w=1u l=3.6u m=1 b=0

* ---------------------------------------------------------------- buffer and ADC load
Xbuf     VDD VSS INP OUT OUT VBP VBN buffer
* The ADC's input, a fixed 2 pF that follows no corner
Cadc     OUT   VSS   2p

.control
set num_threads=1
save src out

* Offset in unity gain, systematic and finite gain together
foreach level 0.15 0.3 0.45
  alter vin dc = $level
  op
  let offset_mv = (v(out) - $level)*1e3
  print offset_mv
end

* Slew from 20 to 80 % of each step
tran 1n 1u
meas tran rise_low  when v(out)=0.21 rise=1
meas tran rise_high when v(out)=0.39 rise=1
meas tran fall_high when v(out)=0.39 fall=1
meas tran fall_low  when v(out)=0.21 fall=1
let slew_vus = 0.18/(rise_high - rise_low)/1e6
print slew_vus
let slew_vus = 0.18/(fall_low - fall_high)/1e6
print slew_vus
.endc

.end
