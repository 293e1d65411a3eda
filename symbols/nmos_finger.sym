v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=nmos
lvs_format="@name @pinlist sg13_lv_nmos w=@w l=@l ng=1 m=1 as=@as ad=@ad ps=@ps pd=@pd"
format="@spiceprefix@name @pinlist sg13_lv_nmos w=@w l=@l ng=1 m=1 as=@as ad=@ad ps=@ps pd=@pd"
template="name=MM1 spiceprefix=X w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u"
}
V {}
S {}
E {}
L 4 20 -30 20 -15 {}
L 4 20 15 20 30 {}
L 4 5 -15 20 -15 {}
L 4 5 15 20 15 {}
L 4 5 -20 5 20 {}
L 4 -5 -15 -5 15 {}
L 4 -20 0 -5 0 {}
L 4 5 0 20 0 {}
P 4 4 12 10 17 15 12 20 12 10 {fill=true}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
T {@name} 25 -40 0 0 0.2 0.2 {}
T {w=@w l=@l} 25 -20 0 0 0.15 0.15 {}
T {ad=@ad as=@as} 25 5 0 0 0.15 0.15 {}
