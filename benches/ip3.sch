v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-tone IIP3 of the LNA} -300 -400 0 0 0.4 0.4 {}
T {Tones at 2.43 and 2.45 GHz, -40 to -55 dBm a tone; the post script reads the 50 ns window after 10 ns} -300 -360 0 0 0.25 0.25 {}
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
C {vsource.sym} -400 0 0 0 {name=V1 value="dc 0 sin(0 \{amp\} 2.43e9)"}
C {lab_pin.sym} -400 -30 0 0 {name=l10 sig_type=std_logic lab=tone}
C {lab_pin.sym} -400 30 0 0 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} -400 -100 0 0 {name=V2 value="dc 0 sin(0 \{amp\} 2.45e9)"}
C {lab_pin.sym} -400 -130 0 0 {name=l12 sig_type=std_logic lab=source}
C {lab_pin.sym} -400 -70 0 0 {name=l13 sig_type=std_logic lab=tone}
C {res.sym} -300 -50 0 0 {name=RS value="50"}
C {lab_pin.sym} -300 -80 0 0 {name=l14 sig_type=std_logic lab=source}
C {lab_pin.sym} -300 -20 0 0 {name=l15 sig_type=std_logic lab=in}
C {res.sym} 200 0 0 0 {name=RL value="50"}
C {lab_pin.sym} 200 -30 0 0 {name=l16 sig_type=std_logic lab=out}
C {lab_pin.sym} 200 30 0 0 {name=l17 sig_type=std_logic lab=0}
C {code_shown.sym} 300 -300 0 0 {name=control only_toplevel=false value=".include $ROOT/build/extracted/lna.coupling.spice
* available power a tone in dBm, and the open-circuit amplitude of each 50 ohm source
.param pin=-40
.param amp=\{sqrt(8*50*1e-3*10**(pin/10))\}
.control
alterparam pin = -40
reset
tran 1p 60n 10n 1p
wrdata ip3_40.txt v(out)
alterparam pin = -45
reset
tran 1p 60n 10n 1p
wrdata ip3_45.txt v(out)
alterparam pin = -50
reset
tran 1p 60n 10n 1p
wrdata ip3_50.txt v(out)
alterparam pin = -55
reset
tran 1p 60n 10n 1p
wrdata ip3_55.txt v(out)
.endc"}
