v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------- pdota.sym
* Peak detector OTA symbol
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
L 4 -60 -70 60 -70 {}
L 4 -60 50 60 50 {}
L 4 -60 -70 -60 50 {}
L 4 60 -70 60 50 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 60 0 80 0 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VDD dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VSS dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=INP dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -82.5 27.5 -77.5 32.5 {name=VBP dir=in}
T {VDD} -55 -56 0 0 0.15 0.15 {}
T {VSS} -55 -36 0 0 0.15 0.15 {}
T {INP} -55 -16 0 0 0.15 0.15 {}
T {INN} -55 4 0 0 0.15 0.15 {}
T {OUT} 55 -6 0 1 0.15 0.15 {}
T {VBP} -55 24 0 0 0.15 0.15 {}
T {@symname} -30 -90 0 0 0.2 0.2 {}
T {@name} -30 55 0 0 0.2 0.2 {}
