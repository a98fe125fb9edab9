.. ============================================================================
.. crossings.rst    block benches at the crossings
.. ============================================================================
.. Written by scripts/crossings.tcl (make crossings); do not edit by hand.

===================================
golden-mash crossings of the ranges
===================================

1 Runs
======

The benches of section 2 were run once at the crossings below, which the
specification's ranges allow, with the drawn core extracted and every other
cell as its schematic. The crossings are listed with their process, supply,
temperature and passive corners.

- fast_low_supply: process ff, vdd 1.08, temp 85, res bcs, cap bcs
- slow_fast_rc: process ss, vdd 1.08, temp -40, res bcs, cap bcs
- fast_slow_rc: process ff, vdd 1.32, temp 85, res wcs, cap wcs

2 Figures
=========

Each run below gives the command that made it, the figures that its bench
printed, and the verdict of each row that the run judges.

loop1 at fast_low_supply
------------------------

::

    signoff sim build/crossings/crossings.toml loop1 --corner fast_low_supply --samples 0
    loop1 fast_low_supply: op_converged=1, fu_diff=6.097e+08, ph_diff=-68.809, t_mid_db=13.777, fu_cm=97300, ph_cm=-29.552, dc_gain_db=20.601, pm_diff_deg=111.19, pm_cm_deg=150.45, gbw_mhz=1337.6, beta=0.45582, loop_mhz=609.7, cm_loop_mhz=0.0973, c1=0.69383, tau_loop_ns=0.40047, swing_gain_db=12.937..19.989, gain_hi_near_db=19.989, gain_lo_near_db=19.989, gain_hi_far_db=12.937, gain_lo_far_db=12.937, gain_drop_db=7.6638
    row ota1_phase_margin, met on the schematic: 111.1911 deg (at least 55) at fast_low_supply
    row cmfb1_phase_margin, met on the schematic: 150.4482 deg (at least 55) at fast_low_supply
    row ota1_gain, missed on the schematic: 20.6009 dB (at least 20.7, at most 21.7) at fast_low_supply
    row ota1_gain_drop, missed on the schematic: 7.6638 dB (at most 1) at fast_low_supply
    row summing_parasitic, met on the schematic: 0.6938327 (at most 0.8) at fast_low_supply
    the run failed: child process exited abnormally

loop2 at fast_low_supply
------------------------

::

    signoff sim build/crossings/crossings.toml loop2 --corner fast_low_supply --samples 0
    loop2 fast_low_supply: op_converged=1, fu_diff=1.8496e+08, ph_diff=-80.817, t_mid_db=21.209, fu_cm=60622, ph_cm=-74.247, dc_gain_db=27.703, pm_diff_deg=99.183, pm_cm_deg=105.75, gbw_mhz=390.67, beta=0.47344, loop_mhz=184.96, cm_loop_mhz=0.060622, swing_gain_db=27.452..27.645, gain_hi_near_db=27.645, gain_lo_near_db=27.645, gain_hi_far_db=27.452, gain_lo_far_db=27.452, gain_drop_db=0.25123
    row ota2_phase_margin, met on the schematic: 99.18271 deg (at least 55) at fast_low_supply
    row cmfb2_phase_margin, met on the schematic: 105.7528 deg (at least 55) at fast_low_supply
    row ota2_gain, met on the schematic: 27.70343 dB (at least 26) at fast_low_supply

tsize at fast_low_supply
------------------------

::

    signoff sim build/crossings/crossings.toml tsize --corner fast_low_supply --samples 0
    tsize fast_low_supply: t_in_mv=169.63
    row t_size, met on the schematic: 169.629 mV (at least 138) at fast_low_supply

comparator at fast_low_supply
-----------------------------

::

    signoff sim build/crossings/crossings.toml comparator --corner fast_low_supply --samples 0
    comparator fast_low_supply: yk=1.2158e-07..1.08, trise=3.7857e-10, tpin=1.0201e-09, tfall=3.4306e-10, t_follow_errors=0, offset_mv=-0.34375, decision_ns=0.37857, clk_to_y_ns=1.0201
    row t_follow, met on the schematic: 0 decisions (at most 0) at fast_low_supply
    row comparator_decision, met on the schematic: 0.378574 ns (at most 1) at fast_low_supply

switch_thd at fast_low_supply
-----------------------------

::

    signoff sim build/crossings/crossings.toml switch_thd --corner fast_low_supply --samples 0
    switch_thd fast_low_supply: crossing=1.0663e-07..1.0066e-06, sample=-0.53556..0.53509, thd_dbc=-113.6
    row thd, met: -113.597 dBc (at most -70) at fast_low_supply

