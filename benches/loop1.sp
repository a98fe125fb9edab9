loop1 first integrator loop gain, phase margins and settling
* =============================================================================
* loop1.sp    first integrator loop gain, margins and settling
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies, references and static phases (integrate phase, phi2 high, y1 = 1)
* -----------------------------------------------------------------------------
* The phases and DAC selects sit at the rails, where clock_gen and the select
* gates of sc_switches1 hold them through the integrate phase. The references
* reach the ladder through 20 ohm, as in the integrator and modulator benches.
vsupply   vdda      0         {vdd}
vrefp     srefp     0         0.9
rrefp     srefp     refp      20
vrefn     srefn     0         0.3
rrefn     srefn     refn      20

vphi1     sphi1     0         0
rphi1     sphi1     phi1      50
vphi1b    sphi1_b   0         {vdd}
rphi1b    sphi1_b   phi1_b    50
vphi1d    sphi1d    0         0
rphi1d    sphi1d    phi1d     50
vphi1db   sphi1d_b  0         {vdd}
rphi1db   sphi1d_b  phi1d_b   50
vphi1z    sphi1z    0         0
rphi1z    sphi1z    phi1z     50
vphi1zb   sphi1z_b  0         {vdd}
rphi1zb   sphi1z_b  phi1z_b   50
vphi2     sphi2     0         {vdd}
rphi2     sphi2     phi2      50
vphi2b    sphi2_b   0         0
rphi2b    sphi2_b   phi2_b    50
vphi2d    sphi2d    0         {vdd}
rphi2d    sphi2d    phi2d     50
vphi2db   sphi2d_b  0         0
rphi2db   sphi2d_b  phi2d_b   50
vy1       sy1       0         {vdd}
ry1       sy1       y1        50
vy1b      sy1_b     0         0
ry1b      sy1_b     y1_b      50
vwake     swake     0         0
rwake     swake     wake      50
vwakeb    swake_b   0         {vdd}
rwakeb    swake_b   wake_b    50
vpd       spd       0         0
rpd       spd       pd        50

* -----------------------------------------------------------------------------
* Reference current through a kit PMOS mirror
* -----------------------------------------------------------------------------
iref      mirror    0         10u
xmirror1  mirror    mirror    vdda      vdda      sg13_lv_pmos w=4u l=2u ng=1 m=1
xmirror2  ibias     mirror    vdda      vdda      sg13_lv_pmos w=4u l=2u ng=1 m=1

* -----------------------------------------------------------------------------
* Bias, ladder and the first integrator
* -----------------------------------------------------------------------------
xbias     ibias pd vcmi2 vcmi ib1 ib2 vdda 0 bias
xref      refp refn pd vcm vtp vtn vocm vdda 0 ref_ladder
xota      sp sn outp outn vocm ib1 phi1 phi1_b phi2 phi2_b pd wake wake_b vdda 0 ota1
xcap      ap an bp bn sp sn v1p v1n 0 cap_array1
xswitches ap an bp bn sp sn vcmi vcm dacp dacn y1 y1_b phi1 phi1_b phi1z phi1z_b
+ phi2 phi2_b phi2d phi2d_b wake wake_b pd vdda 0 sc_switches1

* The phi2 transfer switches and the DAC switches are the cell's own. The
* transfer switches' resistance with Cs1 is a pole outside the OTA loop, which
* the loop crossing does not show and the settling run below does. The DAC
* step sits in series with the references, so that the plates see the
* switches, the ladder and the 20 ohm behind it.

* Transfer gates at their boosted level
* The bootstrap circuit only boosts a gate that has seen a phi1 precharge, so
* the static bench sets each gate where it runs, vcmi plus 0.87 vdda (1.05 V
* above vcmi at typ, 0.96 V at the slow corners, integrator bench).
btgatep   xswitches.tgate_p 0 v = v(vcmi) + {0.87*vdd}
btgaten   xswitches.tgate_n 0 v = v(vcmi) + {0.87*vdd}

* DAC step
.param step = 10m
vstepp    dacp      refp      dc 0 pulse(0 {step} 1n 10p 10p 1 2)
vstepn    dacn      refn      dc 0 pulse(0 {-step} 1n 10p 10p 1 2)

* Estimated wire loads of integrator1, and the macro's v1 and plate wiring
xw_ap     ap        0         cparasitic c=11f
xw_an     an        0         cparasitic c=11f
xw_bp     bp        0         cparasitic c=4f
xw_bn     bn        0         cparasitic c=4f
xw_sp     sp        0         cparasitic c=3f
xw_sn     sn        0         cparasitic c=3f
xw_v1p    v1p       0         cparasitic c=18f
xw_v1n    v1n       0         cparasitic c=18f

