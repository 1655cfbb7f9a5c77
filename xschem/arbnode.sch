v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------- arbnode.sch
* Tree mutex node with filter and pointer
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -240 0 0 {name=p3 lab=R0}
C {ipin.sym} 40 -210 0 0 {name=p4 lab=R1}
C {ipin.sym} 40 -180 0 0 {name=p5 lab=G}
C {ipin.sym} 40 -150 0 0 {name=p6 lab=RST}
C {opin.sym} 40 -120 0 0 {name=p7 lab=ROUT}
C {opin.sym} 40 -90 0 0 {name=p8 lab=G0}
C {opin.sym} 40 -60 0 0 {name=p9 lab=G1}
T {---------------------------------------------------- request to parent} 100 -40 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 200 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 -20 0 0 {name=l1 sig_type=std_logic lab=R0}
C {lab_pin.sym} 140 20 0 0 {name=l2 sig_type=std_logic lab=R1}
C {lab_pin.sym} 260 0 0 1 {name=l3 sig_type=std_logic lab=ROUT}
T {x1 unit size: drives one node input and its wire} 280 -10 0 0 0.2 0.2 {}
T {---------------------------------------------------- pointer mask} 100 100 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 200 160 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 120 0 0 {name=l4 sig_type=std_logic lab=PB}
C {lab_pin.sym} 140 160 0 0 {name=l5 sig_type=std_logic lab=R1}
C {lab_pin.sym} 140 200 0 0 {name=l6 sig_type=std_logic lab=N0}
C {lab_pin.sym} 260 160 0 1 {name=l7 sig_type=std_logic lab=K0}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 200 320 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 280 0 0 {name=l8 sig_type=std_logic lab=P}
C {lab_pin.sym} 140 320 0 0 {name=l9 sig_type=std_logic lab=R0}
C {lab_pin.sym} 140 360 0 0 {name=l10 sig_type=std_logic lab=N1}
C {lab_pin.sym} 260 320 0 1 {name=l11 sig_type=std_logic lab=K1}
T {x2, x3 unit size: one gate load each.
The mask input from N0 (N1) turns the mask off as soon as that side
starts to win, so a mask never acts while a grant stands.} 100 400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 500 160 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 140 0 0 {name=l12 sig_type=std_logic lab=R0}
C {lab_pin.sym} 440 180 0 0 {name=l13 sig_type=std_logic lab=K0}
C {lab_pin.sym} 560 160 0 1 {name=l14 sig_type=std_logic lab=Q0}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 500 320 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 300 0 0 {name=l15 sig_type=std_logic lab=R1}
C {lab_pin.sym} 440 340 0 0 {name=l16 sig_type=std_logic lab=K1}
C {lab_pin.sym} 560 320 0 1 {name=l17 sig_type=std_logic lab=Q1}
T {x4, x5 unit size: one latch input each} 440 220 0 0 0.2 0.2 {}
T {---------------------------------------------------- mutex} 700 100 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 160 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 140 0 0 {name=l18 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 740 180 0 0 {name=l19 sig_type=std_logic lab=N1}
C {lab_pin.sym} 860 160 0 1 {name=l20 sig_type=std_logic lab=N0}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 320 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 300 0 0 {name=l21 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 740 340 0 0 {name=l22 sig_type=std_logic lab=N0}
C {lab_pin.sym} 860 320 0 1 {name=l23 sig_type=std_logic lab=N1}
T {x6, x7 unit size: equal cells keep the latch symmetric,
so neither side is favoured by the design} 700 380 0 0 0.2 0.2 {}
T {---------------------------------------------------- metastability filter} 1000 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 160 0 0 {name=M1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 160 0 0 {name=l24 sig_type=std_logic lab=N0}
C {lab_pin.sym} 1120 130 0 1 {name=l25 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1120 190 0 1 {name=l26 sig_type=std_logic lab=M0}
C {lab_pin.sym} 1120 160 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 260 0 0 {name=M2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1080 260 0 0 {name=l28 sig_type=std_logic lab=N0}
C {lab_pin.sym} 1120 230 0 1 {name=l29 sig_type=std_logic lab=M0}
C {lab_pin.sym} 1120 290 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 260 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=M3
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 400 0 0 {name=l32 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1120 370 0 1 {name=l33 sig_type=std_logic lab=N0}
C {lab_pin.sym} 1120 430 0 1 {name=l34 sig_type=std_logic lab=M1}
C {lab_pin.sym} 1120 400 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=M4
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1080 500 0 0 {name=l36 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1120 470 0 1 {name=l37 sig_type=std_logic lab=M1}
C {lab_pin.sym} 1120 530 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 500 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {M1, M3 w=0.84u: the source is fed from the other latch node, so the
output rises only once that node leads by a PMOS threshold. About a unit
inverter's PMOS, it charges three gate inputs in tens of ps.
M2, M4 w=0.42u: hold M0 (M1) low while the latch is undecided,
small to keep the latch nodes lightly loaded.} 1180 200 0 0 0.2 0.2 {}
T {---------------------------------------------------- grants to children} 1300 100 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1400 160 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1340 140 0 0 {name=l40 sig_type=std_logic lab=M0}
C {lab_pin.sym} 1340 180 0 0 {name=l41 sig_type=std_logic lab=G}
C {lab_pin.sym} 1460 160 0 1 {name=l42 sig_type=std_logic lab=G0}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1400 320 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1340 300 0 0 {name=l43 sig_type=std_logic lab=M1}
C {lab_pin.sym} 1340 340 0 0 {name=l44 sig_type=std_logic lab=G}
C {lab_pin.sym} 1460 320 0 1 {name=l45 sig_type=std_logic lab=G1}
T {x8, x9 unit size: a child node or a channel controller, one switch
driver and the encoder, about 10 fF} 1300 380 0 0 0.2 0.2 {}
T {---------------------------------------------------- pointer} 100 520 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 600 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 580 0 0 {name=l46 sig_type=std_logic lab=M0}
C {lab_pin.sym} 140 620 0 0 {name=l47 sig_type=std_logic lab=M1}
C {lab_pin.sym} 260 600 0 1 {name=l48 sig_type=std_logic lab=IDLE}
T {x10 unit size: one latch gate} 140 650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 500 600 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 560 0 0 {name=l49 sig_type=std_logic lab=M0}
C {lab_pin.sym} 440 600 0 0 {name=l50 sig_type=std_logic lab=RST}
C {lab_pin.sym} 440 640 0 0 {name=l51 sig_type=std_logic lab=CB}
C {lab_pin.sym} 560 600 0 1 {name=l52 sig_type=std_logic lab=C}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 500 760 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 740 0 0 {name=l53 sig_type=std_logic lab=M1}
C {lab_pin.sym} 440 780 0 0 {name=l54 sig_type=std_logic lab=C}
C {lab_pin.sym} 560 760 0 1 {name=l55 sig_type=std_logic lab=CB}
T {x11, x12 unit size: set-reset latch of the side now served
(C high for side 1), two gate loads} 420 810 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhrq_1.sym} 900 600 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 810 600 0 0 {name=l56 sig_type=std_logic lab=C}
C {lab_pin.sym} 810 580 0 0 {name=l57 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 810 620 0 0 {name=l58 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 990 580 0 1 {name=l59 sig_type=std_logic lab=P}
T {x13 unit size: the pointer takes C only while no side is granted,
so it changes when the served grant falls, never on a rising grant} 800 650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 600 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 600 0 0 {name=l60 sig_type=std_logic lab=P}
C {lab_pin.sym} 1240 600 0 1 {name=l61 sig_type=std_logic lab=PB}
T {x14 unit size: one mask gate} 1150 640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 800 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 800 0 0 {name=l62 sig_type=std_logic lab=RST}
C {lab_pin.sym} 240 800 0 1 {name=l63 sig_type=std_logic lab=RSTB}
T {x15 unit size: one latch reset} 140 840 0 0 0.2 0.2 {}
