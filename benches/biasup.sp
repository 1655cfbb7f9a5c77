Bias start-up from zero supply
* ----------------------------------------------------------------- biasup.sp
* Bias cell from a supply ramp, VBL and VMID once settled
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- supply
* VDD rises from zero in 10 us, as a regulator with soft start would bring it.
Vdd      VDD   0     pwl(0 0 10u {vdd})
Vss      VSS   0     0

* ---------------------------------------------------------------- reference
* The tile's 10 uA reference rises with its supply. A kit PMOS mirror on VDD
* delivers it into IREF, so the pin sees a transistor's compliance.
Iref0    REFD  0     pwl(0 0 10u 10u)
Xref0    REFD  REFD  VDD VDD sg13_lv_pmos w=8u l=4u ng=2 m=1
Xref1    IREF  REFD  VDD VDD sg13_lv_pmos w=8u l=4u ng=2 m=1

* ---------------------------------------------------------------- bias and loads
Xbias    VDD VSS IREF VBP VBN VBL VMID bias
* Bias lines to the slices and the buffer, outside the bias cell
Xwirebp  VBP   VSS   cparasitic C=100f
Xwirebn  VBN   VSS   cparasitic C=100f
Xwirebl  VBL   VSS   cparasitic C=100f
Xwiremid VMID  VSS   cparasitic C=100f
* Gates on the lines: the VBP units of eight slices and the buffer, and the
* buffer's VBN units, drawing their currents from the ramped supply
Xloadp   VSS   VBP   VDD VDD sg13_lv_pmos w=416u l=1u ng=104 m=1
Xloadn   VDD   VBN   VSS VSS sg13_lv_nmos w=110u l=1u ng=55 m=1

.control
set num_threads=1
save vbl vmid
tran 10n 20u

* Levels 10 us after the end of the ramp
meas tran vbl_end  find v(vbl)  at=20u
meas tran vmid_end find v(vmid) at=20u
let vbl_mv = vbl_end*1e3
let vmid_mv = vmid_end*1e3
print vbl_mv vmid_mv
.endc

.end
