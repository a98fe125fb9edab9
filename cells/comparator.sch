v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 20 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 40 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 60 0 0 {name=p4 lab=t}
C {ipin.sym} -400 80 0 0 {name=p5 lab=t_en}
C {ipin.sym} -400 100 0 0 {name=p6 lab=vtp}
C {ipin.sym} -400 120 0 0 {name=p7 lab=vtn}
C {ipin.sym} -400 140 0 0 {name=p8 lab=vcm}
C {opin.sym} -400 160 0 0 {name=p9 lab=y}
C {opin.sym} -400 180 0 0 {name=p10 lab=y_b}
C {iopin.sym} -400 200 0 0 {name=p11 lab=vdda}
C {iopin.sym} -400 220 0 0 {name=p12 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTAIL l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {tail, twice the pair width, for a 1 mV decision within 1 ns at slow_cold} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=dp}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vssa}
T {input pair, wide for a fast common-mode fall at 1.08 V and -40 C} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=dn}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vssa}
T {main pair, as M1} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MA1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=dp}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=auxp}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vssa}
T {auxiliary pair, equal to the input pair so t tracks the ladder step} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MA2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=dn}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=auxn}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vssa}
T {auxiliary pair, as MA1} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 520 230 0 1 {name=l23 lab=dp}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=vssa}
T {NMOS cross-coupled pair, half the input width for fast regeneration} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 1020 230 0 1 {name=l27 lab=dn}
C {lab_pin.sym} 1020 200 0 1 {name=l28 lab=vssa}
T {NMOS cross-coupled pair, as M3} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 1480 200 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 1520 170 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} 1520 200 0 1 {name=l32 lab=vdda}
T {PMOS of the latch, small to keep the regenerating nodes light} 1560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l33 lab=outp}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 20 370 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vdda}
T {PMOS cross-coupled pair, as M5} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 520 370 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 520 400 0 1 {name=l40 lab=vdda}
T {output precharge while clk is low} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1020 370 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 1020 400 0 1 {name=l44 lab=vdda}
T {output precharge, as MR1} 1060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=l45 lab=dp}
C {lab_pin.sym} 1480 400 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1520 370 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 1520 400 0 1 {name=l48 lab=vdda}
T {drain precharge of the input pairs, clears the last decision} 1560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=dn}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 20 570 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdda}
T {drain precharge, as MR3} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l53 lab=latch_set}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 520 630 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 520 600 0 1 {name=l56 lab=vssa}
T {inverter, threshold raised so it fires as the losing side falls} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l57 lab=latch_set}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 1020 570 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 1020 600 0 1 {name=l60 lab=vdda}
T {set inverter pull-up, no wider than the NMOS, to keep the threshold low} 1060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l61 lab=latch_reset}
C {lab_pin.sym} 1480 600 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 1520 630 0 1 {name=l63 lab=vssa}
C {lab_pin.sym} 1520 600 0 1 {name=l64 lab=vssa}
T {reset inverter; both outputs see the same load whatever the latch holds} 1560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MI4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l65 lab=latch_reset}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=outp}
C {lab_pin.sym} 20 770 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=vdda}
T {reset inverter pull-up} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=ML1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l69 lab=lq}
C {lab_pin.sym} 480 800 0 0 {name=l70 lab=latch_reset}
C {lab_pin.sym} 520 830 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 520 800 0 1 {name=l72 lab=vssa}
T {reset input of the NOR latch, wide for a fast fall of lq} 560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=ML2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l73 lab=lq}
C {lab_pin.sym} 980 800 0 0 {name=l74 lab=lq_b}
C {lab_pin.sym} 1020 830 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 1020 800 0 1 {name=l76 lab=vssa}
T {NOR latch feedback} 1060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=ML3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 1 {name=l77 lab=lq}
C {lab_pin.sym} 1480 800 0 0 {name=l78 lab=latch_reset}
C {lab_pin.sym} 1520 770 0 1 {name=l79 lab=xq1}
C {lab_pin.sym} 1520 800 0 1 {name=l80 lab=vdda}
T {NOR latch, series pull-up three times the NMOS width} 1560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=ML4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l81 lab=xq1}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=lq_b}
C {lab_pin.sym} 20 970 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=vdda}
T {NOR latch feedback pull-up} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=ML5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l85 lab=lq_b}
C {lab_pin.sym} 480 1000 0 0 {name=l86 lab=latch_set}
C {lab_pin.sym} 520 1030 0 1 {name=l87 lab=vssa}
C {lab_pin.sym} 520 1000 0 1 {name=l88 lab=vssa}
T {set input of the NOR latch, wide for a fast fall of lq_b} 560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=ML6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l89 lab=lq_b}
C {lab_pin.sym} 980 1000 0 0 {name=l90 lab=lq}
C {lab_pin.sym} 1020 1030 0 1 {name=l91 lab=vssa}
C {lab_pin.sym} 1020 1000 0 1 {name=l92 lab=vssa}
T {NOR latch feedback} 1060 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=ML7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 1 {name=l93 lab=lq_b}
C {lab_pin.sym} 1480 1000 0 0 {name=l94 lab=latch_set}
C {lab_pin.sym} 1520 970 0 1 {name=l95 lab=xq2}
C {lab_pin.sym} 1520 1000 0 1 {name=l96 lab=vdda}
T {NOR latch, series pull-up} 1560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=ML8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l97 lab=xq2}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=lq}
C {lab_pin.sym} 20 1170 0 1 {name=l99 lab=vdda}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=vdda}
T {NOR latch feedback pull-up} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l117 lab=tb}
C {lab_pin.sym} 480 1400 0 0 {name=l118 lab=t}
C {lab_pin.sym} 520 1430 0 1 {name=l119 lab=vssa}
C {lab_pin.sym} 520 1400 0 1 {name=l120 lab=vssa}
T {t inverter} 560 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1430 0 1 {name=l121 lab=tb}
C {lab_pin.sym} 980 1400 0 0 {name=l122 lab=t}
C {lab_pin.sym} 1020 1370 0 1 {name=l123 lab=vdda}
C {lab_pin.sym} 1020 1400 0 1 {name=l124 lab=vdda}
T {t inverter} 1060 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l125 lab=enb}
C {lab_pin.sym} 1480 1400 0 0 {name=l126 lab=t_en}
C {lab_pin.sym} 1520 1430 0 1 {name=l127 lab=vssa}
C {lab_pin.sym} 1520 1400 0 1 {name=l128 lab=vssa}
T {t_en inverter, drives the vcm switches} 1560 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MS4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l129 lab=enb}
C {lab_pin.sym} -20 1600 0 0 {name=l130 lab=t_en}
C {lab_pin.sym} 20 1570 0 1 {name=l131 lab=vdda}
C {lab_pin.sym} 20 1600 0 1 {name=l132 lab=vdda}
T {t_en inverter} 60 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=MS5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l133 lab=selp_b}
C {lab_pin.sym} 480 1600 0 0 {name=l134 lab=t}
C {lab_pin.sym} 520 1630 0 1 {name=l135 lab=xs1}
C {lab_pin.sym} 520 1600 0 1 {name=l136 lab=vssa}
T {NAND of t and t_en} 560 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=MS6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l137 lab=xs1}
C {lab_pin.sym} 980 1600 0 0 {name=l138 lab=t_en}
C {lab_pin.sym} 1020 1630 0 1 {name=l139 lab=vssa}
C {lab_pin.sym} 1020 1600 0 1 {name=l140 lab=vssa}
T {NAND of t and t_en} 1060 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MS7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1630 0 1 {name=l141 lab=selp_b}
C {lab_pin.sym} 1480 1600 0 0 {name=l142 lab=t}
C {lab_pin.sym} 1520 1570 0 1 {name=l143 lab=vdda}
C {lab_pin.sym} 1520 1600 0 1 {name=l144 lab=vdda}
T {NAND of t and t_en} 1560 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MS8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l145 lab=selp_b}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=t_en}
C {lab_pin.sym} 20 1770 0 1 {name=l147 lab=vdda}
C {lab_pin.sym} 20 1800 0 1 {name=l148 lab=vdda}
T {NAND of t and t_en} 60 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=MS9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l149 lab=selp}
C {lab_pin.sym} 480 1800 0 0 {name=l150 lab=selp_b}
C {lab_pin.sym} 520 1830 0 1 {name=l151 lab=vssa}
C {lab_pin.sym} 520 1800 0 1 {name=l152 lab=vssa}
T {selp, high for t_en and t; drives 16 um of switch gates} 560 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=MS10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 1 {name=l153 lab=selp}
C {lab_pin.sym} 980 1800 0 0 {name=l154 lab=selp_b}
C {lab_pin.sym} 1020 1770 0 1 {name=l155 lab=vdda}
C {lab_pin.sym} 1020 1800 0 1 {name=l156 lab=vdda}
T {selp inverter} 1060 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MS11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l157 lab=seln_b}
C {lab_pin.sym} 1480 1800 0 0 {name=l158 lab=tb}
C {lab_pin.sym} 1520 1830 0 1 {name=l159 lab=xs2}
C {lab_pin.sym} 1520 1800 0 1 {name=l160 lab=vssa}
T {NAND of t_b and t_en} 1560 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MS12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l161 lab=xs2}
C {lab_pin.sym} -20 2000 0 0 {name=l162 lab=t_en}
C {lab_pin.sym} 20 2030 0 1 {name=l163 lab=vssa}
C {lab_pin.sym} 20 2000 0 1 {name=l164 lab=vssa}
T {NAND of t_b and t_en} 60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2000 0 0 {name=MS13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2030 0 1 {name=l165 lab=seln_b}
C {lab_pin.sym} 480 2000 0 0 {name=l166 lab=tb}
C {lab_pin.sym} 520 1970 0 1 {name=l167 lab=vdda}
C {lab_pin.sym} 520 2000 0 1 {name=l168 lab=vdda}
T {NAND of t_b and t_en} 560 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2000 0 0 {name=MS14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2030 0 1 {name=l169 lab=seln_b}
C {lab_pin.sym} 980 2000 0 0 {name=l170 lab=t_en}
C {lab_pin.sym} 1020 1970 0 1 {name=l171 lab=vdda}
C {lab_pin.sym} 1020 2000 0 1 {name=l172 lab=vdda}
T {NAND of t_b and t_en} 1060 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=MS15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l173 lab=seln}
C {lab_pin.sym} 1480 2000 0 0 {name=l174 lab=seln_b}
C {lab_pin.sym} 1520 2030 0 1 {name=l175 lab=vssa}
C {lab_pin.sym} 1520 2000 0 1 {name=l176 lab=vssa}
T {seln, high for t_en and not t} 1560 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MS16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l177 lab=seln}
C {lab_pin.sym} -20 2200 0 0 {name=l178 lab=seln_b}
C {lab_pin.sym} 20 2170 0 1 {name=l179 lab=vdda}
C {lab_pin.sym} 20 2200 0 1 {name=l180 lab=vdda}
T {seln inverter} 60 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2200 0 0 {name=MT1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2170 0 1 {name=l181 lab=auxp}
C {lab_pin.sym} 480 2200 0 0 {name=l182 lab=selp}
C {lab_pin.sym} 520 2230 0 1 {name=l183 lab=vtp}
C {lab_pin.sym} 520 2200 0 1 {name=l184 lab=vssa}
T {t = 1, auxp to vtp; a low resistance returns the aux gate within the first 100 ps after the tail kicks it at the clk edge} 560 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2200 0 0 {name=MT2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2230 0 1 {name=l185 lab=auxp}
C {lab_pin.sym} 980 2200 0 0 {name=l186 lab=selp_b}
C {lab_pin.sym} 1020 2170 0 1 {name=l187 lab=vtp}
C {lab_pin.sym} 1020 2200 0 1 {name=l188 lab=vdda}
T {t = 1, auxp to vtp; twice the NMOS width, it carries the high tap at 1.08 V} 1060 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2200 0 0 {name=MT3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 1 {name=l189 lab=auxn}
C {lab_pin.sym} 1480 2200 0 0 {name=l190 lab=selp}
C {lab_pin.sym} 1520 2230 0 1 {name=l191 lab=vtn}
C {lab_pin.sym} 1520 2200 0 1 {name=l192 lab=vssa}
T {t = 1, auxn to vtn} 1560 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MT4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l193 lab=auxn}
C {lab_pin.sym} -20 2400 0 0 {name=l194 lab=selp_b}
C {lab_pin.sym} 20 2370 0 1 {name=l195 lab=vtn}
C {lab_pin.sym} 20 2400 0 1 {name=l196 lab=vdda}
T {t = 1, auxn to vtn} 60 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2400 0 0 {name=MT5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2370 0 1 {name=l197 lab=auxp}
C {lab_pin.sym} 480 2400 0 0 {name=l198 lab=seln}
C {lab_pin.sym} 520 2430 0 1 {name=l199 lab=vtn}
C {lab_pin.sym} 520 2400 0 1 {name=l200 lab=vssa}
T {t = 0, auxp to vtn} 560 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=MT6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2430 0 1 {name=l201 lab=auxp}
C {lab_pin.sym} 980 2400 0 0 {name=l202 lab=seln_b}
C {lab_pin.sym} 1020 2370 0 1 {name=l203 lab=vtn}
C {lab_pin.sym} 1020 2400 0 1 {name=l204 lab=vdda}
T {t = 0, auxp to vtn} 1060 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=MT7 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 1 {name=l205 lab=auxn}
C {lab_pin.sym} 1480 2400 0 0 {name=l206 lab=seln}
C {lab_pin.sym} 1520 2430 0 1 {name=l207 lab=vtp}
C {lab_pin.sym} 1520 2400 0 1 {name=l208 lab=vssa}
T {t = 0, auxn to vtp} 1560 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MT8 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l209 lab=auxn}
C {lab_pin.sym} -20 2600 0 0 {name=l210 lab=seln_b}
C {lab_pin.sym} 20 2570 0 1 {name=l211 lab=vtp}
C {lab_pin.sym} 20 2600 0 1 {name=l212 lab=vdda}
T {t = 0, auxn to vtp} 60 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2600 0 0 {name=MT9 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2570 0 1 {name=l213 lab=auxp}
C {lab_pin.sym} 480 2600 0 0 {name=l214 lab=enb}
C {lab_pin.sym} 520 2630 0 1 {name=l215 lab=vcm}
C {lab_pin.sym} 520 2600 0 1 {name=l216 lab=vssa}
T {t_en = 0, auxp to vcm, so the auxiliary pair adds no differential} 560 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2600 0 0 {name=MT10 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2630 0 1 {name=l217 lab=auxp}
C {lab_pin.sym} 980 2600 0 0 {name=l218 lab=t_en}
C {lab_pin.sym} 1020 2570 0 1 {name=l219 lab=vcm}
C {lab_pin.sym} 1020 2600 0 1 {name=l220 lab=vdda}
T {t_en = 0, auxp to vcm} 1060 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2600 0 0 {name=MT11 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2570 0 1 {name=l221 lab=auxn}
C {lab_pin.sym} 1480 2600 0 0 {name=l222 lab=enb}
C {lab_pin.sym} 1520 2630 0 1 {name=l223 lab=vcm}
C {lab_pin.sym} 1520 2600 0 1 {name=l224 lab=vssa}
T {t_en = 0, auxn to vcm} 1560 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MT12 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l225 lab=auxn}
C {lab_pin.sym} -20 2800 0 0 {name=l226 lab=t_en}
C {lab_pin.sym} 20 2770 0 1 {name=l227 lab=vcm}
C {lab_pin.sym} 20 2800 0 1 {name=l228 lab=vdda}
T {t_en = 0, auxn to vcm} 60 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=lmb10 lab=y}
C {lab_pin.sym} -20 3000 0 0 {name=lmb11 lab=latch_reset}
C {lab_pin.sym} 20 3030 0 1 {name=lmb12 lab=vssa}
C {lab_pin.sym} 20 3000 0 1 {name=lmb13 lab=vssa}
T {y falls as soon as reset arrives, one gate after the inverter} 60 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3000 0 0 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2970 0 1 {name=lmb20 lab=y}
C {lab_pin.sym} 480 3000 0 0 {name=lmb21 lab=lq_b}
C {lab_pin.sym} 520 3030 0 1 {name=lmb22 lab=vssa}
C {lab_pin.sym} 520 3000 0 1 {name=lmb23 lab=vssa}
T {holds y low while the latch holds reset} 560 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3000 0 0 {name=MB3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3030 0 1 {name=lmb30 lab=y}
C {lab_pin.sym} 980 3000 0 0 {name=lmb31 lab=latch_reset}
C {lab_pin.sym} 1020 2970 0 1 {name=lmb32 lab=y_stack}
C {lab_pin.sym} 1020 3000 0 1 {name=lmb33 lab=vdda}
T {series pull-up of the output NOR, drives about 30 fF} 1060 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3000 0 0 {name=MB4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3030 0 1 {name=lmb40 lab=y_stack}
C {lab_pin.sym} 1480 3000 0 0 {name=lmb41 lab=lq_b}
C {lab_pin.sym} 1520 2970 0 1 {name=lmb42 lab=vdda}
C {lab_pin.sym} 1520 3000 0 1 {name=lmb43 lab=vdda}
T {pull-up, on once lq_b has fallen} 1560 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=lmb50 lab=y_b}
C {lab_pin.sym} -20 3200 0 0 {name=lmb51 lab=latch_set}
C {lab_pin.sym} 20 3230 0 1 {name=lmb52 lab=vssa}
C {lab_pin.sym} 20 3200 0 1 {name=lmb53 lab=vssa}
T {y_b falls as soon as set arrives} 60 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3200 0 0 {name=MB6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3170 0 1 {name=lmb60 lab=y_b}
C {lab_pin.sym} 480 3200 0 0 {name=lmb61 lab=lq}
C {lab_pin.sym} 520 3230 0 1 {name=lmb62 lab=vssa}
C {lab_pin.sym} 520 3200 0 1 {name=lmb63 lab=vssa}
T {holds y_b low while the latch holds set} 560 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3200 0 0 {name=MB7 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3230 0 1 {name=lmb70 lab=y_b}
C {lab_pin.sym} 980 3200 0 0 {name=lmb71 lab=latch_set}
C {lab_pin.sym} 1020 3170 0 1 {name=lmb72 lab=y_b_stack}
C {lab_pin.sym} 1020 3200 0 1 {name=lmb73 lab=vdda}
T {series pull-up of the output NOR} 1060 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3200 0 0 {name=MB8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3230 0 1 {name=lmb80 lab=y_b_stack}
C {lab_pin.sym} 1480 3200 0 0 {name=lmb81 lab=lq}
C {lab_pin.sym} 1520 3170 0 1 {name=lmb82 lab=vdda}
C {lab_pin.sym} 1520 3200 0 1 {name=lmb83 lab=vdda}
T {pull-up, on once lq has fallen} 1560 3240 0 0 0.2 0.2 {}
T {Output NOR gates, each output one gate after its own latch input} 2100 3000 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 0 3400 0 0 {name=CAUXP model=cap_cmim w=14.14u l=14.14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3370 0 1 {name=lcauxpa lab=auxp}
C {lab_pin.sym} 0 3430 0 1 {name=lcauxpb lab=vssa}
T {holds the auxiliary gate against the tail's kick at the clock edge, 300 fF} 60 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 3400 0 0 {name=CAUXN model=cap_cmim w=14.14u l=14.14u m=1 spiceprefix=X}
C {lab_pin.sym} 500 3370 0 1 {name=lcauxna lab=auxn}
C {lab_pin.sym} 500 3430 0 1 {name=lcauxnb lab=vssa}
T {as CAUXP} 560 3440 0 0 0.2 0.2 {}
T {Auxiliary gate decoupling} 2100 3400 0 0 0.5 0.5 {}
T {=============================================================================} -400 -80 0 0 0.3 0.3 {}
T {comparator.sch    StrongARM comparator with auxiliary pair and SR latch} -400 -110 0 0 0.3 0.3 {}
T {=============================================================================} -400 -140 0 0 0.3 0.3 {}
