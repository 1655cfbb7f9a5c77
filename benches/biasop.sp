Bias start-up and buffer operating point
* ---------------------------------------------------------------- biasop.sp
* Bias start-up from a supply ramp, buffer headroom
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
* The reference current ramps with the supply, as a reference cell would.
* The DC values serve the operating point at the end.
Vdd    VDD   0     dc {vdd} pwl(0 0 10u {vdd})
Vddbuf VDDB  0     dc {vdd} pwl(0 0 10u {vdd})
Vddpr  VDDP  0     dc {vdd} pwl(0 0 10u {vdd})
Vss    VSS   0     0
Iref   VDD   IREF  dc 10u pwl(0 0 10u 10u)

* ---------------------------------------------------------------- bias and buffer
Xbias  VDD VSS IREF VBP VBN VBL VMID bias
* Bias lines to the slices and the buffer, outside the bias cell
Xwirebp  VBP   VSS   cparasitic C=100f
Xwirebn  VBN   VSS   cparasitic C=100f
Xwirebl  VBL   VSS   cparasitic C=100f
Xwiremid VMID  VSS   cparasitic C=100f
Vshift SRC   VMID  0
Xpath1 SRC   P1    VSS rppd w=1u l=38.6u m=1 b=0
Xcp1   P1    VSS   cparasitic C=33f
Xpath2 P1    P2    VSS rppd w=1u l=38.6u m=1 b=0
Xcp2   P2    VSS   cparasitic C=33f
Xpath3 P2    INP   VSS rppd w=1u l=38.6u m=1 b=0
Xcp3   INP   VSS   cparasitic C=34f
Xbuf   VDDB VSS INP OUT OUT VBP VBN buffer
Xload  OUT   VSS   cap_cmim w=36.5u l=36.5u m=1

* ---------------------------------------------------------------- unit probes
Xpunit PD    VBP   VDDP VDDP sg13_lv_pmos w=4u l=1u ng=1 m=1
Vpunit PD    0     0.5
Xnunit ND    VBN   VSS  VSS  sg13_lv_nmos w=2u l=1u ng=1 m=1
Vnunit VDDP  ND    0.7

.option method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
save vmid vbl vbp vbn out vdd inp pd xbuf.tail vdd#branch vddbuf#branch vpunit#branch vnunit#branch
tran 10n 40u

* Start-up ends once VMID, VBL and OUT stay within 1 mV of their values at
* 40 us. It is counted from the end of the supply ramp.
meas tran vmid_end find v(vmid) at=39.9u
meas tran vbl_end  find v(vbl)  at=39.9u
meas tran out_end  find v(out)  at=39.9u
let vmid_error = abs(v(vmid) - vmid_end)
let vbl_error  = abs(v(vbl) - vbl_end)
let out_error  = abs(v(out) - out_end)
meas tran vmid_done when vmid_error=1m cross=last
meas tran vbl_done  when vbl_error=1m  cross=last
meas tran out_done  when out_error=1m  cross=last
let latest = vmid_done
if vbl_done > latest
  let latest = vbl_done
end
if out_done > latest
  let latest = out_done
end
let startup_us = (latest - 10u)*1e6
print startup_us

* Operating point
let unit_p  = i(vpunit)*1e6
let unit_n  = i(vnunit)*1e6
let bias    = -i(vdd)*1e6
let buffer  = -i(vddbuf)*1e6
meas tran vbp_v     find v(vbp) at=39.9u
meas tran vbn_v     find v(vbn) at=39.9u
meas tran unit_p_ua find unit_p at=39.9u
meas tran unit_n_ua find unit_n at=39.9u
meas tran bias_ua   find bias   at=39.9u
meas tran buffer_ua find buffer at=39.9u
let vbl_mv  = vbl_end*1e3
let vmid_mv = vmid_end*1e3
print vbl_mv vmid_mv

* ---------------------------------------------------------------- headroom at 0.46 V in
* A DC sweep of one VBP unit gives the tail saturation voltage. It is taken
* where the unit carries 95 % of the current that its saturated line, from
* 0.4 V to 0.5 V across it, extends to, so channel-length modulation is left out.
let shift = 0.46 - vmid_end
alter vshift dc = $&shift
op
let pair_vsg_v = v(xbuf.tail) - v(inp)
let supply_v = v(vdd)
set supply = "$&supply_v"
set pair_vsg = "$&pair_vsg_v"
dc vpunit 0 1.3 2m
let unit_sd = $supply - v(pd)
let unit_i = i(vpunit)
meas dc unit_high find unit_i when unit_sd=0.5
meas dc unit_low  find unit_i when unit_sd=0.4
let slope = (unit_high - unit_low)/0.1
let share = unit_i/(unit_high + slope*(unit_sd - 0.5))
meas dc tail_sat_v find unit_sd when share=0.95
let pair_vsg_v = $pair_vsg
let headroom_v = $supply - tail_sat_v - pair_vsg_v
print pair_vsg_v headroom_v
.endc

.end
