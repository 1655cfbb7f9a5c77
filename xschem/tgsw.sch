v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------- tgsw.sch
* Tree transmission gate, grant or precharge
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -210 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 -180 0 0 {name=p3 lab=A}
C {iopin.sym} 40 -150 0 0 {name=p4 lab=B}
C {ipin.sym} 40 -120 0 0 {name=p5 lab=G}
C {ipin.sym} 40 -90 0 0 {name=p6 lab=PRE}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 -20 0 0 {name=l1 sig_type=std_logic lab=G}
C {lab_pin.sym} 140 20 0 0 {name=l2 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 260 0 0 1 {name=l3 sig_type=std_logic lab=PG}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 100 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 100 0 0 {name=l4 sig_type=std_logic lab=PG}
C {lab_pin.sym} 240 100 0 1 {name=l5 sig_type=std_logic lab=NG}
T {x1, x2 unit size: PG low and NG high while G or PRE, two switch gates} 140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=NG}
C {lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 30 0 1 {name=l8 sig_type=std_logic lab=B}
C {lab_pin.sym} 420 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {L=0.5u has a lower threshold than minimum length, and this is the only half
that conducts at 0.45 V at ss. w=1u gives 6.5 kOhm at 0.45 V at ss (8.1 kOhm
at ss and 85 C with 0.46 V), under 10 kOhm, with the least junction on the path.} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 160 0 0 {name=M2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 160 0 0 {name=l10 sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 190 0 1 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 130 0 1 {name=l12 sig_type=std_logic lab=B}
C {lab_pin.sym} 420 160 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {Minimum size. It conducts only above about 0.6 V, outside the signal
range, so it is kept small to add the least junction to the path.} 460 140 0 0 0.2 0.2 {}
