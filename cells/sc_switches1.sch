v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=ap}
C {iopin.sym} -400 20 0 0 {name=p2 lab=an}
C {iopin.sym} -400 40 0 0 {name=p3 lab=bp}
C {iopin.sym} -400 60 0 0 {name=p4 lab=bn}
C {iopin.sym} -400 80 0 0 {name=p5 lab=sp}
C {iopin.sym} -400 100 0 0 {name=p6 lab=sn}
C {iopin.sym} -400 120 0 0 {name=p7 lab=vcmi}
C {iopin.sym} -400 140 0 0 {name=p8 lab=vcm}
C {iopin.sym} -400 160 0 0 {name=p9 lab=refp}
C {iopin.sym} -400 180 0 0 {name=p10 lab=refn}
C {ipin.sym} -400 200 0 0 {name=p11 lab=y}
C {ipin.sym} -400 220 0 0 {name=p12 lab=y_b}
C {ipin.sym} -400 240 0 0 {name=p13 lab=phi1}
C {ipin.sym} -400 260 0 0 {name=p14 lab=phi1_b}
C {ipin.sym} -400 280 0 0 {name=p15 lab=phi1z}
C {ipin.sym} -400 300 0 0 {name=p16 lab=phi1z_b}
C {ipin.sym} -400 320 0 0 {name=p17 lab=phi2}
C {ipin.sym} -400 340 0 0 {name=p18 lab=phi2_b}
C {ipin.sym} -400 360 0 0 {name=p19 lab=phi2d}
C {ipin.sym} -400 380 0 0 {name=p20 lab=phi2d_b}
C {ipin.sym} -400 400 0 0 {name=p23 lab=wake}
C {ipin.sym} -400 420 0 0 {name=p24 lab=wake_b}
C {ipin.sym} -400 440 0 0 {name=p25 lab=pd}
C {iopin.sym} -400 460 0 0 {name=p21 lab=vdda}
C {iopin.sym} -400 480 0 0 {name=p22 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN_bottom_p l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=bp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=phi1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vcmi}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {TG at vcmi, where the PMOS carries most, 160 ohm at slow_hot and 210 ohm at slow_cold} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP_bottom_p l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=bp}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=phi1_b}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=vcmi}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdda}
T {PMOS half of the same gate, conducts the upper levels} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN_bottom_n l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=bn}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=phi1}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=vcmi}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vssa}
T {TG at vcmi, where the PMOS carries most, 160 ohm at slow_hot and 210 ohm at slow_cold} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP_bottom_n l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l13 lab=bn}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=phi1_b}
C {lab_pin.sym} 1520 -30 0 1 {name=l15 lab=vcmi}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vdda}
T {PMOS half of the same gate, conducts the upper levels} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN_transfer_p l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=bp}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=phi2}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=sp}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vssa}
T {TG at vcmi, 160 ohm at slow_hot, in series with the reference switch its pole with Cs1 is near 1.4 GHz} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MP_transfer_p l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l21 lab=bp}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=phi2_b}
C {lab_pin.sym} 520 170 0 1 {name=l23 lab=sp}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=vdda}
T {PMOS half of the same gate, conducts the upper levels} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN_transfer_n l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l25 lab=bn}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=phi2}
C {lab_pin.sym} 1020 230 0 1 {name=l27 lab=sn}
C {lab_pin.sym} 1020 200 0 1 {name=l28 lab=vssa}
T {TG at vcmi, 160 ohm at slow_hot, in series with the reference switch its pole with Cs1 is near 1.4 GHz} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MP_transfer_n l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l29 lab=bn}
C {lab_pin.sym} 1480 200 0 0 {name=l30 lab=phi2_b}
C {lab_pin.sym} 1520 170 0 1 {name=l31 lab=sn}
C {lab_pin.sym} 1520 200 0 1 {name=l32 lab=vdda}
T {PMOS half of the same gate, conducts the upper levels} 1560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN_zero_p l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=ap}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=phi1z}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=vcm}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vssa}
T {TG at vcm = 0.6 V, where both halves are weak at 1.08 V, 1.1 kohm at slow_cold settles Cs1 to 0.01% in calibration} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MP_zero_p l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=l37 lab=ap}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=phi1z_b}
C {lab_pin.sym} 520 370 0 1 {name=l39 lab=vcm}
C {lab_pin.sym} 520 400 0 1 {name=l40 lab=vdda}
T {PMOS half of the same gate, conducts the upper levels} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MN_zero_n l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l41 lab=an}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=phi1z}
C {lab_pin.sym} 1020 430 0 1 {name=l43 lab=vcm}
C {lab_pin.sym} 1020 400 0 1 {name=l44 lab=vssa}
T {TG at vcm = 0.6 V, where both halves are weak at 1.08 V, 1.1 kohm at slow_cold settles Cs1 to 0.01% in calibration} 1060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MP_zero_n l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=l45 lab=an}
C {lab_pin.sym} 1480 400 0 0 {name=l46 lab=phi1z_b}
C {lab_pin.sym} 1520 370 0 1 {name=l47 lab=vcm}
C {lab_pin.sym} 1520 400 0 1 {name=l48 lab=vdda}
T {PMOS half of the same gate, conducts the upper levels} 1560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP_ref_ap l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=ap}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=up_b}
C {lab_pin.sym} 20 570 0 1 {name=l51 lab=refp}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdda}
T {refp = 0.9 V needs only a PMOS, 130 ohm at slow_hot} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MN_ref_an l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l53 lab=an}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=up}
C {lab_pin.sym} 520 630 0 1 {name=l55 lab=refn}
C {lab_pin.sym} 520 600 0 1 {name=l56 lab=vssa}
T {refn = 0.3 V needs only an NMOS, 140 ohm at slow_hot, 150 ohm at slow_cold} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MN_ref_ap l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l57 lab=ap}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=down}
C {lab_pin.sym} 1020 630 0 1 {name=l59 lab=refn}
C {lab_pin.sym} 1020 600 0 1 {name=l60 lab=vssa}
T {refn = 0.3 V needs only an NMOS, 140 ohm at slow_hot, 150 ohm at slow_cold} 1060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MP_ref_an l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l61 lab=an}
C {lab_pin.sym} 1480 600 0 0 {name=l62 lab=down_b}
C {lab_pin.sym} 1520 570 0 1 {name=l63 lab=refp}
C {lab_pin.sym} 1520 600 0 1 {name=l64 lab=vdda}
T {refp = 0.9 V needs only a PMOS, 130 ohm at slow_hot} 1560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNA_up_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=up_b}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=phi2d}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=up_b_stack}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=vssa}
T {y AND phi2d, active low, drives 47 fF of PMOS gate} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MNB_up_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l69 lab=up_b_stack}
C {lab_pin.sym} 480 800 0 0 {name=l70 lab=y}
C {lab_pin.sym} 520 830 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 520 800 0 1 {name=l72 lab=vssa}
T {lower device of the NAND stack, same width} 560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MPA_up_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 1 {name=l73 lab=up_b}
C {lab_pin.sym} 980 800 0 0 {name=l74 lab=phi2d}
C {lab_pin.sym} 1020 770 0 1 {name=l75 lab=vdda}
C {lab_pin.sym} 1020 800 0 1 {name=l76 lab=vdda}
T {NAND pull-up, one per input} 1060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MPB_up_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 1 {name=l77 lab=up_b}
C {lab_pin.sym} 1480 800 0 0 {name=l78 lab=y}
C {lab_pin.sym} 1520 770 0 1 {name=l79 lab=vdda}
C {lab_pin.sym} 1520 800 0 1 {name=l80 lab=vdda}
T {NAND pull-up, one per input} 1560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNA_up l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=up}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=phi2d_b}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=vssa}
T {y AND phi2d, active high, drives 27 fF of NMOS gate} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MNB_up l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l85 lab=up}
C {lab_pin.sym} 480 1000 0 0 {name=l86 lab=y_b}
C {lab_pin.sym} 520 1030 0 1 {name=l87 lab=vssa}
C {lab_pin.sym} 520 1000 0 1 {name=l88 lab=vssa}
T {NOR pull-down, one per input} 560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MPA_up l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 1 {name=l89 lab=up}
C {lab_pin.sym} 980 1000 0 0 {name=l90 lab=phi2d_b}
C {lab_pin.sym} 1020 970 0 1 {name=l91 lab=up_stack}
C {lab_pin.sym} 1020 1000 0 1 {name=l92 lab=vdda}
T {NOR series pull-up, wide to balance the stack} 1060 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MPB_up l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 1 {name=l93 lab=up_stack}
C {lab_pin.sym} 1480 1000 0 0 {name=l94 lab=y_b}
C {lab_pin.sym} 1520 970 0 1 {name=l95 lab=vdda}
C {lab_pin.sym} 1520 1000 0 1 {name=l96 lab=vdda}
T {NOR series pull-up, same width} 1560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNA_down_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=down_b}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=phi2d}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=down_b_stack}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=vssa}
T {y_b AND phi2d, active low, drives 47 fF of PMOS gate} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MNB_down_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l101 lab=down_b_stack}
C {lab_pin.sym} 480 1200 0 0 {name=l102 lab=y_b}
C {lab_pin.sym} 520 1230 0 1 {name=l103 lab=vssa}
C {lab_pin.sym} 520 1200 0 1 {name=l104 lab=vssa}
T {lower device of the NAND stack, same width} 560 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MPA_down_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 1 {name=l105 lab=down_b}
C {lab_pin.sym} 980 1200 0 0 {name=l106 lab=phi2d}
C {lab_pin.sym} 1020 1170 0 1 {name=l107 lab=vdda}
C {lab_pin.sym} 1020 1200 0 1 {name=l108 lab=vdda}
T {NAND pull-up, one per input} 1060 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MPB_down_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 1 {name=l109 lab=down_b}
C {lab_pin.sym} 1480 1200 0 0 {name=l110 lab=y_b}
C {lab_pin.sym} 1520 1170 0 1 {name=l111 lab=vdda}
C {lab_pin.sym} 1520 1200 0 1 {name=l112 lab=vdda}
T {NAND pull-up, one per input} 1560 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNA_down l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l113 lab=down}
C {lab_pin.sym} -20 1400 0 0 {name=l114 lab=phi2d_b}
C {lab_pin.sym} 20 1430 0 1 {name=l115 lab=vssa}
C {lab_pin.sym} 20 1400 0 1 {name=l116 lab=vssa}
T {y_b AND phi2d, active high, drives 27 fF of NMOS gate} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MNB_down l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l117 lab=down}
C {lab_pin.sym} 480 1400 0 0 {name=l118 lab=y}
C {lab_pin.sym} 520 1430 0 1 {name=l119 lab=vssa}
C {lab_pin.sym} 520 1400 0 1 {name=l120 lab=vssa}
T {NOR pull-down, one per input} 560 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MPA_down l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1430 0 1 {name=l121 lab=down}
C {lab_pin.sym} 980 1400 0 0 {name=l122 lab=phi2d_b}
C {lab_pin.sym} 1020 1370 0 1 {name=l123 lab=down_stack}
C {lab_pin.sym} 1020 1400 0 1 {name=l124 lab=vdda}
T {NOR series pull-up, wide to balance the stack} 1060 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=MPB_down l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1430 0 1 {name=l125 lab=down_stack}
C {lab_pin.sym} 1480 1400 0 0 {name=l126 lab=y}
C {lab_pin.sym} 1520 1370 0 1 {name=l127 lab=vdda}
C {lab_pin.sym} 1520 1400 0 1 {name=l128 lab=vdda}
T {NOR series pull-up, same width} 1560 1440 0 0 0.2 0.2 {}
T {============================================================
sc_switches1.sch    stage-1 sampling, transfer and reference switches
============================================================} -400 -260 0 0 0.4 0.4 {}
T {Bottom-plate switches, phi1} 2100 0 0 0 0.5 0.5 {}
T {Transfer switches, phi2} 2100 200 0 0 0.5 0.5 {}
T {Calibration switches, phi1z} 2100 400 0 0 0.5 0.5 {}
T {Reference switches, phi2d} 2100 600 0 0 0.5 0.5 {}
T {Reference select, y and phi2d} 2100 800 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN_wake_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=lwk1d lab=sp}
C {lab_pin.sym} -20 1600 0 0 {name=lwk1g lab=wake}
C {lab_pin.sym} 20 1630 0 1 {name=lwk1s lab=vcmi}
C {lab_pin.sym} 20 1600 0 1 {name=lwk1b lab=vssa}
T {wake reset, puts the summing node on vcmi} 60 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1600 0 0 {name=MP_wake_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1630 0 1 {name=lwk2d lab=sp}
C {lab_pin.sym} 480 1600 0 0 {name=lwk2g lab=wake_b}
C {lab_pin.sym} 520 1570 0 1 {name=lwk2s lab=vcmi}
C {lab_pin.sym} 520 1600 0 1 {name=lwk2b lab=vdda}
T {PMOS half of the same gate} 560 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=MN_wake_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=lwk3d lab=sn}
C {lab_pin.sym} 980 1600 0 0 {name=lwk3g lab=wake}
C {lab_pin.sym} 1020 1630 0 1 {name=lwk3s lab=vcmi}
C {lab_pin.sym} 1020 1600 0 1 {name=lwk3b lab=vssa}
T {wake reset, puts the summing node on vcmi} 1060 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MP_wake_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1630 0 1 {name=lwk4d lab=sn}
C {lab_pin.sym} 1480 1600 0 0 {name=lwk4g lab=wake_b}
C {lab_pin.sym} 1520 1570 0 1 {name=lwk4s lab=vcmi}
C {lab_pin.sym} 1520 1600 0 1 {name=lwk4b lab=vdda}
T {PMOS half of the same gate} 1560 1640 0 0 0.2 0.2 {}
T {Wake reset, summing nodes on vcmi} 2100 1600 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MP_hold_p l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=lhold1s lab=refp}
C {lab_pin.sym} -20 1800 0 0 {name=lhold1g lab=wake_b}
C {lab_pin.sym} 20 1830 0 1 {name=lhold1d lab=hold_p}
C {lab_pin.sym} 20 1800 0 1 {name=lhold1b lab=vdda}
T {wake hold of vcm from refp, three times the NMOS width for equal on-resistance at 0.9 V} 60 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1800 0 0 {name=R_hold_p w=2u l=4u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1770 0 1 {name=lhold2p lab=hold_p}
C {lab_pin.sym} 500 1830 0 1 {name=lhold2m lab=vcm}
T {about 560 ohm, ten times the switch, so switch spread moves vcm by a few mV} 560 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1800 0 0 {name=R_hold_n w=2u l=4u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1770 0 1 {name=lhold3p lab=vcm}
C {lab_pin.sym} 1000 1830 0 1 {name=lhold3m lab=hold_n}
T {same as the refp side, so the hold sits at the ladder's midpoint} 1060 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MN_hold_n l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=lhold4d lab=hold_n}
C {lab_pin.sym} 1480 1800 0 0 {name=lhold4g lab=wake}
C {lab_pin.sym} 1520 1830 0 1 {name=lhold4s lab=refn}
C {lab_pin.sym} 1520 1800 0 1 {name=lhold4b lab=vssa}
T {wake hold of vcm to refn, about 60 ohm at 0.9 V of gate drive} 1560 1840 0 0 0.2 0.2 {}
T {Wake hold of vcm, about 300 ohm while the OTA outputs sit on it} 2100 1800 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MN_off_sp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=loff0d lab=sp}
C {lab_pin.sym} -20 2000 0 0 {name=loff0g lab=pd}
C {lab_pin.sym} 20 2030 0 1 {name=loff0s lab=vcmi}
C {lab_pin.sym} 20 2000 0 1 {name=loff0b lab=vssa}
T {holds the summing node on vcmi, which bias grounds in power-down, so the OTA pair stays off} 60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2000 0 0 {name=MN_off_sn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=loff1d lab=sn}
C {lab_pin.sym} 480 2000 0 0 {name=loff1g lab=pd}
C {lab_pin.sym} 520 2030 0 1 {name=loff1s lab=vcmi}
C {lab_pin.sym} 520 2000 0 1 {name=loff1b lab=vssa}
T {same for the other summing node} 560 2040 0 0 0.2 0.2 {}
T {Power-down hold of the summing nodes} 2100 2000 0 0 0.5 0.5 {}
