v {xschem version=3.4.5 file_version=1.2
* --------------------------------------------------------------- pdhold.sch
* Peak detector output device, pull-up and hold
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Twice the replica in pdota.
L of 1 um halves the off leakage of 0.5 um
at ff and 85 C, and 8 uA at full drive
covers the 6 uA of the steepest input} 60 -320 0 0 0.2 0.2 {}
T {Pull-up holds GATE at VDD while CHG is low.
It must outrun the 4 uA that the OTA can sink} -340 -320 0 0 0.2 0.2 {}
T {5 pF hold, 57.7 um square} 220 -60 0 0 0.2 0.2 {}
C {iopin.sym} -560 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -320 0 0 {name=p3 lab=GATE}
C {iopin.sym} -560 -280 0 0 {name=p4 lab=HOLD}
C {ipin.sym} -560 -240 0 0 {name=p5 lab=CHG}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MCS l=1u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=HOLD}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=MPU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -220 -200 0 0 {name=l6 lab=CHG}
C {lab_pin.sym} -180 -170 0 1 {name=l7 lab=GATE}
C {lab_pin.sym} -180 -200 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 200 -20 0 0 {name=CH model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -50 0 1 {name=l9 lab=HOLD}
C {lab_pin.sym} 200 10 0 1 {name=l10 lab=VSS}
