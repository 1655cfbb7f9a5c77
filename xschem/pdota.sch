v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------- pdota.sch
* Peak detector OTA with replica-diode load
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Tail, 4 VBP units for 4 uA} -80 -500 0 0 0.2 0.2 {}
T {Pair in weak inversion, 2 uA each, bulk on
its common source. 16u/1u keeps VSG near
0.41 V at ss with 0.45 V in. At L 0.5 um the
offset and the phase margin were both worse} -240 -330 0 0 0.2 0.2 {}
T {Diodes and mirrors 8u/4u. In weak inversion
their mismatch reaches the input one to one,
so each gets 32 um2. At 64 um2 the DN and DP
poles fell into the loop crossover} -300 160 0 0 0.2 0.2 {}
T {Folds the INN current up to OUT,
unit density. A longer L gave no
offset gain} -620 -520 0 0 0.2 0.2 {}
T {Sinks the INP current
from OUT, matches MN1B} 420 160 0 0 0.2 0.2 {}
T {Cascodes hold both mirror drains near the
diode voltage. The lv NMOS output conductance
is about 1.5 uS at 2 uA and L 1 um, so an
uncascoded mirror gave several mV of offset} 560 -160 0 0 0.2 0.2 {}
T {Cascode bias, one VBP unit into two
diodes at the cascode current density} -1060 160 0 0 0.2 0.2 {}
T {Replica of the CS device, two fingers
of its four. The loop crossover is twice the
pair gm over C_hold, and this diode carries
half the tracking current, so the gate pole
stays above the crossover down to 60 nA} 760 -560 0 0 0.2 0.2 {}
C {iopin.sym} -880 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -880 -600 0 0 {name=p2 lab=VSS}
C {ipin.sym} -880 -560 0 0 {name=p3 lab=INP}
C {ipin.sym} -880 -520 0 0 {name=p4 lab=INN}
C {opin.sym} -880 -480 0 0 {name=p5 lab=OUT}
C {ipin.sym} -880 -440 0 0 {name=p6 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MT l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} -220 -200 0 0 {name=l6 lab=INN}
C {lab_pin.sym} -180 -170 0 1 {name=l7 lab=DN}
C {lab_pin.sym} -180 -200 0 1 {name=l8 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=DP}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MN1 l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l13 lab=DN}
C {lab_pin.sym} -220 100 0 0 {name=l14 lab=DN}
C {lab_pin.sym} -180 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -180 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 100 0 0 {name=MN1B l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 70 0 1 {name=l17 lab=N1}
C {lab_pin.sym} -520 100 0 0 {name=l18 lab=DN}
C {lab_pin.sym} -480 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -480 100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -400 0 0 {name=MP3 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -430 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -520 -400 0 0 {name=l22 lab=MIR}
C {lab_pin.sym} -480 -370 0 1 {name=l23 lab=MIR}
C {lab_pin.sym} -480 -400 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MP3B l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 480 -400 0 0 {name=l26 lab=MIR}
C {lab_pin.sym} 520 -370 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 520 -400 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2 l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l29 lab=DP}
C {lab_pin.sym} 180 100 0 0 {name=l30 lab=DP}
C {lab_pin.sym} 220 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MN2B l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l33 lab=N2}
C {lab_pin.sym} 480 100 0 0 {name=l34 lab=DP}
C {lab_pin.sym} 520 130 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MR l=1u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l38 lab=OUT}
C {lab_pin.sym} 820 -370 0 1 {name=l39 lab=OUT}
C {lab_pin.sym} 820 -400 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -100 0 0 {name=MC1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -130 0 1 {name=l41 lab=MIR}
C {lab_pin.sym} -520 -100 0 0 {name=l42 lab=VCN}
C {lab_pin.sym} -480 -70 0 1 {name=l43 lab=N1}
C {lab_pin.sym} -480 -100 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MC2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 480 -100 0 0 {name=l46 lab=VCN}
C {lab_pin.sym} 520 -70 0 1 {name=l47 lab=N2}
C {lab_pin.sym} 520 -100 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -400 0 0 {name=MB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -430 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -820 -400 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} -780 -370 0 1 {name=l51 lab=VCN}
C {lab_pin.sym} -780 -400 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -100 0 0 {name=MD1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -130 0 1 {name=l53 lab=VCN}
C {lab_pin.sym} -820 -100 0 0 {name=l54 lab=VCN}
C {lab_pin.sym} -780 -70 0 1 {name=l55 lab=NC}
C {lab_pin.sym} -780 -100 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 100 0 0 {name=MD2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 70 0 1 {name=l57 lab=NC}
C {lab_pin.sym} -820 100 0 0 {name=l58 lab=NC}
C {lab_pin.sym} -780 130 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} -780 100 0 1 {name=l60 lab=VSS}
