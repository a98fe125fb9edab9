v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cap_array2.sch    second integrator capacitors, 16.7 fF cap_cmim units
============================================================} -400 -400 0 0 0.4 0.4 {}
T {Written by cap_array2.tcl beside this file. Change the unit counts there and run it again.} 0 -240 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=xap}
C {iopin.sym} -400 20 0 0 {name=p2 lab=xan}
C {iopin.sym} -400 40 0 0 {name=p3 lab=xbp}
C {iopin.sym} -400 60 0 0 {name=p4 lab=xbn}
C {iopin.sym} -400 80 0 0 {name=p5 lab=xdp}
C {iopin.sym} -400 100 0 0 {name=p6 lab=xdn}
C {iopin.sym} -400 120 0 0 {name=p7 lab=b2p}
C {iopin.sym} -400 140 0 0 {name=p8 lab=b2n}
C {iopin.sym} -400 160 0 0 {name=p9 lab=s2p}
C {iopin.sym} -400 180 0 0 {name=p10 lab=s2n}
C {iopin.sym} -400 200 0 0 {name=p11 lab=v2p}
C {iopin.sym} -400 220 0 0 {name=p12 lab=v2n}
C {iopin.sym} -400 240 0 0 {name=p13 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CD0 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vssa}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=CD1 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} 240 30 0 1 {name=l4 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=CD2 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=vssa}
C {lab_pin.sym} 480 30 0 1 {name=l6 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CD3 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=vssa}
C {lab_pin.sym} 720 30 0 1 {name=l8 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CD4 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l9 lab=vssa}
C {lab_pin.sym} 960 30 0 1 {name=l10 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CD5 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=vssa}
C {lab_pin.sym} 1200 30 0 1 {name=l12 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=CD6 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l13 lab=vssa}
C {lab_pin.sym} 1440 30 0 1 {name=l14 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=CD7 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l15 lab=vssa}
C {lab_pin.sym} 1680 30 0 1 {name=l16 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1920 0 0 0 {name=CD8 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l17 lab=vssa}
C {lab_pin.sym} 1920 30 0 1 {name=l18 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 2160 0 0 0 {name=CD9 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 -30 0 0 {name=l19 lab=vssa}
C {lab_pin.sym} 2160 30 0 1 {name=l20 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=CD10 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l21 lab=vssa}
C {lab_pin.sym} 2400 30 0 1 {name=l22 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 2640 0 0 0 {name=CD11 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 -30 0 0 {name=l23 lab=vssa}
C {lab_pin.sym} 2640 30 0 1 {name=l24 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 2880 0 0 0 {name=CD12 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 -30 0 0 {name=l25 lab=vssa}
C {lab_pin.sym} 2880 30 0 1 {name=l26 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 3120 0 0 0 {name=CD13 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 0 {name=l27 lab=vssa}
C {lab_pin.sym} 3120 30 0 1 {name=l28 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 3360 0 0 0 {name=CD14 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3360 -30 0 0 {name=l29 lab=vssa}
C {lab_pin.sym} 3360 30 0 1 {name=l30 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=CD15 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l31 lab=vssa}
C {lab_pin.sym} 3600 30 0 1 {name=l32 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 3840 0 0 0 {name=CD16 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3840 -30 0 0 {name=l33 lab=vssa}
C {lab_pin.sym} 3840 30 0 1 {name=l34 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 4080 0 0 0 {name=CD17 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4080 -30 0 0 {name=l35 lab=vssa}
C {lab_pin.sym} 4080 30 0 1 {name=l36 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 4320 0 0 0 {name=CD18 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4320 -30 0 0 {name=l37 lab=vssa}
C {lab_pin.sym} 4320 30 0 1 {name=l38 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 4560 0 0 0 {name=CD19 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4560 -30 0 0 {name=l39 lab=vssa}
C {lab_pin.sym} 4560 30 0 1 {name=l40 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 4800 0 0 0 {name=CD20 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 -30 0 0 {name=l41 lab=vssa}
C {lab_pin.sym} 4800 30 0 1 {name=l42 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 5040 0 0 0 {name=CD21 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5040 -30 0 0 {name=l43 lab=vssa}
C {lab_pin.sym} 5040 30 0 1 {name=l44 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 5280 0 0 0 {name=CD22 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5280 -30 0 0 {name=l45 lab=vssa}
C {lab_pin.sym} 5280 30 0 1 {name=l46 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 5520 0 0 0 {name=CD23 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5520 -30 0 0 {name=l47 lab=vssa}
C {lab_pin.sym} 5520 30 0 1 {name=l48 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 5760 0 0 0 {name=CD24 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5760 -30 0 0 {name=l49 lab=vssa}
C {lab_pin.sym} 5760 30 0 1 {name=l50 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 6000 0 0 0 {name=CD25 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6000 -30 0 0 {name=l51 lab=vssa}
C {lab_pin.sym} 6000 30 0 1 {name=l52 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 6240 0 0 0 {name=CD26 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6240 -30 0 0 {name=l53 lab=vssa}
C {lab_pin.sym} 6240 30 0 1 {name=l54 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 140 0 0 {name=CD27 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 110 0 0 {name=l55 lab=vssa}
C {lab_pin.sym} 0 170 0 1 {name=l56 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 240 140 0 0 {name=CFP0 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 110 0 0 {name=l57 lab=s2p}
C {lab_pin.sym} 240 170 0 1 {name=l58 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 480 140 0 0 {name=CFP1 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 110 0 0 {name=l59 lab=s2p}
C {lab_pin.sym} 480 170 0 1 {name=l60 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 720 140 0 0 {name=CAN0 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 110 0 0 {name=l61 lab=b2n}
C {lab_pin.sym} 720 170 0 1 {name=l62 lab=xan}
C {sg13g2_pr/cap_cmim.sym} 960 140 0 0 {name=CFP2 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 110 0 0 {name=l63 lab=s2p}
C {lab_pin.sym} 960 170 0 1 {name=l64 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 1200 140 0 0 {name=CFN0 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 110 0 0 {name=l65 lab=s2n}
C {lab_pin.sym} 1200 170 0 1 {name=l66 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 1440 140 0 0 {name=CFN1 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 110 0 0 {name=l67 lab=s2n}
C {lab_pin.sym} 1440 170 0 1 {name=l68 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 1680 140 0 0 {name=CFN2 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 110 0 0 {name=l69 lab=s2n}
C {lab_pin.sym} 1680 170 0 1 {name=l70 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 1920 140 0 0 {name=CFP3 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 110 0 0 {name=l71 lab=s2p}
C {lab_pin.sym} 1920 170 0 1 {name=l72 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 2160 140 0 0 {name=CFN3 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 110 0 0 {name=l73 lab=s2n}
C {lab_pin.sym} 2160 170 0 1 {name=l74 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 2400 140 0 0 {name=CFP4 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 110 0 0 {name=l75 lab=s2p}
C {lab_pin.sym} 2400 170 0 1 {name=l76 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 2640 140 0 0 {name=CEN0 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 110 0 0 {name=l77 lab=b2n}
C {lab_pin.sym} 2640 170 0 1 {name=l78 lab=xdn}
C {sg13g2_pr/cap_cmim.sym} 2880 140 0 0 {name=CFN4 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 110 0 0 {name=l79 lab=s2n}
C {lab_pin.sym} 2880 170 0 1 {name=l80 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 3120 140 0 0 {name=CFN5 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3120 110 0 0 {name=l81 lab=s2n}
C {lab_pin.sym} 3120 170 0 1 {name=l82 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 3360 140 0 0 {name=CFP5 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3360 110 0 0 {name=l83 lab=s2p}
C {lab_pin.sym} 3360 170 0 1 {name=l84 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 3600 140 0 0 {name=CEP0 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 110 0 0 {name=l85 lab=b2p}
C {lab_pin.sym} 3600 170 0 1 {name=l86 lab=xdp}
C {sg13g2_pr/cap_cmim.sym} 3840 140 0 0 {name=CFN6 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3840 110 0 0 {name=l87 lab=s2n}
C {lab_pin.sym} 3840 170 0 1 {name=l88 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 4080 140 0 0 {name=CAN1 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4080 110 0 0 {name=l89 lab=b2n}
C {lab_pin.sym} 4080 170 0 1 {name=l90 lab=xan}
C {sg13g2_pr/cap_cmim.sym} 4320 140 0 0 {name=CFP6 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4320 110 0 0 {name=l91 lab=s2p}
C {lab_pin.sym} 4320 170 0 1 {name=l92 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 4560 140 0 0 {name=CFP7 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4560 110 0 0 {name=l93 lab=s2p}
C {lab_pin.sym} 4560 170 0 1 {name=l94 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 4800 140 0 0 {name=CFN7 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 110 0 0 {name=l95 lab=s2n}
C {lab_pin.sym} 4800 170 0 1 {name=l96 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 5040 140 0 0 {name=CFN8 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5040 110 0 0 {name=l97 lab=s2n}
C {lab_pin.sym} 5040 170 0 1 {name=l98 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 5280 140 0 0 {name=CFP8 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5280 110 0 0 {name=l99 lab=s2p}
C {lab_pin.sym} 5280 170 0 1 {name=l100 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 5520 140 0 0 {name=CFN9 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5520 110 0 0 {name=l101 lab=s2n}
C {lab_pin.sym} 5520 170 0 1 {name=l102 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 5760 140 0 0 {name=CFP9 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5760 110 0 0 {name=l103 lab=s2p}
C {lab_pin.sym} 5760 170 0 1 {name=l104 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 6000 140 0 0 {name=CFP10 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6000 110 0 0 {name=l105 lab=s2p}
C {lab_pin.sym} 6000 170 0 1 {name=l106 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 6240 140 0 0 {name=CD28 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6240 110 0 0 {name=l107 lab=vssa}
C {lab_pin.sym} 6240 170 0 1 {name=l108 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 280 0 0 {name=CD29 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 250 0 0 {name=l109 lab=vssa}
C {lab_pin.sym} 0 310 0 1 {name=l110 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 240 280 0 0 {name=CFN10 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 250 0 0 {name=l111 lab=s2n}
C {lab_pin.sym} 240 310 0 1 {name=l112 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 480 280 0 0 {name=CFP11 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 250 0 0 {name=l113 lab=s2p}
C {lab_pin.sym} 480 310 0 1 {name=l114 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 720 280 0 0 {name=CAP0 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 250 0 0 {name=l115 lab=b2p}
C {lab_pin.sym} 720 310 0 1 {name=l116 lab=xap}
C {sg13g2_pr/cap_cmim.sym} 960 280 0 0 {name=CFP12 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 250 0 0 {name=l117 lab=s2p}
C {lab_pin.sym} 960 310 0 1 {name=l118 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 1200 280 0 0 {name=CFP13 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 250 0 0 {name=l119 lab=s2p}
C {lab_pin.sym} 1200 310 0 1 {name=l120 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 1440 280 0 0 {name=CFN11 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 250 0 0 {name=l121 lab=s2n}
C {lab_pin.sym} 1440 310 0 1 {name=l122 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 1680 280 0 0 {name=CFN12 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 250 0 0 {name=l123 lab=s2n}
C {lab_pin.sym} 1680 310 0 1 {name=l124 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 1920 280 0 0 {name=CFN13 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 250 0 0 {name=l125 lab=s2n}
C {lab_pin.sym} 1920 310 0 1 {name=l126 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 2160 280 0 0 {name=CFP14 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 250 0 0 {name=l127 lab=s2p}
C {lab_pin.sym} 2160 310 0 1 {name=l128 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 2400 280 0 0 {name=CAN2 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 250 0 0 {name=l129 lab=b2n}
C {lab_pin.sym} 2400 310 0 1 {name=l130 lab=xan}
C {sg13g2_pr/cap_cmim.sym} 2640 280 0 0 {name=CFN14 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 250 0 0 {name=l131 lab=s2n}
C {lab_pin.sym} 2640 310 0 1 {name=l132 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 2880 280 0 0 {name=CBN0 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 250 0 0 {name=l133 lab=b2n}
C {lab_pin.sym} 2880 310 0 1 {name=l134 lab=xbn}
C {sg13g2_pr/cap_cmim.sym} 3120 280 0 0 {name=CFP15 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3120 250 0 0 {name=l135 lab=s2p}
C {lab_pin.sym} 3120 310 0 1 {name=l136 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 3360 280 0 0 {name=CBP0 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3360 250 0 0 {name=l137 lab=b2p}
C {lab_pin.sym} 3360 310 0 1 {name=l138 lab=xbp}
C {sg13g2_pr/cap_cmim.sym} 3600 280 0 0 {name=CFN15 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 250 0 0 {name=l139 lab=s2n}
C {lab_pin.sym} 3600 310 0 1 {name=l140 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 3840 280 0 0 {name=CAP1 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3840 250 0 0 {name=l141 lab=b2p}
C {lab_pin.sym} 3840 310 0 1 {name=l142 lab=xap}
C {sg13g2_pr/cap_cmim.sym} 4080 280 0 0 {name=CAP2 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4080 250 0 0 {name=l143 lab=b2p}
C {lab_pin.sym} 4080 310 0 1 {name=l144 lab=xap}
C {sg13g2_pr/cap_cmim.sym} 4320 280 0 0 {name=CFP16 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4320 250 0 0 {name=l145 lab=s2p}
C {lab_pin.sym} 4320 310 0 1 {name=l146 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 4560 280 0 0 {name=CFP17 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4560 250 0 0 {name=l147 lab=s2p}
C {lab_pin.sym} 4560 310 0 1 {name=l148 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 4800 280 0 0 {name=CFP18 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 250 0 0 {name=l149 lab=s2p}
C {lab_pin.sym} 4800 310 0 1 {name=l150 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 5040 280 0 0 {name=CFN16 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5040 250 0 0 {name=l151 lab=s2n}
C {lab_pin.sym} 5040 310 0 1 {name=l152 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 5280 280 0 0 {name=CFN17 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5280 250 0 0 {name=l153 lab=s2n}
C {lab_pin.sym} 5280 310 0 1 {name=l154 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 5520 280 0 0 {name=CFN18 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5520 250 0 0 {name=l155 lab=s2n}
C {lab_pin.sym} 5520 310 0 1 {name=l156 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 5760 280 0 0 {name=CFN19 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5760 250 0 0 {name=l157 lab=s2n}
C {lab_pin.sym} 5760 310 0 1 {name=l158 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 6000 280 0 0 {name=CFN20 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6000 250 0 0 {name=l159 lab=s2n}
C {lab_pin.sym} 6000 310 0 1 {name=l160 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 6240 280 0 0 {name=CD30 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6240 250 0 0 {name=l161 lab=vssa}
C {lab_pin.sym} 6240 310 0 1 {name=l162 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=CD31 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 0 {name=l163 lab=vssa}
C {lab_pin.sym} 0 450 0 1 {name=l164 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 240 420 0 0 {name=CD32 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 390 0 0 {name=l165 lab=vssa}
C {lab_pin.sym} 240 450 0 1 {name=l166 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 480 420 0 0 {name=CFN21 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 390 0 0 {name=l167 lab=s2n}
C {lab_pin.sym} 480 450 0 1 {name=l168 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 720 420 0 0 {name=CFP19 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 390 0 0 {name=l169 lab=s2p}
C {lab_pin.sym} 720 450 0 1 {name=l170 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 960 420 0 0 {name=CFN22 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 390 0 0 {name=l171 lab=s2n}
C {lab_pin.sym} 960 450 0 1 {name=l172 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 1200 420 0 0 {name=CFP20 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 390 0 0 {name=l173 lab=s2p}
C {lab_pin.sym} 1200 450 0 1 {name=l174 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 1440 420 0 0 {name=CFP21 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 390 0 0 {name=l175 lab=s2p}
C {lab_pin.sym} 1440 450 0 1 {name=l176 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 1680 420 0 0 {name=CAP3 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 390 0 0 {name=l177 lab=b2p}
C {lab_pin.sym} 1680 450 0 1 {name=l178 lab=xap}
C {sg13g2_pr/cap_cmim.sym} 1920 420 0 0 {name=CFN23 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 390 0 0 {name=l179 lab=s2n}
C {lab_pin.sym} 1920 450 0 1 {name=l180 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 2160 420 0 0 {name=CEP1 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 390 0 0 {name=l181 lab=b2p}
C {lab_pin.sym} 2160 450 0 1 {name=l182 lab=xdp}
C {sg13g2_pr/cap_cmim.sym} 2400 420 0 0 {name=CFP22 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 390 0 0 {name=l183 lab=s2p}
C {lab_pin.sym} 2400 450 0 1 {name=l184 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 2640 420 0 0 {name=CBP1 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 390 0 0 {name=l185 lab=b2p}
C {lab_pin.sym} 2640 450 0 1 {name=l186 lab=xbp}
C {sg13g2_pr/cap_cmim.sym} 2880 420 0 0 {name=CFP23 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 390 0 0 {name=l187 lab=s2p}
C {lab_pin.sym} 2880 450 0 1 {name=l188 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 3120 420 0 0 {name=CD33 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3120 390 0 0 {name=l189 lab=vssa}
C {lab_pin.sym} 3120 450 0 1 {name=l190 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 3360 420 0 0 {name=CFP24 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3360 390 0 0 {name=l191 lab=s2p}
C {lab_pin.sym} 3360 450 0 1 {name=l192 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 3600 420 0 0 {name=CBN1 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 390 0 0 {name=l193 lab=b2n}
C {lab_pin.sym} 3600 450 0 1 {name=l194 lab=xbn}
C {sg13g2_pr/cap_cmim.sym} 3840 420 0 0 {name=CFP25 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3840 390 0 0 {name=l195 lab=s2p}
C {lab_pin.sym} 3840 450 0 1 {name=l196 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 4080 420 0 0 {name=CEN1 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4080 390 0 0 {name=l197 lab=b2n}
C {lab_pin.sym} 4080 450 0 1 {name=l198 lab=xdn}
C {sg13g2_pr/cap_cmim.sym} 4320 420 0 0 {name=CFN24 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4320 390 0 0 {name=l199 lab=s2n}
C {lab_pin.sym} 4320 450 0 1 {name=l200 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 4560 420 0 0 {name=CAN3 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4560 390 0 0 {name=l201 lab=b2n}
C {lab_pin.sym} 4560 450 0 1 {name=l202 lab=xan}
C {sg13g2_pr/cap_cmim.sym} 4800 420 0 0 {name=CFP26 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 390 0 0 {name=l203 lab=s2p}
C {lab_pin.sym} 4800 450 0 1 {name=l204 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 5040 420 0 0 {name=CFP27 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5040 390 0 0 {name=l205 lab=s2p}
C {lab_pin.sym} 5040 450 0 1 {name=l206 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 5280 420 0 0 {name=CFN25 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5280 390 0 0 {name=l207 lab=s2n}
C {lab_pin.sym} 5280 450 0 1 {name=l208 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 5520 420 0 0 {name=CFP28 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5520 390 0 0 {name=l209 lab=s2p}
C {lab_pin.sym} 5520 450 0 1 {name=l210 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 5760 420 0 0 {name=CFN26 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5760 390 0 0 {name=l211 lab=s2n}
C {lab_pin.sym} 5760 450 0 1 {name=l212 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 6000 420 0 0 {name=CD34 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6000 390 0 0 {name=l213 lab=vssa}
C {lab_pin.sym} 6000 450 0 1 {name=l214 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 6240 420 0 0 {name=CD35 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6240 390 0 0 {name=l215 lab=vssa}
C {lab_pin.sym} 6240 450 0 1 {name=l216 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 560 0 0 {name=CD36 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 530 0 0 {name=l217 lab=vssa}
C {lab_pin.sym} 0 590 0 1 {name=l218 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 240 560 0 0 {name=CFN27 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 530 0 0 {name=l219 lab=s2n}
C {lab_pin.sym} 240 590 0 1 {name=l220 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 480 560 0 0 {name=CFN28 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 530 0 0 {name=l221 lab=s2n}
C {lab_pin.sym} 480 590 0 1 {name=l222 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 720 560 0 0 {name=CFN29 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 530 0 0 {name=l223 lab=s2n}
C {lab_pin.sym} 720 590 0 1 {name=l224 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 960 560 0 0 {name=CFN30 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 530 0 0 {name=l225 lab=s2n}
C {lab_pin.sym} 960 590 0 1 {name=l226 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 1200 560 0 0 {name=CFN31 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 530 0 0 {name=l227 lab=s2n}
C {lab_pin.sym} 1200 590 0 1 {name=l228 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 1440 560 0 0 {name=CFP29 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 530 0 0 {name=l229 lab=s2p}
C {lab_pin.sym} 1440 590 0 1 {name=l230 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 1680 560 0 0 {name=CFP30 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 530 0 0 {name=l231 lab=s2p}
C {lab_pin.sym} 1680 590 0 1 {name=l232 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 1920 560 0 0 {name=CFP31 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 530 0 0 {name=l233 lab=s2p}
C {lab_pin.sym} 1920 590 0 1 {name=l234 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 2160 560 0 0 {name=CAP4 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 530 0 0 {name=l235 lab=b2p}
C {lab_pin.sym} 2160 590 0 1 {name=l236 lab=xap}
C {sg13g2_pr/cap_cmim.sym} 2400 560 0 0 {name=CAN4 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 530 0 0 {name=l237 lab=b2n}
C {lab_pin.sym} 2400 590 0 1 {name=l238 lab=xan}
C {sg13g2_pr/cap_cmim.sym} 2640 560 0 0 {name=CFN32 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 530 0 0 {name=l239 lab=s2n}
C {lab_pin.sym} 2640 590 0 1 {name=l240 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 2880 560 0 0 {name=CBN2 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 530 0 0 {name=l241 lab=b2n}
C {lab_pin.sym} 2880 590 0 1 {name=l242 lab=xbn}
C {sg13g2_pr/cap_cmim.sym} 3120 560 0 0 {name=CFP32 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3120 530 0 0 {name=l243 lab=s2p}
C {lab_pin.sym} 3120 590 0 1 {name=l244 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 3360 560 0 0 {name=CBP2 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3360 530 0 0 {name=l245 lab=b2p}
C {lab_pin.sym} 3360 590 0 1 {name=l246 lab=xbp}
C {sg13g2_pr/cap_cmim.sym} 3600 560 0 0 {name=CFN33 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 530 0 0 {name=l247 lab=s2n}
C {lab_pin.sym} 3600 590 0 1 {name=l248 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 3840 560 0 0 {name=CAP5 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3840 530 0 0 {name=l249 lab=b2p}
C {lab_pin.sym} 3840 590 0 1 {name=l250 lab=xap}
C {sg13g2_pr/cap_cmim.sym} 4080 560 0 0 {name=CFP33 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4080 530 0 0 {name=l251 lab=s2p}
C {lab_pin.sym} 4080 590 0 1 {name=l252 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 4320 560 0 0 {name=CFN34 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4320 530 0 0 {name=l253 lab=s2n}
C {lab_pin.sym} 4320 590 0 1 {name=l254 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 4560 560 0 0 {name=CFN35 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4560 530 0 0 {name=l255 lab=s2n}
C {lab_pin.sym} 4560 590 0 1 {name=l256 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 4800 560 0 0 {name=CFN36 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 530 0 0 {name=l257 lab=s2n}
C {lab_pin.sym} 4800 590 0 1 {name=l258 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 5040 560 0 0 {name=CFP34 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5040 530 0 0 {name=l259 lab=s2p}
C {lab_pin.sym} 5040 590 0 1 {name=l260 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 5280 560 0 0 {name=CFP35 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5280 530 0 0 {name=l261 lab=s2p}
C {lab_pin.sym} 5280 590 0 1 {name=l262 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 5520 560 0 0 {name=CAP6 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5520 530 0 0 {name=l263 lab=b2p}
C {lab_pin.sym} 5520 590 0 1 {name=l264 lab=xap}
C {sg13g2_pr/cap_cmim.sym} 5760 560 0 0 {name=CFP36 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5760 530 0 0 {name=l265 lab=s2p}
C {lab_pin.sym} 5760 590 0 1 {name=l266 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 6000 560 0 0 {name=CFN37 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6000 530 0 0 {name=l267 lab=s2n}
C {lab_pin.sym} 6000 590 0 1 {name=l268 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 6240 560 0 0 {name=CD37 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6240 530 0 0 {name=l269 lab=vssa}
C {lab_pin.sym} 6240 590 0 1 {name=l270 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=CD38 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l271 lab=vssa}
C {lab_pin.sym} 0 730 0 1 {name=l272 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 240 700 0 0 {name=CFP37 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 670 0 0 {name=l273 lab=s2p}
C {lab_pin.sym} 240 730 0 1 {name=l274 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 480 700 0 0 {name=CFP38 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 670 0 0 {name=l275 lab=s2p}
C {lab_pin.sym} 480 730 0 1 {name=l276 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 720 700 0 0 {name=CFN38 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 670 0 0 {name=l277 lab=s2n}
C {lab_pin.sym} 720 730 0 1 {name=l278 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 960 700 0 0 {name=CFP39 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 670 0 0 {name=l279 lab=s2p}
C {lab_pin.sym} 960 730 0 1 {name=l280 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 1200 700 0 0 {name=CFN39 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l281 lab=s2n}
C {lab_pin.sym} 1200 730 0 1 {name=l282 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 1440 700 0 0 {name=CFN40 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 670 0 0 {name=l283 lab=s2n}
C {lab_pin.sym} 1440 730 0 1 {name=l284 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 1680 700 0 0 {name=CFP40 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 670 0 0 {name=l285 lab=s2p}
C {lab_pin.sym} 1680 730 0 1 {name=l286 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 1920 700 0 0 {name=CFP41 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 670 0 0 {name=l287 lab=s2p}
C {lab_pin.sym} 1920 730 0 1 {name=l288 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 2160 700 0 0 {name=CAN5 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 670 0 0 {name=l289 lab=b2n}
C {lab_pin.sym} 2160 730 0 1 {name=l290 lab=xan}
C {sg13g2_pr/cap_cmim.sym} 2400 700 0 0 {name=CFN41 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 670 0 0 {name=l291 lab=s2n}
C {lab_pin.sym} 2400 730 0 1 {name=l292 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 2640 700 0 0 {name=CEN2 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 670 0 0 {name=l293 lab=b2n}
C {lab_pin.sym} 2640 730 0 1 {name=l294 lab=xdn}
C {sg13g2_pr/cap_cmim.sym} 2880 700 0 0 {name=CFP42 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 670 0 0 {name=l295 lab=s2p}
C {lab_pin.sym} 2880 730 0 1 {name=l296 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 3120 700 0 0 {name=CFN42 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3120 670 0 0 {name=l297 lab=s2n}
C {lab_pin.sym} 3120 730 0 1 {name=l298 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 3360 700 0 0 {name=CFN43 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3360 670 0 0 {name=l299 lab=s2n}
C {lab_pin.sym} 3360 730 0 1 {name=l300 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 3600 700 0 0 {name=CEP2 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 670 0 0 {name=l301 lab=b2p}
C {lab_pin.sym} 3600 730 0 1 {name=l302 lab=xdp}
C {sg13g2_pr/cap_cmim.sym} 3840 700 0 0 {name=CFP43 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3840 670 0 0 {name=l303 lab=s2p}
C {lab_pin.sym} 3840 730 0 1 {name=l304 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 4080 700 0 0 {name=CFN44 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4080 670 0 0 {name=l305 lab=s2n}
C {lab_pin.sym} 4080 730 0 1 {name=l306 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 4320 700 0 0 {name=CFP44 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4320 670 0 0 {name=l307 lab=s2p}
C {lab_pin.sym} 4320 730 0 1 {name=l308 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 4560 700 0 0 {name=CFN45 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4560 670 0 0 {name=l309 lab=s2n}
C {lab_pin.sym} 4560 730 0 1 {name=l310 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 4800 700 0 0 {name=CFN46 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 670 0 0 {name=l311 lab=s2n}
C {lab_pin.sym} 4800 730 0 1 {name=l312 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 5040 700 0 0 {name=CFN47 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5040 670 0 0 {name=l313 lab=s2n}
C {lab_pin.sym} 5040 730 0 1 {name=l314 lab=v2n}
C {sg13g2_pr/cap_cmim.sym} 5280 700 0 0 {name=CFP45 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5280 670 0 0 {name=l315 lab=s2p}
C {lab_pin.sym} 5280 730 0 1 {name=l316 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 5520 700 0 0 {name=CAN6 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5520 670 0 0 {name=l317 lab=b2n}
C {lab_pin.sym} 5520 730 0 1 {name=l318 lab=xan}
C {sg13g2_pr/cap_cmim.sym} 5760 700 0 0 {name=CFP46 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5760 670 0 0 {name=l319 lab=s2p}
C {lab_pin.sym} 5760 730 0 1 {name=l320 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 6000 700 0 0 {name=CFP47 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6000 670 0 0 {name=l321 lab=s2p}
C {lab_pin.sym} 6000 730 0 1 {name=l322 lab=v2p}
C {sg13g2_pr/cap_cmim.sym} 6240 700 0 0 {name=CD39 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6240 670 0 0 {name=l323 lab=vssa}
C {lab_pin.sym} 6240 730 0 1 {name=l324 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 840 0 0 {name=CD40 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 810 0 0 {name=l325 lab=vssa}
C {lab_pin.sym} 0 870 0 1 {name=l326 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 240 840 0 0 {name=CD41 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 810 0 0 {name=l327 lab=vssa}
C {lab_pin.sym} 240 870 0 1 {name=l328 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 480 840 0 0 {name=CD42 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 810 0 0 {name=l329 lab=vssa}
C {lab_pin.sym} 480 870 0 1 {name=l330 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 720 840 0 0 {name=CD43 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 810 0 0 {name=l331 lab=vssa}
C {lab_pin.sym} 720 870 0 1 {name=l332 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 960 840 0 0 {name=CD44 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 810 0 0 {name=l333 lab=vssa}
C {lab_pin.sym} 960 870 0 1 {name=l334 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1200 840 0 0 {name=CD45 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 810 0 0 {name=l335 lab=vssa}
C {lab_pin.sym} 1200 870 0 1 {name=l336 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1440 840 0 0 {name=CD46 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 810 0 0 {name=l337 lab=vssa}
C {lab_pin.sym} 1440 870 0 1 {name=l338 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1680 840 0 0 {name=CD47 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 810 0 0 {name=l339 lab=vssa}
C {lab_pin.sym} 1680 870 0 1 {name=l340 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1920 840 0 0 {name=CD48 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 810 0 0 {name=l341 lab=vssa}
C {lab_pin.sym} 1920 870 0 1 {name=l342 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 2160 840 0 0 {name=CD49 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 810 0 0 {name=l343 lab=vssa}
C {lab_pin.sym} 2160 870 0 1 {name=l344 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 2400 840 0 0 {name=CD50 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 810 0 0 {name=l345 lab=vssa}
C {lab_pin.sym} 2400 870 0 1 {name=l346 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 2640 840 0 0 {name=CD51 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 810 0 0 {name=l347 lab=vssa}
C {lab_pin.sym} 2640 870 0 1 {name=l348 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 2880 840 0 0 {name=CD52 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 810 0 0 {name=l349 lab=vssa}
C {lab_pin.sym} 2880 870 0 1 {name=l350 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 3120 840 0 0 {name=CD53 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3120 810 0 0 {name=l351 lab=vssa}
C {lab_pin.sym} 3120 870 0 1 {name=l352 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 3360 840 0 0 {name=CD54 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3360 810 0 0 {name=l353 lab=vssa}
C {lab_pin.sym} 3360 870 0 1 {name=l354 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 3600 840 0 0 {name=CD55 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 810 0 0 {name=l355 lab=vssa}
C {lab_pin.sym} 3600 870 0 1 {name=l356 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 3840 840 0 0 {name=CD56 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3840 810 0 0 {name=l357 lab=vssa}
C {lab_pin.sym} 3840 870 0 1 {name=l358 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 4080 840 0 0 {name=CD57 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4080 810 0 0 {name=l359 lab=vssa}
C {lab_pin.sym} 4080 870 0 1 {name=l360 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 4320 840 0 0 {name=CD58 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4320 810 0 0 {name=l361 lab=vssa}
C {lab_pin.sym} 4320 870 0 1 {name=l362 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 4560 840 0 0 {name=CD59 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4560 810 0 0 {name=l363 lab=vssa}
C {lab_pin.sym} 4560 870 0 1 {name=l364 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 4800 840 0 0 {name=CD60 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 810 0 0 {name=l365 lab=vssa}
C {lab_pin.sym} 4800 870 0 1 {name=l366 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 5040 840 0 0 {name=CD61 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5040 810 0 0 {name=l367 lab=vssa}
C {lab_pin.sym} 5040 870 0 1 {name=l368 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 5280 840 0 0 {name=CD62 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5280 810 0 0 {name=l369 lab=vssa}
C {lab_pin.sym} 5280 870 0 1 {name=l370 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 5520 840 0 0 {name=CD63 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5520 810 0 0 {name=l371 lab=vssa}
C {lab_pin.sym} 5520 870 0 1 {name=l372 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 5760 840 0 0 {name=CD64 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5760 810 0 0 {name=l373 lab=vssa}
C {lab_pin.sym} 5760 870 0 1 {name=l374 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 6000 840 0 0 {name=CD65 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6000 810 0 0 {name=l375 lab=vssa}
C {lab_pin.sym} 6000 870 0 1 {name=l376 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 6240 840 0 0 {name=CD66 model=cap_cmim w=3.28e-6 l=3.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6240 810 0 0 {name=l377 lab=vssa}
C {lab_pin.sym} 6240 870 0 1 {name=l378 lab=vssa}
T {Unit 3.28 x 3.28 um cap_cmim, 16.66 fF at typical. All units are equal, so each ratio is a ratio of unit counts.} 0 1020 0 0 0.3 0.3 {}
T {Each unit has a partner of its group mirrored through the array's centre, so every group's centroid is the centre.} 0 1060 0 0 0.3 0.3 {}
T {C2a, C2b and C2d have odd counts. Each side of them puts three units in a triple, two in one column mirrored about
the centre row and one on the centre row twice as far out on the other side, and the other side's triple is its mirror.} 0 1100 0 0 0.3 0.3 {}
T {Instance names give group and side. C2a is CAP and CAN, C2b is CBP and CBN, C2d is CEP and CEN, Cf2 is CFP and CFN and the dummies are CD.} 0 1165 0 0 0.3 0.3 {}
T {C2a, 7 units, 116.6 fF. C2b/C2a = 3/7 = 0.4286 matches the stage-1 gain g1 = r1 / (1 + (1 + r1 + c1) / A1) of the drawn core, so that no input reaches stage 2.} 0 1205 0 0 0.3 0.3 {}
T {C2b, 3 units, 50.0 fF, the y1 DAC charge. C2b/Cf2 = 1/16.} 0 1245 0 0 0.3 0.3 {}
T {C2d, 3 units, 50.0 fF, the y2 DAC charge. C2d/Cf2 = 1/16 sets the stage-2 leak (row cap_ratio2).} 0 1285 0 0 0.3 0.3 {}
T {Cf2, 48 units, 800 fF, so that the stage-2 leak stays small.} 0 1325 0 0 0.3 0.3 {}
T {Dummies, both plates on vssa, ring the array and fill the centre and the 2 places at the ends of the centre row that the units leave over.} 0 1365 0 0 0.3 0.3 {}
