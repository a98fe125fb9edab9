golden-mash drawn core integrator settling on bench sources
* =============================================================================
* core_integrator.sp    drawn first integrator settling on bench sources
* =============================================================================

.include ../netlists/integrator1.spice

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* The input alternates between +0.9 FS and -0.9 FS and the DAC select y1
* between 0 and 1 against it (y1 low while +0.9 FS is integrated), so each
* integrate phase makes the largest step that the modulator can make,
* r1 (0.9 + 1) FS = 0.57 V differential. The input moves during phi2 and y1
* 1 ns after the clock rises, as in benches/integrator.sp.
.param period   = 12.5n
.param tclk     = 0.5n
.param settle   = 150n
.param tstop    = 225n
.param fraction = 2m

.csparam first_phase = {settle}
.csparam vdd         = {vdd}
.csparam fraction    = {fraction}

* -----------------------------------------------------------------------------
* Corner tables
* -----------------------------------------------------------------------------
* Values read from the integrator bench of signoff/modulator.toml and from the
* bias cell and ladder alone. by_supply picks the typical, slow or fast value
* by the supply, so slow_hot and slow_cold share one. by_corner also tells the
* slow corners apart by temperature, and works in B sources only.
.func by_supply(typ, slow, fast) = {vdd < 1.14 ? slow : (vdd < 1.26 ? typ : fast)}
.func by_corner(typ, slow_hot, slow_cold, fast_hot) =
+ {vdd < 1.14 ? (temper > 27 ? slow_hot : slow_cold) : (vdd < 1.26 ? typ : fast_hot)}

* -----------------------------------------------------------------------------
* Supplies, bias and references
* -----------------------------------------------------------------------------
vdda    vdda      0         {vdd}
vpd     pd        0         0

* The bias cell's mirror, fed with the current of its diode XMMIR1, gives
* OTA1 4.8 times the core current (15.87 uA at typ, 16.17 uA at slow_hot,
* 10.15 uA at slow_cold and 24.01 uA at fast_hot), as the bias cell does.
bmirror  mirror   0         i = {by_corner(15.87u, 16.17u, 10.15u, 24.01u)}
xmirror1 mirror   mirror    vdda      vdda      sg13_lv_pmos w=10u l=1u ng=2 m=1
xmirror2 ib1      mirror    vdda      vdda      sg13_lv_pmos w=48u l=1u ng=12 m=1

* vcmi1 comes from the bias cell's stage-1 replica, drawn here with its own
* kit devices on the same mirror: 8 times the core current into a unit copy
* of the pair over its source resistor, with the two 1 pF decoupling
* capacitors.
xrepi1   vcmi1    mirror    vdda      vdda      sg13_lv_pmos w=80u l=1u ng=16 m=1
xrep1    vcmi1    vcmi1     cr1       0         sg13_lv_nmos w=19.2u l=0.3u ng=4 m=1
xrrep1   cr1      0         0         rppd      w=1u l=8u m=7 b=0
xc_vcmi10 vcmi1   0         cap_cmim  w=25.8u l=25.8u m=1
xc_vcmi11 vcmi1   0         cap_cmim  w=25.8u l=25.8u m=1

* Stage 2's vcmi as the bias cell's replica shows it from 100 MHz to 1 GHz:
* 1.84 kohm and 92 fF at typ, 2.06 kohm at slow_hot, 2.02 kohm at slow_cold
* and 1.67 kohm at fast_hot (1.96, 2.20, 2.15 and 1.78 kohm at DC).
bvcmi   vcmi_open 0         v = {by_corner(0.6211, 0.6771, 0.6014, 0.6729)}
rvcmi   vcmi_open vcmi      {by_supply(1844, 2063, 1671)}
xc_vcmi vcmi      0         cparasitic c=92f

