v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2.4 GHz inductively degenerated cascode LNA} 0 -700 0 0 0.5 0.5 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=VSS}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=IREF}
C {lp/lp.sym} -500 -300 0 0 {name=XLPI}
C {lab_pin.sym} -500 -330 0 0 {name=l42 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} -500 -270 0 0 {name=l43 sig_type=std_logic lab=pin}
C {lab_pin.sym} -480 -300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -420 -300 0 0 {name=RSI w=10u l=1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -420 -330 0 0 {name=l45 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} -420 -270 0 0 {name=l46 sig_type=std_logic lab=pin}
C {sg13g2_pr/rppd.sym} -340 -300 0 0 {name=RBI w=1u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -340 -330 0 0 {name=l47 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} -340 -270 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 -300 0 0 {name=CIN model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -330 0 0 {name=l1 sig_type=std_logic lab=pin}
C {lab_pin.sym} -200 -270 0 0 {name=l2 sig_type=std_logic lab=a1}
C {lg/lg.sym} -100 -300 0 0 {name=XLG}
C {lab_pin.sym} -100 -330 0 0 {name=l3 sig_type=std_logic lab=a1}
C {lab_pin.sym} -100 -270 0 0 {name=l4 sig_type=std_logic lab=g1}
C {lab_pin.sym} -80 -300 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CEX model=cap_cmim w=11.75u l=11.75u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l6 sig_type=std_logic lab=g1}
C {lab_pin.sym} 0 -270 0 0 {name=l7 sig_type=std_logic lab=s1}
C {nmos_finger.sym} 200 -200 0 0 {name=MM1 w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l8 sig_type=std_logic lab=g1}
C {lab_pin.sym} 220 -230 0 1 {name=l9 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 -170 0 1 {name=l10 sig_type=std_logic lab=s1}
C {lab_pin.sym} 220 -200 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {ls/ls.sym} 300 -100 0 0 {name=XLS}
C {lab_pin.sym} 300 -130 0 0 {name=l12 sig_type=std_logic lab=s1}
C {lab_pin.sym} 300 -70 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {nmos_finger.sym} 200 -400 0 0 {name=MM2 w=4u l=0.13u as=1.52p ad=0.76p ps=8.76u pd=4.38u spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=l15 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 220 -430 0 1 {name=l16 sig_type=std_logic lab=dout}
C {lab_pin.sym} 220 -370 0 1 {name=l17 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 -400 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {ld/ld.sym} 400 -500 0 0 {name=XLD}
C {lab_pin.sym} 400 -530 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -470 0 0 {name=l20 sig_type=std_logic lab=dout}
C {lab_pin.sym} 420 -500 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 -400 0 0 {name=CP model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -430 0 0 {name=l22 sig_type=std_logic lab=dout}
C {lab_pin.sym} 500 -370 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=CS model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l24 sig_type=std_logic lab=dout}
C {lab_pin.sym} 600 -370 0 0 {name=l25 sig_type=std_logic lab=pout}
C {lp/lp.sym} 700 -400 0 0 {name=XLPO}
C {lab_pin.sym} 700 -430 0 0 {name=l49 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 700 -370 0 0 {name=l50 sig_type=std_logic lab=pout}
C {lab_pin.sym} 720 -400 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 780 -400 0 0 {name=RSO w=10u l=1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -430 0 0 {name=l52 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 780 -370 0 0 {name=l53 sig_type=std_logic lab=pout}
C {sg13g2_pr/rppd.sym} 860 -400 0 0 {name=RBO w=1u l=8.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 -430 0 0 {name=l54 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 860 -370 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {nmos_finger.sym} -200 100 0 0 {name=MM4 w=5.14u l=0.13u as=1.9532p ad=1.9532p ps=11.04u pd=11.04u spiceprefix=X}
C {lab_pin.sym} -220 100 0 0 {name=l26 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -180 70 0 1 {name=l27 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -180 130 0 1 {name=l28 sig_type=std_logic lab=n3}
C {lab_pin.sym} -180 100 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {nmos_finger.sym} -200 250 0 0 {name=MM3 w=4u l=0.13u as=0.76p ad=1.52p ps=4.38u pd=8.76u spiceprefix=X}
C {lab_pin.sym} -220 250 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -180 220 0 1 {name=l31 sig_type=std_logic lab=n3}
C {lab_pin.sym} -180 280 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 250 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=RB w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 120 0 0 {name=l34 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 0 180 0 0 {name=l35 sig_type=std_logic lab=g1}
C {sg13g2_pr/rppd.sym} 100 150 0 0 {name=RV w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 120 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 180 0 0 {name=l37 sig_type=std_logic lab=vcas}
C {nmos_finger.sym} 100 300 0 0 {name=MM6 w=1u l=0.13u as=0.38p ad=0.38p ps=2.76u pd=2.76u spiceprefix=X}
C {lab_pin.sym} 80 300 0 0 {name=l56 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 120 270 0 1 {name=l57 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 120 330 0 1 {name=l58 sig_type=std_logic lab=n6}
C {lab_pin.sym} 120 300 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {nmos_finger.sym} 100 450 0 0 {name=MM5 w=1u l=0.13u as=0.38p ad=0.38p ps=2.76u pd=2.76u spiceprefix=X}
C {lab_pin.sym} 80 450 0 0 {name=l60 sig_type=std_logic lab=n6}
C {lab_pin.sym} 120 420 0 1 {name=l61 sig_type=std_logic lab=n6}
C {lab_pin.sym} 120 480 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 450 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 150 0 0 {name=CV model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 200 120 0 0 {name=l38 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 200 180 0 0 {name=l39 sig_type=std_logic lab=VDD}
T {Row-end dummies of M1 and M3} 300 -90 0 0 0.3 0.3 {}
C {nmos_finger.sym} 400 0 0 0 {name=MMD1[1:0] w=4u l=0.13u as=0.76p ad=1.52p ps=4.38u pd=8.76u spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l64 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 -30 0 1 {name=l65 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 30 0 1 {name=l66 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 0 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {nmos_finger.sym} 400 150 0 0 {name=MMD3[1] w=4u l=0.13u as=0.76p ad=1.52p ps=4.38u pd=8.76u spiceprefix=X}
C {lab_pin.sym} 380 150 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 120 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 180 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 150 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {Fingers beyond the first of M1 and M2, and the right-hand dummy of M3, each as the layout draws it} 1000 -500 0 0 0.3 0.3 {}
C {nmos_finger.sym} 1100 -400 0 0 {name=MM1[27:1] w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u spiceprefix=X}
C {lab_pin.sym} 1080 -400 0 0 {name=l72 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1120 -430 0 1 {name=l73 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1120 -370 0 1 {name=l74 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1120 -400 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {nmos_finger.sym} 1100 -250 0 0 {name=MM2[34:1] w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u spiceprefix=X}
C {lab_pin.sym} 1080 -250 0 0 {name=l76 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1120 -280 0 1 {name=l77 sig_type=std_logic lab=dout}
C {lab_pin.sym} 1120 -220 0 1 {name=l78 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1120 -250 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {nmos_finger.sym} 1100 -100 0 0 {name=MM2[35] w=4u l=0.13u as=1.52p ad=0.76p ps=8.76u pd=4.38u spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=l80 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1120 -130 0 1 {name=l81 sig_type=std_logic lab=dout}
C {lab_pin.sym} 1120 -70 0 1 {name=l82 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1120 -100 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {nmos_finger.sym} 1100 50 0 0 {name=MMD3[0] w=4u l=0.13u as=1.52p ad=1.52p ps=8.76u pd=8.76u spiceprefix=X}
C {lab_pin.sym} 1080 50 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 20 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 80 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 50 0 1 {name=l87 sig_type=std_logic lab=VSS}
