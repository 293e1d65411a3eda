v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Operating point of the LNA} -300 -400 0 0 0.4 0.4 {}
T {idd_ma is the VDD current with IREF fed from VDD, and iref_headroom_v is VDD less the IREF pin. Both read the bench's own nodes, so they run on the schematic and the extracted netlist alike} -300 -360 0 0 0.25 0.25 {}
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
C {res.sym} -300 0 0 0 {name=RIN value="50"}
C {lab_pin.sym} -300 -30 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} -300 30 0 0 {name=l11 sig_type=std_logic lab=0}
C {res.sym} 200 0 0 0 {name=ROUT value="50"}
C {lab_pin.sym} 200 -30 0 0 {name=l12 sig_type=std_logic lab=out}
C {lab_pin.sym} 200 30 0 0 {name=l13 sig_type=std_logic lab=0}
C {code_shown.sym} 300 -300 0 0 {name=control only_toplevel=false value=".include $ROOT/build/extracted/lna.coupling.spice
.control
op
let idd = -i(vvdd)*1000
echo idd_ma = $&idd
let pin = v(iref)
echo v_iref_v = $&pin
let headroom = v(vdd) - v(iref)
echo iref_headroom_v = $&headroom
.endc"}
