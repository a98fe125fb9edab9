golden-mash whole modulator in calibration with a live input
* =============================================================================
* calibration.sp    t step on v1 and input leak in calibration
* =============================================================================

.include ../netlists/mash_analog.spice

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* The clock rises at tclk + k period (decision k). t for decision k is launched
* 0.2 ns after the clock falls in period k - 1, as the engine does. v1 is read
* 11.5 ns after each rise, late in phi2, once the DAC step of decision k is in,
* and the input 5.9 ns after, where Cs1 would stop sampling it. The first 24
* periods let the loop start from the supply ramp.
.param period       = 12.5n
.param tclk         = 0.5n
.param tramp        = 100n
.param first_period = 24
.param count        = 76
.param amplitude    = 0.2674
.param frequency    = 1.0959e6
.param tstop        = {tclk + (first_period + count) * period + 1n}

.csparam period       = {period}
.csparam tclk         = {tclk}
.csparam first_period = {first_period}
.csparam count        = {count}
.csparam vdd          = {vdd}
.csparam window_from  = {tclk + first_period * period}
.csparam window_to    = {tclk + (first_period + count) * period}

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
* -1 dBFS at 1.096 MHz, 0.535 V differential peak against FS = 0.6 V
vinp sinp 0 sin(0.6 {amplitude} {frequency})
vinn sinn 0 sin(0.6 {-amplitude} {frequency})
rinp sinp vinp 50
rinn sinn vinn 50

vclk sclk 0 pulse(0 {vdd} {tclk - 25p} 50p 50p {period / 2 - 50p} {period})
rclk sclk clk 50

vpd  spd  0 0
rpd  spd  pd  50

* PRBS7 (x^7 + x^6 + 1, all-ones seed), bit k for decision k
vt   st   0 pwl(
+ 0n 0 69.45n 0 69.5n {vdd} 81.95n {vdd} 82n 0 144.45n 0 144.5n {vdd}
+ 169.45n {vdd} 169.5n 0 219.45n 0 219.5n {vdd} 231.95n {vdd} 232n 0
+ 244.45n 0 244.5n {vdd} 256.95n {vdd} 257n 0 294.45n 0 294.5n {vdd}
+ 344.45n {vdd} 344.5n 0 369.45n 0 369.5n {vdd} 381.95n {vdd} 382n 0
+ 419.45n 0 419.5n {vdd} 431.95n {vdd} 432n 0 444.45n 0 444.5n {vdd}
+ 469.45n {vdd} 469.5n 0 494.45n 0 494.5n {vdd} 531.95n {vdd} 532n 0
+ 544.45n 0 544.5n {vdd} 556.95n {vdd} 557n 0 569.45n 0 569.5n {vdd}
+ 581.95n {vdd} 582n 0 606.95n 0 607n {vdd} 669.45n {vdd} 669.5n 0
+ 681.95n 0 682n {vdd} 694.45n {vdd} 694.5n 0 744.45n 0 744.5n {vdd}
+ 781.95n {vdd} 782n 0 819.45n 0 819.5n {vdd} 831.95n {vdd} 832n 0
+ 856.95n 0 857n {vdd} 869.45n {vdd} 869.5n 0 894.45n 0 894.5n {vdd}
+ 919.45n {vdd} 919.5n 0 931.95n 0 932n {vdd} 956.95n {vdd} 957n 0
+ 969.45n 0 969.5n {vdd} 981.95n {vdd} 982n 0 994.45n 0 994.5n {vdd}
+ 1019.45n {vdd} 1019.5n 0 1031.95n 0 1032n {vdd} 1081.95n {vdd} 1082n 0
+ 1094.45n 0 1094.5n {vdd} 1119.45n {vdd} 1119.5n 0 1156.95n 0 1157n {vdd}
+ 1181.95n {vdd} 1182n 0 1194.45n 0 1194.5n {vdd} 1206.95n {vdd} 1207n 0
+ 1231.95n 0 1232n {vdd})
rt   st   t    50
vten sten 0 pwl(0 0 {tramp} {vdd})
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
.save v(t) v(y1) v(vinp) v(vinn) v(xmac.v1p) v(xmac.v1n) i(vdda)
* The modulator deck's reltol and method, for steps of 0.3 V and an input leak
* read against a 0.6 V full scale. trtol stays at its default, since at 20 this
* run stopped at typ with a time step too small at refp (design note 1.43).
.option reltol=1e-3 klu
.tran 0.25n {tstop} 0 1n uic

.control
run

* Supply power while calibrating
meas tran idd_cal avg i(vdda) from=$&window_from to=$&window_to
let power_cal_mw = -idd_cal * vdd * 1000
print power_cal_mw

echo "period $&period" > calibration_params.txt
echo "tclk $&tclk" >> calibration_params.txt
echo "first_period $&first_period" >> calibration_params.txt
echo "count $&count" >> calibration_params.txt
echo "vdd $&vdd" >> calibration_params.txt
echo "full_scale 0.6" >> calibration_params.txt
echo "r1 0.5" >> calibration_params.txt
linearize v(t) v(y1) v(vinp) v(vinn) v(xmac.v1p) v(xmac.v1n)
set wr_singlescale
set wr_vecnames
wrdata calibration_samples.txt v(t) v(y1) v(vinp) v(vinn) v(xmac.v1p) v(xmac.v1n)
.endc

.end
