v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 200 0 1 {name=p1 lab=ap}
C {iopin.sym} 0 1600 0 1 {name=p2 lab=an}
C {iopin.sym} 0 -140 0 1 {name=p3 lab=bp}
C {iopin.sym} 0 1260 0 1 {name=p4 lab=bn}
C {iopin.sym} 7140 440 0 0 {name=p5 lab=sp}
C {iopin.sym} 7140 1840 0 0 {name=p6 lab=sn}
C {iopin.sym} 0 540 0 1 {name=p7 lab=vcmi}
C {iopin.sym} 0 460 0 1 {name=p8 lab=vcm}
C {iopin.sym} 0 0 0 1 {name=p9 lab=refp}
C {iopin.sym} 0 400 0 1 {name=p10 lab=refn}
C {ipin.sym} 0 2500 0 0 {name=p11 lab=y}
C {ipin.sym} 0 2540 0 0 {name=p12 lab=y_b}
C {ipin.sym} 0 2580 0 0 {name=p13 lab=phi1}
C {ipin.sym} 0 2620 0 0 {name=p14 lab=phi1_b}
C {ipin.sym} 0 2660 0 0 {name=p15 lab=phi1z}
C {ipin.sym} 0 2700 0 0 {name=p16 lab=phi1z_b}
C {ipin.sym} 0 2740 0 0 {name=p17 lab=phi2}
C {ipin.sym} 0 2780 0 0 {name=p18 lab=phi2_b}
C {ipin.sym} 0 2820 0 0 {name=p19 lab=phi2d}
C {ipin.sym} 0 2860 0 0 {name=p20 lab=phi2d_b}
C {ipin.sym} 0 2900 0 0 {name=p23 lab=wake}
C {ipin.sym} 0 2940 0 0 {name=p24 lab=wake_b}
C {ipin.sym} 0 2980 0 0 {name=p25 lab=pd}
C {iopin.sym} 0 3020 0 1 {name=p21 lab=vdda}
C {iopin.sym} 0 3060 0 1 {name=p22 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=MN_bottom_p l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 200 2 0 {name=MP_bottom_p l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1600 0 0 {name=MN_bottom_n l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1600 2 0 {name=MP_bottom_n l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 310 0 0 {name=MN_zero_p l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 310 2 0 {name=MP_zero_p l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1710 0 0 {name=MN_zero_n l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1710 2 0 {name=MP_zero_n l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 90 0 0 {name=MP_ref_ap l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1710 0 0 {name=MN_ref_an l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 310 0 0 {name=MN_ref_ap l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1490 0 0 {name=MP_ref_an l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2820 0 0 {name=MNA_up_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2970 0 0 {name=MNB_up_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2600 0 0 {name=MPA_up_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2600 0 1 {name=MPB_up_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2970 0 0 {name=MNA_up l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 2970 0 1 {name=MNB_up l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2750 0 0 {name=MPA_up l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2600 0 0 {name=MPB_up l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 2820 0 0 {name=MNA_down_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 2970 0 0 {name=MNB_down_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 2600 0 0 {name=MPA_down_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 2600 0 1 {name=MPB_down_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 2970 0 0 {name=MNA_down l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3940 2970 0 1 {name=MNB_down l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 2750 0 0 {name=MPA_down l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 2600 0 0 {name=MPB_down l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5980 560 0 0 {name=MN_wake_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6240 560 2 0 {name=MP_wake_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5980 1960 0 0 {name=MN_wake_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6240 1960 2 0 {name=MP_wake_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5180 2600 0 0 {name=MP_hold_p l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5200 2730 0 0 {name=R_hold_p w=2u l=4u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 5200 2890 0 0 {name=R_hold_n w=2u l=4u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 3020 0 0 {name=MN_hold_n l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6640 560 0 0 {name=MN_off_sp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6640 1960 0 0 {name=MN_off_sn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5360 300 0 0 {name=MN_transfer_p l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2900 230 0 0 {name=C_boost_p model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 400 0 0 {name=M_boost_in_p l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 620 0 1 {name=M_boost_low_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 70 0 1 {name=M_boost_top_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 220 0 1 {name=M_boost_on_p l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 70 0 0 {name=M_boost_hold_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 400 0 0 {name=M_boost_start_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 400 0 1 {name=M_boost_keep_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 400 0 0 {name=M_boost_guard_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 620 0 0 {name=M_boost_off_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5120 70 0 0 {name=M_boost_clamp_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5360 1700 0 0 {name=MN_transfer_n l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2900 1630 0 0 {name=C_boost_n model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 1800 0 0 {name=M_boost_in_n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 2020 0 1 {name=M_boost_low_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 1470 0 1 {name=M_boost_top_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 1620 0 1 {name=M_boost_on_n l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 1470 0 0 {name=M_boost_hold_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 1800 0 0 {name=M_boost_start_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1800 0 1 {name=M_boost_keep_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 1800 0 0 {name=M_boost_guard_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 2020 0 0 {name=M_boost_off_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5120 1470 0 0 {name=M_boost_clamp_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 90 428 90 {}
N 428 90 428 148 {}
N 420 310 428 310 {}
N 428 310 428 368 {}
N 0 0 420 0 {}
N 420 0 420 60 {}
N 420 120 420 200 {}
N 420 280 420 200 {}
N 420 340 420 400 {}
N 0 400 420 400 {}
N 1120 310 1128 310 {}
N 1128 310 1128 368 {}
N 1340 310 1332 310 {}
N 1332 310 1332 368 {}
N 1120 280 1120 200 {}
N 1340 280 1340 200 {}
N 1120 340 1120 460 {}
N 1340 340 1340 460 {}
N 0 200 420 200 {}
N 420 200 1120 200 {}
N 1120 200 1340 200 {}
N 0 460 1120 460 {}
N 1120 460 1340 460 {}
N 1920 200 1928 200 {}
N 1928 200 1928 258 {}
N 2140 200 2132 200 {}
N 2132 200 2132 258 {}
N 1920 170 1920 -140 {}
N 2140 170 2140 -140 {}
N 1920 230 1920 540 {}
N 2140 230 2140 540 {}
N 0 540 1920 540 {}
N 1920 540 2140 540 {}
N 2900 70 2900 100 {}
N 2900 620 2900 650 {}
N 2900 0 2900 40 {}
N 2900 100 2900 130 {}
N 2900 130 2900 150 {}
N 2900 150 2900 200 {}
N 2900 260 2900 500 {}
N 2900 500 2900 540 {}
N 2900 540 2900 590 {}
N 2900 650 2900 720 {}
N 3200 220 3200 190 {}
N 2900 150 3200 150 {}
N 3200 150 3200 190 {}
N 3200 250 3200 300 {}
N 2940 70 3040 70 {}
N 3040 70 3040 300 {}
N 3540 70 3540 40 {}
N 3540 400 3548 400 {}
N 3548 400 3548 458 {}
N 3780 400 3772 400 {}
N 3772 400 3772 458 {}
N 3540 0 3540 40 {}
N 3540 100 3540 220 {}
N 3540 220 3540 360 {}
N 3540 360 3540 370 {}
N 3540 220 3440 220 {}
N 3440 220 3240 220 {}
N 3540 360 3780 360 {}
N 3780 360 3780 370 {}
N 3820 400 3900 400 {}
N 3900 400 3900 300 {}
N 4240 400 4248 400 {}
N 4248 400 4248 458 {}
N 4200 400 4120 400 {}
N 4120 400 4120 300 {}
N 4240 370 4240 350 {}
N 2900 500 3540 500 {}
N 3540 500 3780 500 {}
N 3780 500 4240 500 {}
N 3540 430 3540 500 {}
N 3780 430 3780 500 {}
N 4240 430 4240 500 {}
N 4700 400 4708 400 {}
N 4708 400 4708 458 {}
N 5140 70 5140 40 {}
N 5140 620 5140 650 {}
N 4700 370 4700 300 {}
N 4700 430 4700 500 {}
N 4700 500 5140 500 {}
N 5140 100 5140 200 {}
N 5140 200 5140 500 {}
N 5140 500 5140 590 {}
N 5140 0 5140 40 {}
N 5140 650 5140 720 {}
N 5380 300 5388 300 {}
N 5388 300 5388 358 {}
N 3040 300 3200 300 {}
N 3200 300 3900 300 {}
N 3900 300 4120 300 {}
N 4120 300 4700 300 {}
N 4700 300 5280 300 {}
N 5280 300 5340 300 {}
N 0 -140 1920 -140 {}
N 1920 -140 2140 -140 {}
N 2140 -140 5380 -140 {}
N 5380 -140 5380 270 {}
N 2840 0 2900 0 {}
N 2900 0 3540 0 {}
N 3540 0 5140 0 {}
N 2840 720 2900 720 {}
N 2900 720 5140 720 {}
N 5380 330 5380 440 {}
N 6000 560 6008 560 {}
N 6008 560 6008 618 {}
N 6220 560 6212 560 {}
N 6212 560 6212 618 {}
N 6000 530 6000 440 {}
N 6220 530 6220 440 {}
N 6000 590 6000 700 {}
N 6220 590 6220 700 {}
N 6660 560 6668 560 {}
N 6668 560 6668 618 {}
N 6660 530 6660 440 {}
N 6660 590 6660 700 {}
N 5380 440 6000 440 {}
N 6000 440 6220 440 {}
N 6220 440 6660 440 {}
N 6660 440 7140 440 {}
N 5880 700 6000 700 {}
N 6000 700 6220 700 {}
N 6220 700 6660 700 {}
N 420 1490 428 1490 {}
N 428 1490 428 1548 {}
N 420 1710 428 1710 {}
N 428 1710 428 1768 {}
N 0 1400 420 1400 {}
N 420 1400 420 1460 {}
N 420 1520 420 1600 {}
N 420 1680 420 1600 {}
N 420 1740 420 1800 {}
N 0 1800 420 1800 {}
N 1120 1710 1128 1710 {}
N 1128 1710 1128 1768 {}
N 1340 1710 1332 1710 {}
N 1332 1710 1332 1768 {}
N 1120 1680 1120 1600 {}
N 1340 1680 1340 1600 {}
N 1120 1740 1120 1860 {}
N 1340 1740 1340 1860 {}
N 0 1600 420 1600 {}
N 420 1600 1120 1600 {}
N 1120 1600 1340 1600 {}
N 0 1860 1120 1860 {}
N 1120 1860 1340 1860 {}
N 1920 1600 1928 1600 {}
N 1928 1600 1928 1658 {}
N 2140 1600 2132 1600 {}
N 2132 1600 2132 1658 {}
N 1920 1570 1920 1260 {}
N 2140 1570 2140 1260 {}
N 1920 1630 1920 1940 {}
N 2140 1630 2140 1940 {}
N 0 1940 1920 1940 {}
N 1920 1940 2140 1940 {}
N 2900 1470 2900 1500 {}
N 2900 2020 2900 2050 {}
N 2900 1400 2900 1440 {}
N 2900 1500 2900 1530 {}
N 2900 1530 2900 1550 {}
N 2900 1550 2900 1600 {}
N 2900 1660 2900 1900 {}
N 2900 1900 2900 1940 {}
N 2900 1940 2900 1990 {}
N 2900 2050 2900 2120 {}
N 3200 1620 3200 1590 {}
N 2900 1550 3200 1550 {}
N 3200 1550 3200 1590 {}
N 3200 1650 3200 1700 {}
N 2940 1470 3040 1470 {}
N 3040 1470 3040 1700 {}
N 3540 1470 3540 1440 {}
N 3540 1800 3548 1800 {}
N 3548 1800 3548 1858 {}
N 3780 1800 3772 1800 {}
N 3772 1800 3772 1858 {}
N 3540 1400 3540 1440 {}
N 3540 1500 3540 1620 {}
N 3540 1620 3540 1760 {}
N 3540 1760 3540 1770 {}
N 3540 1620 3440 1620 {}
N 3440 1620 3240 1620 {}
N 3540 1760 3780 1760 {}
N 3780 1760 3780 1770 {}
N 3820 1800 3900 1800 {}
N 3900 1800 3900 1700 {}
N 4240 1800 4248 1800 {}
N 4248 1800 4248 1858 {}
N 4200 1800 4120 1800 {}
N 4120 1800 4120 1700 {}
N 4240 1770 4240 1750 {}
N 2900 1900 3540 1900 {}
N 3540 1900 3780 1900 {}
N 3780 1900 4240 1900 {}
N 3540 1830 3540 1900 {}
N 3780 1830 3780 1900 {}
N 4240 1830 4240 1900 {}
N 4700 1800 4708 1800 {}
N 4708 1800 4708 1858 {}
N 5140 1470 5140 1440 {}
N 5140 2020 5140 2050 {}
N 4700 1770 4700 1700 {}
N 4700 1830 4700 1900 {}
N 4700 1900 5140 1900 {}
N 5140 1500 5140 1600 {}
N 5140 1600 5140 1900 {}
N 5140 1900 5140 1990 {}
N 5140 1400 5140 1440 {}
N 5140 2050 5140 2120 {}
N 5380 1700 5388 1700 {}
N 5388 1700 5388 1758 {}
N 3040 1700 3200 1700 {}
N 3200 1700 3900 1700 {}
N 3900 1700 4120 1700 {}
N 4120 1700 4700 1700 {}
N 4700 1700 5280 1700 {}
N 5280 1700 5340 1700 {}
N 0 1260 1920 1260 {}
N 1920 1260 2140 1260 {}
N 2140 1260 5380 1260 {}
N 5380 1260 5380 1670 {}
N 2840 1400 2900 1400 {}
N 2900 1400 3540 1400 {}
N 3540 1400 5140 1400 {}
N 2840 2120 2900 2120 {}
N 2900 2120 5140 2120 {}
N 5380 1730 5380 1840 {}
N 6000 1960 6008 1960 {}
N 6008 1960 6008 2018 {}
N 6220 1960 6212 1960 {}
N 6212 1960 6212 2018 {}
N 6000 1930 6000 1840 {}
N 6220 1930 6220 1840 {}
N 6000 1990 6000 2100 {}
N 6220 1990 6220 2100 {}
N 6660 1960 6668 1960 {}
N 6668 1960 6668 2018 {}
N 6660 1930 6660 1840 {}
N 6660 1990 6660 2100 {}
N 5380 1840 6000 1840 {}
N 6000 1840 6220 1840 {}
N 6220 1840 6660 1840 {}
N 6660 1840 7140 1840 {}
N 5880 2100 6000 2100 {}
N 6000 2100 6220 2100 {}
N 6220 2100 6660 2100 {}
N 700 2600 700 2570 {}
N 920 2600 920 2570 {}
N 700 2820 708 2820 {}
N 708 2820 708 2878 {}
N 700 2970 700 3000 {}
N 700 2500 700 2570 {}
N 920 2500 920 2570 {}
N 700 2630 700 2710 {}
N 700 2710 700 2790 {}
N 920 2630 920 2710 {}
N 920 2710 700 2710 {}
N 700 2850 700 2900 {}
N 700 2900 700 2940 {}
N 700 3000 700 3100 {}
N 920 2710 1080 2710 {}
N 1700 2600 1700 2570 {}
N 1700 2750 1708 2750 {}
N 1708 2750 1708 2692 {}
N 1700 2970 1700 3000 {}
N 1920 2970 1920 3000 {}
N 1700 2500 1700 2570 {}
N 1700 2630 1700 2680 {}
N 1700 2680 1700 2720 {}
N 1700 2780 1700 2860 {}
N 1700 2860 1700 2940 {}
N 1920 2940 1920 2860 {}
N 1920 2860 1700 2860 {}
N 1700 3000 1700 3100 {}
N 1920 3000 1920 3100 {}
N 1920 2860 2080 2860 {}
N 2700 2600 2700 2570 {}
N 2920 2600 2920 2570 {}
N 2700 2820 2708 2820 {}
N 2708 2820 2708 2878 {}
N 2700 2970 2700 3000 {}
N 2700 2500 2700 2570 {}
N 2920 2500 2920 2570 {}
N 2700 2630 2700 2710 {}
N 2700 2710 2700 2790 {}
N 2920 2630 2920 2710 {}
N 2920 2710 2700 2710 {}
N 2700 2850 2700 2900 {}
N 2700 2900 2700 2940 {}
N 2700 3000 2700 3100 {}
N 2920 2710 3080 2710 {}
N 3700 2600 3700 2570 {}
N 3700 2750 3708 2750 {}
N 3708 2750 3708 2692 {}
N 3700 2970 3700 3000 {}
N 3920 2970 3920 3000 {}
N 3700 2500 3700 2570 {}
N 3700 2630 3700 2680 {}
N 3700 2680 3700 2720 {}
N 3700 2780 3700 2860 {}
N 3700 2860 3700 2940 {}
N 3920 2940 3920 2860 {}
N 3920 2860 3700 2860 {}
N 3700 3000 3700 3100 {}
N 3920 3000 3920 3100 {}
N 3920 2860 4080 2860 {}
N 400 2500 700 2500 {}
N 700 2500 920 2500 {}
N 920 2500 1700 2500 {}
N 1700 2500 2700 2500 {}
N 2700 2500 2920 2500 {}
N 2920 2500 3700 2500 {}
N 400 3100 700 3100 {}
N 700 3100 1700 3100 {}
N 1700 3100 1920 3100 {}
N 1920 3100 2700 3100 {}
N 2700 3100 3700 3100 {}
N 3700 3100 3920 3100 {}
N 5200 2600 5208 2600 {}
N 5208 2600 5208 2658 {}
N 5200 3020 5208 3020 {}
N 5208 3020 5208 3078 {}
N 5120 2520 5200 2520 {}
N 5200 2520 5200 2570 {}
N 5200 2630 5200 2680 {}
N 5200 2680 5200 2700 {}
N 5200 2760 5200 2810 {}
N 5200 2810 5200 2860 {}
N 5200 2920 5200 2965 {}
N 5200 2965 5200 2990 {}
N 5200 3050 5200 3100 {}
N 5200 3100 5120 3100 {}
N 5200 2810 5040 2810 {}
C {lab_pin.sym} 428 148 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 428 368 0 1 {name=l2 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 90 0 0 {name=l3 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 380 310 0 0 {name=l4 sig_type=std_logic lab=down}
C {lab_pin.sym} 1128 368 0 1 {name=l5 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1332 368 0 0 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1080 310 0 0 {name=l7 sig_type=std_logic lab=phi1z}
C {lab_pin.sym} 1380 310 0 1 {name=l8 sig_type=std_logic lab=phi1z_b}
C {lab_pin.sym} 1928 258 0 1 {name=l9 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2132 258 0 0 {name=l10 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1880 200 0 0 {name=l11 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2180 200 0 1 {name=l12 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 2940 620 0 1 {name=l13 sig_type=std_logic lab=phi2_b}
C {lab_wire.sym} 2900 130 0 0 {name=l14 sig_type=std_logic lab=boost_top_p}
C {lab_wire.sym} 2900 540 0 0 {name=l15 sig_type=std_logic lab=boost_bottom_p}
C {lab_pin.sym} 3548 458 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3772 458 0 0 {name=l17 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3500 70 0 0 {name=l18 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 3500 400 0 0 {name=l19 sig_type=std_logic lab=phi2}
C {lab_wire.sym} 3440 220 0 0 {name=l20 sig_type=std_logic lab=pgate_p}
C {lab_pin.sym} 4248 458 0 1 {name=l21 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 4240 350 0 1 {name=l22 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 4708 458 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 4660 400 0 0 {name=l24 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 5100 70 0 0 {name=l25 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 5100 620 0 0 {name=l26 sig_type=std_logic lab=phi2_b}
C {lab_wire.sym} 5140 200 0 0 {name=l27 sig_type=std_logic lab=gate_off_p}
C {lab_pin.sym} 5388 358 0 1 {name=l28 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 5280 300 0 0 {name=l29 sig_type=std_logic lab=tgate_p}
C {lab_pin.sym} 2840 0 0 0 {name=l30 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2840 720 0 0 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 6008 618 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 6212 618 0 0 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 5960 560 0 0 {name=l34 sig_type=std_logic lab=wake}
C {lab_pin.sym} 6260 560 0 1 {name=l35 sig_type=std_logic lab=wake_b}
C {lab_pin.sym} 6668 618 0 1 {name=l36 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 6620 560 0 0 {name=l37 sig_type=std_logic lab=pd}
C {lab_pin.sym} 5880 700 0 0 {name=l38 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 0 1400 0 0 {name=l39 sig_type=std_logic lab=refp}
C {lab_pin.sym} 0 1800 0 0 {name=l40 sig_type=std_logic lab=refn}
C {lab_pin.sym} 0 1860 0 0 {name=l41 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 1940 0 0 {name=l42 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 428 1548 0 1 {name=l43 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 428 1768 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 1490 0 0 {name=l45 sig_type=std_logic lab=down_b}
C {lab_pin.sym} 380 1710 0 0 {name=l46 sig_type=std_logic lab=up}
C {lab_pin.sym} 1128 1768 0 1 {name=l47 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1332 1768 0 0 {name=l48 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1080 1710 0 0 {name=l49 sig_type=std_logic lab=phi1z}
C {lab_pin.sym} 1380 1710 0 1 {name=l50 sig_type=std_logic lab=phi1z_b}
C {lab_pin.sym} 1928 1658 0 1 {name=l51 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2132 1658 0 0 {name=l52 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1880 1600 0 0 {name=l53 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2180 1600 0 1 {name=l54 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 2940 2020 0 1 {name=l55 sig_type=std_logic lab=phi2_b}
C {lab_wire.sym} 2900 1530 0 0 {name=l56 sig_type=std_logic lab=boost_top_n}
C {lab_wire.sym} 2900 1940 0 0 {name=l57 sig_type=std_logic lab=boost_bottom_n}
C {lab_pin.sym} 3548 1858 0 1 {name=l58 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3772 1858 0 0 {name=l59 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3500 1470 0 0 {name=l60 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 3500 1800 0 0 {name=l61 sig_type=std_logic lab=phi2}
C {lab_wire.sym} 3440 1620 0 0 {name=l62 sig_type=std_logic lab=pgate_n}
C {lab_pin.sym} 4248 1858 0 1 {name=l63 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 4240 1750 0 1 {name=l64 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 4708 1858 0 1 {name=l65 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 4660 1800 0 0 {name=l66 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 5100 1470 0 0 {name=l67 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 5100 2020 0 0 {name=l68 sig_type=std_logic lab=phi2_b}
C {lab_wire.sym} 5140 1600 0 0 {name=l69 sig_type=std_logic lab=gate_off_n}
C {lab_pin.sym} 5388 1758 0 1 {name=l70 sig_type=std_logic lab=vssa}
C {lab_wire.sym} 5280 1700 0 0 {name=l71 sig_type=std_logic lab=tgate_n}
C {lab_pin.sym} 2840 1400 0 0 {name=l72 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2840 2120 0 0 {name=l73 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 6008 2018 0 1 {name=l74 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 6212 2018 0 0 {name=l75 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 5960 1960 0 0 {name=l76 sig_type=std_logic lab=wake}
C {lab_pin.sym} 6260 1960 0 1 {name=l77 sig_type=std_logic lab=wake_b}
C {lab_pin.sym} 6668 2018 0 1 {name=l78 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 6620 1960 0 0 {name=l79 sig_type=std_logic lab=pd}
C {lab_pin.sym} 5880 2100 0 0 {name=l80 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 708 2878 0 1 {name=l81 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1080 2710 0 1 {name=l82 sig_type=std_logic lab=up_b}
C {lab_wire.sym} 700 2900 0 0 {name=l83 sig_type=std_logic lab=up_b_stack}
C {lab_pin.sym} 660 2600 0 0 {name=l84 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} 960 2600 0 1 {name=l85 sig_type=std_logic lab=y}
C {lab_pin.sym} 660 2820 0 0 {name=l86 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} 660 2970 0 0 {name=l87 sig_type=std_logic lab=y}
C {lab_pin.sym} 1708 2692 0 1 {name=l88 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2080 2860 0 1 {name=l89 sig_type=std_logic lab=up}
C {lab_wire.sym} 1700 2680 0 0 {name=l90 sig_type=std_logic lab=up_stack}
C {lab_pin.sym} 1660 2750 0 0 {name=l91 sig_type=std_logic lab=phi2d_b}
C {lab_pin.sym} 1660 2600 0 0 {name=l92 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 1660 2970 0 0 {name=l93 sig_type=std_logic lab=phi2d_b}
C {lab_pin.sym} 1960 2970 0 1 {name=l94 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 2708 2878 0 1 {name=l95 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3080 2710 0 1 {name=l96 sig_type=std_logic lab=down_b}
C {lab_wire.sym} 2700 2900 0 0 {name=l97 sig_type=std_logic lab=down_b_stack}
C {lab_pin.sym} 2660 2600 0 0 {name=l98 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} 2960 2600 0 1 {name=l99 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 2660 2820 0 0 {name=l100 sig_type=std_logic lab=phi2d}
C {lab_pin.sym} 2660 2970 0 0 {name=l101 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 3708 2692 0 1 {name=l102 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4080 2860 0 1 {name=l103 sig_type=std_logic lab=down}
C {lab_wire.sym} 3700 2680 0 0 {name=l104 sig_type=std_logic lab=down_stack}
C {lab_pin.sym} 3660 2750 0 0 {name=l105 sig_type=std_logic lab=phi2d_b}
C {lab_pin.sym} 3660 2600 0 0 {name=l106 sig_type=std_logic lab=y}
C {lab_pin.sym} 3660 2970 0 0 {name=l107 sig_type=std_logic lab=phi2d_b}
C {lab_pin.sym} 3960 2970 0 1 {name=l108 sig_type=std_logic lab=y}
C {lab_pin.sym} 400 2500 0 0 {name=l109 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 400 3100 0 0 {name=l110 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 5208 2658 0 1 {name=l111 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 5208 3078 0 1 {name=l112 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 5120 2520 0 0 {name=l113 sig_type=std_logic lab=refp}
C {lab_pin.sym} 5120 3100 0 0 {name=l114 sig_type=std_logic lab=refn}
C {lab_pin.sym} 5040 2810 0 0 {name=l115 sig_type=std_logic lab=vcm}
C {lab_wire.sym} 5200 2680 0 0 {name=l116 sig_type=std_logic lab=hold_p}
C {lab_wire.sym} 5200 2965 0 0 {name=l117 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 5160 2600 0 0 {name=l118 sig_type=std_logic lab=wake_b}
C {lab_pin.sym} 5160 3020 0 0 {name=l119 sig_type=std_logic lab=wake}
B 4 2480 -80 5710 780 {dash=8 fill=false}
B 4 2480 1320 5710 2180 {dash=8 fill=false}
T {p side} -100 -400 0 0 0.6 0.6 {}
T {Reference switches, phi2d} 220 -250 0 0 0.45 0.45 {}
T {Calibration switches, phi1z} 870 -250 0 0 0.45 0.45 {}
T {Bottom-plate switches, phi1} 1670 -250 0 0 0.45 0.45 {}
T {Wake reset, summing node on vcmi} 5700 300 0 0 0.45 0.45 {}
T {Power-down hold of the summing node} 6510 300 0 0 0.45 0.45 {}
T {refp = 0.9 V needs only a
PMOS, 130 ohm at slow_hot} 520 60 0 0 0.2 0.2 {}
T {refn = 0.3 V needs only an
NMOS, 140 ohm at slow_hot, 150
ohm at slow_cold} 520 280 0 0 0.2 0.2 {}
T {TG at vcm = 0.6 V, both halves
weak at 1.08 V. 1.1 kohm at
slow_cold settles Cs1 to 0.01%
in calibration} 1010 280 0 1 0.2 0.2 {}
T {PMOS half, conducts the upper
levels} 1466 280 0 0 0.2 0.2 {}
T {TG at vcmi, the PMOS carries
most. 160 ohm at slow_hot, 210
ohm at slow_cold} 1802.4 170 0 1 0.2 0.2 {}
T {PMOS half, conducts the upper
levels} 2258 170 0 0 0.2 0.2 {}
T {Transfer switch with boosted gate, phi2} 2500 -70 0 0 0.35 0.35 {}
T {gate boosted to vcmi + vdda in
phi2, about 100 ohm at
slow_cold where a TG at
mid-rail reaches kilohms} 5480 270 0 0 0.2 0.2 {}
T {boost capacitor, 0.39 pF,
precharged to vdda in phi1} 2870 200 0 1 0.2 0.2 {}
T {top plate to vdda while the
gate is low} 2800 40 0 1 0.2 0.2 {}
T {bottom plate to vssa in phi1} 2800 590 0 1 0.2 0.2 {}
T {top plate onto the gate in
phi2} 3286 140 0 0 0.2 0.2 {}
T {holds M_boost_on off in phi1} 3640 40 0 0 0.2 0.2 {}
T {starts M_boost_on at the phi2
edge} 3396 370 0 1 0.2 0.2 {}
T {keeps M_boost_on's gate on the
bottom plate once the gate is
boosted} 3917.4 370 0 0 0.2 0.2 {}
T {bottom plate to vcmi in phi2,
so the gate charge comes from
vcmi and not from the summing
node} 4340 370 0 0 0.2 0.2 {}
T {protection device, keeps the
boosted gate off M_boost_off} 4800 370 0 0 0.2 0.2 {}
T {holds the protection node at
vdda in phi2} 4996 40 0 1 0.2 0.2 {}
T {gate to vssa in phi1} 5009.2 590 0 1 0.2 0.2 {}
T {wake reset, puts the summing
node on vcmi} 5895.6 530 0 1 0.2 0.2 {}
T {PMOS half} 6338 530 0 0 0.2 0.2 {}
T {holds the summing node on
vcmi, which bias grounds in
power-down, so the OTA pair
stays off} 6760 530 0 0 0.2 0.2 {}
T {n side} -100 1000 0 0 0.6 0.6 {}
T {Reference switches, phi2d} 220 1150 0 0 0.45 0.45 {}
T {Calibration switches, phi1z} 870 1150 0 0 0.45 0.45 {}
T {Bottom-plate switches, phi1} 1670 1150 0 0 0.45 0.45 {}
T {Wake reset, summing node on vcmi} 5700 1700 0 0 0.45 0.45 {}
T {Power-down hold of the summing node} 6510 1700 0 0 0.45 0.45 {}
T {refp = 0.9 V needs only a
PMOS, 130 ohm at slow_hot} 520 1460 0 0 0.2 0.2 {}
T {refn = 0.3 V needs only an
NMOS, 140 ohm at slow_hot, 150
ohm at slow_cold} 520 1680 0 0 0.2 0.2 {}
T {TG at vcm = 0.6 V, both halves
weak at 1.08 V. 1.1 kohm at
slow_cold settles Cs1 to 0.01%
in calibration} 1010 1680 0 1 0.2 0.2 {}
T {PMOS half, conducts the upper
levels} 1466 1680 0 0 0.2 0.2 {}
T {TG at vcmi, the PMOS carries
most. 160 ohm at slow_hot, 210
ohm at slow_cold} 1802.4 1570 0 1 0.2 0.2 {}
T {PMOS half, conducts the upper
levels} 2258 1570 0 0 0.2 0.2 {}
T {Transfer switch with boosted gate, phi2} 2500 1330 0 0 0.35 0.35 {}
T {gate boosted to vcmi + vdda in
phi2, about 100 ohm at
slow_cold where a TG at
mid-rail reaches kilohms} 5480 1670 0 0 0.2 0.2 {}
T {boost capacitor, 0.39 pF,
precharged to vdda in phi1} 2870 1600 0 1 0.2 0.2 {}
T {top plate to vdda while the
gate is low} 2800 1440 0 1 0.2 0.2 {}
T {bottom plate to vssa in phi1} 2800 1990 0 1 0.2 0.2 {}
T {top plate onto the gate in
phi2} 3286 1540 0 0 0.2 0.2 {}
T {holds M_boost_on off in phi1} 3640 1440 0 0 0.2 0.2 {}
T {starts M_boost_on at the phi2
edge} 3396 1770 0 1 0.2 0.2 {}
T {keeps M_boost_on's gate on the
bottom plate once the gate is
boosted} 3917.4 1770 0 0 0.2 0.2 {}
T {bottom plate to vcmi in phi2,
so the gate charge comes from
vcmi and not from the summing
node} 4340 1770 0 0 0.2 0.2 {}
T {protection device, keeps the
boosted gate off M_boost_off} 4800 1770 0 0 0.2 0.2 {}
T {holds the protection node at
vdda in phi2} 4996 1440 0 1 0.2 0.2 {}
T {gate to vssa in phi1} 5009.2 1990 0 1 0.2 0.2 {}
T {wake reset, puts the summing
node on vcmi} 5895.6 1930 0 1 0.2 0.2 {}
T {PMOS half} 6338 1930 0 0 0.2 0.2 {}
T {same for the other summing
node} 6760 1930 0 0 0.2 0.2 {}
T {Reference select, y and phi2d} 400 2300 0 0 0.45 0.45 {}
T {NAND pull-up, one per input} 590 2570 0 1 0.2 0.2 {}
T {NAND pull-up, one per input} 1017.8 2570 0 0 0.2 0.2 {}
T {y AND phi2d, active low,
drives 47 fF of PMOS gate} 590 2790 0 1 0.2 0.2 {}
T {lower device of the NAND
stack, same width} 602.2 2940 0 1 0.2 0.2 {}
T {up_b, NAND of phi2d and y} 500 2420 0 0 0.3 0.3 {}
T {NOR series pull-up, wide to
balance the stack} 1574 2720 0 1 0.2 0.2 {}
T {NOR series pull-up, same width} 1606 2570 0 1 0.2 0.2 {}
T {y AND phi2d, active high,
drives 27 fF of NMOS gate} 1574 2940 0 1 0.2 0.2 {}
T {NOR pull-down, one per input} 2014 2940 0 0 0.2 0.2 {}
T {up, NOR of phi2d_b and y_b} 1500 2420 0 0 0.3 0.3 {}
T {NAND pull-up, one per input} 2589 2570 0 1 0.2 0.2 {}
T {NAND pull-up, one per input} 3031 2570 0 0 0.2 0.2 {}
T {y_b AND phi2d, active low,
drives 47 fF of PMOS gate} 2589 2790 0 1 0.2 0.2 {}
T {lower device of the NAND
stack, same width} 2589 2940 0 1 0.2 0.2 {}
T {down_b, NAND of phi2d and y_b} 2500 2420 0 0 0.3 0.3 {}
T {NOR series pull-up, wide to
balance the stack} 3574 2720 0 1 0.2 0.2 {}
T {NOR series pull-up, same width} 3602.2 2570 0 1 0.2 0.2 {}
T {y_b AND phi2d, active high,
drives 27 fF of NMOS gate} 3574 2940 0 1 0.2 0.2 {}
T {NOR pull-down, one per input} 4017.8 2940 0 0 0.2 0.2 {}
T {down, NOR of phi2d_b and y} 3500 2420 0 0 0.3 0.3 {}
T {Wake hold of vcm, about 300 ohm while the OTA outputs sit on it} 4700 2300 0 0 0.45 0.45 {}
T {from refp, three times the
NMOS width for equal
on-resistance at 0.9 V} 5082 2570 0 1 0.2 0.2 {}
T {about 560 ohm, ten times the
switch, so switch spread moves
vcm by a few mV} 5170 2700 0 1 0.2 0.2 {}
T {same as the refp side, so the
hold sits at the ladder's
midpoint} 5170 2860 0 1 0.2 0.2 {}
T {to refn, about 60 ohm at 0.9 V
of gate drive} 5095.6 2990 0 1 0.2 0.2 {}
T {============================================================
sc_switches1.sch    stage-1 sampling, transfer and reference switches
============================================================} -100 -700 0 0 0.4 0.4 {}
