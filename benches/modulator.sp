golden-mash whole modulator from a supply ramp at half-scale DC
* =============================================================================
* modulator.sp    whole macro start-up, density and power
* =============================================================================

.include ../netlists/mash_analog.spice

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* The clock rises at tclk + k period. y1 is read 6 ns after each rise, in the
* middle of its hold, and the integrator common mode 11.5 ns after, late in
* phi2. The density window opens at period 40, once the loop has settled, and
* the start-up read falls inside it at period 88, the first whole period after
* the ramp and 1 us.
.param period       = 12.5n
.param tclk         = 0.5n
.param tramp        = 100n
.param first_period = 40
.param start_period = 88
.param count        = 256
.param input_fs     = 0.5
.param y1_first     = {tclk + first_period * period + 6n}
.param cm_first     = {tclk + first_period * period + 11.5n}
.param cm_start     = {tclk + start_period * period + 11.5n}
.param tstop        = {tclk + (first_period + count) * period + 1n}

.csparam period   = {period}
.csparam count    = {count}
.csparam input_fs = {input_fs}
.csparam vdd      = {vdd}
.csparam y1_first = {y1_first}
.csparam cm_first = {cm_first}
.csparam cm_start = {cm_start}

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
vdda  vdda   0 pwl(0 0 {tramp} {vdd})
vrefp srefp  0 pwl(0 0 {tramp} 0.9)
vrefn srefn  0 pwl(0 0 {tramp} 0.3)
rrefp srefp refp 20
rrefn srefn refn 20

* ibias from vdda through a PMOS mirror, so the supply current includes it
vmirror vmirror 0 pwl(0 0 {tramp} {vdd})
iref    nref    0 10u
xmref   nref nref vmirror vmirror sg13_lv_pmos w=4u l=1u ng=1 m=1
xmout   ibias nref vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=1

* -----------------------------------------------------------------------------
* Input, clock and control
* -----------------------------------------------------------------------------
* Half-scale DC: 0.3 V differential against FS = refp - refn = 0.6 V
vinp sinp 0 pwl(0 0 {tramp} {0.6 + input_fs * 0.3})
vinn sinn 0 pwl(0 0 {tramp} {0.6 - input_fs * 0.3})
rinp sinp vinp 50
rinn sinn vinn 50

vclk sclk 0 pulse(0 {vdd} {tclk - 25p} 50p 50p {period / 2 - 50p} {period})
rclk sclk clk 50

vpd  spd  0 0
rpd  spd  pd  50
vt   st   0 0
rt   st   t   50
vten sten 0 0
rten sten t_en 50

* -----------------------------------------------------------------------------
* Macro and its loads
* -----------------------------------------------------------------------------
xmac vinp vinn refp refn ibias clk pd t t_en y1 y2 vdda 0 mash_analog
xly1 y1 0 cparasitic c=10f
xly2 y2 0 cparasitic c=10f

* -----------------------------------------------------------------------------
* Analysis and figures
* -----------------------------------------------------------------------------
.save v(y1) v(xmac.v1p) v(xmac.v1n) i(vdda)
* Relax reltol to 1e-3 for the whole macro, with gear and KLU. The figures are
* counts of bits and a common mode read to 1 mV against a 10 mV limit. Trap,
* damped or not, stopped now and then with a time step too small at refp, and
* damped trap doubled the density error (design note 1.43). Keep trtol at its
* default: with the boosted transfer switches, trtol 20 stopped at refp too
* (design note 1.69).
.option reltol=1e-3 klu
.tran 0.25n {tstop} 0 1n uic

.csparam window_end = {y1_first + count * period}

* Measures stay inside the control block: with a .meas card as well, ngspice
* in batch mode runs the whole transient a second time.
.control
run
rusage all
meas tran idd_avg avg i(vdda) from=$&y1_first to=$&window_end
let power_mw = -idd_avg * vdd * 1000
print power_mw
echo "period $&period" > modulator_params.txt
echo "count $&count" >> modulator_params.txt
echo "input_fs $&input_fs" >> modulator_params.txt
echo "vdd $&vdd" >> modulator_params.txt
echo "y1_first $&y1_first" >> modulator_params.txt
echo "cm_first $&cm_first" >> modulator_params.txt
echo "cm_start $&cm_start" >> modulator_params.txt
linearize v(y1) v(xmac.v1p) v(xmac.v1n)
set wr_singlescale
set wr_vecnames
wrdata modulator_samples.txt v(y1) v(xmac.v1p) v(xmac.v1n)
.endc

.end
