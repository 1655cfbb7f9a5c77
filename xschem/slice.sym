v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------- slice.sym
* Channel slice symbol
* ---------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -160 60 -160 {}
L 4 -60 160 60 160 {}
L 4 -60 -160 -60 160 {}
L 4 60 -160 60 160 {}
L 4 -80 -120 -60 -120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
L 4 -80 120 -60 120 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 60 80 60 {}
L 4 60 100 80 100 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=VDD dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=VSS dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=IN dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VBP dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VBN dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VBL dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLR dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=CHG dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=CHGB dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=BL dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=BLB dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=SEL dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=SELB dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=CMP dir=out}
B 5 77.5 57.5 82.5 62.5 {name=HOLD dir=inout}
B 5 77.5 97.5 82.5 102.5 {name=FB dir=in}
T {VDD} -55 -126 0 0 0.15 0.15 {}
T {VSS} -55 -106 0 0 0.15 0.15 {}
T {IN} -55 -86 0 0 0.15 0.15 {}
T {VBP} -55 -66 0 0 0.15 0.15 {}
T {VBN} -55 -46 0 0 0.15 0.15 {}
T {VBL} -55 -26 0 0 0.15 0.15 {}
T {CLR} -55 -6 0 0 0.15 0.15 {}
T {CHG} -55 14 0 0 0.15 0.15 {}
T {CHGB} -55 34 0 0 0.15 0.15 {}
T {BL} -55 54 0 0 0.15 0.15 {}
T {BLB} -55 74 0 0 0.15 0.15 {}
T {SEL} -55 94 0 0 0.15 0.15 {}
T {SELB} -55 114 0 0 0.15 0.15 {}
T {OUT} 55 -26 0 1 0.15 0.15 {}
T {CMP} 55 14 0 1 0.15 0.15 {}
T {HOLD} 55 54 0 1 0.15 0.15 {}
T {FB} 55 94 0 1 0.15 0.15 {}
T {@symname} -30 -180 0 0 0.2 0.2 {}
T {@name} -30 165 0 0 0.2 0.2 {}
