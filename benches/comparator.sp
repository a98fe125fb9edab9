golden-mash comparator decision, t following and offset
* =============================================================================
* comparator.sp    comparator decision, t following and offset
* =============================================================================

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* pd clears the wake counter at the start, and its wake reset holds phi1 high
* for eight clock periods after pd falls, so the decisions begin at tclk, ten
* periods after the clock starts, and every pattern below is delayed by lead.
* The clk pin rises at tclk + k period (decision k) and clock_gen makes phi1,
* the comparator's clock, from it. t, t_en and the input move 0.2 ns after each
* clk fall, as the engine launches t, which is about when phi1 falls. Decisions
* 0 to 9 find the trip point with t_en = 0. The next 16 check that each
* decision follows its own t, and the last three are 1 mV decisions around the
* trip point. The size of t has a bench of its own (tsize).
.param period  = 12.5n
.param lead    = 125n
.param tclk    = {3n + lead}
.param tlaunch = 6.45n
.param tread   = 5.5n
.param first   = 10
.param count   = 16
.param tstop   = {tclk + (first + count + 3) * period}

.csparam period  = {period}
.csparam tclk    = {tclk}
.csparam tlaunch = {tlaunch}
.csparam tread   = {tread}
.csparam first   = {first}
.csparam count   = {count}
.csparam tstop   = {tstop}
.csparam vdd     = {vdd}

* -----------------------------------------------------------------------------
* Supplies, references and control
* -----------------------------------------------------------------------------
vdda  vdda  0 {vdd}
vssa  vssa  0 0
vrefp srefp 0 0.9
vrefn srefn 0 0.3
rrefp srefp refp 50
rrefn srefn refn 50
vpd   spd   0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
rpd   spd   pd   50

vclk sclk 0 pulse(0 {vdd} {tclk - lead - 25p} 50p 50p {period / 2 - 50p} {period})
rclk sclk clk 50

* t after the trip point is PRBS7 (x^7 + x^6 + 1, all-ones seed), bits 35 to 50
vt   st   0 pwl(
+ 0n 0 146.95n 0 147n {vdd} 159.45n {vdd} 159.5n 0
+ 196.95n 0 197n {vdd} 209.45n {vdd} 209.5n 0 221.95n 0 222n {vdd}
+ 246.95n {vdd} 247n 0 271.95n 0 272n {vdd} 309.45n {vdd} 309.5n 0) td={lead}
rt   st   t    50
vten sten 0 pwl(
+ 0n 0 121.95n 0 122n {vdd} 321.95n {vdd} 322n 0) td={lead}
rten sten t_en 50

* -----------------------------------------------------------------------------
* Input
* -----------------------------------------------------------------------------
* Each side stands for the first integrator output, about 1 kohm at the
* comparator's speed with its 0.45 pF of capacitors. The patterns hold 20 mV
* against t, then 1 mV either side of zero. vtrimp and vtrimn add the
* bisection's input, and later the measured offset, half on each side.
vinp   sinp  0 pwl(
+ 0n 0.6000 121.95n 0.6000 122n 0.6100 146.95n 0.6100 147n 0.5900
+ 159.45n 0.5900 159.5n 0.6100 196.95n 0.6100 197n 0.5900 209.45n 0.5900
+ 209.5n 0.6100 221.95n 0.6100 222n 0.5900 246.95n 0.5900 247n 0.6100
+ 271.95n 0.6100 272n 0.5900 309.45n 0.5900 309.5n 0.6100 321.95n 0.6100
+ 322n 0.5995 334.45n 0.5995 334.5n 0.6005 346.95n 0.6005 347n 0.5995) td={lead}
vinn   sinn  0 pwl(
+ 0n 0.6000 121.95n 0.6000 122n 0.5900 146.95n 0.5900 147n 0.6100
+ 159.45n 0.6100 159.5n 0.5900 196.95n 0.5900 197n 0.6100 209.45n 0.6100
+ 209.5n 0.5900 221.95n 0.5900 222n 0.6100 246.95n 0.6100 247n 0.5900
+ 271.95n 0.5900 272n 0.6100 309.45n 0.6100 309.5n 0.5900 321.95n 0.5900
+ 322n 0.6005 334.45n 0.6005 334.5n 0.5995 346.95n 0.5995 347n 0.6005) td={lead}
vtrimp sinpt sinp 0
vtrimn sinnt sinn 0
rinp   sinpt inp  1k
rinn   sinnt inn  1k
xcinp  inp   vssa cap_cmim w=17.2u l=17.2u m=1
xcinn  inn   vssa cap_cmim w=17.2u l=17.2u m=1

