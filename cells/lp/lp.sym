v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
L 4 10 0 20 0 {}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=LA dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=LB dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=VSS dir=inout}
T {@symname} 12 -25 0 0 0.2 0.2 {}
T {@name} 12 12 0 0 0.2 0.2 {}
