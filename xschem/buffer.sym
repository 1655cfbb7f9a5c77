v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 7 -100 -50 -80 -50 {}
L 7 -100 -30 -80 -30 {}
L 7 -100 -10 -80 -10 {}
L 7 -100 10 -80 10 {}
L 7 80 0 100 0 {}
L 7 -100 30 -80 30 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VDD dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INP dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -102.5 27.5 -97.5 32.5 {name=VBP dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=VBN dir=in}
T {@symname} -25 -90 0 0 0.3 0.3 {}
T {@name} 85 -90 0 0 0.2 0.2 {}
T {VDD} -75 -56 0 0 0.2 0.2 {}
T {VSS} -75 -36 0 0 0.2 0.2 {}
T {INP} -75 -16 0 0 0.2 0.2 {}
T {INN} -75 4 0 0 0.2 0.2 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
T {VBP} -75 24 0 0 0.2 0.2 {}
T {VBN} -75 44 0 0 0.2 0.2 {}
