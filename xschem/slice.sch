v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------- slice.sch
* One channel: peak detector, comparator, reset, leaf switch
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Peak detector loop. FB is the OTA's feedback input,
strapped to HOLD one level up so that a bench can break the loop} -200 -760 0 0 0.2 0.2 {}
T {Comparator, CMP high while IN is below HOLD by the threshold} -200 -320 0 0 0.2 0.2 {}
T {Reset stack, minimum L for the highest threshold.
Two in series keep the off leakage near 0.3 nA at ff
and 85 C. The time constant on 5 pF is about 14 ns at ss} 300 80 0 0 0.2 0.2 {}
T {Baseline resistor, about 100 kOhm, so a
channel draws well under 1 uA from VBL} 640 -330 0 0 0.2 0.2 {}
T {Baseline switch on the VBL side.
Off, it sees Vgs of -0.1 V} 640 80 0 0 0.2 0.2 {}
T {Leaf switch. NMOS at L 0.5 um for its low threshold,
about 7 kOhm at 0.45 V in at ss. PMOS at minimum size
because it is off in the signal range at ss} 940 80 0 0 0.2 0.2 {}
T {VBN and BLB are contract ports that no device of this cut
needs, since every bias is a VBP unit and the baseline switch
is a lone NMOS at 0.1 V} -880 180 0 0 0.2 0.2 {}
T {OTA input switch. In hold, INA moves from IN to HOLD, so the
OTA common source stops following the falling input and no
longer couples into HOLD through the INP gate. Both are minimum
L, because an L of 0.5 um leaked 4 mV off HOLD in 10 us at ff} -560 -900 0 0 0.2 0.2 {}
C {iopin.sym} -880 -760 0 0 {name=p1 lab=VDD}
C {iopin.sym} -880 -720 0 0 {name=p2 lab=VSS}
C {ipin.sym} -880 -680 0 0 {name=p3 lab=IN}
C {ipin.sym} -880 -640 0 0 {name=p4 lab=VBP}
C {ipin.sym} -880 -600 0 0 {name=p5 lab=VBN}
C {ipin.sym} -880 -560 0 0 {name=p6 lab=VBL}
C {ipin.sym} -880 -520 0 0 {name=p7 lab=CLR}
C {ipin.sym} -880 -480 0 0 {name=p8 lab=CHG}
C {ipin.sym} -880 -440 0 0 {name=p9 lab=CHGB}
C {ipin.sym} -880 -400 0 0 {name=p10 lab=BL}
C {ipin.sym} -880 -360 0 0 {name=p11 lab=BLB}
C {ipin.sym} -880 -320 0 0 {name=p12 lab=SEL}
C {ipin.sym} -880 -280 0 0 {name=p13 lab=SELB}
C {iopin.sym} -880 -240 0 0 {name=p14 lab=OUT}
C {opin.sym} -880 -200 0 0 {name=p15 lab=CMP}
C {iopin.sym} -880 -160 0 0 {name=p16 lab=HOLD}
C {ipin.sym} -880 -120 0 0 {name=p17 lab=FB}
C {xschem/pdota.sym} 0 -600 0 0 {name=xota}
C {lab_pin.sym} -80 -650 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -80 -630 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -80 -610 0 0 {name=l3 lab=FB}
C {lab_pin.sym} -80 -590 0 0 {name=l4 lab=INA}
C {lab_pin.sym} 80 -600 0 1 {name=l5 lab=GATE}
C {lab_pin.sym} -80 -570 0 0 {name=l6 lab=VBP}
C {xschem/pdhold.sym} 400 -600 0 0 {name=xhold}
C {lab_pin.sym} 320 -640 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -620 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 320 -600 0 0 {name=l9 lab=GATE}
C {lab_pin.sym} 480 -600 0 1 {name=l10 lab=HOLD}
C {lab_pin.sym} 320 -580 0 0 {name=l11 lab=CHG}
C {xschem/cmpr.sym} 0 -200 0 0 {name=xcmp}
C {lab_pin.sym} -80 -260 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} -80 -240 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} -80 -220 0 0 {name=l14 lab=HOLD}
C {lab_pin.sym} -80 -200 0 0 {name=l15 lab=IN}
C {lab_pin.sym} -80 -180 0 0 {name=l16 lab=VBP}
C {lab_pin.sym} -80 -160 0 0 {name=l17 lab=CLR}
C {lab_pin.sym} 80 -200 0 1 {name=l18 lab=CMP}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MRS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l19 lab=HOLD}
C {lab_pin.sym} 380 -200 0 0 {name=l20 lab=CLR}
C {lab_pin.sym} 420 -170 0 1 {name=l21 lab=RMID}
C {lab_pin.sym} 420 -200 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MRS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l23 lab=RMID}
C {lab_pin.sym} 380 0 0 0 {name=l24 lab=CLR}
C {lab_pin.sym} 420 30 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/rhigh.sym} 700 -200 0 0 {name=RB w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -230 0 1 {name=l27 lab=HOLD}
C {lab_pin.sym} 700 -170 0 1 {name=l28 lab=BLR}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MBL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l29 lab=BLR}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=BL}
C {lab_pin.sym} 720 30 0 1 {name=l31 lab=VBL}
C {lab_pin.sym} 720 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MSN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l33 lab=HOLD}
C {lab_pin.sym} 980 -200 0 0 {name=l34 lab=SEL}
C {lab_pin.sym} 1020 -170 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 1020 -200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MSP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l37 lab=HOLD}
C {lab_pin.sym} 980 0 0 0 {name=l38 lab=SELB}
C {lab_pin.sym} 1020 30 0 1 {name=l39 lab=OUT}
C {lab_pin.sym} 1020 0 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -800 0 0 {name=MSI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -830 0 1 {name=l45 lab=IN}
C {lab_pin.sym} -420 -800 0 0 {name=l46 lab=CHG}
C {lab_pin.sym} -380 -770 0 1 {name=l47 lab=INA}
C {lab_pin.sym} -380 -800 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -800 0 0 {name=MSH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -830 0 1 {name=l49 lab=HOLD}
C {lab_pin.sym} -220 -800 0 0 {name=l50 lab=CHGB}
C {lab_pin.sym} -180 -770 0 1 {name=l51 lab=INA}
C {lab_pin.sym} -180 -800 0 1 {name=l52 lab=VSS}
