loop2 second integrator loop gain and phase margins
* =============================================================================
* loop2.sp    second integrator loop gain and phase margins
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies, references and static phases (integrate phase, phi2 high)
* -----------------------------------------------------------------------------
vsupply   vdda      0         {vdd}
vrefp     refp_src  0         0.9
rrefp     refp_src  refp      50
vrefn     refn_src  0         0.3
rrefn     refn_src  refn      50
vcommon   vcm_src   0         0.6
rcommon   vcm_src   vcm       50

vphi1     phi1_src  0         0
rphi1     phi1_src  phi1      50
vphi1b    phi1b_src 0         {vdd}
rphi1b    phi1b_src phi1_b    50
vphi2     phi2_src  0         {vdd}
rphi2     phi2_src  phi2      50
vphi2b    phi2b_src 0         0
rphi2b    phi2b_src phi2_b    50
vpd       pd_src    0         0
rpd       pd_src    pd        50

* -----------------------------------------------------------------------------
* Reference current through a kit PMOS mirror
* -----------------------------------------------------------------------------
iref      mirror    0         10u
xmirror1  mirror    mirror    vdda      vdda      sg13_lv_pmos w=4u l=2u ng=1 m=1
xmirror2  ibias     mirror    vdda      vdda      sg13_lv_pmos w=4u l=2u ng=1 m=1

* -----------------------------------------------------------------------------
* Bias, OTA2 and its capacitors
* -----------------------------------------------------------------------------
xbias     ibias pd vcmi vcmi1 ib1 ib2 vdda 0 bias
xota      sp sn outp outn vcm ib2 phi1 phi1_b phi2 phi2_b pd 0 vdda vdda 0 ota2
xcap      xap xan xbp xbn xdp xdn bp bn sp sn v2p v2n 0 cap_array2

* Charge-transfer switches closed, C2a plates on vcm, DAC plates on the
* references (y1 = 1, y2 = 1)
xsharep   bp        vdda      sp        0         sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xsharen   bn        vdda      sn        0         sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xresetp   xap       vdda      vcm       0         sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xresetn   xan       vdda      vcm       0         sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xdac1pn   xbp       vdda      refp      0         sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xdac1pp   xbp       0         refp      vdda      sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xdac1nn   xbn       vdda      refn      0         sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xdac1np   xbn       0         refn      vdda      sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xdac2pn   xdp       vdda      refp      0         sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xdac2pp   xdp       0         refp      vdda      sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xdac2nn   xdn       vdda      refn      0         sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xdac2np   xdn       0         refn      vdda      sg13_lv_pmos w=8u l=0.13u ng=1 m=1

* Comparator 2 inputs and wiring
xcompp    v2p       0         cap_cmim  w=3.16u l=3.16u m=1
xcompn    v2n       0         cap_cmim  w=3.16u l=3.16u m=1
xwire1    v2p       0         cparasitic c=5f
xwire2    v2n       0         cparasitic c=5f
xwire3    sp        0         cparasitic c=5f
xwire4    sn        0         cparasitic c=5f

* -----------------------------------------------------------------------------
* Loop probes, closed at DC
* -----------------------------------------------------------------------------
* Differential and common-mode loop through the feedback capacitors
vprobep   outn      v2p       dc 0 ac 0
vproben   outp      v2n       dc 0 ac 0
iprobep   0         v2p       dc 0 ac 0
iproben   0         v2n       dc 0 ac 0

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
voffsetp  tiep      vcmi      dc 0
voffsetn  tien      vcmi      dc 0
* Switched steady state of the sense node, vctrl - vocm = vbp - vcm
btie      tie       0         v = v(xota.vbp) + 0.5*(v(outp)+v(outn)) - v(vcm)
rtie      tie       xota.vctrl 10meg

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------
.nodeset v(outp)=0.6 v(outn)=0.6 v(v2p)=0.6 v(v2n)=0.6 v(xota.vctrl)=0.6 v(xota.vgate)=0.6
.control
save v(v2p) v(v2n) v(outp) v(outn) v(sp) v(sn) v(xota.vgate) v(xota.vctrl)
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
let dv1 = (v(v2p) - v(v2n))/2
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

* -----------------------------------------------------------------------------
* Gain against output swing
* -----------------------------------------------------------------------------
* An input offset on the ties sets the output differential to +-0.05 and
* +-0.1 V (0.025 and 0.05 V per side, the last the swing of v2 with the calibration dither). Secant
* steps on op find each point, and the gain is read as at the centre. The
* search state lives in variables, since every op opens a plot of its own.
alter vprobep ac = 1
alter vproben ac = -1
foreach point 0.05 -0.05 0.1 -0.1
  let start = $point/20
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
    if $point > 0.075
      let gain_hi_far_db = swing_gain_db
      set hi_far = "$&swing_gain_db"
      print gain_hi_far_db
    end
    if $point > 0
      if $point < 0.075
        let gain_hi_near_db = swing_gain_db
        print gain_hi_near_db
      end
    end
    if $point < 0
      if $point > -0.075
        let gain_lo_near_db = swing_gain_db
        print gain_lo_near_db
      end
    end
    if $point < -0.075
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