* -----------------------------------------------------------------------------
* Loads on v1 in the integrate phase
* -----------------------------------------------------------------------------
* Input stage of comparator 1 in reset, as phi1 holds it: drains pulled up,
* tail off, auxiliary gates on vcm since t_en is low
xcompp    cmp_dp    v1p       cmp_tail  0         sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xcompn    cmp_dn    v1n       cmp_tail  0         sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xcompauxp cmp_dp    vcm       cmp_tail  0         sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xcompauxn cmp_dn    vcm       cmp_tail  0         sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xcomptail cmp_tail  phi1      0         0         sg13_lv_nmos w=32u l=0.13u ng=8 m=1
xcompresp cmp_dp    phi1      vdda      vdda      sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xcompresn cmp_dn    phi1      vdda      vdda      sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* Stage-2 sampling switches open, their plates on vcm through the reset switches
xsamplepn xap       phi1d     v1p       0         sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xsamplepp xap       phi1d_b   v1p       vdda      sg13_lv_pmos w=32u l=0.13u ng=8 m=1
xsamplenn xan       phi1d     v1n       0         sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xsamplenp xan       phi1d_b   v1n       vdda      sg13_lv_pmos w=32u l=0.13u ng=8 m=1
xresetpn  xap       phi2d     vcm       0         sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xresetpp  xap       phi2d_b   vcm       vdda      sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xresetnn  xan       phi2d     vcm       0         sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xresetnp  xan       phi2d_b   vcm       vdda      sg13_lv_pmos w=16u l=0.13u ng=4 m=1

* -----------------------------------------------------------------------------
* Loop probes, closed at DC
* -----------------------------------------------------------------------------
* Differential and common-mode loop through the feedback capacitors
vprobep   outn      v1p       dc 0 ac 0
vproben   outp      v1n       dc 0 ac 0
iprobep   0         v1p       dc 0 ac 0
iproben   0         v1n       dc 0 ac 0

* The sense-to-gate switch is held open so that the probe carries the
* common-mode feedback loop alone
vopen     xota.cmfbon 0       0
vprobecm  xota.vctrl xota.vgate dc 0 ac 0
iprobecm  0         xota.vgate dc 0 ac 0

* -----------------------------------------------------------------------------
* DC ties
* -----------------------------------------------------------------------------
* The pair and load gates leak about 0.1 nA, which would pull a 1 Tohm tie
* by volts, so the ties are 10 Mohm, with corners near 10 kHz
rtiep     sp        tiep      10meg
rtien     sn        tien      10meg
voffsetp  tiep      summing   dc 0
voffsetn  tien      summing   dc 0

* The boosted transfer gates pump the summing nodes about 50 mV above vcmi in
* the running integrator (44 to 65 mV over the corners, integrator bench), so
* the ties hold them there
vsumming  summing   vcmi      dc 0.05

* Switched steady state of the sense node, vctrl - vocm = vbp - vocm reference
btie      tie       0         v = v(xota.vbp) + 0.5*(v(outp)+v(outn)) - v(vocm)
rtie      tie       xota.vctrl 10meg

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------
* Allow 300 Newton iterations from the nodesets. With the default 100 the
* first attempt stops short at some corners and crossings, and gmin and source
* stepping then stall with the supply near 0.1 V.
.option itl1=300
.nodeset v(outp)=0.56 v(outn)=0.56 v(v1p)=0.56 v(v1n)=0.56 v(xota.vctrl)={vdd - 0.54}
+ v(xota.vgate)={vdd - 0.54} v(xota.vbp)={vdd - 0.57} v(sp)=0.55 v(sn)=0.55
.control
save v(v1p) v(v1n) v(outp) v(outn) v(sp) v(sn) v(xota.vgate) v(xota.vctrl)
+ i(vprobep) i(vproben) i(vprobecm)

* Skip ngspice's transient fallback, so that op either converges or fails
optran 0 1 1 0 0 0
op
if length(v(outp)) > 0
  let op_converged = 1
  print op_converged
end

* differential, voltage injection
alter vprobep ac = 1
alter vproben ac = -1
ac dec 20 1e4 1e10
let dv1 = (v(v1p) - v(v1n))/2
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
let aol = vout/vin
let aol_db = db(aol)
alter vprobep ac = 0
alter vproben ac = 0

* differential, current injection
alter iprobep ac = 1
alter iproben ac = -1
ac dec 20 1e4 1e10
let di2 = (i(vprobep) - i(vproben))/2
alter iprobep ac = 0
alter iproben ac = 0

let tv = -(ac1.dv1 + 1)/ac1.dv1
let ti = -di2/(di2 + 1)
let tdiff = (tv*ti - 1)/(tv + ti + 2)
let tdiff_db = db(tdiff)
let tdiff_ph = 180/pi*cph(tdiff)
meas ac fu_diff when tdiff_db=0
meas ac ph_diff find tdiff_ph when tdiff_db=0
meas ac t_mid_db find tdiff_db at=1e6

