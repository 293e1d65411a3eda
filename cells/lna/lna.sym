v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XDUT"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RFIN dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=RFOUT dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=IREF dir=inout}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} -30 10 0 0 0.2 0.2 {}
T {RFIN} -55 -27 0 0 0.15 0.15 {}
T {IREF} -55 13 0 0 0.15 0.15 {}
T {RFOUT} 25 -27 0 0 0.15 0.15 {}
