v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-port Q of the gate inductor lg} 0 -180 0 0 0.4 0.4 {}
T {wl_over_r = Im(-1/Y21) / Re(-1/Y21) at 2.4 GHz, port 2 shorted} 0 -140 0 0 0.25 0.25 {}
N 0 -30 200 -30 {lab=la}
N 0 30 0 60 {lab=0}
N 200 30 300 30 {lab=lb}
N 300 90 300 120 {lab=0}
N 220 0 260 0 {lab=0}
C {lg/lg.sym} 200 0 0 0 {name=XDUT}
C {vsource.sym} 0 0 0 0 {name=V1 value="dc 0 ac 1" savecurrent=false}
C {vsource.sym} 300 60 0 0 {name=V2 value="dc 0" savecurrent=false}
C {lab_pin.sym} 100 -30 0 0 {name=p1 sig_type=std_logic lab=la}
C {lab_pin.sym} 250 30 0 0 {name=p2 sig_type=std_logic lab=lb}
C {gnd.sym} 0 60 0 0 {name=l1 lab=0}
C {gnd.sym} 300 120 0 0 {name=l2 lab=0}
C {gnd.sym} 260 0 0 0 {name=l3 lab=0}
C {code_shown.sym} 420 -120 0 0 {name=control only_toplevel=false value="
.include $ROOT/build/extracted/lg.coupling.spice
.control
ac lin 1 2.4e9 2.4e9
let series = 1/(i(v2)/v(la))
let ratio = imag(series)/real(series)
echo wl_over_r = $&ratio
.endc
"}
