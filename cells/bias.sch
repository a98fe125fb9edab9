v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 100 0 0 {name=p1 lab=ibias}
C {ipin.sym} 60 1300 0 0 {name=p2 lab=pd}
C {opin.sym} 3500 210 0 0 {name=p3 lab=vcmi}
C {opin.sym} 5160 210 0 0 {name=p8 lab=vcmi1}
C {opin.sym} 2360 300 0 0 {name=p4 lab=ib1}
C {opin.sym} 2760 300 0 0 {name=p5 lab=ib2}
C {iopin.sym} 60 0 0 1 {name=p6 lab=vdda}
C {iopin.sym} 60 700 0 1 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1220 0 0 {name=MINV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1100 0 0 {name=PINV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 170 0 0 {name=MPIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 260 0 1 {name=MCORE1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 400 0 1 {name=MCORE1S l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 260 0 0 {name=MCORE2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 400 0 0 {name=MCORE2S l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1800 540 0 0 {name=RCORE w=1u l=24.55u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 80 0 0 {name=MMIR1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 80 0 1 {name=MMIR2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 80 0 0 {name=MOUT1 l=1u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 80 0 0 {name=MOUT2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 80 0 0 {name=MREPI l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 290 0 0 {name=MREP l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 430 0 0 {name=MREPS l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3200 560 0 0 {name=RREP w=1u l=32.82u model=rppd body=vssa spiceprefix=X b=0 m=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=MSTART l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 360 0 0 {name=MSENSE l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 360 0 0 {name=MSTOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1100 0 0 {name=MOFFPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1440 0 0 {name=MOFFN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1440 0 0 {name=MOFFCM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3880 80 0 0 {name=MREPI1 l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 290 0 0 {name=MREP1 l=0.3u w=19.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3900 450 0 0 {name=RREP1 w=1u l=8u model=rppd body=vssa spiceprefix=X b=0 m=7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1440 0 0 {name=MOFFCM1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4540 330 0 0 {name=CVCMI10 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5000 330 0 0 {name=CVCMI11 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
N 500 170 508 170 {}
N 508 170 508 228 {}
N 60 100 500 100 {}
N 500 100 500 140 {}
N 140 360 140 390 {}
N 500 360 500 390 {}
N 920 360 920 390 {}
N 500 200 500 270 {}
N 140 330 140 270 {}
N 140 270 300 270 {}
N 300 270 500 270 {}
N 500 270 840 270 {}
N 840 270 840 360 {}
N 840 360 880 360 {}
N 500 330 500 270 {}
N 920 330 920 260 {}
N 140 390 140 700 {}
N 500 390 500 700 {}
N 920 390 920 700 {}
N 1600 80 1600 50 {}
N 1800 80 1800 50 {}
N 1600 260 1592 260 {}
N 1592 260 1592 318 {}
N 1600 400 1600 430 {}
N 1800 260 1808 260 {}
N 1808 260 1808 318 {}
N 1800 400 1808 400 {}
N 1808 400 1808 458 {}
N 1640 80 1720 80 {}
N 1720 80 1760 80 {}
N 1600 110 1600 160 {}
N 1600 160 1600 230 {}
N 1800 110 1800 160 {}
N 1800 160 1800 230 {}
N 1600 290 1600 350 {}
N 1600 350 1600 370 {}
N 1800 290 1800 350 {}
N 1800 350 1800 370 {}
N 1800 430 1800 490 {}
N 1800 490 1800 510 {}
N 1600 160 1660 160 {}
N 1660 160 1680 160 {}
N 1680 160 1680 260 {}
N 1680 260 1680 400 {}
N 1640 260 1680 260 {}
N 1680 260 1760 260 {}
N 1640 400 1680 400 {}
N 1680 400 1760 400 {}
N 1800 160 1720 160 {}
N 1720 160 1720 80 {}
N 1600 430 1600 700 {}
N 1800 570 1800 700 {}
N 2300 80 2300 50 {}
N 2700 80 2700 50 {}
N 3200 80 3200 50 {}
N 3900 80 3900 50 {}
N 1800 160 1870 160 {}
N 1870 160 2240 160 {}
N 2240 160 2640 160 {}
N 2640 160 3140 160 {}
N 3140 160 3840 160 {}
N 2260 80 2240 80 {}
N 2240 80 2240 160 {}
N 2660 80 2640 80 {}
N 2640 80 2640 160 {}
N 3160 80 3140 80 {}
N 3140 80 3140 160 {}
N 3860 80 3840 80 {}
N 3840 80 3840 160 {}
N 2300 110 2300 300 {}
N 2300 300 2360 300 {}
N 2700 110 2700 300 {}
N 2700 300 2760 300 {}
N 3200 290 3208 290 {}
N 3208 290 3208 348 {}
N 3200 430 3208 430 {}
N 3208 430 3208 488 {}
N 3200 110 3200 210 {}
N 3200 210 3200 260 {}
N 3200 320 3200 380 {}
N 3200 380 3200 400 {}
N 3200 460 3200 515 {}
N 3200 515 3200 530 {}
N 3200 210 3120 210 {}
N 3120 210 3120 290 {}
N 3120 290 3120 430 {}
N 3120 430 3160 430 {}
N 3160 290 3120 290 {}
N 3200 210 3500 210 {}
N 3200 590 3200 700 {}
N 3900 290 3908 290 {}
N 3908 290 3908 348 {}
N 3900 110 3900 210 {}
N 3900 210 3900 260 {}
N 3900 320 3900 395 {}
N 3900 395 3900 420 {}
N 3900 210 3820 210 {}
N 3820 210 3820 290 {}
N 3820 290 3860 290 {}
N 3900 210 4540 210 {}
N 4540 210 5000 210 {}
N 5000 210 5160 210 {}
N 4540 210 4540 300 {}
N 5000 210 5000 300 {}
N 3900 480 3900 700 {}
N 4540 360 4540 700 {}
N 5000 360 5000 700 {}
N 1600 50 1600 0 {}
N 1800 50 1800 0 {}
N 2300 50 2300 0 {}
N 2700 50 2700 0 {}
N 3200 50 3200 0 {}
N 3900 50 3900 0 {}
N 60 0 1600 0 {}
N 1600 0 1800 0 {}
N 1800 0 2300 0 {}
N 2300 0 2700 0 {}
N 2700 0 3200 0 {}
N 3200 0 3900 0 {}
N 60 700 140 700 {}
N 140 700 500 700 {}
N 500 700 920 700 {}
N 920 700 1600 700 {}
N 1600 700 1800 700 {}
N 1800 700 3200 700 {}
N 3200 700 3900 700 {}
N 3900 700 4540 700 {}
N 4540 700 5000 700 {}
N 280 1440 280 1470 {}
N 280 1410 280 1370 {}
N 240 1440 220 1440 {}
N 220 1440 220 1300 {}
N 660 1440 660 1470 {}
N 660 1410 660 1370 {}
N 620 1440 600 1440 {}
N 600 1440 600 1300 {}
N 1040 1440 1040 1470 {}
N 1040 1410 1040 1370 {}
N 1000 1440 980 1440 {}
N 980 1440 980 1300 {}
N 1500 1100 1500 1070 {}
N 1500 1220 1500 1250 {}
N 1460 1100 1430 1100 {}
N 1430 1100 1430 1220 {}
N 1430 1220 1460 1220 {}
N 1500 1130 1500 1160 {}
N 1500 1160 1500 1190 {}
N 60 1300 220 1300 {}
N 220 1300 600 1300 {}
N 600 1300 980 1300 {}
N 980 1300 1430 1300 {}
N 1430 1300 1430 1220 {}
N 2000 1100 2000 1070 {}
N 1500 1160 1700 1160 {}
N 1700 1160 1920 1160 {}
N 1920 1160 1920 1100 {}
N 1920 1100 1960 1100 {}
N 2000 1130 2000 1180 {}
N 1500 1070 1500 1000 {}
N 2000 1070 2000 1000 {}
N 1500 1250 1500 1560 {}
N 280 1470 280 1560 {}
N 660 1470 660 1560 {}
N 1040 1470 1040 1560 {}
N 200 1000 1500 1000 {}
N 1500 1000 2000 1000 {}
N 200 1560 280 1560 {}
N 280 1560 660 1560 {}
N 660 1560 1040 1560 {}
N 1040 1560 1500 1560 {}
C {lab_pin.sym} 508 228 0 1 {name=l1 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 460 170 0 0 {name=l2 sig_type=std_logic lab=pdb}
C {lab_wire.sym} 300 270 0 0 {name=l3 sig_type=std_logic lab=st}
C {lab_pin.sym} 460 360 0 0 {name=l4 sig_type=std_logic lab=n1}
C {lab_pin.sym} 100 360 0 0 {name=l5 sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 260 0 1 {name=l6 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1592 318 0 0 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1808 318 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1808 458 0 1 {name=l9 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 1660 160 0 0 {name=l10 sig_type=std_logic lab=n1}
C {lab_wire.sym} 1870 160 0 0 {name=l11 sig_type=std_logic lab=pb}
C {lab_wire.sym} 1600 350 0 1 {name=l12 sig_type=std_logic lab=c1}
C {lab_wire.sym} 1800 350 0 0 {name=l13 sig_type=std_logic lab=c2}
C {lab_wire.sym} 1800 490 0 0 {name=l14 sig_type=std_logic lab=nr}
C {lab_pin.sym} 3208 348 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3208 488 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 3200 380 0 0 {name=l17 sig_type=std_logic lab=cr}
C {lab_wire.sym} 3200 515 0 0 {name=l18 sig_type=std_logic lab=nx}
C {lab_pin.sym} 3908 348 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 3900 395 0 0 {name=l20 sig_type=std_logic lab=cr1}
C {lab_pin.sym} 280 1370 0 1 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 660 1370 0 1 {name=l22 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1040 1370 0 1 {name=l23 sig_type=std_logic lab=vcmi1}
C {lab_wire.sym} 1700 1160 0 0 {name=l24 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2000 1180 0 1 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 200 1000 0 0 {name=l26 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 200 1560 0 0 {name=l27 sig_type=std_logic lab=vssa}
T {Start-up} 40 -140 0 0 0.45 0.45 {}
T {opens the ibias pin in
power-down. The pin current is
the start-up pull-up} 600 140 0 0 0.2 0.2 {}
T {sense, sinks the pin current
and holds st low once the core
runs} 600 330 0 0 0.2 0.2 {}
T {holds the start-up off in
power-down} 240 330 0 0 0.2 0.2 {}
T {draws the mirror on while the
core is off, wide enough to
charge the mirror gates in
tens of ns} 1020 330 0 0 0.2 0.2 {}
T {Constant-gm core} 1300 -140 0 0 0.45 0.45 {}
T {core mirror} 1500 50 0 1 0.2 0.2 {}
T {core mirror diode, 1 um so the
mirror gates charge within the
start-up budget} 1900 50 0 0 0.2 0.2 {}
T {core unit, drain half. Same
split-length device and
density as one tenth of an
ota1 pair side} 1500 230 0 1 0.2 0.2 {}
T {core unit, source half} 1500 370 0 1 0.2 0.2 {}
T {4 units, so gm of the unit is
about 1/RCORE} 1900 230 0 0 0.2 0.2 {}
T {source half of the 4 units} 1900 370 0 0 0.2 0.2 {}
T {3 series units of 1 x 8 um as
drawn, the OTA load unit, so
gain is a ratio. One device
here, l adds the 2 inner head
pairs} 1930 470 0 0 0.2 0.2 {}
T {Output mirrors} 2200 -140 0 0 0.45 0.45 {}
T {ota1 bias, 4.8 times the core
current, so the tail carries
about 620 uA at typical} 2400 50 0 0 0.2 0.2 {}
T {ota2 bias, 1 times the core
current} 2800 50 0 0 0.2 0.2 {}
T {vcmi replica, stage 2} 3100 -140 0 0 0.45 0.45 {}
T {8 times the core current, so
vcmi recharges the bottom
plates of both stages within
phi1} 3300 50 0 0 0.2 0.2 {}
T {pair replica, drain half, at
pair current density} 3300 260 0 0 0.2 0.2 {}
T {pair replica, source half} 3300 400 0 0 0.2 0.2 {}
T {8 parallel chains of 4 series
units of 1 x 8 um as drawn.
The drop tracks the tail
saturation voltage and leaves
the pair drains their
headroom. One device here, l
adds the 3 inner head pairs} 3330 450 0 0 0.2 0.2 {}
T {vcmi1 replica, stage 1} 3800 -140 0 0 0.45 0.45 {}
T {8 times the core current, so
vcmi1 recharges the bottom
plates of Cs1 within phi1} 4000 50 0 0 0.2 0.2 {}
T {ota1 pair replica at the
pair's current density} 4000 260 0 0 0.2 0.2 {}
T {7 parallel units of 1 x 8 um,
about 30 mV. The summing nodes
run about 50 mV above vcmi1,
so the tail keeps about 0.1 V} 4030 380 0 0 0.2 0.2 {}
T {vcmi1 decoupling, 1 pF. Two
hold vcmi1 against the boosted
transfer gates} 4560 230 0 0 0.2 0.2 {}
T {second 1 pF} 5020 230 0 0 0.2 0.2 {}
T {Power-down} 40 860 0 0 0.45 0.45 {}
T {core gate low in power-down} 380 1410 0 0 0.2 0.2 {}
T {vcmi low in power-down} 760 1410 0 0 0.2 0.2 {}
T {vcmi1 low in power-down} 1140 1410 0 0 0.2 0.2 {}
T {power-down inverter} 1600 1070 0 0 0.2 0.2 {}
T {power-down inverter} 1600 1190 0 0 0.2 0.2 {}
T {mirror gates to vdda in
power-down} 2100 1070 0 0 0.2 0.2 {}
T {============================================================
bias.sch    constant-gm core, common-mode replicas, bias outputs
============================================================} 40 -400 0 0 0.4 0.4 {}
