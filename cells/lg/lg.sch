v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -30 0 -60 {lab=LA}
N 0 30 0 60 {lab=LB}
N 20 0 60 0 {lab=VSS}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=LA}
C {iopin.sym} 0 60 0 0 {name=p2 lab=LB}
C {iopin.sym} 60 0 0 0 {name=p3 lab=VSS}
C {inductor2.sym} 0 0 0 0 {name=L1 spiceprefix=X w=14e-6 s=3e-6 d=288e-6 nr_r=2 ls=7e-9 rs=6 rs1=0.5 rsv=0.1 cs=10e-15 cox=200e-15 rsi=0 csi=0 shunt=1 turns=4 din=220e-6 freq=2.4e9}