* common mode through the feedback, voltage injection
alter vprobecm ac = 1
ac dec 20 1e4 1e10
let cv1 = v(xota.vgate)
alter vprobecm ac = 0

* common mode through the feedback, current injection
alter iprobecm ac = 1
ac dec 20 1e4 1e10
let ci2 = i(vprobecm)
alter iprobecm ac = 0

let tvc = -(ac3.cv1 + 1)/ac3.cv1
let tic = -ci2/(ci2 + 1)
let tcm = (tvc*tic - 1)/(tvc + tic + 2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac fu_cm when tcm_db=0
meas ac ph_cm find tcm_ph when tcm_db=0

* figures
setplot ac1
meas ac dc_gain_db find aol_db at=1e4

* GBW is the loop crossing over the feedback factor, taken at 1 MHz
setplot ac4
let pm_diff_deg = 180 + ac2.ph_diff
let pm_cm_deg = 180 + ph_cm
let beta = 10^((ac2.t_mid_db - ac1.dc_gain_db)/20)
let gbw_mhz = ac2.fu_diff/beta/1e6
let loop_mhz = ac2.fu_diff/1e6
let cm_loop_mhz = fu_cm/1e6
print pm_diff_deg pm_cm_deg gbw_mhz beta loop_mhz cm_loop_mhz

* Summing-node parasitic over Cf1, from 1/beta = 1 + r1 + c1 with r1 = 0.5
let c1 = 1/beta - 1 - 0.5
print c1

* -----------------------------------------------------------------------------
* Closed-loop settling
* -----------------------------------------------------------------------------
* A DAC step of 10 mV a side lands at 1 ns. As settle_post.tcl reads the
* integrator, tau is fitted to ln|v1(t) - v1(t + 1 ns)| from 2 to 4 ns after
* the step, a line whose slope the final value does not bias. On the 5 ps grid
* the window is samples 600 to 1000 and the lag 200 samples. Steps of 5 to
* 40 mV, or a 1 ps grid, read tau within 0.2% at typ and fast_hot.
tran 5p 6n 0 5p
linearize v(v1p) v(v1n)
let v1 = v(v1p) - v(v1n)
let change = v1[600,1000] - v1[800,1200]
let window = time[600,1000]
if vecmin(change)*vecmax(change) > 0
  let level = ln(abs(change))
  let slope = (mean(window*level) - mean(window)*mean(level))/(mean(window*window) - mean(window)^2)
  let tau_loop_ns = -1e9/slope
  print tau_loop_ns
else
  echo "tau_loop_ns not fitted: v1 changes sign within the window"
end

* -----------------------------------------------------------------------------
* Gain against output swing
* -----------------------------------------------------------------------------
* An input offset on the ties sets the output differential to +-0.3 and
* +-0.6 V (0.15 and 0.30 V per side, the last the 0 dBFS peak of v1). Secant
* steps on op find each point, and the gain is read as at the centre. The
* search state lives in variables, since every op opens a plot of its own.
alter vprobep ac = 1
alter vproben ac = -1
foreach point 0.3 -0.3 0.6 -0.6
  let start = $point/14
  set target   = "$point"
  set x0       = 0
  set y0       = 0
  set x1       = "$&start"
  set residual = 1
  repeat 12
    let r = $residual
    if abs(r) > 1e-4
      let half = ($x1)/2
      alter voffsetp dc = half
      let half = -($x1)/2
      alter voffsetn dc = half
      op
      let y1 = v(outp) - v(outn)
      let r = ($target) - y1
      let x2 = ($x1) + r*(($x1) - ($x0))/(y1 - ($y0))
      set residual = "$&r"
      set x0       = "$x1"
      set y0       = "$&y1"
      set x1       = "$&x2"
    end
  end
  let r = $residual
  if abs(r) < 1e-3
    ac dec 20 1e4 1e6
    let aol_db = db((v(outp) - v(outn))/(v(sp) - v(sn)))
    meas ac swing_gain_db find aol_db at=1e4
    if $point > 0.45
      let gain_hi_far_db = swing_gain_db
      set hi_far = "$&swing_gain_db"
      print gain_hi_far_db
    end
    if $point > 0
      if $point < 0.45
        let gain_hi_near_db = swing_gain_db
        print gain_hi_near_db
      end
    end
    if $point < 0
      if $point > -0.45
        let gain_lo_near_db = swing_gain_db
        print gain_lo_near_db
      end
    end
    if $point < -0.45
      let gain_lo_far_db = swing_gain_db
      set lo_far = "$&swing_gain_db"
      print gain_lo_far_db
    end
  end
end

* Drop from the centre to the worse far point
if $lo_far < $hi_far
  let gain_drop_db = ac1.dc_gain_db - $lo_far
else
  let gain_drop_db = ac1.dc_gain_db - $hi_far
end
print gain_drop_db
.endc
.end