* vcm is 0.600 V open at every corner behind the ladder's 7.62 kohm at typ
* (8.51, 8.36 and 6.93 kohm at slow_hot, slow_cold and fast_hot), with its
* two decoupling capacitors.
vvcm    vcm_open  0         0.6
rvcm    vcm_open  vcm       {by_supply(7623, 8514, 6928)}
xc_vcm0 vcm       0         cap_cmim w=25.8u l=25.8u m=1
xc_vcm1 vcm       0         cap_cmim w=25.8u l=25.8u m=1

* vocm is the ladder tap 2 units under vcm, 0.557 V open, behind 0.98 of
* vcm's resistance (12 of 28 units on one side), with its 0.5 pF
vvocm   vocm_open 0         0.5571
rvocm   vocm_open vocm      {by_supply(7470, 8340, 6790)}
xc_vocm vocm      0         cap_cmim w=18.2u l=18.2u m=1

* OTA2's outputs push 116 uA at typ, 76 uA at slow_hot, 26 uA at slow_cold
* and 154 uA at fast_hot into vcm through their wake switches during the wake
* reset, which sets the common mode that stage 1 starts from.
bvcm_ota2 0       vcm       i = {v(wake_source) / vdd * by_corner(116u, 76u, 26u, 154u)}

* The references come through the bench's 20 ohm with the ladder's
* decoupling capacitors. The ladder's own 20 uA, 0.4 mV on refp and refn, is
* left out.
vrefp   refp_open 0         0.9
rrefp   refp_open refp      20
xc_rp0  refp      0         cap_cmim w=25.8u l=25.8u m=1
xc_rp1  refp      0         cap_cmim w=25.8u l=25.8u m=1
vrefn   refn_open 0         0.3
rrefn   refn_open refn      20
xc_rn0  refn      0         cap_cmim w=25.8u l=25.8u m=1
xc_rn1  refn      0         cap_cmim w=25.8u l=25.8u m=1

* -----------------------------------------------------------------------------
* Phases
* -----------------------------------------------------------------------------
* Each phase comes through the on-resistance of the clock_gen inverter that
* drives it, taken as the mean of its NMOS and PMOS at 50 mV.
.param drive_n1_p2  = {by_supply( 875, 1261,  742)}
.param drive_n2_p4  = {by_supply( 431,  618,  368)}
.param drive_n3_p6  = {by_supply( 286,  408,  244)}
.param drive_n4_p8  = {by_supply( 211,  302,  181)}
.param drive_n6_p12 = {by_supply( 140,  199,  120)}
.param drive_n8_p16 = {by_supply( 106,  151,   90)}

* The wake reset holds every phase at the level it has in the middle of the
* first period while wake is high. The modulator's bench released it at the
* clock edge of period 7 at typ, slow_hot and fast_hot, and of period 3 at
* slow_cold, where its counter started from another state.
.func ramp(x)                    = {min(max(x + 0.5, 0), 1)}
.func window(start, end, edge)   = {ramp((time - start) / edge) * ramp((end - time) / edge)}
.func release(offset)            = {period * by_corner(7, 7, 3, 7) + tclk + offset}
bwake   wake_source   0 v = {vdd * window(by_corner(0.376n, 0.896n, 2.034n, 0.174n),
+                                         release(by_corner(0.984n, 1.579n, 1.594n, 0.691n)),
+                                         by_corner(0.413n, 0.633n, 0.587n, 0.349n))}
bwake_b wake_b_source 0 v = {vdd * (1 - window(by_corner(0.549n, 1.192n, 2.439n, 0.285n),
+                                              release(by_corner(1.174n, 1.889n, 1.902n, 0.831n)),
+                                              by_corner(0.252n, 0.380n, 0.339n, 0.196n)))}
rwake   wake_source   wake      {by_supply( 733, 1061,  712)}
rwake_b wake_b_source wake_b    {by_supply( 518,  744,  395)}

