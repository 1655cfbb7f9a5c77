v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------ chctl.sym
* Channel controller symbol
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
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 100 -80 120 -80 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 100 40 120 40 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VDD dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=CMP dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=CLR dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=GNT dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=CONNECT dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=FLAG dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=CHG dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=CHGB dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=BL dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=BLB dir=out}
B 5 117.5 17.5 122.5 22.5 {name=SEL dir=out}
B 5 117.5 37.5 122.5 42.5 {name=SELB dir=out}
T {VDD} -95 -86 0 0 0.15 0.15 {}
T {VSS} -95 -66 0 0 0.15 0.15 {}
T {CMP} -95 -46 0 0 0.15 0.15 {}
T {CLR} -95 -26 0 0 0.15 0.15 {}
T {GNT} -95 -6 0 0 0.15 0.15 {}
T {CONNECT} -95 14 0 0 0.15 0.15 {}
T {FLAG} 95 -86 0 1 0.15 0.15 {}
T {CHG} 95 -66 0 1 0.15 0.15 {}
T {CHGB} 95 -46 0 1 0.15 0.15 {}
T {BL} 95 -26 0 1 0.15 0.15 {}
T {BLB} 95 -6 0 1 0.15 0.15 {}
T {SEL} 95 14 0 1 0.15 0.15 {}
T {SELB} 95 34 0 1 0.15 0.15 {}
T {@symname} -40 55 0 0 0.2 0.2 {}
T {@name} -100 -120 0 0 0.2 0.2 {}
