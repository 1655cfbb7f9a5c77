v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 -100 -30 -80 -30 {}
L 7 -100 0 -80 0 {}
L 7 -100 30 -80 30 {}
L 7 80 -40 100 -40 {}
L 7 80 -20 100 -20 {}
L 7 80 20 100 20 {}
L 7 80 40 100 40 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VDD dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=IREF dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=VBP dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=VBN dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VBL dir=out}
B 5 97.5 37.5 102.5 42.5 {name=VMID dir=out}
T {@symname} -20 -80 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {VDD} -75 -36 0 0 0.2 0.2 {}
T {IREF} -75 -6 0 0 0.2 0.2 {}
T {VSS} -75 24 0 0 0.2 0.2 {}
T {VBP} 75 -46 0 1 0.2 0.2 {}
T {VBN} 75 -26 0 1 0.2 0.2 {}
T {VBL} 75 14 0 1 0.2 0.2 {}
T {VMID} 75 34 0 1 0.2 0.2 {}