.subckt phase out wake_source rise=0 fall=0 rise_time=0 fall_time=0 drive=0 held=0
vtrain train 0 pulse({rise < fall ? 0 : vdd} {rise < fall ? vdd : 0}
+ {tclk + (rise < fall ? rise - rise_time / 2 : fall - fall_time / 2)}
+ {rise < fall ? rise_time : fall_time} {rise < fall ? fall_time : rise_time}
+ {(rise < fall ? fall - rise : rise - fall) - (rise_time + fall_time) / 2} {period})
bhold  edge  0 v = {time > tclk + period / 4 && v(wake_source) > vdd / 2 ? held * vdd : v(train)}
rdrive edge out {drive}
.ends phase

* Edges in ns after the clock edge at tclk, at typ, slow_hot and fast_hot,
* with linear ramp times. They are set so that the phases at the core cross
* half supply within 2 ps of the integrator bench of signoff/modulator.toml
* and rise and fall within 2 ps of its 10-90% times. There phi2 rises 266 ps
* after phi1 falls and phi2d 152 ps after phi2 at typ, at half supply (423
* and 237 ps at slow_hot). The slow corners take slow_hot's timing, up to
* 13 ps later than slow_cold's.
xphi1     phi1     wake_source phase held=1 drive={drive_n4_p8}
+ rise={by_supply( 0.649n,  1.024n,  0.468n)}
+ fall={by_supply( 6.548n,  6.712n,  6.464n)}
+ rise_time={by_supply( 0.246n,  0.366n,  0.183n)}
+ fall_time={by_supply( 0.185n,  0.276n,  0.160n)}
xphi1_b   phi1_b   wake_source phase held=0 drive={drive_n8_p16}
+ rise={by_supply( 6.565n,  6.742n,  6.476n)}
+ fall={by_supply( 0.678n,  1.066n,  0.490n)}
+ rise_time={by_supply( 0.100n,  0.152n,  0.077n)}
+ fall_time={by_supply( 0.081n,  0.123n,  0.067n)}
xphi1s    phi1s    wake_source phase held=1 drive={drive_n1_p2}
+ rise={by_supply( 0.741n,  1.166n,  0.535n)}
+ fall={by_supply( 6.622n,  6.829n,  6.515n)}
+ rise_time={by_supply( 0.099n,  0.148n,  0.076n)}
+ fall_time={by_supply( 0.084n,  0.130n,  0.066n)}
xphi1s_b  phi1s_b  wake_source phase held=0 drive={drive_n2_p4}
+ rise={by_supply( 6.647n,  6.870n,  6.533n)}
+ fall={by_supply( 0.774n,  1.218n,  0.559n)}
+ rise_time={by_supply( 0.098n,  0.148n,  0.068n)}
+ fall_time={by_supply( 0.076n,  0.119n,  0.063n)}
xphi1d    phi1d    wake_source phase held=1 drive={drive_n2_p4}
+ rise={by_supply( 0.765n,  1.201n,  0.555n)}
+ fall={by_supply( 6.642n,  6.857n,  6.534n)}
+ rise_time={by_supply( 0.117n,  0.170n,  0.095n)}
+ fall_time={by_supply( 0.104n,  0.155n,  0.090n)}
xphi1d_b  phi1d_b  wake_source phase held=0 drive={drive_n6_p12}
+ rise={by_supply( 6.700n,  6.948n,  6.572n)}
+ fall={by_supply( 0.821n,  1.289n,  0.596n)}
+ rise_time={by_supply( 0.091n,  0.134n,  0.071n)}
+ fall_time={by_supply( 0.082n,  0.123n,  0.070n)}
xphi2     phi2     wake_source phase held=0 drive={drive_n4_p8}
+ rise={by_supply( 6.824n,  7.148n,  6.661n)}
+ fall={by_supply( 0.290n,  0.454n,  0.212n)}
+ rise_time={by_supply( 0.132n,  0.204n,  0.096n)}
+ fall_time={by_supply( 0.109n,  0.171n,  0.089n)}
xphi2_b   phi2_b   wake_source phase held=1 drive={drive_n8_p16}
+ rise={by_supply( 0.333n,  0.523n,  0.244n)}
+ fall={by_supply( 6.869n,  7.214n,  6.696n)}
+ rise_time={by_supply( 0.109n,  0.168n,  0.083n)}
+ fall_time={by_supply( 0.085n,  0.131n,  0.071n)}
xphi2d    phi2d    wake_source phase held=0 drive={drive_n3_p6}
+ rise={by_supply( 6.977n,  7.386n,  6.775n)}
+ fall={by_supply( 0.426n,  0.664n,  0.310n)}
+ rise_time={by_supply( 0.176n,  0.266n,  0.134n)}
+ fall_time={by_supply( 0.143n,  0.219n,  0.120n)}
xphi2d_b  phi2d_b  wake_source phase held=1 drive={drive_n4_p8}
+ rise={by_supply( 0.463n,  0.724n,  0.336n)}
+ fall={by_supply( 7.009n,  7.433n,  6.800n)}
+ rise_time={by_supply( 0.113n,  0.168n,  0.085n)}
+ fall_time={by_supply( 0.089n,  0.136n,  0.076n)}

