v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 20 0 0 {name=p2 lab=inn}
C {opin.sym} -400 40 0 0 {name=p3 lab=outp}
C {opin.sym} -400 60 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 80 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 100 0 0 {name=p6 lab=ib}
C {ipin.sym} -400 120 0 0 {name=p7 lab=phi1}
C {ipin.sym} -400 140 0 0 {name=p8 lab=phi1_b}
C {ipin.sym} -400 160 0 0 {name=p9 lab=phi2}
C {ipin.sym} -400 180 0 0 {name=p10 lab=phi2_b}
C {ipin.sym} -400 200 0 0 {name=p11 lab=pd}
C {ipin.sym} -400 220 0 0 {name=p14 lab=wake}
C {ipin.sym} -400 240 0 0 {name=p15 lab=wake_b}
C {iopin.sym} -400 260 0 0 {name=p12 lab=vdda}
C {iopin.sym} -400 280 0 0 {name=p13 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MINV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {power-down inverter, drives the pull-ups} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=PINV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=pdb}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdda}
T {power-down inverter} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MBIAS l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=ib}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vssa}
T {bias diode, tail density, ratio 1 to 10 with the tail} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MBIASOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=ib}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vssa}
T {holds the bias line low in power-down} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MTAIL l=0.5u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vssa}
T {tail, about 180 uA at typical; wide, so that it stays saturated with the summing nodes below vcmi} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MPAIR1 l=1.0u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 520 230 0 1 {name=l23 lab=src1}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=vssa}
T {pair, drain half of a split-length device; twice the width of the source half for output resistance} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MPAIR1S l=1.0u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l25 lab=src1}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 1020 230 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 1020 200 0 1 {name=l28 lab=vssa}
T {pair, source half of the split-length device, near the triode edge} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MPAIR2 l=1.0u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 1480 200 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 1520 230 0 1 {name=l31 lab=src2}
C {lab_pin.sym} 1520 200 0 1 {name=l32 lab=vssa}
T {pair, drain half of a split-length device; twice the width of the source half for output resistance} 1560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MPAIR2S l=1.0u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=src2}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vssa}
T {pair, source half of the split-length device, near the triode edge} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MLOAD1 l=1.0u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=vgate}
C {lab_pin.sym} 520 370 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 520 400 0 1 {name=l40 lab=vdda}
T {load, gate driven by the common-mode feedback; 1.0 um for output resistance, which with the pair's sets the gain} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MLOAD2 l=1.0u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=vgate}
C {lab_pin.sym} 1020 370 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 1020 400 0 1 {name=l44 lab=vdda}
T {load, gate driven by the common-mode feedback; 1.0 um for output resistance, which with the pair's sets the gain} 1060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MREF l=1.0u w=12.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=vbp}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=vbp}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 20 600 0 1 {name=l50 lab=vdda}
T {load replica at load density, reference for the common-mode feedback} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MREFSINK l=0.5u w=19u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l51 lab=vbp}
C {lab_pin.sym} 480 600 0 0 {name=l52 lab=ib}
C {lab_pin.sym} 520 630 0 1 {name=l53 lab=refsink}
C {lab_pin.sym} 520 600 0 1 {name=l54 lab=vssa}
T {sinks the replica current, trimmed for its higher drain voltage} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MSPLITN l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l55 lab=vctrl}
C {lab_pin.sym} 980 600 0 0 {name=l56 lab=cmfbon}
C {lab_pin.sym} 1020 630 0 1 {name=l57 lab=vgate}
C {lab_pin.sym} 1020 600 0 1 {name=l58 lab=vssa}
T {joins the sense node to the load gates; opened in power-down and by the loop bench} 1060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MSPLITP l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l59 lab=vctrl}
C {lab_pin.sym} 1480 600 0 0 {name=l60 lab=cmfbon_b}
C {lab_pin.sym} 1520 570 0 1 {name=l61 lab=vgate}
C {lab_pin.sym} 1520 600 0 1 {name=l62 lab=vdda}
T {joins the sense node to the load gates} 1560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MONN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l63 lab=cmfbon}
C {lab_pin.sym} -20 800 0 0 {name=l64 lab=pd}
C {lab_pin.sym} 20 830 0 1 {name=l65 lab=vssa}
C {lab_pin.sym} 20 800 0 1 {name=l66 lab=vssa}
T {enable of the sense-to-gate switch, its own inverter so a bench can open it alone} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=MONP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 830 0 1 {name=l67 lab=cmfbon}
C {lab_pin.sym} 480 800 0 0 {name=l68 lab=pd}
C {lab_pin.sym} 520 770 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 520 800 0 1 {name=l70 lab=vdda}
T {enable inverter} 560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MONBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l71 lab=cmfbon_b}
C {lab_pin.sym} 980 800 0 0 {name=l72 lab=cmfbon}
C {lab_pin.sym} 1020 830 0 1 {name=l73 lab=vssa}
C {lab_pin.sym} 1020 800 0 1 {name=l74 lab=vssa}
T {complementary enable} 1060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MONBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 1 {name=l75 lab=cmfbon_b}
C {lab_pin.sym} 1480 800 0 0 {name=l76 lab=cmfbon}
C {lab_pin.sym} 1520 770 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 1520 800 0 1 {name=l78 lab=vdda}
T {complementary enable} 1560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MOFFOUTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l79 lab=outp}
C {lab_pin.sym} -20 1000 0 0 {name=l80 lab=pdb}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 20 1000 0 1 {name=l82 lab=vdda}
T {pulls outp to vdda in power-down, so the sense capacitors keep their charge} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=MOFFOUTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1030 0 1 {name=l83 lab=outn}
C {lab_pin.sym} 480 1000 0 0 {name=l84 lab=pdb}
C {lab_pin.sym} 520 970 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 520 1000 0 1 {name=l86 lab=vdda}
T {pulls outn to vdda in power-down, so the sense capacitors keep their charge} 560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MOFFVCTRL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 1 {name=l87 lab=vctrl}
C {lab_pin.sym} 980 1000 0 0 {name=l88 lab=pdb}
C {lab_pin.sym} 1020 970 0 1 {name=l89 lab=vdda}
C {lab_pin.sym} 1020 1000 0 1 {name=l90 lab=vdda}
T {pulls vctrl to vdda in power-down, so the sense capacitors keep their charge} 1060 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MOFFVGATE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 1 {name=l91 lab=vgate}
C {lab_pin.sym} 1480 1000 0 0 {name=l92 lab=pdb}
C {lab_pin.sym} 1520 970 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} 1520 1000 0 1 {name=l94 lab=vdda}
T {pulls vgate to vdda in power-down, so the sense capacitors keep their charge} 1560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MOFFVBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l95 lab=vbp}
C {lab_pin.sym} -20 1200 0 0 {name=l96 lab=pdb}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=vdda}
C {lab_pin.sym} 20 1200 0 1 {name=l98 lab=vdda}
T {pulls vbp to vdda in power-down, so the sense capacitors keep their charge} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1200 0 0 {name=CSENSE1 model=cap_cmim w=4.0u l=4.0u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l99 lab=outp}
C {lab_pin.sym} 500 1230 0 1 {name=l100 lab=vctrl}
T {sense capacitor, 25 fF} 560 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1200 0 0 {name=CSENSE2 model=cap_cmim w=4.0u l=4.0u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 1 {name=l101 lab=outn}
C {lab_pin.sym} 1000 1230 0 1 {name=l102 lab=vctrl}
T {sense capacitor} 1060 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1200 0 0 {name=CSWITCH1 model=cap_cmim w=3.1u l=3.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 1 {name=l103 lab=a1}
C {lab_pin.sym} 1500 1230 0 1 {name=l104 lab=b1}
T {switched capacitor, 15 fF, refreshed to vcm minus vbp in phi1} 1560 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CSWITCH2 model=cap_cmim w=3.1u l=3.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l105 lab=a2}
C {lab_pin.sym} 0 1430 0 1 {name=l106 lab=b2}
T {switched capacitor} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MS1AN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l107 lab=a1}
C {lab_pin.sym} 480 1400 0 0 {name=l108 lab=phi1}
C {lab_pin.sym} 520 1430 0 1 {name=l109 lab=vcm}
C {lab_pin.sym} 520 1400 0 1 {name=l110 lab=vssa}
T {transmission gate, minimum length for low charge injection} 560 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MS1AP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1430 0 1 {name=l111 lab=a1}
C {lab_pin.sym} 980 1400 0 0 {name=l112 lab=phi1_b}
C {lab_pin.sym} 1020 1370 0 1 {name=l113 lab=vcm}
C {lab_pin.sym} 1020 1400 0 1 {name=l114 lab=vdda}
T {twice the width for equal on-resistance} 1060 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MS1BN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l115 lab=b1}
C {lab_pin.sym} 1480 1400 0 0 {name=l116 lab=phi1}
C {lab_pin.sym} 1520 1430 0 1 {name=l117 lab=vbp}
C {lab_pin.sym} 1520 1400 0 1 {name=l118 lab=vssa}
T {transmission gate} 1560 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MS1BP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l119 lab=b1}
C {lab_pin.sym} -20 1600 0 0 {name=l120 lab=phi1_b}
C {lab_pin.sym} 20 1570 0 1 {name=l121 lab=vbp}
C {lab_pin.sym} 20 1600 0 1 {name=l122 lab=vdda}
T {twice the width for equal on-resistance} 60 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=MS2AN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l123 lab=a2}
C {lab_pin.sym} 480 1600 0 0 {name=l124 lab=phi1}
C {lab_pin.sym} 520 1630 0 1 {name=l125 lab=vcm}
C {lab_pin.sym} 520 1600 0 1 {name=l126 lab=vssa}
T {transmission gate} 560 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=MS2AP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 1 {name=l127 lab=a2}
C {lab_pin.sym} 980 1600 0 0 {name=l128 lab=phi1_b}
C {lab_pin.sym} 1020 1570 0 1 {name=l129 lab=vcm}
C {lab_pin.sym} 1020 1600 0 1 {name=l130 lab=vdda}
T {twice the width for equal on-resistance} 1060 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=MS2BN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l131 lab=b2}
C {lab_pin.sym} 1480 1600 0 0 {name=l132 lab=phi1}
C {lab_pin.sym} 1520 1630 0 1 {name=l133 lab=vbp}
C {lab_pin.sym} 1520 1600 0 1 {name=l134 lab=vssa}
T {transmission gate} 1560 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MS2BP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l135 lab=b2}
C {lab_pin.sym} -20 1800 0 0 {name=l136 lab=phi1_b}
C {lab_pin.sym} 20 1770 0 1 {name=l137 lab=vbp}
C {lab_pin.sym} 20 1800 0 1 {name=l138 lab=vdda}
T {twice the width for equal on-resistance} 60 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=MS3AN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l139 lab=a1}
C {lab_pin.sym} 480 1800 0 0 {name=l140 lab=phi2}
C {lab_pin.sym} 520 1830 0 1 {name=l141 lab=outp}
C {lab_pin.sym} 520 1800 0 1 {name=l142 lab=vssa}
T {transmission gate} 560 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=MS3AP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 1 {name=l143 lab=a1}
C {lab_pin.sym} 980 1800 0 0 {name=l144 lab=phi2_b}
C {lab_pin.sym} 1020 1770 0 1 {name=l145 lab=outp}
C {lab_pin.sym} 1020 1800 0 1 {name=l146 lab=vdda}
T {twice the width for equal on-resistance} 1060 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MS3BN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l147 lab=b1}
C {lab_pin.sym} 1480 1800 0 0 {name=l148 lab=phi2}
C {lab_pin.sym} 1520 1830 0 1 {name=l149 lab=vctrl}
C {lab_pin.sym} 1520 1800 0 1 {name=l150 lab=vssa}
T {transmission gate} 1560 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MS3BP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l151 lab=b1}
C {lab_pin.sym} -20 2000 0 0 {name=l152 lab=phi2_b}
C {lab_pin.sym} 20 1970 0 1 {name=l153 lab=vctrl}
C {lab_pin.sym} 20 2000 0 1 {name=l154 lab=vdda}
T {twice the width for equal on-resistance} 60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2000 0 0 {name=MS4AN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l155 lab=a2}
C {lab_pin.sym} 480 2000 0 0 {name=l156 lab=phi2}
C {lab_pin.sym} 520 2030 0 1 {name=l157 lab=outn}
C {lab_pin.sym} 520 2000 0 1 {name=l158 lab=vssa}
T {transmission gate} 560 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2000 0 0 {name=MS4AP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2030 0 1 {name=l159 lab=a2}
C {lab_pin.sym} 980 2000 0 0 {name=l160 lab=phi2_b}
C {lab_pin.sym} 1020 1970 0 1 {name=l161 lab=outn}
C {lab_pin.sym} 1020 2000 0 1 {name=l162 lab=vdda}
T {twice the width for equal on-resistance} 1060 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=MS4BN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l163 lab=b2}
C {lab_pin.sym} 1480 2000 0 0 {name=l164 lab=phi2}
C {lab_pin.sym} 1520 2030 0 1 {name=l165 lab=vctrl}
C {lab_pin.sym} 1520 2000 0 1 {name=l166 lab=vssa}
T {transmission gate} 1560 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MS4BP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l167 lab=b2}
C {lab_pin.sym} -20 2200 0 0 {name=l168 lab=phi2_b}
C {lab_pin.sym} 20 2170 0 1 {name=l169 lab=vctrl}
C {lab_pin.sym} 20 2200 0 1 {name=l170 lab=vdda}
T {twice the width for equal on-resistance} 60 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2200 0 0 {name=MWAKEPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2170 0 1 {name=lwMWAKEPNd lab=outp}
C {lab_pin.sym} 480 2200 0 0 {name=lwMWAKEPNg lab=wake}
C {lab_pin.sym} 520 2230 0 1 {name=lwMWAKEPNs lab=vcm}
C {lab_pin.sym} 520 2200 0 1 {name=lwMWAKEPNb lab=vssa}
T {wake reset, puts outp on vcm} 560 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2200 0 0 {name=MWAKEPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2230 0 1 {name=lwMWAKEPPd lab=outp}
C {lab_pin.sym} 980 2200 0 0 {name=lwMWAKEPPg lab=wake_b}
C {lab_pin.sym} 1020 2170 0 1 {name=lwMWAKEPPs lab=vcm}
C {lab_pin.sym} 1020 2200 0 1 {name=lwMWAKEPPb lab=vdda}
T {wake reset, twice the width for equal on-resistance} 1060 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2200 0 0 {name=MWAKENN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 1 {name=lwMWAKENNd lab=outn}
C {lab_pin.sym} 1480 2200 0 0 {name=lwMWAKENNg lab=wake}
C {lab_pin.sym} 1520 2230 0 1 {name=lwMWAKENNs lab=vcm}
C {lab_pin.sym} 1520 2200 0 1 {name=lwMWAKENNb lab=vssa}
T {wake reset, puts outn on vcm} 1560 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MWAKENP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=lwMWAKENPd lab=outn}
C {lab_pin.sym} -20 2400 0 0 {name=lwMWAKENPg lab=wake_b}
C {lab_pin.sym} 20 2370 0 1 {name=lwMWAKENPs lab=vcm}
C {lab_pin.sym} 20 2400 0 1 {name=lwMWAKENPb lab=vdda}
T {wake reset} 60 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2400 0 0 {name=MWAKECN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2370 0 1 {name=lwMWAKECNd lab=vctrl}
C {lab_pin.sym} 480 2400 0 0 {name=lwMWAKECNg lab=wake}
C {lab_pin.sym} 520 2430 0 1 {name=lwMWAKECNs lab=vbp}
C {lab_pin.sym} 520 2400 0 1 {name=lwMWAKECNb lab=vssa}
T {wake reset, puts the sense node on the load replica bias} 560 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=MWAKECP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2430 0 1 {name=lwMWAKECPd lab=vctrl}
C {lab_pin.sym} 980 2400 0 0 {name=lwMWAKECPg lab=wake_b}
C {lab_pin.sym} 1020 2370 0 1 {name=lwMWAKECPs lab=vbp}
C {lab_pin.sym} 1020 2400 0 1 {name=lwMWAKECPb lab=vdda}
T {wake reset} 1060 2440 0 0 0.2 0.2 {}
T {============================================================} -400 -80 0 0 0.3 0.3 {}
T {ota2.sch    second integrator OTA} -400 -110 0 0 0.3 0.3 {}
T {============================================================} -400 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=MREFON l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 1 {name=lrefon_d lab=refsink}
C {lab_pin.sym} 1480 2400 0 0 {name=lrefon_g lab=pdb}
C {lab_pin.sym} 1520 2430 0 1 {name=lrefon_s lab=vssa}
C {lab_pin.sym} 1520 2400 0 1 {name=lrefon_b lab=vssa}
T {opens the replica sink in power-down, where its full drain voltage leaked 0.7 uA at fast_hot; 4 um drops about 2 mV} 1560 2440 0 0 0.2 0.2 {}
