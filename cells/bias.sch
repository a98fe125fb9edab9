v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ibias}
C {ipin.sym} -400 20 0 0 {name=p2 lab=pd}
C {opin.sym} -400 40 0 0 {name=p3 lab=vcmi}
C {opin.sym} -400 60 0 0 {name=p4 lab=ib1}
C {opin.sym} -400 80 0 0 {name=p5 lab=ib2}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 120 0 0 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MINV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {power-down inverter} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=PINV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=pdb}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdda}
T {power-down inverter} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MPIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=pdb}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=st}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vssa}
T {opens the ibias pin in power-down; the pin current is the start-up pull-up} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MCORE1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=c1}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vssa}
T {core unit, drain half; same split-length device and density as one tenth of an ota1 pair side} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MCORE1S l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=c1}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vssa}
T {core unit, source half} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MCORE2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l21 lab=pb}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 520 230 0 1 {name=l23 lab=c2}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=vssa}
T {4 units, so gm of the unit is about 1/RCORE} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MCORE2S l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l25 lab=c2}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 1020 230 0 1 {name=l27 lab=nr}
C {lab_pin.sym} 1020 200 0 1 {name=l28 lab=vssa}
T {source half of the 4 units} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=RCORE w=1u l=24.55u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 1 {name=l29 lab=nr}
C {lab_pin.sym} 1500 230 0 1 {name=l30 lab=vssa}
T {core resistor, 3 series units of 1 x 8 um as drawn, the unit of the OTA loads so gain is a ratio; one device here, l adds the 2 inner head pairs} 1560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MMIR1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l31 lab=pb}
C {lab_pin.sym} -20 400 0 0 {name=l32 lab=pb}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 20 400 0 1 {name=l34 lab=vdda}
T {core mirror diode, 1 um so the mirror gates charge within the start-up budget} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MMIR2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=l35 lab=n1}
C {lab_pin.sym} 480 400 0 0 {name=l36 lab=pb}
C {lab_pin.sym} 520 370 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 520 400 0 1 {name=l38 lab=vdda}
T {core mirror} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MOUT1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l39 lab=ib1}
C {lab_pin.sym} 980 400 0 0 {name=l40 lab=pb}
C {lab_pin.sym} 1020 370 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1020 400 0 1 {name=l42 lab=vdda}
T {ota1 bias current, 2 times the core current} 1060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MOUT2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=l43 lab=ib2}
C {lab_pin.sym} 1480 400 0 0 {name=l44 lab=pb}
C {lab_pin.sym} 1520 370 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 1520 400 0 1 {name=l46 lab=vdda}
T {ota2 bias current, 1 times the core current} 1560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MREPI l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=vcmi}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=pb}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 20 600 0 1 {name=l50 lab=vdda}
T {replica current, 8 times the core current, so that vcmi recharges the bottom plates of both stages within phi1} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MREP l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l51 lab=vcmi}
C {lab_pin.sym} 480 600 0 0 {name=l52 lab=vcmi}
C {lab_pin.sym} 520 630 0 1 {name=l53 lab=cr}
C {lab_pin.sym} 520 600 0 1 {name=l54 lab=vssa}
T {pair replica, drain half, at pair current density} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MREPS l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l55 lab=cr}
C {lab_pin.sym} 980 600 0 0 {name=l56 lab=vcmi}
C {lab_pin.sym} 1020 630 0 1 {name=l57 lab=nx}
C {lab_pin.sym} 1020 600 0 1 {name=l58 lab=vssa}
T {pair replica, source half} 1060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=RREP w=1u l=32.82u model=rppd body=vssa spiceprefix=X b=0 m=8}
C {lab_pin.sym} 1500 570 0 1 {name=l59 lab=nx}
C {lab_pin.sym} 1500 630 0 1 {name=l60 lab=vssa}
T {replica source resistor, 8 parallel chains of 4 series units of 1 x 8 um as drawn, its drop tracks the tail saturation voltage and leaves the pair drains their headroom; one device here, l adds the 3 inner head pairs} 1560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MSTART l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l61 lab=pb}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=st}
C {lab_pin.sym} 20 830 0 1 {name=l63 lab=vssa}
C {lab_pin.sym} 20 800 0 1 {name=l64 lab=vssa}
T {start-up, draws the mirror on while the core is off; wide enough to charge the mirror gates in tens of ns} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MSENSE l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l65 lab=st}
C {lab_pin.sym} 480 800 0 0 {name=l66 lab=n1}
C {lab_pin.sym} 520 830 0 1 {name=l67 lab=vssa}
C {lab_pin.sym} 520 800 0 1 {name=l68 lab=vssa}
T {start-up sense, sinks the pin current and holds st low once the core runs} 560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MSTOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l69 lab=st}
C {lab_pin.sym} 980 800 0 0 {name=l70 lab=pd}
C {lab_pin.sym} 1020 830 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 1020 800 0 1 {name=l72 lab=vssa}
T {start-up held off in power-down} 1060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MOFFPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 1 {name=l73 lab=pb}
C {lab_pin.sym} 1480 800 0 0 {name=l74 lab=pdb}
C {lab_pin.sym} 1520 770 0 1 {name=l75 lab=vdda}
C {lab_pin.sym} 1520 800 0 1 {name=l76 lab=vdda}
T {mirror gates to vdda in power-down} 1560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MOFFN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l77 lab=n1}
C {lab_pin.sym} -20 1000 0 0 {name=l78 lab=pd}
C {lab_pin.sym} 20 1030 0 1 {name=l79 lab=vssa}
C {lab_pin.sym} 20 1000 0 1 {name=l80 lab=vssa}
T {core gate low in power-down} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MOFFCM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l81 lab=vcmi}
C {lab_pin.sym} 480 1000 0 0 {name=l82 lab=pd}
C {lab_pin.sym} 520 1030 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 520 1000 0 1 {name=l84 lab=vssa}
T {vcmi low in power-down} 560 1040 0 0 0.2 0.2 {}
T {============================================================} -400 -80 0 0 0.3 0.3 {}
T {bias.sch    constant-gm core, input common-mode replica, bias outputs} -400 -110 0 0 0.3 0.3 {}
T {============================================================} -400 -140 0 0 0.3 0.3 {}
