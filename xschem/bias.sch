v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {bias.sch} -400 -700 0 0 0.4 0.4 {}
T {Bias lines and reference levels from IREF} -400 -660 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=IREF}
C {opin.sym} -400 -380 0 0 {name=p4 lab=VBP}
C {opin.sym} -400 -340 0 0 {name=p5 lab=VBN}
C {opin.sym} -400 -300 0 0 {name=p6 lab=VBL}
C {opin.sym} -400 -260 0 0 {name=p7 lab=VMID}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=Mpref w=40u l=1u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -500 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -470 0 1 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -500 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {10 VBP units at 10 uA} 240 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=Mladder w=160u l=1u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -500 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 -470 0 1 {name=l7 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 620 -500 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {40 VBP units feed the ladder} 540 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=Mrefcas w=20u l=1u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l9 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 -300 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -270 0 1 {name=l11 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {cascode diode, biases Mmircas} -60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=Mmircas w=20u l=1u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 -300 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 320 -270 0 1 {name=l15 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 320 -300 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {cascode, holds Mmirror at the VDS of Mref} 240 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Mref w=20u l=1u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l17 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 -100 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -70 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {10 VBN units carry IREF} -60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=Mmirror w=20u l=1u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l21 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 280 -100 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 -70 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {10 VBN units, 10 uA into Mpref} 240 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -500 0 0 {name=Rtop w=1e-6 l=8.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -530 0 1 {name=l25 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 900 -470 0 1 {name=l26 sig_type=std_logic lab=TAP}
C {sg13g2_pr/rppd.sym} 900 -350 0 0 {name=Rmiddle w=1e-6 l=8.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -380 0 1 {name=l27 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 900 -320 0 1 {name=l28 sig_type=std_logic lab=VBL}
C {sg13g2_pr/rppd.sym} 900 -200 0 0 {name=Rbottom w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -230 0 1 {name=l29 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 900 -170 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {2.65 kOhm below VBL, so a channel returning
to the baseline moves VBL by under 5 mV. VBL is
0.11 V at tt so that it stays at 0.1 V at ff} 840 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -500 0 0 {name=Cvmid model=cap_cmim w=49.71e-6 l=26.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -530 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -470 0 1 {name=l32 sig_type=std_logic lab=VMID}
T {2 pF, 26.8 um tall, top plate on VSS} 1140 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -300 0 0 {name=Cvbl model=cap_cmim w=49.71e-6 l=26.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -270 0 1 {name=l34 sig_type=std_logic lab=VBL}
T {2 pF, as Cvmid} 1140 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -500 0 0 {name=Cvbp model=cap_cmim w=25.225e-6 l=26.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -530 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 -470 0 1 {name=l36 sig_type=std_logic lab=VBP}
T {1 pF to VDD, absorbs kicks from the sources, top plate on VDD} 1440 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -300 0 0 {name=Cvbn model=cap_cmim w=25.225e-6 l=26.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 -270 0 1 {name=l38 sig_type=std_logic lab=VBN}
T {1 pF, absorbs kicks from the sinks, top plate on VSS} 1440 -250 0 0 0.2 0.2 {}
