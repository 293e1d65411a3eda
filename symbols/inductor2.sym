v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist inductor2 w=@w s=@s d=@d nr_r=@nr_r ls=@ls rs=@rs rs1=@rs1 rsv=@rsv rsp=@rsp share=@share cs=@cs cox=@cox rsi=@rsi csi=@csi bulk=@bulk tie=@tie plate=@plate rsub=@rsub csub=@csub subbulk=@subbulk shunt=@shunt turns=@turns din=@din freq=@freq coupled=@coupled"
template="name=L1 spiceprefix=X w=10e-6 s=3e-6 d=100e-6 nr_r=2 ls=1e-9 rs=1 rs1=0 rsv=0 rsp=0 share=1 cs=0 cox=0 rsi=0 csi=0 bulk=0 tie=0 plate=0 rsub=0 csub=0 subbulk=0 shunt=1 turns=1 din=100e-6 freq=2.4e9 coupled=1"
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
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=sub dir=inout}
T {@name} 12 -25 0 0 0.2 0.2 {}
T {turns=@turns} 12 8 0 0 0.15 0.15 {}
