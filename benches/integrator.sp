golden-mash first integrator settling with its real loads
* =============================================================================
* integrator.sp    first integrator settling on full-scale steps
* =============================================================================

.include ../netlists/integrator1.spice
.include ../netlists/integrator2.spice

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* The input alternates between +0.9 FS and -0.9 FS and the DAC select y1
* between 0 and 1 against it (y1 low while +0.9 FS is integrated), so each
* integrate phase makes the largest step
* that the modulator can make, r1 (0.9 + 1) FS = 0.57 V differential. The input
* moves during phi2 and y1 1 ns after the clock rises, as the comparator's does.
.param period   = 12.5n
.param tclk     = 0.5n
.param settle   = 150n
.param tstop    = 225n
.param fraction = 2m

.csparam first_phase = {settle}
.csparam vdd         = {vdd}
.csparam fraction    = {fraction}

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
vdda  vdda  0 {vdd}
vrefp srefp 0 0.9
vrefn srefn 0 0.3
rrefp srefp refp 20
rrefn srefn refn 20

vmirror vmirror 0 {vdd}
iref    nref    0 10u
xmref   nref nref vmirror vmirror sg13_lv_pmos w=4u l=1u ng=1 m=1
xmout   ibias nref vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=1

* -----------------------------------------------------------------------------
* Input, clock and DAC select
* -----------------------------------------------------------------------------
vinp sinp 0 pulse({0.6 + 0.27} {0.6 - 0.27} {tclk + period / 2 + 1n} 50p 50p {period - 50p} {2 * period})
vinn sinn 0 pulse({0.6 - 0.27} {0.6 + 0.27} {tclk + period / 2 + 1n} 50p 50p {period - 50p} {2 * period})
rinp sinp vinp 50
rinn sinn vinn 50

vclk sclk 0 pulse(0 {vdd} {tclk - 25p} 50p 50p {period / 2 - 50p} {period})
rclk sclk clk 50

vy   sy   0 pulse({vdd} 0 {tclk + 1n} 50p 50p {period - 50p} {2 * period})
vyb  syb  0 pulse(0 {vdd} {tclk + 1n} 50p 50p {period - 50p} {2 * period})
ry   sy   y1   50
ryb  syb  y1_b 50

vpd  pd   0 0
vten t_en 0 0

* -----------------------------------------------------------------------------
* Stage 1 with its loads
* -----------------------------------------------------------------------------
xclock clk pd t_en phi1 phi1_b phi1d phi1d_b phi1s phi1s_b phi1z phi1z_b
+ phi2 phi2_b phi2d phi2d_b wake wake_b vdda 0 clock_gen
xbias  ibias pd vcmi vcmi1 ib1 ib2 vdda 0 bias
xref   refp refn pd vcm vtp vtn vocm vdda 0 ref_ladder

xsamplep vinp ap phi1s phi1s_b vdda 0 bootstrap_switch
xsamplen vinn an phi1s phi1s_b vdda 0 bootstrap_switch
xint1    ap an v1p v1n y1 y1_b vcmi1 vcm vocm refp refn ib1
+ phi1 phi1_b phi1z phi1z_b phi2 phi2_b phi2d phi2d_b pd wake wake_b vdda 0 integrator1

* Comparator 1 and the whole second stage load v1 as in the modulator
xcmp1 v1p v1n phi1 0 0 vtp vtn vcm yc1 yc1_b vdda 0 comparator
xint2 v1p v1n v2p v2n y1 y1_b y2 y2_b vcmi vcm refp refn ib2
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b pd wake wake_b vdda 0 integrator2
xcmp2 v2p v2n phi1 0 0 vtp vtn vcm y2 y2_b vdda 0 comparator

* -----------------------------------------------------------------------------
* Estimated wire loads, as in the macro
* -----------------------------------------------------------------------------
xw_phi1  phi1  0 cparasitic c=25f
xw_phi2  phi2  0 cparasitic c=25f
xw_phi2d phi2d 0 cparasitic c=20f
xw_v1p   v1p   0 cparasitic c=10f
xw_v1n   v1n   0 cparasitic c=10f
xw_yc1   yc1   0 cparasitic c=20f
xw_y1    y1    0 cparasitic c=20f
xw_vcmi  vcmi  0 cparasitic c=15f
xw_vcm   vcm   0 cparasitic c=20f

* -----------------------------------------------------------------------------
* Analysis and figures
* -----------------------------------------------------------------------------
* The run starts near the state that the wake reset leaves: summing nodes and
* sampling plates on vcmi and vcm, outputs on vcm, sense nodes near the load
* bias, power-down lines released. Without it the summing-node common mode of
* stage 1 takes about 300 ns to recover from 0 V.
.ic v(xbias.pdb)={vdd} v(xint1.xota.pdb)={vdd} v(xint2.xota.pdb)={vdd}
+ v(xint1.xota.cmfbon)={vdd} v(xint1.xota.cmfbon_b)=0
+ v(xint2.xota.cmfbon)={vdd} v(xint2.xota.cmfbon_b)=0
+ v(v1p)=0.58 v(v1n)=0.58 v(xint1.sp)=0.55 v(xint1.sn)=0.55 v(xint1.bp)=0.55 v(xint1.bn)=0.55
+ v(ap)=0.6 v(an)=0.6 v(xint1.xota.a1)=0.557 v(xint1.xota.a2)=0.557
+ v(xint1.xota.vctrl)={vdd - 0.53} v(xint1.xota.vgate)={vdd - 0.53}
+ v(xint1.xota.b1)={vdd - 0.57} v(xint1.xota.b2)={vdd - 0.57}
+ v(v2p)=0.6 v(v2n)=0.6 v(xint2.s2p)=0.66 v(xint2.s2n)=0.66 v(xint2.b2p)=0.66 v(xint2.b2n)=0.66

* Trap gives the settling figure of gear to 0.01 ns here in half its time,
* and the 100 ps step cap still resolves the 0.7 ns settling time constant.
* The measured phases start at 150 ns. With vcmi driven by the stronger
* replica the figure there is within 0.02 ns of its value 250 to 325 ns after
* the start at typ and slow_cold. Starting at 100 ns moved it by 0.06 ns at
* slow_cold, where the output common mode is still settling.
.option method=trap klu
.save v(v1p) v(v1n) v(phi2)
.tran 5p {tstop} {settle} 100p uic

.control
run
echo "first_phase $&first_phase" > integrator_params.txt
echo "vdd $&vdd" >> integrator_params.txt
echo "fraction $&fraction" >> integrator_params.txt
linearize v(v1p) v(v1n) v(phi2)
set wr_singlescale
set wr_vecnames
wrdata integrator_samples.txt v(v1p) v(v1n) v(phi2)
.endc

.end
