v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------- cmpr.sch
* Channel comparator with built-in threshold and hysteresis
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Tail, 5 VBP units for 5 uA: the drawn latch
nodes carry 35 fF more, and 3 uA switched
80 ns too late on the tail of a pulse} -80 -520 0 0 0.2 0.2 {}
T {Equal pair in weak inversion, bulk on its common
source. 2.5 um2 each: the HOLD side couples the
common source into HOLD, so it stays small} -300 -350 0 0 0.2 0.2 {}
T {RT sets the threshold: the IN side sees about
half the tail current across it, so the trips
follow the rppd corner as VBL does. L scales
with 1/tail current to keep the trips} 260 -350 0 0 0.2 0.2 {}
T {MH steers half a unit, a tenth of the tail current,
into the tail while CMP is low, and around RT into S2
while CMP is high. The hysteresis is its current times RT} 260 -700 0 0 0.2 0.2 {}
T {Diode loads, 9 um2 each for matching,
kept to L 3 um for the delay} -560 200 0 0 0.2 0.2 {}
T {Cross-coupled, equal to the diodes, so
the latch adds gain and no hysteresis of
its own, which collapsed at ff} 60 200 0 0 0.2 0.2 {}
T {Output stage compares the two diode currents
at half scale, so X follows the latch state and
not the input balance. L 1.5 um so that X, with
its drawn wiring, moves fast on little gate area} 640 200 0 0 0.2 0.2 {}
T {CLR grounds B and X, the CMP-low state,
which the latch keeps after CLR falls} -760 -120 0 0 0.2 0.2 {}
T {Output buffer, near minimum size} 920 -200 0 0 0.2 0.2 {}
C {iopin.sym} -880 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -880 -600 0 0 {name=p2 lab=VSS}
C {ipin.sym} -880 -560 0 0 {name=p3 lab=INP}
C {ipin.sym} -880 -520 0 0 {name=p4 lab=INN}
C {ipin.sym} -880 -480 0 0 {name=p5 lab=VBP}
C {ipin.sym} -880 -440 0 0 {name=p6 lab=CLR}
C {opin.sym} -880 -400 0 0 {name=p7 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MT l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M1 l=0.5u w=5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} -220 -200 0 0 {name=l6 lab=INP}
C {lab_pin.sym} -180 -170 0 1 {name=l7 lab=A}
C {lab_pin.sym} -180 -200 0 1 {name=l8 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M2 l=0.5u w=5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=S2}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=B}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=MLA l=3u w=3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 70 0 1 {name=l13 lab=A}
C {lab_pin.sym} -420 100 0 0 {name=l14 lab=A}
C {lab_pin.sym} -380 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -380 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MXA l=3u w=3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l17 lab=A}
C {lab_pin.sym} -220 100 0 0 {name=l18 lab=B}
C {lab_pin.sym} -180 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -180 100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MXB l=3u w=3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l21 lab=B}
C {lab_pin.sym} 180 100 0 0 {name=l22 lab=A}
C {lab_pin.sym} 220 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MLB l=3u w=3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l25 lab=B}
C {lab_pin.sym} 380 100 0 0 {name=l26 lab=B}
C {lab_pin.sym} 420 130 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MO l=1.5u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l29 lab=X}
C {lab_pin.sym} 680 100 0 0 {name=l30 lab=A}
C {lab_pin.sym} 720 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=MPO l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 680 -400 0 0 {name=l34 lab=PD}
C {lab_pin.sym} 720 -370 0 1 {name=l35 lab=X}
C {lab_pin.sym} 720 -400 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -200 0 0 {name=MFB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -230 0 1 {name=l37 lab=B}
C {lab_pin.sym} -620 -200 0 0 {name=l38 lab=CLR}
C {lab_pin.sym} -580 -170 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -580 -200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=MFX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -30 0 1 {name=l41 lab=X}
C {lab_pin.sym} -620 0 0 0 {name=l42 lab=CLR}
C {lab_pin.sym} -580 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} -580 0 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MI1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l46 lab=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l47 lab=XB}
C {lab_pin.sym} 1020 -300 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l49 lab=XB}
C {lab_pin.sym} 980 -100 0 0 {name=l50 lab=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1020 -100 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l54 lab=XB}
C {lab_pin.sym} 1220 -270 0 1 {name=l55 lab=OUT}
C {lab_pin.sym} 1220 -300 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l57 lab=OUT}
C {lab_pin.sym} 1180 -100 0 0 {name=l58 lab=XB}
C {lab_pin.sym} 1220 -70 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 -100 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MOB l=1.5u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l61 lab=PD}
C {lab_pin.sym} 880 100 0 0 {name=l62 lab=B}
C {lab_pin.sym} 920 130 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MPD l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 880 -400 0 0 {name=l66 lab=PD}
C {lab_pin.sym} 920 -370 0 1 {name=l67 lab=PD}
C {lab_pin.sym} 920 -400 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/rppd.sym} 400 -500 0 0 {name=RT w=0.5e-6 l=13.16e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -530 0 1 {name=l69 lab=TAIL}
C {lab_pin.sym} 400 -470 0 1 {name=l70 lab=S2}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=MH l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -830 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 280 -800 0 0 {name=l72 lab=VBP}
C {lab_pin.sym} 320 -770 0 1 {name=l73 lab=HS}
C {lab_pin.sym} 320 -800 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -650 0 0 {name=MHT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -680 0 1 {name=l75 lab=HS}
C {lab_pin.sym} 480 -650 0 0 {name=l76 lab=OUT}
C {lab_pin.sym} 520 -620 0 1 {name=l77 lab=TAIL}
C {lab_pin.sym} 520 -650 0 1 {name=l78 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -650 0 0 {name=MHS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -680 0 1 {name=l79 lab=HS}
C {lab_pin.sym} 680 -650 0 0 {name=l80 lab=XB}
C {lab_pin.sym} 720 -620 0 1 {name=l81 lab=S2}
C {lab_pin.sym} 720 -650 0 1 {name=l82 lab=TAIL}
