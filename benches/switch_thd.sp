golden-mash sampled-value THD of the bootstrapped switch pair
* =============================================================================
* switch_thd.sp    bootstrapped switch pair THD into Cs1
* =============================================================================

* -----------------------------------------------------------------------------
* Timing and tone
* -----------------------------------------------------------------------------
* One period in 73 samples at 80 MHz is 1.0959 MHz, coherent, so the post
* step needs no window, and 73 being prime keeps every harmonic on a bin of
* its own. -1 dBFS is 0.535 V peak differential on FS = 0.6 V.
.param period    = 12.5n
.param tclk      = 0.5n
.param lead      = 8
.param samples   = 73
.param tone      = {1 / (samples * period)}
.param amplitude = {0.535 / 2}
.param tstop     = {tclk + (lead + samples + 1) * period}

.csparam lead    = {lead}
.csparam samples = {samples}
.csparam vdd     = {vdd}

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
* The references and common-mode levels come from the ladder and the bias
* replica in the macro. Each is held here through a source impedance of that
* order and a 0.94 pF decoupling capacitor.
vdda  vdda  0 {vdd}

vrefp srefp 0 0.9
vrefn srefn 0 0.3
vvcm  svcm  0 0.6
vvcmi svcmi 0 0.7
rrefp srefp refp 20
rrefn srefn refn 20
rvcm  svcm  vcm  2k
rvcmi svcmi vcmi 1k
xdrefp refp 0 cap_cmim w=25u l=25u
xdrefn refn 0 cap_cmim w=25u l=25u
xdvcm  vcm  0 cap_cmim w=25u l=25u
xdvcmi vcmi 0 cap_cmim w=25u l=25u

* OTA1 stand-in, inputs and outputs held near their operating levels
vsum  ssum  0 0.7
vout  sout  0 0.6
rsp   ssum  sp  500
rsn   ssum  sn  500
rv1p  sout  v1p 500
rv1n  sout  v1n 500
xdsp  sp  0 cap_cmim w=18u l=18u
xdsn  sn  0 cap_cmim w=18u l=18u

* -----------------------------------------------------------------------------
* Input, clock phases and DAC select
* -----------------------------------------------------------------------------
vinp sinp 0 sin(0.6 {amplitude} {tone} 0 0 0)
vinn sinn 0 sin(0.6 {amplitude} {tone} 0 0 180)
rinp sinp vinp 50
rinn sinn vinn 50

* Clock phases as clock_gen makes them at typical: phi1 from 0.6 ns for
* 5.87 ns, phi1d and phi1s 146 ps later up and 134 ps later down, phi2 187 ps
* after them, each complement 55 ps behind, 100 ps edges. Sources replace
* clock_gen here because its devices took 70% of this bench's run time.
.param edge   = 100p
.param lag    = 55p
.param p1rise = 0.6n
.param p1fall = 6.47n
.param drise  = {p1rise + 146p}
.param dfall  = {p1fall + 134p}
.param p2rise = {dfall + 187p}
.param p2fall = 12.755n
.param d2rise = {p2rise + 155p}
.param d2fall = {p2fall + 150p}

vphi1    sphi1    0 pulse(0 {vdd} {p1rise} {edge} {edge} {p1fall - p1rise - edge} {period})
vphi1_b  sphi1_b  0 pulse({vdd} 0 {p1rise + lag} {edge} {edge} {p1fall - p1rise - edge} {period})
vphi1s   sphi1s   0 pulse(0 {vdd} {drise} {edge} {edge} {dfall - drise - edge} {period})
vphi1s_b sphi1s_b 0 pulse({vdd} 0 {drise + lag} {edge} {edge} {dfall - drise - edge} {period})
vphi2    sphi2    0 pulse(0 {vdd} {p2rise} {edge} {edge} {p2fall - p2rise - edge} {period})
vphi2_b  sphi2_b  0 pulse({vdd} 0 {p2rise + lag} {edge} {edge} {p2fall - p2rise - edge} {period})
vphi2d   sphi2d   0 pulse(0 {vdd} {d2rise} {edge} {edge} {d2fall - d2rise - edge} {period})
vphi2d_b sphi2d_b 0 pulse({vdd} 0 {d2rise + lag} {edge} {edge} {d2fall - d2rise - edge} {period})
vphi1z   sphi1z   0 0
vphi1z_b sphi1z_b 0 {vdd}
rphi1    sphi1    phi1    50
rphi1_b  sphi1_b  phi1_b  50
rphi1s   sphi1s   phi1s   50
rphi1s_b sphi1s_b phi1s_b 50
rphi2    sphi2    phi2    50
rphi2_b  sphi2_b  phi2_b  50
rphi2d   sphi2d   phi2d   50
rphi2d_b sphi2d_b phi2d_b 50
rphi1z   sphi1z   phi1z   50
rphi1z_b sphi1z_b phi1z_b 50