integrator at fast_low_supply
-----------------------------

::

    signoff sim build/crossings/crossings.toml integrator --corner fast_low_supply --samples 0
    integrator fast_low_supply: settle_ns=3.3217, tau_ns=0.70469, step_v=0.48087, phases=5
    row settling, met on the schematic: 3.32167 ns (at most 5) at fast_low_supply
    row settling_step, met on the schematic: 0.480872 V (at least 0.4) at fast_low_supply

loop1 at slow_fast_rc
---------------------

::

    signoff sim build/crossings/crossings.toml loop1 --corner slow_fast_rc --samples 0
    loop1 slow_fast_rc: op_converged=1, fu_diff=6.0844e+08, ph_diff=-69.378, t_mid_db=14.96, fu_cm=2.0088e+07, ph_cm=-24.523, dc_gain_db=21.863, pm_diff_deg=110.62, pm_cm_deg=155.48, gbw_mhz=1347, beta=0.45171, loop_mhz=608.44, cm_loop_mhz=20.088, c1=0.71383, tau_loop_ns=0.93037, swing_gain_db=20.151..21.61, gain_hi_near_db=21.61, gain_lo_near_db=21.61, gain_hi_far_db=20.151, gain_lo_far_db=20.151, gain_drop_db=1.7121
    row ota1_phase_margin, met on the schematic: 110.622 deg (at least 55) at slow_fast_rc
    row cmfb1_phase_margin, met on the schematic: 155.4769 deg (at least 55) at slow_fast_rc
    row ota1_gain, missed on the schematic: 21.86318 dB (at least 20.7, at most 21.7) at slow_fast_rc
    row ota1_gain_drop, missed on the schematic: 1.71208 dB (at most 1) at slow_fast_rc
    row summing_parasitic, met on the schematic: 0.7138261 (at most 0.8) at slow_fast_rc
    the run failed: child process exited abnormally

loop2 at slow_fast_rc
---------------------

::

    signoff sim build/crossings/crossings.toml loop2 --corner slow_fast_rc --samples 0
    loop2 slow_fast_rc: op_converged=1, fu_diff=3.1554e+08, ph_diff=-97.196, t_mid_db=24.092, fu_cm=1.0492e+05, ph_cm=-65.267, dc_gain_db=30.721, pm_diff_deg=82.804, pm_cm_deg=114.73, gbw_mhz=676.84, beta=0.46619, loop_mhz=315.54, cm_loop_mhz=0.10492, swing_gain_db=30.621..30.696, gain_hi_near_db=30.696, gain_lo_near_db=30.696, gain_hi_far_db=30.621, gain_lo_far_db=30.622, gain_drop_db=0.09917
    row ota2_phase_margin, met on the schematic: 82.80374 deg (at least 55) at slow_fast_rc
    row cmfb2_phase_margin, met on the schematic: 114.7333 deg (at least 55) at slow_fast_rc
    row ota2_gain, met on the schematic: 30.72057 dB (at least 26) at slow_fast_rc

tsize at slow_fast_rc
---------------------

::

    signoff sim build/crossings/crossings.toml tsize --corner slow_fast_rc --samples 0
    tsize slow_fast_rc: t_in_mv=167.87
    row t_size, met on the schematic: 167.871 mV (at least 138) at slow_fast_rc

comparator at slow_fast_rc
--------------------------

::

    signoff sim build/crossings/crossings.toml comparator --corner slow_fast_rc --samples 0
    comparator slow_fast_rc: yk=-1.8539e-08..1.08, trise=9.6627e-10, tpin=1.9384e-09, tfall=9.4251e-10, t_follow_errors=0, offset_mv=-0.03125, decision_ns=0.96627, clk_to_y_ns=1.9384
    row t_follow, met on the schematic: 0 decisions (at most 0) at slow_fast_rc
    row comparator_decision, met on the schematic: 0.966268 ns (at most 1) at slow_fast_rc

switch_thd at slow_fast_rc
--------------------------

::

    signoff sim build/crossings/crossings.toml switch_thd --corner slow_fast_rc --samples 0
    switch_thd slow_fast_rc: crossing=1.0663e-07..1.0066e-06, sample=-0.53595..0.53565, thd_dbc=-103.76
    row thd, met: -103.759 dBc (at most -70) at slow_fast_rc

integrator at slow_fast_rc
--------------------------

