v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------ prech.sym
* Bus precharge switch symbol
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
L 4 80 -100 80 0 {}
L 4 80 0 -80 0 {}
L 4 -80 0 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=BUS dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=VMID dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PRE dir=in}
T {VDD} -75 -86 0 0 0.15 0.15 {}
T {VSS} -75 -66 0 0 0.15 0.15 {}
T {PRE} -75 -46 0 0 0.15 0.15 {}
T {BUS} 75 -86 0 1 0.15 0.15 {}
T {VMID} 75 -66 0 1 0.15 0.15 {}
T {@symname} -40 -25 0 0 0.2 0.2 {}
T {@name} -80 -120 0 0 0.2 0.2 {}
