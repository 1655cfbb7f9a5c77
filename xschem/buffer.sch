v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {buffer.sch} -400 -700 0 0 0.4 0.4 {}
T {Output buffer, folded-cascode Miller op-amp} -400 -660 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -340 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=VBP}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=Mtail w=72u l=1u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {18 VBP units, 18 uA, saturated from 0.1 V, the slew current} -60 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=Mloadp w=10u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -500 0 0 {name=l6 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 620 -470 0 1 {name=l7 sig_type=std_logic lab=LOADP}
C {lab_pin.sym} 620 -500 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {short L keeps the MIRROR pole high} 540 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=Mloadn w=10u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -500 0 0 {name=l10 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 920 -470 0 1 {name=l11 sig_type=std_logic lab=LOADN}
C {lab_pin.sym} 920 -500 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {matches Mloadp} 840 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=Mout w=140u l=0.3u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -500 0 0 {name=l14 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 1220 -470 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1220 -500 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {wide for gm, output pole above twice GBW} 1140 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -500 0 0 {name=Mvcnfeed w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -500 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1520 -470 0 1 {name=l19 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1520 -500 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {2 VBP units} 1440 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -500 0 0 {name=Mfoldfeed w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -500 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 -470 0 1 {name=l23 sig_type=std_logic lab=VSINK}
C {lab_pin.sym} 1820 -500 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {2 VBP units} 1740 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -500 0 0 {name=Mvcp w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -530 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 -500 0 0 {name=l26 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2120 -470 0 1 {name=l27 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2120 -500 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {strong inversion, sets LOADP about 0.13 V below VDD} 2040 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Mpos w=40u l=0.3u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 -300 0 0 {name=l30 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -270 0 1 {name=l31 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 20 -300 0 1 {name=l32 sig_type=std_logic lab=TAIL}
T {weak inversion, low VSG for 0.46 V in at ss, n-well on TAIL} -60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=Mneg w=40u l=0.3u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l33 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 -300 0 0 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 -270 0 1 {name=l35 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 320 -300 0 1 {name=l36 sig_type=std_logic lab=TAIL}
T {matches Mpos} 240 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=Mcaspp w=40u l=0.3u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l37 sig_type=std_logic lab=LOADP}
C {lab_pin.sym} 580 -300 0 0 {name=l38 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 620 -270 0 1 {name=l39 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 620 -300 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {wide and short, fits under FIRST at ff} 540 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=Mcaspn w=40u l=0.3u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l41 sig_type=std_logic lab=LOADN}
C {lab_pin.sym} 880 -300 0 0 {name=l42 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 920 -270 0 1 {name=l43 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 920 -300 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {matches Mcaspp} 840 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=Rnull w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -330 0 1 {name=l45 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 1200 -270 0 1 {name=l46 sig_type=std_logic lab=ZERO}
T {4.9 kOhm, keeps the LHP zero from lifting the crossover at ss} 1140 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=Mvcn w=20u l=0.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l47 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1480 -300 0 0 {name=l48 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1520 -270 0 1 {name=l49 sig_type=std_logic lab=VCNLOW}
C {lab_pin.sym} 1520 -300 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {same size as the cascodes, at 2 of their 9 uA} 1440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=Mfoldref w=3.56u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l51 sig_type=std_logic lab=VSINK}
C {lab_pin.sym} 1780 -300 0 0 {name=l52 sig_type=std_logic lab=VSINK}
C {lab_pin.sym} 1820 -270 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -300 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {a ninth of a fold sink at 2 uA} 1740 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=Mvcpfeed w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l55 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2080 -300 0 0 {name=l56 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 -270 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -300 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {1 VBN unit} 2040 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=Mcasnp w=20u l=0.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l61 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 580 -100 0 0 {name=l62 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 620 -70 0 1 {name=l63 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 620 -100 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {weak inversion, little VDS above FOLDP} 540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=Mcasnn w=20u l=0.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l65 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 880 -100 0 0 {name=l66 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 920 -70 0 1 {name=l67 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 920 -100 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {matches Mcasnp} 840 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=Cmiller model=cap_cmim w=22.04e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=l69 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 1200 -70 0 1 {name=l70 sig_type=std_logic lab=OUT}
T {0.79 pF, sets GBW with the gm of the pair, 24 um tall to fit the cell} 1140 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=Mvcnref w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l71 sig_type=std_logic lab=VCNLOW}
C {lab_pin.sym} 1480 -100 0 0 {name=l72 sig_type=std_logic lab=VCNLOW}
C {lab_pin.sym} 1520 -70 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -100 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {two sink units as a diode, so FOLDP follows VBN} 1440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -100 0 0 {name=Cvcp model=cap_cmim w=13.5e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -130 0 1 {name=l75 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2100 -70 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {holds the cascode gate while FIRST slews, 24 um tall} 2040 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mfoldp w=32u l=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l77 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} -20 100 0 0 {name=l78 sig_type=std_logic lab=VSINK}
C {lab_pin.sym} 20 130 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {18 uA, the whole tail in slew, long L for low gm/Id (offset) and high ro} -60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=Mfoldn w=32u l=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l81 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 280 100 0 0 {name=l82 sig_type=std_logic lab=VSINK}
C {lab_pin.sym} 320 130 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {matches Mfoldp} 240 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=Msink w=108u l=1u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l85 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 100 0 0 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 130 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {27 fingers of 4 um, about a fifth more current than 54 VBN units of 2 um,
so that 2 pF is pulled down faster than the first stage slews} 1140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 100 0 0 {name=Cvcn model=cap_cmim w=13.5e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l89 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1500 130 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {holds the cascode gate while FOLDP slews, 24 um tall} 1440 170 0 0 0.2 0.2 {}
