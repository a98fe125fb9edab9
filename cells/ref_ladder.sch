v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
L 4 100 -82 2800 -82 {}
L 4 2900 -82 3300 -82 {}
T {================================================================
ref_ladder.sch    rppd reference ladder with vcm and t taps
================================================================} 0 -300 0 0 0.35 0.35 {}
T {Reference string and decoupling} 100 -110 0 0 0.4 0.4 {}
T {Power-down inverter} 2900 -110 0 0 0.4 0.4 {}
T {opens the string in power-down
about 200 ohm, under 1% of the string} 1110 130 0 0 0.2 0.2 {}
T {refp decoupling, 1 pF
next to the DAC switches} 265 225 0 0 0.2 0.2 {}
T {second 1 pF} 765 225 0 0 0.2 0.2 {}
T {10 series units of 1 x 3.9 um as drawn
(1.07 kohm each, 28 in the string draw
20 uA from 0.6 V)
one device here to save simulation time
its l adds the 9 inner head pairs
of 0.273 um each
sets vtp = 0.9 V - 10/28 of 0.6 V} 965 255 0 1 0.2 0.2 {}
T {vtp decoupling, 0.5 pF on 7 kohm is 3.5 ns
equal to vtn so vcm holds when the string opens} 1765 448 0 0 0.2 0.2 {}
T {4 series units as drawn
vtp - vcm = 86 mV
l adds 3 inner head pairs} 965 415 0 1 0.2 0.2 {}
T {vcm decoupling, 1 pF, two hold vcm against
the switched plates and CMFB of both integrators} 1765 608 0 0 0.2 0.2 {}
T {second 1 pF} 2315 608 0 0 0.2 0.2 {}
T {2 series units as drawn
vcm - vocm = 43 mV
l adds 1 inner head pair} 965 575 0 1 0.2 0.2 {}
T {vocm decoupling, 0.5 pF, holds the tap
against OTA1's switched CMFB capacitors} 1765 768 0 0 0.2 0.2 {}
T {2 series units as drawn, the rest
of the 4 units between vcm and vtn} 965 735 0 1 0.2 0.2 {}
T {vtn decoupling, as CVTP} 1765 928 0 0 0.2 0.2 {}
T {10 series units as drawn, the mirror
of RTOP so vcm sits at 0.6 V} 965 895 0 1 0.2 0.2 {}
T {about 200 ohm like the top one
so vcm stays centred} 1110 1030 0 0 0.2 0.2 {}
T {refn decoupling, 1 pF
next to the DAC switches} 265 1240 0 0 0.2 0.2 {}
T {second 1 pF} 765 1240 0 0 0.2 0.2 {}
T {pd inverter for
the bottom switch} 3180 520 0 0 0.2 0.2 {}
T {pd inverter} 3180 780 0 0 0.2 0.2 {}
N 0 0 3350 0 {}
N 0 1300 3350 1300 {}
N 100 100 250 100 {}
N 250 100 750 100 {}
N 750 100 1000 100 {}
N 1000 100 1000 130 {}
N 1000 160 1100 160 {}
N 1100 160 1100 0 {}
N 960 160 920 160 {}
N 1000 190 1000 220 {}
N 1000 220 1000 250 {}
N 1000 220 1060 220 {}
N 250 100 250 130 {}
N 250 190 250 210 {}
N 750 100 750 130 {}
N 750 190 750 210 {}
N 1000 310 1000 360 {}
N 1000 360 1000 410 {}
N 1000 360 1750 360 {}
N 1750 360 2750 360 {}
N 1750 360 1750 390 {}
N 1750 450 1750 470 {}
N 1000 470 1000 520 {}
N 1000 520 1000 570 {}
N 1000 520 1750 520 {}
N 1750 520 2300 520 {}
N 2300 520 2750 520 {}
N 1750 520 1750 550 {}
N 1750 610 1750 630 {}
N 2300 520 2300 550 {}
N 2300 610 2300 630 {}
N 1000 630 1000 680 {}
N 1000 680 1000 730 {}
N 1000 680 1750 680 {}
N 1750 680 2750 680 {}
N 1750 680 1750 710 {}
N 1750 770 1750 790 {}
N 1000 790 1000 840 {}
N 1000 840 1000 890 {}
N 1000 840 1750 840 {}
N 1750 840 2750 840 {}
N 1750 840 1750 870 {}
N 1750 930 1750 950 {}
N 1000 950 1000 990 {}
N 1000 990 1000 1030 {}
N 1000 990 1060 990 {}
N 1000 1060 1100 1060 {}
N 1100 1060 1100 1300 {}
N 960 1060 920 1060 {}
N 1000 1090 1000 1140 {}
N 100 1140 250 1140 {}
N 250 1140 750 1140 {}
N 750 1140 1000 1140 {}
N 250 1140 250 1170 {}
N 250 1230 250 1300 {}
N 750 1140 750 1170 {}
N 750 1230 750 1300 {}
N 3070 520 3070 0 {}
N 3070 550 3170 550 {}
N 3170 550 3170 0 {}
N 3070 780 3070 1300 {}
N 3070 750 3170 750 {}
N 3170 750 3170 1300 {}
N 3030 550 3030 650 {}
N 3030 650 3030 750 {}
N 3070 580 3070 650 {}
N 3070 650 3070 720 {}
N 2950 650 3030 650 {}
N 3070 650 3210 650 {}
C {ipin.sym} 100 100 0 0 {name=p1 lab=refp}
C {ipin.sym} 100 1140 0 0 {name=p2 lab=refn}
C {ipin.sym} 2950 650 0 0 {name=p3 lab=pd}
C {opin.sym} 2750 520 0 0 {name=p4 lab=vcm}
C {opin.sym} 2750 360 0 0 {name=p5 lab=vtp}
C {opin.sym} 2750 840 0 0 {name=p6 lab=vtn}
C {opin.sym} 2750 680 0 0 {name=p9 lab=vocm}
C {iopin.sym} 0 0 0 1 {name=p7 lab=vdda}
C {iopin.sym} 0 1300 0 1 {name=p8 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 160 0 0 {name=MSWP l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1060 0 0 {name=MSWN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 550 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3050 750 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1000 280 0 0 {name=RTOP w=1u l=41.46u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 440 0 0 {name=RUPPER w=1u l=16.42u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RLOWER w=1u l=8.073u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 920 0 0 {name=RBOTTOM w=1u l=41.46u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1750 580 0 1 {name=CVCM0 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2300 580 0 1 {name=CVCM1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1750 420 0 1 {name=CVTP model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1750 900 0 1 {name=CVTN model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 250 160 0 0 {name=CRP0 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 750 160 0 0 {name=CRP1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 250 1200 0 0 {name=CRN0 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 750 1200 0 0 {name=CRN1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1000 760 0 0 {name=RLOWERB w=1u l=8.073u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1750 740 0 1 {name=CVOCM model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 920 160 0 0 {name=l1 lab=pd}
C {lab_pin.sym} 1060 220 0 1 {name=l2 lab=top}
C {lab_pin.sym} 250 210 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} 750 210 0 0 {name=l4 lab=vssa}
C {lab_pin.sym} 1750 470 0 0 {name=l5 lab=vssa}
C {lab_pin.sym} 1750 630 0 0 {name=l6 lab=vssa}
C {lab_pin.sym} 2300 630 0 0 {name=l7 lab=vssa}
C {lab_pin.sym} 1750 790 0 0 {name=l8 lab=vssa}
C {lab_pin.sym} 1750 950 0 0 {name=l9 lab=vssa}
C {lab_pin.sym} 1060 990 0 1 {name=l10 lab=bot}
C {lab_pin.sym} 920 1060 0 0 {name=l11 lab=pd_b}
C {lab_pin.sym} 3210 650 0 1 {name=l12 lab=pd_b}
