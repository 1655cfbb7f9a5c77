v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------ prech.sch
* Bus precharge switch to VMID
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -210 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 -180 0 0 {name=p3 lab=BUS}
C {iopin.sym} 40 -150 0 0 {name=p4 lab=VMID}
C {ipin.sym} 40 -120 0 0 {name=p5 lab=PRE}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 200 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 0 0 0 {name=l1 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 240 0 0 1 {name=l2 sig_type=std_logic lab=PG}
T {x1 unit size: a local gate edge, and the PRE line sees one cell input} 140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l3 sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 -30 0 1 {name=l4 sig_type=std_logic lab=BUS}
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 420 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {L=0.5u has a lower threshold than minimum length. w=1u gives 3.4 kOhm
at 0.3 V at ss, so the precharged tree settles within a nanosecond and the
charge kicked into BUS when PRE falls stays small.} 460 -20 0 0 0.2 0.2 {}