* phi1z is held low and phi1z_b high while t_en is low
vphi1z   phi1z_source   0       0
rphi1z   phi1z_source   phi1z   {by_supply( 224,  317,  223)}
vphi1z_b phi1z_b_source 0       {vdd}
rphi1z_b phi1z_b_source phi1z_b {by_supply( 129,  186,   99)}

* -----------------------------------------------------------------------------
* Input and DAC select
* -----------------------------------------------------------------------------
vinp sinp 0 pulse({0.6 + 0.27} {0.6 - 0.27} {tclk + period / 2 + 1n} 50p 50p {period - 50p} {2 * period})
vinn sinn 0 pulse({0.6 - 0.27} {0.6 + 0.27} {tclk + period / 2 + 1n} 50p 50p {period - 50p} {2 * period})
rinp sinp vinp 50
rinn sinn vinn 50

vy   sy   0 pulse({vdd} 0 {tclk + 1n} 50p 50p {period - 50p} {2 * period})
vyb  syb  0 pulse(0 {vdd} {tclk + 1n} 50p 50p {period - 50p} {2 * period})
ry   sy   y1   50
ryb  syb  y1_b 50

* -----------------------------------------------------------------------------
* Drawn core
* -----------------------------------------------------------------------------
xsamplep vinp ap phi1s phi1s_b vdda 0 bootstrap_switch
xsamplen vinn an phi1s phi1s_b vdda 0 bootstrap_switch
xint1    ap an v1p v1n y1 y1_b vcmi1 vcm vocm refp refn ib1
+ phi1 phi1_b phi1z phi1z_b phi2 phi2_b phi2d phi2d_b pd wake wake_b vdda 0 integrator1

* -----------------------------------------------------------------------------
* Loads of v1
* -----------------------------------------------------------------------------
* Comparator 1's input stage, clocked by phi1, with its auxiliary pair on vcm
* as t_en low leaves it. The latch above dp and dn is left out.
xcmp_tail   tail   phi1   0      0    sg13_lv_nmos w=32u l=0.13u ng=8 m=1
xcmp_inp    dp     v1p    tail   0    sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xcmp_inn    dn     v1n    tail   0    sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xcmp_auxp   dp     vcm    tail   0    sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xcmp_auxn   dn     vcm    tail   0    sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xcmp_resetp dp     phi1   vdda   vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xcmp_resetn dn     phi1   vdda   vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* Stage 2 samples v1 on C2a in phi1d, against its shared plate on vcmi, and
* resets C2a to vcm in phi2d. In phi2 the shared plate goes to OTA2's summing
* node, which stands here as vcmi's open-circuit source. C2b and C2d, whose
* far plates sit on vcm in phi1, load the shared plate.
xs2_samplep_n  x2ap  phi1d   v1p       0    sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xs2_samplep_p  x2ap  phi1d_b v1p       vdda sg13_lv_pmos w=32u l=0.13u ng=8 m=1
xs2_resetp_n   x2ap  phi2d   vcm       0    sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xs2_resetp_p   x2ap  phi2d_b vcm       vdda sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xs2_bottomp_n  b2p   phi1    vcmi      0    sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xs2_bottomp_p  b2p   phi1_b  vcmi      vdda sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xs2_transp_n   b2p   phi2    vcmi_open 0    sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xs2_transp_p   b2p   phi2_b  vcmi_open vdda sg13_lv_pmos w=32u l=0.13u ng=8 m=1
xc2ap          b2p   x2ap    cap_cmim w=2.53u l=2.53u m=12
xc2bp          b2p   vcm     cap_cmim w=2.53u l=2.53u m=5
xc2dp          b2p   vcm     cap_cmim w=2.53u l=2.53u m=5

