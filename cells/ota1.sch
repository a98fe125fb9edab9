v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
L 4 340 -692 760 -692 {}
L 4 840 -692 1160 -692 {}
L 4 1240 -692 1860 -692 {}
L 4 1940 -692 4060 -692 {}
L 4 400 1028 1600 1028 {}
L 4 1800 1028 3300 1028 {}
L 4 1800 1458 3300 1458 {}
T {================================================================
ota1.sch    first integrator OTA, resistor-loaded NMOS pair
================================================================} 300 -900 0 0 0.35 0.35 {}
T {Replica} 340 -720 0 0 0.4 0.4 {}
T {load replica, CMFB reference
its width puts vbp at the
running load gate, so the
outputs sit near vocm} 590 -370 0 1 0.2 0.2 {}
T {sinks the replica current
11.2 um, not 18, since the
running tail carries about
0.6 of its share, and the
outputs then sit near vcm} 490 470 0 1 0.2 0.2 {}
T {opens the replica sink in
power-down, where its full
drain voltage leaked 0.6 uA
at fast_hot
4 um drops about 2 mV} 490 750 0 1 0.2 0.2 {}
T {Bias} 840 -720 0 0 0.4 0.4 {}
T {bias diode
tail density
1 to 10 with
the tail} 1030 580 0 0 0.2 0.2 {}
T {holds the
bias line
low in
power-down} 1270 580 0 0 0.2 0.2 {}
T {Pair, loads and tail} 1240 -720 0 0 0.4 0.4 {}
T {gate driven by the CMFB
wide for a low saturation
voltage at the top of
the 0 dBFS swing} 1370 -370 0 1 0.2 0.2 {}
T {matched to MLOAD1} 1730 -370 0 0 0.2 0.2 {}
T {8 series units of
1 x 8 um as drawn
one device here to
save simulation time
its l adds the 7
inner head pairs
of 0.273 um each
with the output
resistance of the
devices it sets
the centre gain} 1395 -330 0 0 0.2 0.2 {}
T {one short device a side
so that its gate adds
little to the summing node} 1300 390 0 1 0.2 0.2 {}
T {matched to MPAIR1} 1710 390 0 1 0.2 0.2 {}
T {ten times MBIAS, wide so
that it stays saturated with
about 0.1 V across it in the
running integrator} 1660 560 0 0 0.2 0.2 {}
T {Switched-capacitor common-mode feedback} 1940 -720 0 0 0.4 0.4 {}
T {joins the sense node
to the load gates, opened
in power-down and by
the loop bench} 2010 444 0 1 0.2 0.2 {}
T {joins the sense node
to the load gates} 2390 444 0 0 0.2 0.2 {}
T {100 fF against the
wider load gates} 2515 30 0 0 0.2 0.2 {}
T {sense capacitor} 2615 560 0 0 0.2 0.2 {}
T {as MS1AN} 2950 -222 0 1 0.2 0.2 {}
T {as MS1AP} 3250 -222 0 0 0.2 0.2 {}
T {50 fF, refreshed to
vcm minus vbp in phi1} 3115 30 0 0 0.2 0.2 {}
T {as MS1AN} 2950 204 0 1 0.2 0.2 {}
T {as MS1AP} 3250 204 0 0 0.2 0.2 {}
T {as MS1AN} 2950 298 0 1 0.2 0.2 {}
T {as MS1AP} 3250 298 0 0 0.2 0.2 {}
T {switched capacitor} 3115 560 0 0 0.2 0.2 {}
T {as MS1AN} 2950 724 0 1 0.2 0.2 {}
T {as MS1AP} 3250 724 0 0 0.2 0.2 {}
T {minimum length for
low charge injection} 3600 -182 0 1 0.2 0.2 {}
T {twice the width for
equal on-resistance} 3900 -182 0 0 0.2 0.2 {}
T {as MS1AN} 3600 164 0 1 0.2 0.2 {}
T {as MS1AP} 3900 164 0 0 0.2 0.2 {}
T {as MS1AN} 3600 338 0 1 0.2 0.2 {}
T {as MS1AP} 3900 338 0 0 0.2 0.2 {}
T {as MS1AN} 3600 684 0 1 0.2 0.2 {}
T {as MS1AP} 3900 684 0 0 0.2 0.2 {}
T {Power-down logic} 400 1000 0 0 0.4 0.4 {}
T {power-down
inverter} 730 1280 0 0 0.2 0.2 {}
T {power-down
inverter, drives
the pull-ups} 730 1520 0 0 0.2 0.2 {}
T {enable
inverter} 1130 1280 0 0 0.2 0.2 {}
T {enable of the
sense-to-gate
switch, its own
inverter so a
bench can open
it alone} 1130 1520 0 0 0.2 0.2 {}
T {complementary
enable} 1530 1280 0 0 0.2 0.2 {}
T {complementary
enable} 1530 1520 0 0 0.2 0.2 {}
T {Power-down pull-ups} 1800 1000 0 0 0.4 0.4 {}
T {pulls outp to vdda in
power-down, so the sense
capacitors keep their charge} 1860 1350 0 0 0.2 0.2 {}
T {pulls outn to vdda in
power-down, so the sense
capacitors keep their charge} 2160 1350 0 0 0.2 0.2 {}
T {pulls vctrl to vdda in
power-down, so the sense
capacitors keep their charge} 2460 1350 0 0 0.2 0.2 {}
T {pulls vgate to vdda in
power-down, so the sense
capacitors keep their charge} 2760 1350 0 0 0.2 0.2 {}
T {pulls vbp to vdda in
power-down, so the sense
capacitors keep their charge} 3060 1350 0 0 0.2 0.2 {}
T {Wake reset} 1800 1430 0 0 0.4 0.4 {}
T {puts outp
on vcm} 1900 1644 0 1 0.2 0.2 {}
T {twice the width for
equal on-resistance} 2200 1644 0 0 0.2 0.2 {}
T {puts outn
on vcm} 2550 1644 0 1 0.2 0.2 {}
T {as MWAKEPP} 2850 1644 0 0 0.2 0.2 {}
T {puts the sense
node on the load
replica bias} 3200 1644 0 1 0.2 0.2 {}
T {as MWAKEPP} 3500 1644 0 0 0.2 0.2 {}
N 300 -600 4100 -600 {}
N 300 900 4100 900 {}
N 600 -470 600 -600 {}
N 600 -440 500 -440 {}
N 500 -440 500 -600 {}
N 640 -440 660 -440 {}
N 660 -440 660 -380 {}
N 660 -380 600 -380 {}
N 600 -410 600 -380 {}
N 600 -380 600 -200 {}
N 600 -200 600 500 {}
N 600 -200 680 -200 {}
N 640 530 640 470 {}
N 600 530 500 530 {}
N 600 560 600 620 {}
N 600 620 600 680 {}
N 600 620 680 620 {}
N 640 710 660 710 {}
N 600 740 600 900 {}
N 600 710 500 710 {}
N 500 530 500 710 {}
N 500 710 500 900 {}
N 880 410 940 410 {}
N 940 410 940 470 {}
N 640 470 940 470 {}
N 940 470 980 470 {}
N 980 470 1020 470 {}
N 1020 470 1260 470 {}
N 1260 470 1510 470 {}
N 980 530 980 470 {}
N 1020 500 1020 470 {}
N 1020 560 1020 900 {}
N 1020 530 1120 530 {}
N 1120 530 1120 900 {}
N 1260 500 1260 470 {}
N 1220 530 1200 530 {}
N 1260 560 1260 900 {}
N 1260 530 1360 530 {}
N 1360 530 1360 900 {}
N 1380 -470 1380 -600 {}
N 1720 -470 1720 -600 {}
N 1380 -440 1280 -440 {}
N 1280 -440 1280 -600 {}
N 1720 -440 1820 -440 {}
N 1820 -440 1820 -600 {}
N 1420 -440 1550 -440 {}
N 1550 -440 1680 -440 {}
N 1380 -410 1380 -360 {}
N 1380 -360 1380 -260 {}
N 1380 -260 1380 300 {}
N 1720 -410 1720 -360 {}
N 1720 -360 1720 -260 {}
N 1720 -260 1720 300 {}
N 1380 -360 1520 -360 {}
N 1580 -360 1720 -360 {}
N 1380 -260 1300 -260 {}
N 1260 330 1340 330 {}
N 1760 330 1840 330 {}
N 1380 330 1550 330 {}
N 1550 330 1720 330 {}
N 1380 360 1380 430 {}
N 1380 430 1550 430 {}
N 1550 430 1720 430 {}
N 1720 430 1720 360 {}
N 1550 430 1550 500 {}
N 1510 530 1510 470 {}
N 1550 560 1550 615 {}
N 1550 615 1550 670 {}
N 1550 730 1550 900 {}
N 1550 700 1590 700 {}
N 1550 530 1650 530 {}
N 1650 530 1650 900 {}
N 1720 -260 2500 -260 {}
N 2500 -260 3100 -260 {}
N 3100 -260 4100 -260 {}
N 2400 780 2600 780 {}
N 2600 780 3100 780 {}
N 3100 780 4100 780 {}
N 2020 370 2020 350 {}
N 2020 350 2200 350 {}
N 2200 350 2380 350 {}
N 2380 350 2380 370 {}
N 2020 430 2020 450 {}
N 2020 450 2200 450 {}
N 2200 450 2380 450 {}
N 2380 450 2380 430 {}
N 2060 400 2080 400 {}
N 2340 400 2320 400 {}
N 2020 400 1920 400 {}
N 2380 400 2480 400 {}
N 2200 350 2200 260 {}
N 2200 260 2500 260 {}
N 2500 260 2600 260 {}
N 2600 260 3100 260 {}
N 2200 450 2200 490 {}
N 2500 -260 2500 -30 {}
N 2500 30 2500 260 {}
N 2600 260 2600 490 {}
N 2600 550 2600 780 {}
N 2960 -190 2960 -210 {}
N 2960 -210 3100 -210 {}
N 3100 -210 3240 -210 {}
N 3240 -210 3240 -190 {}
N 2960 -130 2960 -110 {}
N 2960 -110 3100 -110 {}
N 3100 -110 3240 -110 {}
N 3240 -110 3240 -130 {}
N 3000 -160 3020 -160 {}
N 3200 -160 3180 -160 {}
N 2960 -160 2860 -160 {}
N 3240 -160 3340 -160 {}
N 3100 -260 3100 -210 {}
N 3100 -110 3100 -70 {}
N 3100 -70 3100 -30 {}
N 2960 130 2960 110 {}
N 2960 110 3100 110 {}
N 3100 110 3240 110 {}
N 3240 110 3240 130 {}
N 2960 190 2960 210 {}
N 2960 210 3100 210 {}
N 3100 210 3240 210 {}
N 3240 210 3240 190 {}
N 3000 160 3020 160 {}
N 3200 160 3180 160 {}
N 2960 160 2860 160 {}
N 3240 160 3340 160 {}
N 3100 30 3100 70 {}
N 3100 70 3100 110 {}
N 3100 210 3100 260 {}
N 2960 330 2960 310 {}
N 2960 310 3100 310 {}
N 3100 310 3240 310 {}
N 3240 310 3240 330 {}
N 2960 390 2960 410 {}
N 2960 410 3100 410 {}
N 3100 410 3240 410 {}
N 3240 410 3240 390 {}
N 3000 360 3020 360 {}
N 3200 360 3180 360 {}
N 2960 360 2860 360 {}
N 3240 360 3340 360 {}
N 3100 260 3100 310 {}
N 3100 410 3100 450 {}
N 3100 450 3100 490 {}
N 2960 650 2960 630 {}
N 2960 630 3100 630 {}
N 3100 630 3240 630 {}
N 3240 630 3240 650 {}
N 2960 710 2960 730 {}
N 2960 730 3100 730 {}
N 3100 730 3240 730 {}
N 3240 730 3240 710 {}
N 3000 680 3020 680 {}
N 3200 680 3180 680 {}
N 2960 680 2860 680 {}
N 3240 680 3340 680 {}
N 3100 550 3100 590 {}
N 3100 590 3100 630 {}
N 3100 730 3100 780 {}
N 3610 -150 3610 -170 {}
N 3610 -170 3750 -170 {}
N 3750 -170 3890 -170 {}
N 3890 -170 3890 -150 {}
N 3610 -90 3610 -70 {}
N 3610 -70 3750 -70 {}
N 3750 -70 3890 -70 {}
N 3890 -70 3890 -90 {}
N 3650 -120 3670 -120 {}
N 3850 -120 3830 -120 {}
N 3610 -120 3510 -120 {}
N 3890 -120 3990 -120 {}
N 3100 -70 3610 -70 {}
N 3610 90 3610 70 {}
N 3610 70 3750 70 {}
N 3750 70 3890 70 {}
N 3890 70 3890 90 {}
N 3610 150 3610 170 {}
N 3610 170 3750 170 {}
N 3750 170 3890 170 {}
N 3890 170 3890 150 {}
N 3650 120 3670 120 {}
N 3850 120 3830 120 {}
N 3610 120 3510 120 {}
N 3890 120 3990 120 {}
N 3100 70 3610 70 {}
N 3610 370 3610 350 {}
N 3610 350 3750 350 {}
N 3750 350 3890 350 {}
N 3890 350 3890 370 {}
N 3610 430 3610 450 {}
N 3610 450 3750 450 {}
N 3750 450 3890 450 {}
N 3890 450 3890 430 {}
N 3650 400 3670 400 {}
N 3850 400 3830 400 {}
N 3610 400 3510 400 {}
N 3890 400 3990 400 {}
N 3100 450 3610 450 {}
N 3610 610 3610 590 {}
N 3610 590 3750 590 {}
N 3750 590 3890 590 {}
N 3890 590 3890 610 {}
N 3610 670 3610 690 {}
N 3610 690 3750 690 {}
N 3750 690 3890 690 {}
N 3890 690 3890 670 {}
N 3650 640 3670 640 {}
N 3850 640 3830 640 {}
N 3610 640 3510 640 {}
N 3890 640 3990 640 {}
N 3100 590 3610 590 {}
N 300 1100 3700 1100 {}
N 300 1800 3700 1800 {}
N 620 1270 620 1100 {}
N 620 1300 720 1300 {}
N 720 1300 720 1100 {}
N 620 1530 620 1800 {}
N 620 1500 720 1500 {}
N 720 1500 720 1800 {}
N 580 1300 580 1400 {}
N 580 1400 580 1500 {}
N 620 1330 620 1400 {}
N 620 1400 620 1470 {}
N 520 1400 580 1400 {}
N 620 1400 760 1400 {}
N 1020 1270 1020 1100 {}
N 1020 1300 1120 1300 {}
N 1120 1300 1120 1100 {}
N 1020 1530 1020 1800 {}
N 1020 1500 1120 1500 {}
N 1120 1500 1120 1800 {}
N 980 1300 980 1400 {}
N 980 1400 980 1500 {}
N 1020 1330 1020 1400 {}
N 1020 1400 1020 1470 {}
N 920 1400 980 1400 {}
N 1420 1270 1420 1100 {}
N 1420 1300 1520 1300 {}
N 1520 1300 1520 1100 {}
N 1420 1530 1420 1800 {}
N 1420 1500 1520 1500 {}
N 1520 1500 1520 1800 {}
N 1380 1300 1380 1400 {}
N 1380 1400 1380 1500 {}
N 1420 1330 1420 1400 {}
N 1420 1400 1420 1470 {}
N 1020 1400 1200 1400 {}
N 1200 1400 1380 1400 {}
N 1420 1400 1560 1400 {}
N 1920 1210 1920 1100 {}
N 1920 1240 2020 1240 {}
N 2020 1240 2020 1100 {}
N 1880 1240 1860 1240 {}
N 1920 1270 1920 1320 {}
N 2220 1210 2220 1100 {}
N 2220 1240 2320 1240 {}
N 2320 1240 2320 1100 {}
N 2180 1240 2160 1240 {}
N 2220 1270 2220 1320 {}
N 2520 1210 2520 1100 {}
N 2520 1240 2620 1240 {}
N 2620 1240 2620 1100 {}
N 2480 1240 2460 1240 {}
N 2520 1270 2520 1320 {}
N 2820 1210 2820 1100 {}
N 2820 1240 2920 1240 {}
N 2920 1240 2920 1100 {}
N 2780 1240 2760 1240 {}
N 2820 1270 2820 1320 {}
N 3120 1210 3120 1100 {}
N 3120 1240 3220 1240 {}
N 3220 1240 3220 1100 {}
N 3080 1240 3060 1240 {}
N 3120 1270 3120 1320 {}
N 1910 1570 1910 1550 {}
N 1910 1550 2050 1550 {}
N 2050 1550 2190 1550 {}
N 2190 1550 2190 1570 {}
N 1910 1630 1910 1650 {}
N 1910 1650 2050 1650 {}
N 2050 1650 2190 1650 {}
N 2190 1650 2190 1630 {}
N 1950 1600 1970 1600 {}
N 2150 1600 2130 1600 {}
N 1910 1600 1810 1600 {}
N 2190 1600 2290 1600 {}
N 2560 1570 2560 1550 {}
N 2560 1550 2700 1550 {}
N 2700 1550 2840 1550 {}
N 2840 1550 2840 1570 {}
N 2560 1630 2560 1650 {}
N 2560 1650 2700 1650 {}
N 2700 1650 2840 1650 {}
N 2840 1650 2840 1630 {}
N 2600 1600 2620 1600 {}
N 2800 1600 2780 1600 {}
N 2560 1600 2460 1600 {}
N 2840 1600 2940 1600 {}
N 3210 1570 3210 1550 {}
N 3210 1550 3350 1550 {}
N 3350 1550 3490 1550 {}
N 3490 1550 3490 1570 {}
N 3210 1630 3210 1650 {}
N 3210 1650 3350 1650 {}
N 3350 1650 3490 1650 {}
N 3490 1650 3490 1630 {}
N 3250 1600 3270 1600 {}
N 3450 1600 3430 1600 {}
N 3210 1600 3110 1600 {}
N 3490 1600 3590 1600 {}
C {ipin.sym} 1260 330 0 0 {name=p1 lab=inp}
C {ipin.sym} 1840 330 2 0 {name=p2 lab=inn}
C {opin.sym} 4100 -260 0 0 {name=p3 lab=outp}
C {opin.sym} 4100 780 0 0 {name=p4 lab=outn}
C {ipin.sym} 2700 -540 0 0 {name=p5 lab=vcm}
C {ipin.sym} 880 410 0 0 {name=p6 lab=ib}
C {ipin.sym} 2700 -490 0 0 {name=p7 lab=phi1}
C {ipin.sym} 2700 -440 0 0 {name=p8 lab=phi1_b}
C {ipin.sym} 2700 -390 0 0 {name=p9 lab=phi2}
C {ipin.sym} 2700 -340 0 0 {name=p10 lab=phi2_b}
C {ipin.sym} 520 1400 0 0 {name=p11 lab=pd}
C {ipin.sym} 1700 1560 0 0 {name=p14 lab=wake}
C {ipin.sym} 1700 1610 0 0 {name=p15 lab=wake_b}
C {iopin.sym} 300 -600 0 1 {name=p12 lab=vdda}
C {iopin.sym} 300 900 0 1 {name=p13 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MINV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=PINV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 530 0 0 {name=MBIAS l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 530 0 0 {name=MBIASOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1530 530 0 0 {name=MTAIL l=0.5u w=480u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 330 0 0 {name=MPAIR1 l=0.3u w=56u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 330 0 1 {name=MPAIR2 l=0.3u w=56u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -440 0 1 {name=MLOAD1 l=0.5u w=150u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -440 0 0 {name=MLOAD2 l=0.5u w=150u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1550 -360 1 0 {name=RLOAD w=1u l=65.91u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -440 0 1 {name=MREF l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 530 0 1 {name=MREFSINK l=0.5u w=11.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 400 0 1 {name=MSPLITN l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 400 2 1 {name=MSPLITP l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=MONN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1300 0 0 {name=MONP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MONBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=MONBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1240 0 0 {name=MOFFOUTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1240 0 0 {name=MOFFOUTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1240 0 0 {name=MOFFVCTRL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1240 0 0 {name=MOFFVGATE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1240 0 0 {name=MOFFVBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2500 0 0 0 {name=CSENSE1 model=cap_cmim w=8.06u l=8.06u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2600 520 2 0 {name=CSENSE2 model=cap_cmim w=8.06u l=8.06u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3100 0 0 0 {name=CSWITCH1 model=cap_cmim w=5.66u l=5.66u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3100 520 2 0 {name=CSWITCH2 model=cap_cmim w=5.66u l=5.66u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3630 -120 2 0 {name=MS1AN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3870 -120 0 0 {name=MS1AP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3630 120 0 1 {name=MS1BN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3870 120 2 1 {name=MS1BP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3630 640 0 1 {name=MS2AN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3870 640 2 1 {name=MS2AP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3630 400 2 0 {name=MS2BN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3870 400 0 0 {name=MS2BP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 -160 2 0 {name=MS3AN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 -160 0 0 {name=MS3AP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 160 0 1 {name=MS3BN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 160 2 1 {name=MS3BP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 680 0 1 {name=MS4AN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 680 2 1 {name=MS4AP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 360 2 0 {name=MS4BN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 360 0 0 {name=MS4BP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1930 1600 0 1 {name=MWAKEPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2170 1600 2 1 {name=MWAKEPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 1600 0 1 {name=MWAKENN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 1600 2 1 {name=MWAKENP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3230 1600 0 1 {name=MWAKECN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3470 1600 2 1 {name=MWAKECP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 710 0 1 {name=MREFON l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -200 0 1 {name=l1 lab=vbp}
C {lab_pin.sym} 680 620 0 1 {name=l2 lab=refsink}
C {lab_pin.sym} 660 710 0 1 {name=l3 lab=pdb}
C {lab_pin.sym} 1200 530 0 0 {name=l4 lab=pd}
C {lab_wire.sym} 1566 -440 0 0 {name=l5 lab=vgate}
C {lab_pin.sym} 1300 -260 0 0 {name=l6 lab=outn}
C {lab_wire.sym} 1566 330 0 0 {name=l7 lab=vssa}
C {lab_wire.sym} 1470 430 0 0 {name=l8 lab=tail}
C {lab_pin.sym} 2400 780 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 2080 400 0 1 {name=l10 lab=cmfbon}
C {lab_pin.sym} 2320 400 0 0 {name=l11 lab=cmfbon_b}
C {lab_pin.sym} 1920 400 0 0 {name=l12 lab=vssa}
C {lab_pin.sym} 2480 400 0 1 {name=l13 lab=vdda}
C {lab_wire.sym} 2430 260 0 0 {name=l14 lab=vctrl}
C {lab_pin.sym} 2200 490 0 1 {name=l15 lab=vgate}
C {lab_pin.sym} 3020 -160 0 1 {name=l16 lab=phi2}
C {lab_pin.sym} 3180 -160 0 0 {name=l17 lab=phi2_b}
C {lab_pin.sym} 2860 -160 0 0 {name=l18 lab=vssa}
C {lab_pin.sym} 3340 -160 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 3020 160 0 1 {name=l20 lab=phi2}
C {lab_pin.sym} 3180 160 0 0 {name=l21 lab=phi2_b}
C {lab_pin.sym} 2860 160 0 0 {name=l22 lab=vssa}
C {lab_pin.sym} 3340 160 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 3020 360 0 1 {name=l24 lab=phi2}
C {lab_pin.sym} 3180 360 0 0 {name=l25 lab=phi2_b}
C {lab_pin.sym} 2860 360 0 0 {name=l26 lab=vssa}
C {lab_pin.sym} 3340 360 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 3020 680 0 1 {name=l28 lab=phi2}
C {lab_pin.sym} 3180 680 0 0 {name=l29 lab=phi2_b}
C {lab_pin.sym} 2860 680 0 0 {name=l30 lab=vssa}
C {lab_pin.sym} 3340 680 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} 3670 -120 0 1 {name=l32 lab=phi1}
C {lab_pin.sym} 3830 -120 0 0 {name=l33 lab=phi1_b}
C {lab_pin.sym} 3510 -120 0 0 {name=l34 lab=vssa}
C {lab_pin.sym} 3990 -120 0 1 {name=l35 lab=vdda}
C {lab_wire.sym} 3400 -70 0 0 {name=l36 lab=a1}
C {lab_wire.sym} 3762 -170 0 0 {name=l37 lab=vcm}
C {lab_pin.sym} 3670 120 0 1 {name=l38 lab=phi1}
C {lab_pin.sym} 3830 120 0 0 {name=l39 lab=phi1_b}
C {lab_pin.sym} 3510 120 0 0 {name=l40 lab=vssa}
C {lab_pin.sym} 3990 120 0 1 {name=l41 lab=vdda}
C {lab_wire.sym} 3400 70 0 0 {name=l42 lab=b1}
C {lab_wire.sym} 3762 170 0 0 {name=l43 lab=vbp}
C {lab_pin.sym} 3670 400 0 1 {name=l44 lab=phi1}
C {lab_pin.sym} 3830 400 0 0 {name=l45 lab=phi1_b}
C {lab_pin.sym} 3510 400 0 0 {name=l46 lab=vssa}
C {lab_pin.sym} 3990 400 0 1 {name=l47 lab=vdda}
C {lab_wire.sym} 3400 450 0 0 {name=l48 lab=b2}
C {lab_wire.sym} 3762 350 0 0 {name=l49 lab=vbp}
C {lab_pin.sym} 3670 640 0 1 {name=l50 lab=phi1}
C {lab_pin.sym} 3830 640 0 0 {name=l51 lab=phi1_b}
C {lab_pin.sym} 3510 640 0 0 {name=l52 lab=vssa}
C {lab_pin.sym} 3990 640 0 1 {name=l53 lab=vdda}
C {lab_wire.sym} 3400 590 0 0 {name=l54 lab=a2}
C {lab_wire.sym} 3762 690 0 0 {name=l55 lab=vcm}
C {lab_pin.sym} 300 1100 0 0 {name=l56 lab=vdda}
C {lab_pin.sym} 300 1800 0 0 {name=l57 lab=vssa}
C {lab_pin.sym} 760 1400 0 1 {name=l58 lab=pdb}
C {lab_pin.sym} 920 1400 0 0 {name=l59 lab=pd}
C {lab_wire.sym} 1220 1400 0 0 {name=l60 lab=cmfbon}
C {lab_pin.sym} 1560 1400 0 1 {name=l61 lab=cmfbon_b}
C {lab_pin.sym} 1860 1240 0 0 {name=l62 lab=pdb}
C {lab_pin.sym} 1920 1320 0 1 {name=l63 lab=outp}
C {lab_pin.sym} 2160 1240 0 0 {name=l64 lab=pdb}
C {lab_pin.sym} 2220 1320 0 1 {name=l65 lab=outn}
C {lab_pin.sym} 2460 1240 0 0 {name=l66 lab=pdb}
C {lab_pin.sym} 2520 1320 0 1 {name=l67 lab=vctrl}
C {lab_pin.sym} 2760 1240 0 0 {name=l68 lab=pdb}
C {lab_pin.sym} 2820 1320 0 1 {name=l69 lab=vgate}
C {lab_pin.sym} 3060 1240 0 0 {name=l70 lab=pdb}
C {lab_pin.sym} 3120 1320 0 1 {name=l71 lab=vbp}
C {lab_pin.sym} 1970 1600 0 1 {name=l72 lab=wake}
C {lab_pin.sym} 2130 1600 0 0 {name=l73 lab=wake_b}
C {lab_pin.sym} 1810 1600 0 0 {name=l74 lab=vssa}
C {lab_pin.sym} 2290 1600 0 1 {name=l75 lab=vdda}
C {lab_wire.sym} 2062 1550 0 0 {name=l76 lab=outp}
C {lab_wire.sym} 2062 1650 0 0 {name=l77 lab=vcm}
C {lab_pin.sym} 2620 1600 0 1 {name=l78 lab=wake}
C {lab_pin.sym} 2780 1600 0 0 {name=l79 lab=wake_b}
C {lab_pin.sym} 2460 1600 0 0 {name=l80 lab=vssa}
C {lab_pin.sym} 2940 1600 0 1 {name=l81 lab=vdda}
C {lab_wire.sym} 2712 1550 0 0 {name=l82 lab=outn}
C {lab_wire.sym} 2712 1650 0 0 {name=l83 lab=vcm}
C {lab_pin.sym} 3270 1600 0 1 {name=l84 lab=wake}
C {lab_pin.sym} 3430 1600 0 0 {name=l85 lab=wake_b}
C {lab_pin.sym} 3110 1600 0 0 {name=l86 lab=vssa}
C {lab_pin.sym} 3590 1600 0 1 {name=l87 lab=vdda}
C {lab_wire.sym} 3362 1550 0 0 {name=l88 lab=vctrl}
C {lab_wire.sym} 3362 1650 0 0 {name=l89 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1530 700 0 0 {name=MTAILON l=0.13u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1510 700 0 0 {name=l_tailon_g lab=pdb}
C {lab_pin.sym} 1590 700 0 1 {name=l_tailon_b lab=vssa}
C {lab_pin.sym} 1550 615 0 1 {name=l_tailsrc lab=tailsrc}
T {tail off in power-down, where the
wide tail alone sank 1.3 uA
of pair leakage at fast_hot;
about 5 mV at 620 uA} 1600 720 0 0 0.2 0.2 {}
