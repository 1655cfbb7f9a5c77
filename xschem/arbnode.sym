v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------- arbnode.sym
* Tree mutex node symbol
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
B 5 -122.5 -82.5 -117.5 -77.5 {name=VDD dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=R0 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=R1 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=G dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=RST dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=ROUT dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=G0 dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=G1 dir=out}
T {VDD} -95 -86 0 0 0.15 0.15 {}
T {VSS} -95 -66 0 0 0.15 0.15 {}
T {R0} -95 -46 0 0 0.15 0.15 {}
T {R1} -95 -26 0 0 0.15 0.15 {}
T {G} -95 -6 0 0 0.15 0.15 {}
T {RST} -95 14 0 0 0.15 0.15 {}
T {ROUT} 95 -86 0 1 0.15 0.15 {}
T {G0} 95 -66 0 1 0.15 0.15 {}
T {G1} 95 -46 0 1 0.15 0.15 {}
T {@symname} -60 50 0 0 0.2 0.2 {}
T {@name} -100 -120 0 0 0.2 0.2 {}
