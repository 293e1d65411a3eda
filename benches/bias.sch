v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias of the LNA, schematic only} -300 -400 0 0 0.4 0.4 {}
T {margin_* is each device's Vds less its saturation voltage, read by the schematic's device names, so this bench runs on the schematic only. The bias nodes are printed beside them} -300 -360 0 0 0.25 0.25 {}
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
let margin = @n.xdut.xmm1.nsg13_lv_nmos[vsat]
echo margin_m1_v = $&margin
let margin = @n.xdut.xmm2.nsg13_lv_nmos[vsat]
echo margin_m2_v = $&margin
let margin = @n.xdut.xmm3.nsg13_lv_nmos[vsat]
echo margin_m3_v = $&margin
let margin = @n.xdut.xmm4.nsg13_lv_nmos[vsat]
echo margin_m4_v = $&margin
let margin = @n.xdut.xmm5.nsg13_lv_nmos[vsat]
echo margin_m5_v = $&margin
let margin = @n.xdut.xmm6.nsg13_lv_nmos[vsat]
echo margin_m6_v = $&margin
let node = v(xdut.vcas)
echo v_vcas_v = $&node
let node = v(xdut.n3)
echo v_n3_v = $&node
let node = v(xdut.d1)
echo v_d1_v = $&node
let node = v(xdut.n6)
echo v_n6_v = $&node
let pin = v(iref)
echo v_iref_v = $&pin
.endc"}
