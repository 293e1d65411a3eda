v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {S-parameters and noise figure of the LNA, 2.400 to 2.4835 GHz} -300 -400 0 0 0.4 0.4 {}
T {The post script refers the noise figure to a 290 K source at the corner's temperature} -300 -360 0 0 0.25 0.25 {}
C {lna/lna.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 80 -20 0 0 {name=l2 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 -60 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 60 0 0 {name=l4 sig_type=std_logic lab=0}
C {lab_pin.sym} -80 20 0 0 {name=l5 sig_type=std_logic lab=iref}
C {vsource.sym} -200 -100 0 0 {name=VVDD value="\{vdd\}"}
C {lab_pin.sym} -200 -130 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -70 0 0 {name=l7 sig_type=std_logic lab=0}
C {isource.sym} -200 100 0 0 {name=IREF value="150u"}
C {lab_pin.sym} -200 70 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 130 0 0 {name=l9 sig_type=std_logic lab=iref}
C {vsource.sym} -300 0 0 0 {name=V1 value="dc 0 ac 1 portnum 1 z0 50"}
C {lab_pin.sym} -300 -30 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} -300 30 0 0 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} 200 0 0 0 {name=V2 value="dc 0 ac 0 portnum 2 z0 50"}
C {lab_pin.sym} 200 -30 0 0 {name=l12 sig_type=std_logic lab=out}
C {lab_pin.sym} 200 30 0 0 {name=l13 sig_type=std_logic lab=0}
C {code_shown.sym} 300 -300 0 0 {name=control only_toplevel=false value=".include $ROOT/build/extracted/lna.coupling.spice
.control
sp lin 9 2.4e9 2.4835e9 1
let s11 = db(s_1_1)
let s21 = db(s_2_1)
let s12 = db(s_1_2)
let worst = vecmax(s11)
echo s11_db = $&worst
let worst = vecmin(s21)
echo s21_db = $&worst
let worst = vecmax(s12)
echo s12_db = $&worst
let raw = real(nf)
wrdata sp_nf.txt raw
.endc"}
