v {xschem version=3.4.5 file_version=1.2
* --------------------------------------------------------------- pdhold.sym
* Peak detector output stage and hold symbol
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
L 4 -60 -60 60 -60 {}
L 4 -60 40 60 40 {}
L 4 -60 -60 -60 40 {}
L 4 60 -60 60 40 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=GATE dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=HOLD dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=CHG dir=in}
T {VDD} -55 -46 0 0 0.15 0.15 {}
T {VSS} -55 -26 0 0 0.15 0.15 {}
T {GATE} -55 -6 0 0 0.15 0.15 {}
T {HOLD} 55 -6 0 1 0.15 0.15 {}
T {CHG} -55 14 0 0 0.15 0.15 {}
T {@symname} -30 -80 0 0 0.2 0.2 {}
T {@name} -30 45 0 0 0.2 0.2 {}
