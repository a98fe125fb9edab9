golden-mash injected t referred to the comparator input
* =============================================================================
* tsize.sp    injected t referred to the comparator input
* =============================================================================

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* phi1, the comparator's clock, rises at tclk + k period (decision k). t and
* the input move 0.2 ns after phi1 falls, while the comparator is in reset.
* Decisions 0 to 10 find the trip point with t = 1 and decisions 11 to 21 the
* trip point with t = 0. t referred to the input is half their difference, so
* the offset drops out, and a t of the wrong sign reads negative.
.param period  = 12.5n
.param tclk    = 1n
.param tlaunch = 6.45n
.param count   = 22
.param tstop   = {tclk + count * period}

.csparam period  = {period}
.csparam tclk    = {tclk}
.csparam tlaunch = {tlaunch}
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
vpd   spd   0 0
rpd   spd   pd   50

* phi1 as clock_gen drives it, about 65 fF of gates and wire
vphi1 sphi1 0 pulse(0 {vdd} {tclk - 25p} 50p 50p {period / 2 - 250p} {period})
rphi1 sphi1 phi1 100
xlphi phi1  vssa cparasitic c=65f

vt   st   0 pwl(0 {vdd} {tclk + 10 * period + tlaunch} {vdd}
+                  {tclk + 10 * period + tlaunch + 50p} 0)
rt   st   t    50
vten sten 0 {vdd}
rten sten t_en 50

* -----------------------------------------------------------------------------
* Input
* -----------------------------------------------------------------------------
* Each side stands for the first integrator output, about 1 kohm at the
* comparator's speed with its 0.45 pF of capacitors. vtrimp and vtrimn carry
* the bisection's input, half on each side.
vinp   sinp  0 0.6
vinn   sinn  0 0.6
vtrimp sinpt sinp 0
vtrimn sinnt sinn 0
rinp   sinpt inp  1k
rinn   sinnt inn  1k
xcinp  inp   vssa cap_cmim w=17.2u l=17.2u m=1
xcinn  inn   vssa cap_cmim w=17.2u l=17.2u m=1

* -----------------------------------------------------------------------------
* Comparator, ladder and loads
* -----------------------------------------------------------------------------
xref  refp refn pd vcm vtp vtn vocm vdda vssa ref_ladder
xdut  inp inn phi1 t t_en vtp vtn vcm y y_b vdda vssa comparator
xly   y    vssa cparasitic c=30f
xlyb  y_b  vssa cparasitic c=30f

* -----------------------------------------------------------------------------
* Analysis and figures
* -----------------------------------------------------------------------------
* One transient. It stops 0.2 ns after phi1 falls in each decision, reads that
* decision and sets the input of the next, so each trip point is found by ten
* halvings of its bracket, 0.6 mV wide at the end, after one decision to
* settle. The bracket spans both signs of t with 130 mV to spare.
.save v(y)
.option method=trap klu

.control
set num_threads=1
let half = vdd / 2
let bracket = 0.3
let trips = vector(2)

let lo  = -bracket
let hi  = bracket
let mid = (lo + hi) / 2
let side = mid / 2
let nside = -side
alter vtrimp dc = $&side
alter vtrimn dc = $&nside
let tstopnext = tclk + tlaunch
stop when time > $&tstopnext
tran 50p $&tstop

let k = 0
while k < count
  let mode = floor(k / 11)
  let step = k - 11 * mode
  let last = length(v(y)) - 1
  if step > 0
    if v(y)[last] > half
      let hi = mid
    else
      let lo = mid
    end
  end
  if step = 10
    let trips[mode] = (lo + hi) / 2
    let lo = -bracket
    let hi = bracket
  end
  let mid = (lo + hi) / 2
  let side = mid / 2
  let nside = -side
  alter vtrimp dc = $&side
  alter vtrimn dc = $&nside
  delete all
  if k < count - 1
    let tstopnext = tclk + (k + 1) * period + tlaunch
    stop when time > $&tstopnext
    resume
  end
  let k = k + 1
end

* A trip point on the bracket's edge means the bracket missed it
let edge = 0
if abs(trips[0]) > bracket - 1m
  let edge = 1
end
if abs(trips[1]) > bracket - 1m
  let edge = 1
end
let t_in_mv = (trips[1] - trips[0]) / 2 * 1000
if edge = 0
  echo "t_in_mv = $&t_in_mv"
else
  echo "tsize: a trip point sits on its bracket's edge, so t is not measured"
end
.endc

.end