xs2_samplen_n  x2an  phi1d   v1n       0    sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xs2_samplen_p  x2an  phi1d_b v1n       vdda sg13_lv_pmos w=32u l=0.13u ng=8 m=1
xs2_resetn_n   x2an  phi2d   vcm       0    sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xs2_resetn_p   x2an  phi2d_b vcm       vdda sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xs2_bottomn_n  b2n   phi1    vcmi      0    sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xs2_bottomn_p  b2n   phi1_b  vcmi      vdda sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xs2_transn_n   b2n   phi2    vcmi_open 0    sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xs2_transn_p   b2n   phi2_b  vcmi_open vdda sg13_lv_pmos w=32u l=0.13u ng=8 m=1
xc2an          b2n   x2an    cap_cmim w=2.53u l=2.53u m=12
xc2bn          b2n   vcm     cap_cmim w=2.53u l=2.53u m=5
xc2dn          b2n   vcm     cap_cmim w=2.53u l=2.53u m=5

* -----------------------------------------------------------------------------
* Estimated wire loads, as in the macro
* -----------------------------------------------------------------------------
xw_phi1  phi1  0 cparasitic c=25f
xw_phi2  phi2  0 cparasitic c=25f
xw_phi2d phi2d 0 cparasitic c=20f
xw_v1p   v1p   0 cparasitic c=10f
xw_v1n   v1n   0 cparasitic c=10f
xw_y1    y1    0 cparasitic c=20f
xw_vcmi  vcmi  0 cparasitic c=15f
xw_vcmi1 vcmi1 0 cparasitic c=15f
xw_vcm   vcm   0 cparasitic c=20f
xw_x2ap  x2ap  0 cparasitic c=3f
xw_x2an  x2an  0 cparasitic c=3f
xw_b2p   b2p   0 cparasitic c=3f
xw_b2n   b2n   0 cparasitic c=3f

* -----------------------------------------------------------------------------
* Analysis and figures
* -----------------------------------------------------------------------------
* The run starts from the state that benches/integrator.sp gives stage 1:
* summing nodes and sampling plates on vcmi and vcm, outputs on vcm, sense
* nodes near the load bias, power-down lines released. The wake reset then
* runs from there as above.
.ic v(xint1.xota.pdb)={vdd} v(xint1.xota.cmfbon)={vdd} v(xint1.xota.cmfbon_b)=0
+ v(v1p)=0.58 v(v1n)=0.58 v(xint1.sp)=0.55 v(xint1.sn)=0.55 v(xint1.bp)=0.55 v(xint1.bn)=0.55
+ v(ap)=0.6 v(an)=0.6 v(xint1.xota.a1)=0.557 v(xint1.xota.a2)=0.557
+ v(xint1.xota.vctrl)={vdd - 0.53} v(xint1.xota.vgate)={vdd - 0.53}
+ v(xint1.xota.b1)={vdd - 0.57} v(xint1.xota.b2)={vdd - 0.57}

* Trap with the 100 ps step cap, as benches/integrator.sp argues. Here gear
* gave the same settle_ns to 0.0001 ns at typ and slow_cold.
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
