v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=v1p}
C {iopin.sym} -400 20 0 0 {name=p2 lab=v1n}
C {iopin.sym} -400 40 0 0 {name=p3 lab=xap}
C {iopin.sym} -400 60 0 0 {name=p4 lab=xan}
C {iopin.sym} -400 80 0 0 {name=p5 lab=xbp}
C {iopin.sym} -400 100 0 0 {name=p6 lab=xbn}
C {iopin.sym} -400 120 0 0 {name=p7 lab=xdp}
C {iopin.sym} -400 140 0 0 {name=p8 lab=xdn}
C {iopin.sym} -400 160 0 0 {name=p9 lab=b2p}
C {iopin.sym} -400 180 0 0 {name=p10 lab=b2n}
C {iopin.sym} -400 200 0 0 {name=p11 lab=s2p}
C {iopin.sym} -400 220 0 0 {name=p12 lab=s2n}
C {iopin.sym} -400 240 0 0 {name=p13 lab=vcmi}
C {iopin.sym} -400 260 0 0 {name=p14 lab=vcm}
C {iopin.sym} -400 280 0 0 {name=p15 lab=refp}
C {iopin.sym} -400 300 0 0 {name=p16 lab=refn}
C {ipin.sym} -400 320 0 0 {name=p17 lab=y1}
C {ipin.sym} -400 340 0 0 {name=p18 lab=y1_b}
C {ipin.sym} -400 360 0 0 {name=p19 lab=y2}
C {ipin.sym} -400 380 0 0 {name=p20 lab=y2_b}
C {ipin.sym} -400 400 0 0 {name=p21 lab=phi1}
C {ipin.sym} -400 420 0 0 {name=p22 lab=phi1_b}
C {ipin.sym} -400 440 0 0 {name=p23 lab=phi1d}
C {ipin.sym} -400 460 0 0 {name=p24 lab=phi1d_b}
C {ipin.sym} -400 480 0 0 {name=p25 lab=phi2}
C {ipin.sym} -400 500 0 0 {name=p26 lab=phi2_b}
C {ipin.sym} -400 520 0 0 {name=p27 lab=phi2d}
C {ipin.sym} -400 540 0 0 {name=p28 lab=phi2d_b}
C {ipin.sym} -400 560 0 0 {name=p31 lab=wake}
C {ipin.sym} -400 580 0 0 {name=p32 lab=wake_b}
C {ipin.sym} -400 600 0 0 {name=p33 lab=pd}
C {iopin.sym} -400 620 0 0 {name=p29 lab=vdda}
C {iopin.sym} -400 640 0 0 {name=p30 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN_sample_p l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=xap}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=phi1d}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=v1p}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {TG over 0.3 to 0.9 V, 2.2 kohm worst at mid-rail and slow_cold, tau 0.22 ns with C2a} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP_sample_p l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=xap}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=phi1d_b}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=v1p}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdda}
T {PMOS half of the same gate, conducts the upper levels} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN_reset_ap l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=xap}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=phi2d}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=vcm}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vssa}
T {TG at vcm, 4.3 kohm at slow_cold, tau 0.43 ns with C2a = 0.1 pF} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP_reset_ap l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l13 lab=xap}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=phi2d_b}
C {lab_pin.sym} 1520 -30 0 1 {name=l15 lab=vcm}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vdda}
T {PMOS half of the same gate, conducts the upper levels} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN_sample_n l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=xan}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=phi1d}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=v1n}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vssa}
T {TG over 0.3 to 0.9 V, 2.2 kohm worst at mid-rail and slow_cold, tau 0.22 ns with C2a} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MP_sample_n l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l21 lab=xan}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=phi1d_b}
C {lab_pin.sym} 520 170 0 1 {name=l23 lab=v1n}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=vdda}
T {PMOS half of the same gate, conducts the upper levels} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN_reset_an l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l25 lab=xan}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=phi2d}
C {lab_pin.sym} 1020 230 0 1 {name=l27 lab=vcm}
C {lab_pin.sym} 1020 200 0 1 {name=l28 lab=vssa}
T {TG at vcm, 4.3 kohm at slow_cold, tau 0.43 ns with C2a = 0.1 pF} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MP_reset_an l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l29 lab=xan}
C {lab_pin.sym} 1480 200 0 0 {name=l30 lab=phi2d_b}
C {lab_pin.sym} 1520 170 0 1 {name=l31 lab=vcm}
C {lab_pin.sym} 1520 200 0 1 {name=l32 lab=vdda}
T {PMOS half of the same gate, conducts the upper levels} 1560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN_reset_bp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=xbp}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=phi1d}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=vcm}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vssa}
T {TG at vcm, 8.7 kohm at slow_cold, tau 0.44 ns with 0.05 pF} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MP_reset_bp l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=l37 lab=xbp}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=phi1d_b}
C {lab_pin.sym} 520 370 0 1 {name=l39 lab=vcm}
C {lab_pin.sym} 520 400 0 1 {name=l40 lab=vdda}
T {PMOS half of the same gate, conducts the upper levels} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MN_reset_bn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l41 lab=xbn}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=phi1d}
C {lab_pin.sym} 1020 430 0 1 {name=l43 lab=vcm}
C {lab_pin.sym} 1020 400 0 1 {name=l44 lab=vssa}
T {TG at vcm, 8.7 kohm at slow_cold, tau 0.44 ns with 0.05 pF} 1060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MP_reset_bn l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=l45 lab=xbn}
C {lab_pin.sym} 1480 400 0 0 {name=l46 lab=phi1d_b}
C {lab_pin.sym} 1520 370 0 1 {name=l47 lab=vcm}
C {lab_pin.sym} 1520 400 0 1 {name=l48 lab=vdda}
T {PMOS half of the same gate, conducts the upper levels} 1560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN_reset_dp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=xdp}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=phi1d}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vcm}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vssa}
T {TG at vcm, 8.7 kohm at slow_cold, tau 0.44 ns with 0.05 pF} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MP_reset_dp l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l53 lab=xdp}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=phi1d_b}
C {lab_pin.sym} 520 570 0 1 {name=l55 lab=vcm}
C {lab_pin.sym} 520 600 0 1 {name=l56 lab=vdda}
T {PMOS half of the same gate, conducts the upper levels} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MN_reset_dn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l57 lab=xdn}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=phi1d}
C {lab_pin.sym} 1020 630 0 1 {name=l59 lab=vcm}
C {lab_pin.sym} 1020 600 0 1 {name=l60 lab=vssa}
T {TG at vcm, 8.7 kohm at slow_cold, tau 0.44 ns with 0.05 pF} 1060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MP_reset_dn l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l61 lab=xdn}
C {lab_pin.sym} 1480 600 0 0 {name=l62 lab=phi1d_b}
C {lab_pin.sym} 1520 570 0 1 {name=l63 lab=vcm}
C {lab_pin.sym} 1520 600 0 1 {name=l64 lab=vdda}
T {PMOS half of the same gate, conducts the upper levels} 1560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP_ref_bp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l65 lab=xbp}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=y1_up_b}
C {lab_pin.sym} 20 770 0 1 {name=l67 lab=refp}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=vdda}
T {refp on 0.05 pF, 1.1 kohm worst, tau 55 ps} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MN_ref_bn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l69 lab=xbn}
C {lab_pin.sym} 480 800 0 0 {name=l70 lab=y1_up}
C {lab_pin.sym} 520 830 0 1 {name=l71 lab=refn}
C {lab_pin.sym} 520 800 0 1 {name=l72 lab=vssa}
T {refn on 0.05 pF, 1.4 kohm worst, tau 70 ps} 560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MN_ref_bp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l73 lab=xbp}
C {lab_pin.sym} 980 800 0 0 {name=l74 lab=y1_down}
C {lab_pin.sym} 1020 830 0 1 {name=l75 lab=refn}
C {lab_pin.sym} 1020 800 0 1 {name=l76 lab=vssa}
T {refn on 0.05 pF, 1.4 kohm worst, tau 70 ps} 1060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MP_ref_bn l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 1 {name=l77 lab=xbn}
C {lab_pin.sym} 1480 800 0 0 {name=l78 lab=y1_down_b}
C {lab_pin.sym} 1520 770 0 1 {name=l79 lab=refp}
C {lab_pin.sym} 1520 800 0 1 {name=l80 lab=vdda}
T {refp on 0.05 pF, 1.1 kohm worst, tau 55 ps} 1560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP_ref_dp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l81 lab=xdp}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=y2_up_b}
C {lab_pin.sym} 20 970 0 1 {name=l83 lab=refp}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=vdda}
T {refp on 0.05 pF, 1.1 kohm worst, tau 55 ps} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MN_ref_dn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l85 lab=xdn}
C {lab_pin.sym} 480 1000 0 0 {name=l86 lab=y2_up}
C {lab_pin.sym} 520 1030 0 1 {name=l87 lab=refn}
C {lab_pin.sym} 520 1000 0 1 {name=l88 lab=vssa}
T {refn on 0.05 pF, 1.4 kohm worst, tau 70 ps} 560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MN_ref_dp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l89 lab=xdp}
C {lab_pin.sym} 980 1000 0 0 {name=l90 lab=y2_down}
C {lab_pin.sym} 1020 1030 0 1 {name=l91 lab=refn}
C {lab_pin.sym} 1020 1000 0 1 {name=l92 lab=vssa}
T {refn on 0.05 pF, 1.4 kohm worst, tau 70 ps} 1060 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MP_ref_dn l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 1 {name=l93 lab=xdn}
C {lab_pin.sym} 1480 1000 0 0 {name=l94 lab=y2_down_b}
C {lab_pin.sym} 1520 970 0 1 {name=l95 lab=refp}
C {lab_pin.sym} 1520 1000 0 1 {name=l96 lab=vdda}
T {refp on 0.05 pF, 1.1 kohm worst, tau 55 ps} 1560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNA_y1_up_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=y1_up_b}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=phi2d}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=y1_up_b_stack}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=vssa}
T {y1 AND phi2d, active low, one small PMOS gate} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MNB_y1_up_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l101 lab=y1_up_b_stack}
C {lab_pin.sym} 480 1200 0 0 {name=l102 lab=y1}
C {lab_pin.sym} 520 1230 0 1 {name=l103 lab=vssa}
C {lab_pin.sym} 520 1200 0 1 {name=l104 lab=vssa}
T {lower device of the NAND stack, same width} 560 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MPA_y1_up_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 1 {name=l105 lab=y1_up_b}
C {lab_pin.sym} 980 1200 0 0 {name=l106 lab=phi2d}
C {lab_pin.sym} 1020 1170 0 1 {name=l107 lab=vdda}
C {lab_pin.sym} 1020 1200 0 1 {name=l108 lab=vdda}
T {NAND pull-up, one per input} 1060 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MPB_y1_up_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 1 {name=l109 lab=y1_up_b}
C {lab_pin.sym} 1480 1200 0 0 {name=l110 lab=y1}
C {lab_pin.sym} 1520 1170 0 1 {name=l111 lab=vdda}
C {lab_pin.sym} 1520 1200 0 1 {name=l112 lab=vdda}
T {NAND pull-up, one per input} 1560 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNA_y1_up l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l113 lab=y1_up}
C {lab_pin.sym} -20 1400 0 0 {name=l114 lab=phi2d_b}
C {lab_pin.sym} 20 1430 0 1 {name=l115 lab=vssa}
C {lab_pin.sym} 20 1400 0 1 {name=l116 lab=vssa}
T {y1 AND phi2d, active high, one small NMOS gate} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MNB_y1_up l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l117 lab=y1_up}
C {lab_pin.sym} 480 1400 0 0 {name=l118 lab=y1_b}
C {lab_pin.sym} 520 1430 0 1 {name=l119 lab=vssa}
C {lab_pin.sym} 520 1400 0 1 {name=l120 lab=vssa}
T {NOR pull-down, one per input} 560 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MPA_y1_up l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1430 0 1 {name=l121 lab=y1_up}
C {lab_pin.sym} 980 1400 0 0 {name=l122 lab=phi2d_b}
C {lab_pin.sym} 1020 1370 0 1 {name=l123 lab=y1_up_stack}
C {lab_pin.sym} 1020 1400 0 1 {name=l124 lab=vdda}
T {NOR series pull-up, wide to balance the stack} 1060 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=MPB_y1_up l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1430 0 1 {name=l125 lab=y1_up_stack}
C {lab_pin.sym} 1480 1400 0 0 {name=l126 lab=y1_b}
C {lab_pin.sym} 1520 1370 0 1 {name=l127 lab=vdda}
C {lab_pin.sym} 1520 1400 0 1 {name=l128 lab=vdda}
T {NOR series pull-up, same width} 1560 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNA_y1_down_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l129 lab=y1_down_b}
C {lab_pin.sym} -20 1600 0 0 {name=l130 lab=phi2d}
C {lab_pin.sym} 20 1630 0 1 {name=l131 lab=y1_down_b_stack}
C {lab_pin.sym} 20 1600 0 1 {name=l132 lab=vssa}
T {y1_b AND phi2d, active low} 60 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=MNB_y1_down_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l133 lab=y1_down_b_stack}
C {lab_pin.sym} 480 1600 0 0 {name=l134 lab=y1_b}
C {lab_pin.sym} 520 1630 0 1 {name=l135 lab=vssa}
C {lab_pin.sym} 520 1600 0 1 {name=l136 lab=vssa}
T {lower device of the NAND stack, same width} 560 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=MPA_y1_down_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 1 {name=l137 lab=y1_down_b}
C {lab_pin.sym} 980 1600 0 0 {name=l138 lab=phi2d}
C {lab_pin.sym} 1020 1570 0 1 {name=l139 lab=vdda}
C {lab_pin.sym} 1020 1600 0 1 {name=l140 lab=vdda}
T {NAND pull-up, one per input} 1060 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MPB_y1_down_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1630 0 1 {name=l141 lab=y1_down_b}
C {lab_pin.sym} 1480 1600 0 0 {name=l142 lab=y1_b}
C {lab_pin.sym} 1520 1570 0 1 {name=l143 lab=vdda}
C {lab_pin.sym} 1520 1600 0 1 {name=l144 lab=vdda}
T {NAND pull-up, one per input} 1560 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNA_y1_down l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l145 lab=y1_down}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=phi2d_b}
C {lab_pin.sym} 20 1830 0 1 {name=l147 lab=vssa}
C {lab_pin.sym} 20 1800 0 1 {name=l148 lab=vssa}
T {y1_b AND phi2d, active high} 60 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=MNB_y1_down l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l149 lab=y1_down}
C {lab_pin.sym} 480 1800 0 0 {name=l150 lab=y1}
C {lab_pin.sym} 520 1830 0 1 {name=l151 lab=vssa}
C {lab_pin.sym} 520 1800 0 1 {name=l152 lab=vssa}
T {NOR pull-down, one per input} 560 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=MPA_y1_down l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 1 {name=l153 lab=y1_down}
C {lab_pin.sym} 980 1800 0 0 {name=l154 lab=phi2d_b}
C {lab_pin.sym} 1020 1770 0 1 {name=l155 lab=y1_down_stack}
C {lab_pin.sym} 1020 1800 0 1 {name=l156 lab=vdda}
T {NOR series pull-up, wide to balance the stack} 1060 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=MPB_y1_down l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1830 0 1 {name=l157 lab=y1_down_stack}
C {lab_pin.sym} 1480 1800 0 0 {name=l158 lab=y1}
C {lab_pin.sym} 1520 1770 0 1 {name=l159 lab=vdda}
C {lab_pin.sym} 1520 1800 0 1 {name=l160 lab=vdda}
T {NOR series pull-up, same width} 1560 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNA_y2_up_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l161 lab=y2_up_b}
C {lab_pin.sym} -20 2000 0 0 {name=l162 lab=phi2d}
C {lab_pin.sym} 20 2030 0 1 {name=l163 lab=y2_up_b_stack}
C {lab_pin.sym} 20 2000 0 1 {name=l164 lab=vssa}
T {y2 AND phi2d, active low, one small PMOS gate} 60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2000 0 0 {name=MNB_y2_up_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l165 lab=y2_up_b_stack}
C {lab_pin.sym} 480 2000 0 0 {name=l166 lab=y2}
C {lab_pin.sym} 520 2030 0 1 {name=l167 lab=vssa}
C {lab_pin.sym} 520 2000 0 1 {name=l168 lab=vssa}
T {lower device of the NAND stack, same width} 560 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2000 0 0 {name=MPA_y2_up_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2030 0 1 {name=l169 lab=y2_up_b}
C {lab_pin.sym} 980 2000 0 0 {name=l170 lab=phi2d}
C {lab_pin.sym} 1020 1970 0 1 {name=l171 lab=vdda}
C {lab_pin.sym} 1020 2000 0 1 {name=l172 lab=vdda}
T {NAND pull-up, one per input} 1060 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2000 0 0 {name=MPB_y2_up_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2030 0 1 {name=l173 lab=y2_up_b}
C {lab_pin.sym} 1480 2000 0 0 {name=l174 lab=y2}
C {lab_pin.sym} 1520 1970 0 1 {name=l175 lab=vdda}
C {lab_pin.sym} 1520 2000 0 1 {name=l176 lab=vdda}
T {NAND pull-up, one per input} 1560 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNA_y2_up l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l177 lab=y2_up}
C {lab_pin.sym} -20 2200 0 0 {name=l178 lab=phi2d_b}
C {lab_pin.sym} 20 2230 0 1 {name=l179 lab=vssa}
C {lab_pin.sym} 20 2200 0 1 {name=l180 lab=vssa}
T {y2 AND phi2d, active high, one small NMOS gate} 60 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2200 0 0 {name=MNB_y2_up l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2170 0 1 {name=l181 lab=y2_up}
C {lab_pin.sym} 480 2200 0 0 {name=l182 lab=y2_b}
C {lab_pin.sym} 520 2230 0 1 {name=l183 lab=vssa}
C {lab_pin.sym} 520 2200 0 1 {name=l184 lab=vssa}
T {NOR pull-down, one per input} 560 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2200 0 0 {name=MPA_y2_up l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2230 0 1 {name=l185 lab=y2_up}
C {lab_pin.sym} 980 2200 0 0 {name=l186 lab=phi2d_b}
C {lab_pin.sym} 1020 2170 0 1 {name=l187 lab=y2_up_stack}
C {lab_pin.sym} 1020 2200 0 1 {name=l188 lab=vdda}
T {NOR series pull-up, wide to balance the stack} 1060 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2200 0 0 {name=MPB_y2_up l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2230 0 1 {name=l189 lab=y2_up_stack}
C {lab_pin.sym} 1480 2200 0 0 {name=l190 lab=y2_b}
C {lab_pin.sym} 1520 2170 0 1 {name=l191 lab=vdda}
C {lab_pin.sym} 1520 2200 0 1 {name=l192 lab=vdda}
T {NOR series pull-up, same width} 1560 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNA_y2_down_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l193 lab=y2_down_b}
C {lab_pin.sym} -20 2400 0 0 {name=l194 lab=phi2d}
C {lab_pin.sym} 20 2430 0 1 {name=l195 lab=y2_down_b_stack}
C {lab_pin.sym} 20 2400 0 1 {name=l196 lab=vssa}
T {y2_b AND phi2d, active low} 60 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2400 0 0 {name=MNB_y2_down_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2370 0 1 {name=l197 lab=y2_down_b_stack}
C {lab_pin.sym} 480 2400 0 0 {name=l198 lab=y2_b}
C {lab_pin.sym} 520 2430 0 1 {name=l199 lab=vssa}
C {lab_pin.sym} 520 2400 0 1 {name=l200 lab=vssa}
T {lower device of the NAND stack, same width} 560 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=MPA_y2_down_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2430 0 1 {name=l201 lab=y2_down_b}
C {lab_pin.sym} 980 2400 0 0 {name=l202 lab=phi2d}
C {lab_pin.sym} 1020 2370 0 1 {name=l203 lab=vdda}
C {lab_pin.sym} 1020 2400 0 1 {name=l204 lab=vdda}
T {NAND pull-up, one per input} 1060 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=MPB_y2_down_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2430 0 1 {name=l205 lab=y2_down_b}
C {lab_pin.sym} 1480 2400 0 0 {name=l206 lab=y2_b}
C {lab_pin.sym} 1520 2370 0 1 {name=l207 lab=vdda}
C {lab_pin.sym} 1520 2400 0 1 {name=l208 lab=vdda}
T {NAND pull-up, one per input} 1560 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNA_y2_down l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l209 lab=y2_down}
C {lab_pin.sym} -20 2600 0 0 {name=l210 lab=phi2d_b}
C {lab_pin.sym} 20 2630 0 1 {name=l211 lab=vssa}
C {lab_pin.sym} 20 2600 0 1 {name=l212 lab=vssa}
T {y2_b AND phi2d, active high} 60 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2600 0 0 {name=MNB_y2_down l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2570 0 1 {name=l213 lab=y2_down}
C {lab_pin.sym} 480 2600 0 0 {name=l214 lab=y2}
C {lab_pin.sym} 520 2630 0 1 {name=l215 lab=vssa}
C {lab_pin.sym} 520 2600 0 1 {name=l216 lab=vssa}
T {NOR pull-down, one per input} 560 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2600 0 0 {name=MPA_y2_down l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2630 0 1 {name=l217 lab=y2_down}
C {lab_pin.sym} 980 2600 0 0 {name=l218 lab=phi2d_b}
C {lab_pin.sym} 1020 2570 0 1 {name=l219 lab=y2_down_stack}
C {lab_pin.sym} 1020 2600 0 1 {name=l220 lab=vdda}
T {NOR series pull-up, wide to balance the stack} 1060 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2600 0 0 {name=MPB_y2_down l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2630 0 1 {name=l221 lab=y2_down_stack}
C {lab_pin.sym} 1480 2600 0 0 {name=l222 lab=y2}
C {lab_pin.sym} 1520 2570 0 1 {name=l223 lab=vdda}
C {lab_pin.sym} 1520 2600 0 1 {name=l224 lab=vdda}
T {NOR series pull-up, same width} 1560 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MN_bottom_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l225 lab=b2p}
C {lab_pin.sym} -20 2800 0 0 {name=l226 lab=phi1}
C {lab_pin.sym} 20 2830 0 1 {name=l227 lab=vcmi}
C {lab_pin.sym} 20 2800 0 1 {name=l228 lab=vssa}
T {TG at vcmi, 0.2 pF of plates, 850 ohm at slow_cold} 60 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2800 0 0 {name=MP_bottom_p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2830 0 1 {name=l229 lab=b2p}
C {lab_pin.sym} 480 2800 0 0 {name=l230 lab=phi1_b}
C {lab_pin.sym} 520 2770 0 1 {name=l231 lab=vcmi}
C {lab_pin.sym} 520 2800 0 1 {name=l232 lab=vdda}
T {PMOS half of the same gate, conducts the upper levels} 560 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2800 0 0 {name=MN_transfer_p l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2770 0 1 {name=l233 lab=b2p}
C {lab_pin.sym} 980 2800 0 0 {name=l234 lab=phi2}
C {lab_pin.sym} 1020 2830 0 1 {name=l235 lab=s2p}
C {lab_pin.sym} 1020 2800 0 1 {name=l236 lab=vssa}
T {TG at vcmi in the OTA2 loop, 430 ohm at slow_cold keeps its pole near 1.8 GHz} 1060 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2800 0 0 {name=MP_transfer_p l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2830 0 1 {name=l237 lab=b2p}
C {lab_pin.sym} 1480 2800 0 0 {name=l238 lab=phi2_b}
C {lab_pin.sym} 1520 2770 0 1 {name=l239 lab=s2p}
C {lab_pin.sym} 1520 2800 0 1 {name=l240 lab=vdda}
T {PMOS half of the same gate, conducts the upper levels} 1560 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MN_bottom_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l241 lab=b2n}
C {lab_pin.sym} -20 3000 0 0 {name=l242 lab=phi1}
C {lab_pin.sym} 20 3030 0 1 {name=l243 lab=vcmi}
C {lab_pin.sym} 20 3000 0 1 {name=l244 lab=vssa}
T {TG at vcmi, 0.2 pF of plates, 850 ohm at slow_cold} 60 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3000 0 0 {name=MP_bottom_n l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3030 0 1 {name=l245 lab=b2n}
C {lab_pin.sym} 480 3000 0 0 {name=l246 lab=phi1_b}
C {lab_pin.sym} 520 2970 0 1 {name=l247 lab=vcmi}
C {lab_pin.sym} 520 3000 0 1 {name=l248 lab=vdda}
T {PMOS half of the same gate, conducts the upper levels} 560 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3000 0 0 {name=MN_transfer_n l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2970 0 1 {name=l249 lab=b2n}
C {lab_pin.sym} 980 3000 0 0 {name=l250 lab=phi2}
C {lab_pin.sym} 1020 3030 0 1 {name=l251 lab=s2n}
C {lab_pin.sym} 1020 3000 0 1 {name=l252 lab=vssa}
T {TG at vcmi in the OTA2 loop, 430 ohm at slow_cold keeps its pole near 1.8 GHz} 1060 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3000 0 0 {name=MP_transfer_n l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3030 0 1 {name=l253 lab=b2n}
C {lab_pin.sym} 1480 3000 0 0 {name=l254 lab=phi2_b}
C {lab_pin.sym} 1520 2970 0 1 {name=l255 lab=s2n}
C {lab_pin.sym} 1520 3000 0 1 {name=l256 lab=vdda}
T {PMOS half of the same gate, conducts the upper levels} 1560 3040 0 0 0.2 0.2 {}
T {============================================================
sc_switches2.sch    stage-2 sampling, transfer and reference switches
============================================================} -400 -260 0 0 0.4 0.4 {}
T {C2a, v1 in phi1d and vcm in phi2d} 2100 0 0 0 0.5 0.5 {}
T {C2b and C2d, vcm in phi1d} 2100 400 0 0 0.5 0.5 {}
T {C2b and C2d, references in phi2d} 2100 800 0 0 0.5 0.5 {}
T {Reference select} 2100 1200 0 0 0.5 0.5 {}
T {Shared plates b2, vcmi in phi1 and OTA2 inputs in phi2} 2100 2800 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MN_wake_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=lwk1d lab=s2p}
C {lab_pin.sym} -20 3200 0 0 {name=lwk1g lab=wake}
C {lab_pin.sym} 20 3230 0 1 {name=lwk1s lab=vcmi}
C {lab_pin.sym} 20 3200 0 1 {name=lwk1b lab=vssa}
T {wake reset, puts the summing node on vcmi} 60 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3200 0 0 {name=MP_wake_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3230 0 1 {name=lwk2d lab=s2p}
C {lab_pin.sym} 480 3200 0 0 {name=lwk2g lab=wake_b}
C {lab_pin.sym} 520 3170 0 1 {name=lwk2s lab=vcmi}
C {lab_pin.sym} 520 3200 0 1 {name=lwk2b lab=vdda}
T {PMOS half of the same gate} 560 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3200 0 0 {name=MN_wake_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3170 0 1 {name=lwk3d lab=s2n}
C {lab_pin.sym} 980 3200 0 0 {name=lwk3g lab=wake}
C {lab_pin.sym} 1020 3230 0 1 {name=lwk3s lab=vcmi}
C {lab_pin.sym} 1020 3200 0 1 {name=lwk3b lab=vssa}
T {wake reset, puts the summing node on vcmi} 1060 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3200 0 0 {name=MP_wake_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3230 0 1 {name=lwk4d lab=s2n}
C {lab_pin.sym} 1480 3200 0 0 {name=lwk4g lab=wake_b}
C {lab_pin.sym} 1520 3170 0 1 {name=lwk4s lab=vcmi}
C {lab_pin.sym} 1520 3200 0 1 {name=lwk4b lab=vdda}
T {PMOS half of the same gate} 1560 3240 0 0 0.2 0.2 {}
T {Wake reset, summing nodes on vcmi} 2100 3200 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MN_off_s2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=loff0d lab=s2p}
C {lab_pin.sym} -20 3400 0 0 {name=loff0g lab=pd}
C {lab_pin.sym} 20 3430 0 1 {name=loff0s lab=vcmi}
C {lab_pin.sym} 20 3400 0 1 {name=loff0b lab=vssa}
T {holds the summing node on vcmi, which bias grounds in power-down, so the OTA pair stays off} 60 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3400 0 0 {name=MN_off_s2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3370 0 1 {name=loff1d lab=s2n}
C {lab_pin.sym} 480 3400 0 0 {name=loff1g lab=pd}
C {lab_pin.sym} 520 3430 0 1 {name=loff1s lab=vcmi}
C {lab_pin.sym} 520 3400 0 1 {name=loff1b lab=vssa}
T {same for the other summing node} 560 3440 0 0 0.2 0.2 {}
T {Power-down hold of the summing nodes} 2100 3400 0 0 0.5 0.5 {}
