v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------- tgsw.sym
* Tree transmission gate symbol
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
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 20 {}
L 4 80 20 -80 20 {}
L 4 -80 20 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=A dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=B dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=G dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PRE dir=in}
T {VDD} -75 -86 0 0 0.15 0.15 {}
T {VSS} -75 -66 0 0 0.15 0.15 {}
T {G} -75 -46 0 0 0.15 0.15 {}
T {PRE} -75 -26 0 0 0.15 0.15 {}
T {A} 75 -86 0 1 0.15 0.15 {}
T {B} 75 -66 0 1 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -80 -120 0 0 0.2 0.2 {}
