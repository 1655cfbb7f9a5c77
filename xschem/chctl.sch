v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------ chctl.sch
* Channel controller with WAIT, TRK and FLAG latches
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -350 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -320 0 0 {name=p3 lab=CMP}
C {ipin.sym} 40 -290 0 0 {name=p4 lab=CLR}
C {ipin.sym} 40 -260 0 0 {name=p5 lab=GNT}
C {ipin.sym} 40 -230 0 0 {name=p6 lab=CONNECT}
C {opin.sym} 40 -200 0 0 {name=p7 lab=FLAG}
C {opin.sym} 40 -170 0 0 {name=p8 lab=CHG}
C {opin.sym} 40 -140 0 0 {name=p9 lab=CHGB}
C {opin.sym} 40 -110 0 0 {name=p10 lab=BL}
C {opin.sym} 40 -80 0 0 {name=p11 lab=BLB}
C {opin.sym} 40 -50 0 0 {name=p12 lab=SEL}
C {opin.sym} 40 -20 0 0 {name=p13 lab=SELB}
T {---------------------------------------------------- WAIT} 100 40 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 120 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 120 0 0 {name=l1 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 240 120 0 1 {name=l2 sig_type=std_logic lab=CMPB}
T {x1 unit size: two gate inputs} 140 150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 500 120 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 420 80 0 0 {name=l3 sig_type=std_logic lab=WAIT}
C {lab_pin.sym} 420 120 0 0 {name=l4 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 420 160 0 0 {name=l5 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 580 120 0 1 {name=l6 sig_type=std_logic lab=WAIT}
T {x2 unit size: WAIT = CLR | WAIT & !CMP, held by its own feedback.
CLR sets it, and it clears once CLR is low and CMP is high.} 400 180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 120 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 120 0 0 {name=l7 sig_type=std_logic lab=WAIT}
C {lab_pin.sym} 840 120 0 1 {name=l8 sig_type=std_logic lab=WAITB}
T {x3 unit size: one gate input} 740 150 0 0 0.2 0.2 {}
T {---------------------------------------------------- TRK} 100 260 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 200 340 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 120 300 0 0 {name=l9 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 120 340 0 0 {name=l10 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 120 380 0 0 {name=l11 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 280 340 0 1 {name=l12 sig_type=std_logic lab=TRKB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 340 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 460 340 0 0 {name=l13 sig_type=std_logic lab=TRKB}
C {lab_pin.sym} 540 340 0 1 {name=l14 sig_type=std_logic lab=TRK}
T {x4, x5 unit size: TRK = ARM & (!CMP | TRK), set when CMP is low
outside WAIT and cleared by WAIT. Three gate inputs on TRK.} 100 400 0 0 0.2 0.2 {}
T {---------------------------------------------------- FLAG} 100 480 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 200 560 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 120 520 0 0 {name=l15 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 120 560 0 0 {name=l16 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 120 600 0 0 {name=l17 sig_type=std_logic lab=FLAGI}
C {lab_pin.sym} 280 560 0 1 {name=l18 sig_type=std_logic lab=FSETB}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 500 560 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 540 0 0 {name=l19 sig_type=std_logic lab=FSETB}
C {lab_pin.sym} 440 580 0 0 {name=l20 sig_type=std_logic lab=WAIT}
C {lab_pin.sym} 560 560 0 1 {name=l21 sig_type=std_logic lab=FLAGI}
T {x6, x7 unit size: FLAG = !WAIT & (CMP & TRK | FLAG), set when CMP
is high while TRK holds and cleared by WAIT} 100 620 0 0 0.2 0.2 {}
T {---------------------------------------------------- outputs} 100 700 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 200 780 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 780 0 0 {name=l22 sig_type=std_logic lab=FLAGI}
C {lab_pin.sym} 240 780 0 1 {name=l23 sig_type=std_logic lab=FLAG}
T {x8 unit size: keeps the leaf node's three inputs and wire off the latch} 140 810 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 500 780 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 760 0 0 {name=l24 sig_type=std_logic lab=TRKB}
C {lab_pin.sym} 440 800 0 0 {name=l25 sig_type=std_logic lab=FLAGI}
C {lab_pin.sym} 560 780 0 1 {name=l26 sig_type=std_logic lab=CHG}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 780 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 780 0 0 {name=l27 sig_type=std_logic lab=CHG}
C {lab_pin.sym} 840 780 0 1 {name=l28 sig_type=std_logic lab=CHGB}
T {x9, x10 unit size: CHG = TRK & !FLAG and its complement, each
one switch gate in the slice} 440 830 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 940 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 940 0 0 {name=l29 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 240 940 0 1 {name=l30 sig_type=std_logic lab=BL}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 940 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 460 940 0 0 {name=l31 sig_type=std_logic lab=BL}
C {lab_pin.sym} 540 940 0 1 {name=l32 sig_type=std_logic lab=BLB}
T {x11, x12 unit size: BL = !TRK and BLB, one baseline switch gate each} 140 980 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 200 1100 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 1080 0 0 {name=l33 sig_type=std_logic lab=GNT}
C {lab_pin.sym} 140 1120 0 0 {name=l34 sig_type=std_logic lab=CONNECT}
C {lab_pin.sym} 260 1100 0 1 {name=l35 sig_type=std_logic lab=SEL}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 500 1100 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 1080 0 0 {name=l36 sig_type=std_logic lab=GNT}
C {lab_pin.sym} 440 1120 0 0 {name=l37 sig_type=std_logic lab=CONNECT}
C {lab_pin.sym} 560 1100 0 1 {name=l38 sig_type=std_logic lab=SELB}
T {x13, x14 unit size: SEL = GNT & CONNECT and SELB, one leaf switch half each} 140 1150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1100 120 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 120 0 0 {name=l40 sig_type=std_logic lab=WAITB}
C {lab_pin.sym} 1140 120 0 1 {name=l41 sig_type=std_logic lab=WAITBD}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1400 120 0 0 {name=x16 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1340 100 0 0 {name=l42 sig_type=std_logic lab=WAITB}
C {lab_pin.sym} 1340 140 0 0 {name=l43 sig_type=std_logic lab=WAITBD}
C {lab_pin.sym} 1460 120 0 1 {name=l44 sig_type=std_logic lab=ARM}
T {x15, x16: ARM rises a delay gate after WAIT falls and falls with WAIT.
WAIT clears on the edge of CMP, so TRK must not see WAIT low
before CMPB has settled low, or it sets on the same edge.} 1040 160 0 0 0.2 0.2 {}
