v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------- cmpr.sym
* Channel comparator symbol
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
L 4 -60 -80 60 -80 {}
L 4 -60 60 60 60 {}
L 4 -60 -80 -60 60 {}
L 4 60 -80 60 60 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDD dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=INN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VBP dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=CLR dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
T {VDD} -55 -66 0 0 0.15 0.15 {}
T {VSS} -55 -46 0 0 0.15 0.15 {}
T {INP} -55 -26 0 0 0.15 0.15 {}
T {INN} -55 -6 0 0 0.15 0.15 {}
T {VBP} -55 14 0 0 0.15 0.15 {}
T {CLR} -55 34 0 0 0.15 0.15 {}
T {OUT} 55 -6 0 1 0.15 0.15 {}
T {@symname} -30 -100 0 0 0.2 0.2 {}
T {@name} -30 65 0 0 0.2 0.2 {}
