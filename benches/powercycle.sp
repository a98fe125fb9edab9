golden-mash whole modulator through power-down and wake-up
* =============================================================================
* powercycle.sp    power-down current and wake-up time
* =============================================================================

.include ../netlists/mash_analog.spice

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* The first run starts from a discharged macro: every node at 0 V, the supply
* up and pd high. pd falls at release1, rises at assert2 after 0.5 us of
* running, falls at release2 after 1 us of power-down with the clock running,
* and pulses high for less than a clock period from assert3 to release3. The
* second run starts with every floating plate at vdda and pd high, and
* releases at release1.
.param period        = 12.5n
.param tclk          = 0.5n
.param release1      = 50n
.param assert2       = 550n
.param release2      = 1550n
.param assert3       = 2053n
.param release3      = 2058n
.param tstop         = 2500n
.param plates_stop   = 500n
.param tolerance     = 10m
.param settle_band   = 1m
.param input_fs      = 0.5
.param cm_first      = {tclk + 11.5n}
.param y1_first      = {tclk + 6n}
.param plate         = 0

.csparam period      = {period}
.csparam cm_first    = {cm_first}
.csparam y1_first    = {y1_first}
.csparam release1    = {release1}
.csparam assert2     = {assert2}
.csparam release2    = {release2}
.csparam assert3     = {assert3}
.csparam release3    = {release3}
.csparam tstop       = {tstop}
.csparam plates_stop = {plates_stop}
.csparam tolerance   = {tolerance}
.csparam settle_band = {settle_band}
.csparam input_fs    = {input_fs}
.csparam vdd_value   = {vdd}
.csparam pd_from     = {release2 - 500n}

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
* Each block of the core draws from vdda through a 0 V source of its own, so
* its power-down current reads apart from the others.
vdda    vdda 0 {vdd}
vclock  vdda vdd_clock  0
vbias   vdda vdd_bias   0
vladder vdda vdd_ladder 0
vsample vdda vdd_sample 0
vint1   vdda vdd_int1   0
vcmp1   vdda vdd_cmp1   0
vint2   vdda vdd_int2   0
vcmp2   vdda vdd_cmp2   0
vpin    vdda vdd_pin    0

vrefp srefp 0 0.9
vrefn srefn 0 0.3
rrefp srefp refp 20
rrefn srefn refn 20

* ibias from vdda through a PMOS mirror, so the supply current includes it
vmirror vmirror 0 {vdd}
iref    nref    0 10u
xmref   nref nref vmirror vmirror sg13_lv_pmos w=4u l=1u ng=1 m=1
xmout   ibias nref vdd_pin vdd_pin sg13_lv_pmos w=4u l=1u ng=1 m=1

* -----------------------------------------------------------------------------
* Input, clock and control
* -----------------------------------------------------------------------------
vinp sinp 0 {0.6 + input_fs * 0.3}
vinn sinn 0 {0.6 - input_fs * 0.3}
rinp sinp vinp 50
rinn sinn vinn 50

vclk sclk 0 pulse(0 {vdd} {tclk - 25p} 50p 50p {period / 2 - 50p} {period})
rclk sclk clk 50

vpd  spd  0 pwl(0 {vdd} {release1} {vdd} {release1 + 50p} 0 {assert2} 0 {assert2 + 50p} {vdd}
+                {release2} {vdd} {release2 + 50p} 0 {assert3} 0 {assert3 + 50p} {vdd}
+                {release3} {vdd} {release3 + 50p} 0)
rpd  spd  pd  50
vt   st   0 0
rt   st   t   50
vten sten 0 0
rten sten t_en 50

* -----------------------------------------------------------------------------
* Macro core and its loads
* -----------------------------------------------------------------------------
xmac vinp vinn refp refn ibias clk pd t t_en y1 y2 v1p v1n
+ vdd_clock vdd_bias vdd_ladder vdd_sample vdd_int1 vdd_cmp1 vdd_int2 vdd_cmp2 0 mash_core
xly1 y1 0 cparasitic c=10f
xly2 y2 0 cparasitic c=10f

* -----------------------------------------------------------------------------
* Floating plates
* -----------------------------------------------------------------------------
* plate is 0 V in the first run and vdda in the second.
.ic v(v1p)={plate} v(v1n)={plate} v(xmac.ap)={plate} v(xmac.an)={plate}
+ v(xmac.xint1.bp)={plate} v(xmac.xint1.bn)={plate} v(xmac.xint1.sp)={plate} v(xmac.xint1.sn)={plate}
+ v(xmac.xint1.xota.vctrl)={plate} v(xmac.xint1.xota.a1)={plate} v(xmac.xint1.xota.b1)={plate}
+ v(xmac.xint1.xota.a2)={plate} v(xmac.xint1.xota.b2)={plate}
+ v(xmac.v2p)={plate} v(xmac.v2n)={plate} v(xmac.xint2.xap)={plate} v(xmac.xint2.xan)={plate}
+ v(xmac.xint2.xbp)={plate} v(xmac.xint2.xbn)={plate} v(xmac.xint2.xdp)={plate} v(xmac.xint2.xdn)={plate}
+ v(xmac.xint2.b2p)={plate} v(xmac.xint2.b2n)={plate} v(xmac.xint2.s2p)={plate} v(xmac.xint2.s2n)={plate}
+ v(xmac.xint2.xota.vctrl)={plate} v(xmac.xint2.xota.a1)={plate} v(xmac.xint2.xota.b1)={plate}
+ v(xmac.xint2.xota.a2)={plate} v(xmac.xint2.xota.b2)={plate}
+ v(xmac.vcm)={plate} v(xmac.vtp)={plate} v(xmac.vtn)={plate}

