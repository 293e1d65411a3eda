v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stability of the LNA, 0.1 to 20 GHz, 1 nH on every pin} -300 -400 0 0 0.4 0.4 {}
T {mu_min is the least of mu and mu' over the sweep} -300 -360 0 0 0.25 0.25 {}
C {lna/lna.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=pin}
C {lab_pin.sym} 80 -20 0 0 {name=l2 sig_type=std_logic lab=pout}
C {lab_pin.sym} 0 -60 0 0 {name=l3 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 0 60 0 0 {name=l4 sig_type=std_logic lab=pvss}
C {lab_pin.sym} -80 20 0 0 {name=l5 sig_type=std_logic lab=piref}
C {vsource.sym} -200 -100 0 0 {name=VVDD value="\{vdd\}"}
C {lab_pin.sym} -200 -130 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -70 0 0 {name=l7 sig_type=std_logic lab=0}
C {isource.sym} -300 100 0 0 {name=IREF value="150u"}
C {lab_pin.sym} -300 70 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 130 0 0 {name=l9 sig_type=std_logic lab=iref}
C {ind.sym} -100 -150 0 0 {name=LVDD value="1n"}
C {lab_pin.sym} -100 -180 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -120 0 0 {name=l11 sig_type=std_logic lab=pvdd}
C {ind.sym} 0 150 0 0 {name=LVSS value="1n"}
C {lab_pin.sym} 0 120 0 0 {name=l12 sig_type=std_logic lab=pvss}
C {lab_pin.sym} 0 180 0 0 {name=l13 sig_type=std_logic lab=0}
C {ind.sym} -200 150 0 0 {name=LIREF value="1n"}
C {lab_pin.sym} -200 120 0 0 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} -200 180 0 0 {name=l15 sig_type=std_logic lab=piref}
C {ind.sym} -200 0 0 0 {name=LIN value="1n"}
C {lab_pin.sym} -200 -30 0 0 {name=l16 sig_type=std_logic lab=in}
C {lab_pin.sym} -200 30 0 0 {name=l17 sig_type=std_logic lab=pin}
C {ind.sym} 150 0 0 0 {name=LOUT value="1n"}
C {lab_pin.sym} 150 -30 0 0 {name=l18 sig_type=std_logic lab=pout}
C {lab_pin.sym} 150 30 0 0 {name=l19 sig_type=std_logic lab=out}
C {vsource.sym} -300 0 0 0 {name=V1 value="dc 0 ac 1 portnum 1 z0 50"}
C {lab_pin.sym} -300 -30 0 0 {name=l20 sig_type=std_logic lab=in}
C {lab_pin.sym} -300 30 0 0 {name=l21 sig_type=std_logic lab=0}
C {vsource.sym} 250 0 0 0 {name=V2 value="dc 0 ac 0 portnum 2 z0 50"}
C {lab_pin.sym} 250 -30 0 0 {name=l22 sig_type=std_logic lab=out}
C {lab_pin.sym} 250 30 0 0 {name=l23 sig_type=std_logic lab=0}
C {code_shown.sym} 300 -300 0 0 {name=control only_toplevel=false value=".include $ROOT/build/extracted/lna.coupling.spice
.control
sp dec 40 0.1e9 20e9
let det = s_1_1*s_2_2 - s_1_2*s_2_1
let mu1 = (1 - abs(s_1_1)^2)/(abs(s_2_2 - det*conj(s_1_1)) + abs(s_1_2*s_2_1))
let mu2 = (1 - abs(s_2_2)^2)/(abs(s_1_1 - det*conj(s_2_2)) + abs(s_1_2*s_2_1))
let least = vecmin(mu1)
let other = vecmin(mu2)
if other < least
  let least = other
end
echo mu_min = $&least
.endc"}
