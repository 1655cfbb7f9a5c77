v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------- addrenc.sch
* One-hot leaf grants to address and VALID
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -350 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -320 0 0 {name=p3 lab=G0}
C {ipin.sym} 40 -290 0 0 {name=p4 lab=G1}
C {ipin.sym} 40 -260 0 0 {name=p5 lab=G2}
C {ipin.sym} 40 -230 0 0 {name=p6 lab=G3}
C {ipin.sym} 40 -200 0 0 {name=p7 lab=G4}
C {ipin.sym} 40 -170 0 0 {name=p8 lab=G5}
C {ipin.sym} 40 -140 0 0 {name=p9 lab=G6}
C {ipin.sym} 40 -110 0 0 {name=p10 lab=G7}
C {opin.sym} 40 -80 0 0 {name=p11 lab=A0}
C {opin.sym} 40 -50 0 0 {name=p12 lab=A1}
C {opin.sym} 40 -20 0 0 {name=p13 lab=A2}
C {opin.sym} 40 10 0 0 {name=p14 lab=VALID}
T {---------------------------------------------------- address bits} 100 60 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_or4_1.sym} 200 200 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 140 0 0 {name=l1 sig_type=std_logic lab=G1}
C {lab_pin.sym} 140 180 0 0 {name=l2 sig_type=std_logic lab=G3}
C {lab_pin.sym} 140 220 0 0 {name=l3 sig_type=std_logic lab=G5}
C {lab_pin.sym} 140 260 0 0 {name=l4 sig_type=std_logic lab=G7}
C {lab_pin.sym} 260 200 0 1 {name=l5 sig_type=std_logic lab=A0}
C {sg13g2_stdcells/sg13g2_or4_1.sym} 500 200 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 140 0 0 {name=l6 sig_type=std_logic lab=G2}
C {lab_pin.sym} 440 180 0 0 {name=l7 sig_type=std_logic lab=G3}
C {lab_pin.sym} 440 220 0 0 {name=l8 sig_type=std_logic lab=G6}
C {lab_pin.sym} 440 260 0 0 {name=l9 sig_type=std_logic lab=G7}
C {lab_pin.sym} 560 200 0 1 {name=l10 sig_type=std_logic lab=A1}
C {sg13g2_stdcells/sg13g2_or4_1.sym} 800 200 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 140 0 0 {name=l11 sig_type=std_logic lab=G4}
C {lab_pin.sym} 740 180 0 0 {name=l12 sig_type=std_logic lab=G5}
C {lab_pin.sym} 740 220 0 0 {name=l13 sig_type=std_logic lab=G6}
C {lab_pin.sym} 740 260 0 0 {name=l14 sig_type=std_logic lab=G7}
C {lab_pin.sym} 860 200 0 1 {name=l15 sig_type=std_logic lab=A2}
T {x1 to x3 unit size: each bit drives one synchronizer input
of the sequencer and its wire} 100 300 0 0 0.2 0.2 {}
T {---------------------------------------------------- valid} 100 380 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 200 500 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 440 0 0 {name=l16 sig_type=std_logic lab=G0}
C {lab_pin.sym} 140 480 0 0 {name=l17 sig_type=std_logic lab=G1}
C {lab_pin.sym} 140 520 0 0 {name=l18 sig_type=std_logic lab=G2}
C {lab_pin.sym} 140 560 0 0 {name=l19 sig_type=std_logic lab=G3}
C {lab_pin.sym} 260 500 0 1 {name=l20 sig_type=std_logic lab=NONELOW}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 200 700 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 640 0 0 {name=l21 sig_type=std_logic lab=G4}
C {lab_pin.sym} 140 680 0 0 {name=l22 sig_type=std_logic lab=G5}
C {lab_pin.sym} 140 720 0 0 {name=l23 sig_type=std_logic lab=G6}
C {lab_pin.sym} 140 760 0 0 {name=l24 sig_type=std_logic lab=G7}
C {lab_pin.sym} 260 700 0 1 {name=l25 sig_type=std_logic lab=NONEHIGH}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 500 600 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 580 0 0 {name=l26 sig_type=std_logic lab=NONELOW}
C {lab_pin.sym} 440 620 0 0 {name=l27 sig_type=std_logic lab=NONEHIGH}
C {lab_pin.sym} 560 600 0 1 {name=l28 sig_type=std_logic lab=VALID}
T {x4, x5 unit size: one gate input each. x6 unit size: one synchronizer
input. Two inverting stages keep VALID no slower than the address bits.} 100 800 0 0 0.2 0.2 {}
