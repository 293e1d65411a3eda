v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input 1 dB compression of the LNA} -300 -400 0 0 0.4 0.4 {}
T {One 2.4 GHz tone stepped from -40 to -10 dBm in 2 dB steps of 10 ns; the post script reads the last 5 ns of each} -300 -360 0 0 0.25 0.25 {}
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
C {vsource.sym} -500 0 0 0 {name=VENV value="pwl(0 0.00632456 1e-08 0.00632456 1.0001e-08 0.00796214 2e-08 0.00796214 2.0001e-08 0.0100237 3e-08 0.0100237 3.0001e-08 0.0126191 4e-08 0.0126191 4.0001e-08 0.0158866 5e-08 0.0158866 5.0001e-08 0.02 6e-08 0.02 6.0001e-08 0.0251785 7e-08 0.0251785 7.0001e-08 0.0316979 8e-08 0.0316979 8.0001e-08 0.0399052 9e-08 0.0399052 9.0001e-08 0.0502377 1e-07 0.0502377 1.00001e-07 0.0632456 1.1e-07 0.0632456 1.10001e-07 0.0796214 1.2e-07 0.0796214 1.20001e-07 0.100237 1.3e-07 0.100237 1.30001e-07 0.126191 1.4e-07 0.126191 1.40001e-07 0.158866 1.5e-07 0.158866 1.50001e-07 0.2 1.6e-07 0.2)"}
C {lab_pin.sym} -500 -30 0 0 {name=l10 sig_type=std_logic lab=envelope}
C {lab_pin.sym} -500 30 0 0 {name=l11 sig_type=std_logic lab=0}
C {res.sym} -300 -50 0 0 {name=RS value="50"}
C {lab_pin.sym} -300 -80 0 0 {name=l12 sig_type=std_logic lab=source}
C {lab_pin.sym} -300 -20 0 0 {name=l13 sig_type=std_logic lab=in}
C {res.sym} 200 0 0 0 {name=RL value="50"}
C {lab_pin.sym} 200 -30 0 0 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 200 30 0 0 {name=l15 sig_type=std_logic lab=0}
C {code_shown.sym} 300 -300 0 0 {name=control only_toplevel=false value=".include $ROOT/build/extracted/lna.coupling.spice
* the 50 ohm source's open-circuit voltage, the envelope times the tone
BTONE source 0 V = v(envelope)*sin(2*pi*2.4e9*time)
.control
tran 1p 160n 0 1p
wrdata p1db.txt v(out)
.endc"}