::

    signoff sim build/crossings/crossings.toml integrator --corner slow_fast_rc --samples 0
    integrator slow_fast_rc: settle_ns=3.6587, tau_ns=0.42943, step_v=0.48979, phases=5
    row settling, met on the schematic: 3.65875 ns (at most 5) at slow_fast_rc
    row settling_step, met on the schematic: 0.489792 V (at least 0.4) at slow_fast_rc

loop1 at fast_slow_rc
---------------------

::

    signoff sim build/crossings/crossings.toml loop1 --corner fast_slow_rc --samples 0
    loop1 fast_slow_rc: op_converged=1, fu_diff=4.9639e+08, ph_diff=-71.636, t_mid_db=14.873, fu_cm=4.6058e+07, ph_cm=-28.19, dc_gain_db=21.263, pm_diff_deg=108.36, pm_cm_deg=151.81, gbw_mhz=1035.8, beta=0.47923, loop_mhz=496.39, cm_loop_mhz=46.058, c1=0.58667, tau_loop_ns=0.32267, swing_gain_db=16.404..20.912, gain_hi_near_db=20.912, gain_lo_near_db=20.912, gain_hi_far_db=16.404, gain_lo_far_db=16.406, gain_drop_db=4.858
    row ota1_phase_margin, met on the schematic: 108.3643 deg (at least 55) at fast_slow_rc
    row cmfb1_phase_margin, met on the schematic: 151.8102 deg (at least 55) at fast_slow_rc
    row ota1_gain, met on the schematic: 21.26251 dB (at least 20.7, at most 21.7) at fast_slow_rc
    row ota1_gain_drop, missed on the schematic: 4.85801 dB (at most 1) at fast_slow_rc
    row summing_parasitic, met on the schematic: 0.5866735 (at most 0.8) at fast_slow_rc
    the run failed: child process exited abnormally

loop2 at fast_slow_rc
---------------------

::

    signoff sim build/crossings/crossings.toml loop2 --corner fast_slow_rc --samples 0
    loop2 fast_slow_rc: op_converged=1, fu_diff=1.3606e+08, ph_diff=-90.698, t_mid_db=23.666, fu_cm=72084, ph_cm=-67.09, dc_gain_db=29.983, pm_diff_deg=89.302, pm_cm_deg=112.91, gbw_mhz=281.59, beta=0.4832, loop_mhz=136.06, cm_loop_mhz=0.072084, swing_gain_db=29.898..29.963, gain_hi_near_db=29.963, gain_lo_near_db=29.963, gain_hi_far_db=29.898, gain_lo_far_db=29.898, gain_drop_db=0.08561
    row ota2_phase_margin, met on the schematic: 89.30199 deg (at least 55) at fast_slow_rc
    row cmfb2_phase_margin, met on the schematic: 112.9096 deg (at least 55) at fast_slow_rc
    row ota2_gain, met on the schematic: 29.98331 dB (at least 26) at fast_slow_rc

tsize at fast_slow_rc
---------------------

::

    signoff sim build/crossings/crossings.toml tsize --corner fast_slow_rc --samples 0
    tsize fast_slow_rc: t_in_mv=169.63
    row t_size, met on the schematic: 169.629 mV (at least 138) at fast_slow_rc

comparator at fast_slow_rc
--------------------------

::

    signoff sim build/crossings/crossings.toml comparator --corner fast_slow_rc --samples 0
    comparator fast_slow_rc: yk=3.8078e-09..1.32, trise=2.407e-10, tpin=7.1239e-10, tfall=2.4003e-10, t_follow_errors=0, offset_mv=0.34375, decision_ns=0.24069, clk_to_y_ns=0.71239
    row t_follow, met on the schematic: 0 decisions (at most 0) at fast_slow_rc
    row comparator_decision, met on the schematic: 0.240695 ns (at most 1) at fast_slow_rc

switch_thd at fast_slow_rc
--------------------------

::

    signoff sim build/crossings/crossings.toml switch_thd --corner fast_slow_rc --samples 0
    switch_thd fast_slow_rc: crossing=1.0663e-07..1.0066e-06, sample=-0.53528..0.53482, thd_dbc=-115.71
    row thd, met: -115.706 dBc (at most -70) at fast_slow_rc

integrator at fast_slow_rc
--------------------------

::

    signoff sim build/crossings/crossings.toml integrator --corner fast_slow_rc --samples 0
    integrator fast_slow_rc: settle_ns=3.0924, tau_ns=0.41865, step_v=0.51343, phases=5
    row settling, met on the schematic: 3.09245 ns (at most 5) at fast_slow_rc
    row settling_step, met on the schematic: 0.513426 V (at least 0.4) at fast_slow_rc

