prech bench, BUS precharged to VMID in one cycle
* ------------------------------------------------------------------- prech.sp
* Precharge of the path from both ends of the signal range
* ---------------------------------------------------------------------------

* The shortest precharge of the read cycle runs from the clear to the next
* read's open: two clear cycles, the release and one idle cycle of 20 ns.
.param edge   = 1n
.param rise   = 5n
.param cycle  = 20n
.param window = {4 * cycle}
.param fall   = {rise + window}
.option method=gear reltol=1e-4

* The residual on the path enters the peak error as VMID does, through the
* share C_path / (C_hold + C_path), 2.17 % with 100 fF against 0.9 x 5 pF.
* It may move the error by 0.1 mV, the resolution of the error budget.
.param budget_mv = 0.1
.param share     = {100f / (100f + 4.5p)}
.csparam fall      = {fall}
.csparam budget_mv = {budget_mv}
.csparam share     = {share}

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ---------------------------------------------------------------- drivers
* PRE from the sequencer through 1 kOhm of rppd and a kit buffer, with the
* 500 um of its line along the tree
vpre pre_source 0 pwl(0 0 {rise} 0 {rise + edge} {vdd} {fall} {vdd} {fall + edge} 0)
xrpre pre_source pre_pad vss rppd w=1u l=3.6u m=1 b=0
xbpre pre pre_pad vdd vss sg13g2_buf_1
xwpre pre vss cparasitic c=50f

* VMID from the bias ladder: 0.3 V behind its 7.2 kOhm of rppd and its
* 2 pF of decoupling, one ladder for each case
vmid mid_source 0 0.3
xrmidh mid_source vmid_high vss rppd w=1u l=27.72u m=1 b=0
xrmidl mid_source vmid_low  vss rppd w=1u l=27.72u m=1 b=0
xcmidh vmid_high vss cap_cmim w=36.5u l=36.5u m=1
xcmidl vmid_low  vss cap_cmim w=36.5u l=36.5u m=1

* ---------------------------------------------------------------- circuit
* BUS left by a read of 0.45 V and of 0.15 V
xhigh vdd vss bus_high vmid_high pre prech
xlow  vdd vss bus_low  vmid_low  pre prech
.ic v(bus_high)=0.45 v(bus_low)=0.15

* ---------------------------------------------------------------- loads
* C_path of the error budget, 100 fF of cap_cmim on each BUS
xphigh bus_high vss cap_cmim w=8.165u l=8.165u m=1
xplow  bus_low  vss cap_cmim w=8.165u l=8.165u m=1

* ---------------------------------------------------------------- checks
.save v(bus_high) v(bus_low) v(vmid_high) v(vmid_low) v(pre)
.control
set num_threads=1
tran 10p 90n 0 200p
rusage all

let limit = budget_mv / share
let offset_high = v(bus_high) - v(vmid_high)
let offset_low  = v(bus_low) - v(vmid_low)
meas tran high_v find offset_high at=$&fall
meas tran low_v  find offset_low  at=$&fall
let high_mv = 1000 * abs(high_v)
let low_mv  = 1000 * abs(low_v)
let residual_mv = (high_mv + low_mv + abs(high_mv - low_mv)) / 2

* A BUS that did not start where the initial condition puts it would pass
* without being precharged, so it is reported as a residual of 1 V.
meas tran start_high find v(bus_high) at=4n
meas tran start_low  find v(bus_low)  at=4n
let misstarted = (abs(start_high - 0.45) gt 0.01) + (abs(start_low - 0.15) gt 0.01)
let residual_mv = (misstarted gt 0) ? 1000 : residual_mv
echo "residual limit $&limit mV, from 0.45 V $&high_mv mV, from 0.15 V $&low_mv mV"
print residual_mv
.endc
.end