* -----------------------------------------------------------------------------
* Comparator, ladder and loads
* -----------------------------------------------------------------------------
xclock clk pd t_en phi1 phi1_b phi1d phi1d_b phi1s phi1s_b phi1z phi1z_b
+ phi2 phi2_b phi2d phi2d_b wake wake_b vdda vssa clock_gen
xref   refp refn pd vcm vtp vtn vocm vdda vssa ref_ladder
xdut   inp inn phi1 t t_en vtp vtn vcm y y_b vdda vssa comparator

* Comparator 2 shares phi1 and the ladder, its input held at 10 mV
vin2p sin2p 0 0.605
vin2n sin2n 0 0.595
rin2p sin2p in2p 1k
rin2n sin2n in2n 1k
xcmp2 in2p in2n phi1 vssa vssa vtp vtn vcm y2 y2_b vdda vssa comparator

* y and y_b reach the pin and the DAC gating of both switch cells
xly   y    vssa cparasitic c=30f
xlyb  y_b  vssa cparasitic c=30f
xly2  y2   vssa cparasitic c=30f
xly2b y2_b vssa cparasitic c=30f

* phi1 also drives the stage-1 and stage-2 bottom-plate switches and the CMFB
* switches of both OTAs, about 40 fF of gates beside its 25 fF of wire
xlphi1 phi1    vssa cparasitic c=65f
xlph1b phi1_b  vssa cparasitic c=60f
xlph1d phi1d   vssa cparasitic c=40f
xlp1db phi1d_b vssa cparasitic c=40f
xlph1s phi1s   vssa cparasitic c=30f
xlp1sb phi1s_b vssa cparasitic c=30f
xlph1z phi1z   vssa cparasitic c=30f
xlp1zb phi1z_b vssa cparasitic c=30f
xlphi2 phi2    vssa cparasitic c=65f
xlph2b phi2_b  vssa cparasitic c=60f
xlph2d phi2d   vssa cparasitic c=40f
xlp2db phi2d_b vssa cparasitic c=40f

* -----------------------------------------------------------------------------
* Analysis and figures
* -----------------------------------------------------------------------------
* One transient. It stops 0.2 ns after the clk fall of each of decisions 0 to
* 9, reads that decision and sets the input of the next, so the trip point is
* found by nine halvings of its bracket after one decision to settle. The trim
* steps at the stop, and the 1 kohm and 0.45 pF give it a 0.45 ns edge at the
* comparator.
* Trap and KLU took 181 CPU seconds at slow_cold against 246 for gear, with the
* decision time 4 ps longer.
.option method=trap klu
.save v(clk) v(phi1) v(y)

.control
let half = vdd / 2
set half = "$&half"
* trip point with t_en = 0
let lo  = -0.016
let hi  = 0.016
let trip = 0
let mid = (lo + hi) / 2
let side = mid / 2
let nside = -side
alter vtrimp dc = $&side
alter vtrimn dc = $&nside
let tstopnext = tclk + tlaunch
stop when time > $&tstopnext
tran 50p $&tstop

let k = 0
while k < first
  let last = length(v(y)) - 1
  if k > 0
    if v(y)[last] > half
      let hi = mid
    else
      let lo = mid
    end
  end
  let mid = (lo + hi) / 2
  if k = first - 1
    let trip = mid
  end
  let side = mid / 2
  let nside = -side
  alter vtrimp dc = $&side
  alter vtrimn dc = $&nside
  delete all
  if k < first - 1
    let tstopnext = tclk + (k + 1) * period + tlaunch
    stop when time > $&tstopnext
  end
  resume
  let k = k + 1
end

* decisions that do not follow t
compose tbits values 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0
let errors = 0
let k = 0
while k < count
  let ts = tclk + (first + k) * period + tread
  meas tran yk find v(y) at=$&ts
  if abs((yk > half) - tbits[k]) > 0.5
    let errors = errors + 1
  end
  let k = k + 1
end

* decision time at 1 mV from phi1, the comparator's clock, y rising then falling
let tfrom = tclk + (first + count + 1) * period - 1n
meas tran trise trig v(phi1) val=$half td=$&tfrom rise=1 targ v(y) val=$half td=$&tfrom rise=1
meas tran tpin trig v(clk) val=$half td=$&tfrom rise=1 targ v(y) val=$half td=$&tfrom rise=1
let tfrom = tfrom + period
meas tran tfall trig v(phi1) val=$half td=$&tfrom rise=1 targ v(y) val=$half td=$&tfrom fall=1

let t_follow_errors = errors
let offset_mv       = trip * 1000
let decision_ns     = trise * 1e9
if tfall > trise
  let decision_ns = tfall * 1e9
end
let clk_to_y_ns     = tpin * 1e9
echo "t_follow_errors = $&t_follow_errors"
echo "offset_mv = $&offset_mv"
echo "decision_ns = $&decision_ns"
echo "clk_to_y_ns = $&clk_to_y_ns"
.endc

.end