* DAC select held at y = 1, so every phi2d puts refp on ap and refn on an
vy   sy   0 {vdd}
vyb  syb  0 0
ry   sy   y   50
ryb  syb  y_b 50


* -----------------------------------------------------------------------------
* Sampling network
* -----------------------------------------------------------------------------
xsamplep vinp ap phi1s phi1s_b vdda 0 bootstrap_switch
xsamplen vinn an phi1s phi1s_b vdda 0 bootstrap_switch
xswitches ap an bp bn sp sn vcmi vcm refp refn y y_b
+ phi1 phi1_b phi1z phi1z_b phi2 phi2_b phi2d phi2d_b 0 vdda 0 vdda 0 sc_switches1
xcaps ap an bp bn sp sn v1p v1n 0 cap_array1

* -----------------------------------------------------------------------------
* Loads absent from this bench and estimated wire loads
* -----------------------------------------------------------------------------
* Gate loads of sc_switches2 and of the two comparator clocks (15 fF each),
* which hang on these lines in the macro, plus the macro's clock wiring.
xl_phi1    phi1    0 cparasitic c=70f
xl_phi1_b  phi1_b  0 cparasitic c=65f
xl_phi1s   phi1s   0 cparasitic c=10f
xl_phi1s_b phi1s_b 0 cparasitic c=10f
xl_phi1z   phi1z   0 cparasitic c=10f
xl_phi1z_b phi1z_b 0 cparasitic c=10f
xl_phi2    phi2    0 cparasitic c=50f
xl_phi2_b  phi2_b  0 cparasitic c=115f
xl_phi2d   phi2d   0 cparasitic c=45f
xl_phi2d_b phi2d_b 0 cparasitic c=80f

xw_ap  ap  0 cparasitic c=6f
xw_an  an  0 cparasitic c=6f
xw_bp  bp  0 cparasitic c=4f
xw_bn  bn  0 cparasitic c=4f
xw_sp  sp  0 cparasitic c=3f
xw_sn  sn  0 cparasitic c=3f

* -----------------------------------------------------------------------------
* Analysis and figures
* -----------------------------------------------------------------------------
* Each sample is read as phi1s falls through 0.8 vdd. The bottom plate opened
* about 80 ps before, so the charge on bp is final, and the input switch has
* not begun to open. Read later, the input switch's own charge injection moves
* ap by a signal-dependent step, and the bp parasitics turn a fifth of that
* step into a difference across Cs1 that the integrator never sees.
*
* The run starts from zero (uic), because the operating point does not converge
* at slow_cold. The first eight periods settle every node, and the samples match
* those of a run from the operating point at typ.
.save v(ap) v(an) v(bp) v(bn) v(phi1s)
* reltol 1e-3 in place of the configuration's 1e-4 moved THD at typ from
* -106.0 to -106.6 dBc, against a -70 dBc limit.
.option reltol=1e-3
.tran 100p {tstop} 0 1n uic

.control
run
let held = v(ap) - v(bp) - v(an) + v(bn)
let level = 0.8 * vdd
let previous = 0
let index = 0
echo "* held differential samples" > held_samples.txt
while index < samples
  let edge = lead + index + 1
  meas tran crossing when v(phi1s)=$&level fall=$&edge
  meas tran sample find held when v(phi1s)=$&level fall=$&edge
  if crossing > previous
    echo "$&sample" >> held_samples.txt
  end
  let previous = crossing
  let index = index + 1
end
.endc

.end