* -----------------------------------------------------------------------------
* Analysis and figures
* -----------------------------------------------------------------------------
.save v(v1p) v(v1n) v(y1) v(xmac.vcm) v(xmac.xbias.pb) i(vdda)
+ i(vclock) i(vbias) i(vladder) i(vsample) i(vint1) i(vcmp1) i(vint2) i(vcmp2) i(vpin)
* Relax reltol to 1e-3 for the whole macro, which halves its time points. The
* figures are counts of bits, currents and a common mode read to 1 mV, which
* 1e-3 resolves. Gear stays here, because undamped trap had not finished the
* run at typ after 30 minutes. Use the Sparse solver: with the extracted
* sc_switches1, KLU took seven times the Newton iterations in power-down
* (design note 1.69).
.option reltol=1e-3
.tran 0.25n {tstop} 0 1n uic

* Measures stay inside the control block: with a .meas card as well, ngspice
* in batch mode runs the whole transient a second time.
.control
run
meas tran idd_pd avg i(vdda) from=$&pd_from to=$&release2
let idd_pd_ua = -idd_pd * 1e6
print idd_pd_ua

* Each block's share
meas tran idd_clock avg i(vclock) from=$&pd_from to=$&release2
meas tran idd_bias avg i(vbias) from=$&pd_from to=$&release2
meas tran idd_ladder avg i(vladder) from=$&pd_from to=$&release2
meas tran idd_sample avg i(vsample) from=$&pd_from to=$&release2
meas tran idd_int1 avg i(vint1) from=$&pd_from to=$&release2
meas tran idd_cmp1 avg i(vcmp1) from=$&pd_from to=$&release2
meas tran idd_int2 avg i(vint2) from=$&pd_from to=$&release2
meas tran idd_cmp2 avg i(vcmp2) from=$&pd_from to=$&release2
meas tran idd_pin avg i(vpin) from=$&pd_from to=$&release2
let idd_pd_clock_ua = idd_clock * 1e6
let idd_pd_bias_ua = idd_bias * 1e6
let idd_pd_ladder_ua = idd_ladder * 1e6
let idd_pd_sample_ua = idd_sample * 1e6
let idd_pd_int1_ua = idd_int1 * 1e6
let idd_pd_cmp1_ua = idd_cmp1 * 1e6
let idd_pd_int2_ua = idd_int2 * 1e6
let idd_pd_cmp2_ua = idd_cmp2 * 1e6
let idd_pd_pin_ua = idd_pin * 1e6
print idd_pd_clock_ua idd_pd_bias_ua idd_pd_ladder_ua idd_pd_sample_ua idd_pd_int1_ua idd_pd_cmp1_ua idd_pd_int2_ua idd_pd_cmp2_ua idd_pd_pin_ua

echo "period $&period" > powercycle_params.txt
echo "cm_first $&cm_first" >> powercycle_params.txt
echo "y1_first $&y1_first" >> powercycle_params.txt
echo "release1 $&release1" >> powercycle_params.txt
echo "assert2 $&assert2" >> powercycle_params.txt
echo "release2 $&release2" >> powercycle_params.txt
echo "assert3 $&assert3" >> powercycle_params.txt
echo "release3 $&release3" >> powercycle_params.txt
echo "stop $&tstop" >> powercycle_params.txt
echo "plates_stop $&plates_stop" >> powercycle_params.txt
echo "tolerance $&tolerance" >> powercycle_params.txt
echo "settle_band $&settle_band" >> powercycle_params.txt
echo "input_fs $&input_fs" >> powercycle_params.txt
echo "vdd $&vdd_value" >> powercycle_params.txt
set wr_singlescale
set wr_vecnames
linearize v(v1p) v(v1n) v(y1) v(xmac.vcm) v(xmac.xbias.pb)
wrdata powercycle_samples.txt v(v1p) v(v1n) v(y1) v(xmac.vcm) v(xmac.xbias.pb)
rusage all

* Second run from floating plates at vdda
alterparam plate = $&vdd_value
reset
tran 0.25n $&plates_stop 0 1n uic
linearize v(v1p) v(v1n) v(y1) v(xmac.vcm) v(xmac.xbias.pb)
wrdata powercycle_plates.txt v(v1p) v(v1n) v(y1) v(xmac.vcm) v(xmac.xbias.pb)
rusage all
.endc

.end
