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
    loop1 fast_low_supply: op_converged=1, fu_diff=2.8846e+08, ph_diff=-67.371, t_mid_db=14.081, fu_cm=2.8701e+07, ph_cm=-31.624, dc_gain_db=21.219, pm_diff_deg=112.63, pm_cm_deg=148.38, gbw_mhz=656.11, beta=0.43965, loop_mhz=288.46, cm_loop_mhz=28.701, swing_gain_db=4.9215..4.9344, dc_gain_hi_db=4.9344, dc_gain_lo_db=4.9215
    row ota1_phase_margin, met on the schematic: 112.6291 deg (at least 55) at fast_low_supply
    row cmfb1_phase_margin, met on the schematic: 148.3761 deg (at least 55) at fast_low_supply
    row ota1_gain, missed on the schematic: 21.21917 dB (at least 22.5, at most 23.5) at fast_low_supply
    the run failed: child process exited abnormally

loop2 at fast_low_supply
------------------------

::

    signoff sim build/crossings/crossings.toml loop2 --corner fast_low_supply --samples 0
    loop2 fast_low_supply: op_converged=1, fu_diff=1.8671e+08, ph_diff=-82.232, t_mid_db=21.302, fu_cm=59904, ph_cm=-74.628, dc_gain_db=27.703, pm_diff_deg=97.768, pm_cm_deg=105.37, gbw_mhz=390.13, beta=0.47857, loop_mhz=186.71, cm_loop_mhz=0.059904, swing_gain_db=27.452..27.452, dc_gain_hi_db=27.452, dc_gain_lo_db=27.452
    row ota2_phase_margin, met on the schematic: 97.76797 deg (at least 55) at fast_low_supply
    row cmfb2_phase_margin, met on the schematic: 105.3725 deg (at least 55) at fast_low_supply
    row ota2_gain, met on the schematic: 27.70298 dB (at least 26) at fast_low_supply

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
    comparator fast_low_supply: yk=1.1951e-07..1.08, trise=3.7861e-10, tpin=1.0202e-09, tfall=3.4308e-10, t_follow_errors=0, offset_mv=-0.34375, decision_ns=0.37861, clk_to_y_ns=1.0203
    row t_follow, met on the schematic: 0 decisions (at most 0) at fast_low_supply
    row comparator_decision, met on the schematic: 0.378608 ns (at most 1) at fast_low_supply

switch_thd at fast_low_supply
-----------------------------

::

    signoff sim build/crossings/crossings.toml switch_thd --corner fast_low_supply --samples 0
    switch_thd fast_low_supply: crossing=1.0663e-07..1.0066e-06, sample=-0.53605..0.53474, thd_dbc=-111.08
    row thd, met: -111.084 dBc (at most -70) at fast_low_supply

integrator at fast_low_supply
-----------------------------

::

    signoff sim build/crossings/crossings.toml integrator --corner fast_low_supply --samples 0
    integrator fast_low_supply: settle_ns=5.4287, step_v=0.4661, phases=5
    row settling, missed on the schematic: 5.42866 ns (at most 5) at fast_low_supply
    row settling_step, met on the schematic: 0.466103 V (at least 0.4) at fast_low_supply
    the run failed: child process exited abnormally

loop1 at slow_fast_rc
---------------------

::

    signoff sim build/crossings/crossings.toml loop1 --corner slow_fast_rc --samples 0
    loop1 slow_fast_rc: op_converged=1, fu_diff=3.8403e+08, ph_diff=-87.137, t_mid_db=16.807, fu_cm=1.7025e+07, ph_cm=-29.999, dc_gain_db=23.127, pm_diff_deg=92.863, pm_cm_deg=150, gbw_mhz=795.01, beta=0.48305, loop_mhz=384.03, cm_loop_mhz=17.025, swing_gain_db=20.62..20.62, dc_gain_hi_db=20.62, dc_gain_lo_db=20.62
    row ota1_phase_margin, met on the schematic: 92.86327 deg (at least 55) at slow_fast_rc
    row cmfb1_phase_margin, met on the schematic: 150.0005 deg (at least 55) at slow_fast_rc
    row ota1_gain, met on the schematic: 23.12679 dB (at least 22.5, at most 23.5) at slow_fast_rc

loop2 at slow_fast_rc
---------------------

::

    signoff sim build/crossings/crossings.toml loop2 --corner slow_fast_rc --samples 0
    loop2 slow_fast_rc: op_converged=1, fu_diff=3.1544e+08, ph_diff=-97.187, t_mid_db=24.144, fu_cm=1.0356e+05, ph_cm=-65.6, dc_gain_db=30.721, pm_diff_deg=82.813, pm_cm_deg=114.4, gbw_mhz=672.59, beta=0.46899, loop_mhz=315.44, cm_loop_mhz=0.10356, swing_gain_db=30.622..30.622, dc_gain_hi_db=30.622, dc_gain_lo_db=30.622
    row ota2_phase_margin, met on the schematic: 82.81293 deg (at least 55) at slow_fast_rc
    row cmfb2_phase_margin, met on the schematic: 114.3997 deg (at least 55) at slow_fast_rc
    row ota2_gain, met on the schematic: 30.72059 dB (at least 26) at slow_fast_rc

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
    comparator slow_fast_rc: yk=-1.6323e-08..1.08, trise=9.5401e-10, tpin=1.9267e-09, tfall=9.5233e-10, t_follow_errors=0, offset_mv=0.03125, decision_ns=0.95401, clk_to_y_ns=1.9267
    row t_follow, met on the schematic: 0 decisions (at most 0) at slow_fast_rc
    row comparator_decision, met on the schematic: 0.954006 ns (at most 1) at slow_fast_rc

switch_thd at slow_fast_rc
--------------------------

::

    signoff sim build/crossings/crossings.toml switch_thd --corner slow_fast_rc --samples 0
    switch_thd slow_fast_rc: crossing=1.0663e-07..1.0066e-06, sample=-0.53644..0.53536, thd_dbc=-102.49
    row thd, met: -102.492 dBc (at most -70) at slow_fast_rc

integrator at slow_fast_rc
--------------------------

::

    signoff sim build/crossings/crossings.toml integrator --corner slow_fast_rc --samples 0
    integrator slow_fast_rc: settle_ns=5.6795, step_v=0.46855, phases=5
    row settling, missed on the schematic: 5.67948 ns (at most 5) at slow_fast_rc
    row settling_step, met on the schematic: 0.468546 V (at least 0.4) at slow_fast_rc
    the run failed: child process exited abnormally

loop1 at fast_slow_rc
---------------------

::

    signoff sim build/crossings/crossings.toml loop1 --corner fast_slow_rc --samples 0
    loop1 fast_slow_rc: op_converged=1, fu_diff=1.7069e+08, ph_diff=-75.558, t_mid_db=16.14, fu_cm=4.0586e+07, ph_cm=-43.29, dc_gain_db=22.838, pm_diff_deg=104.44, pm_cm_deg=136.71, gbw_mhz=369.06, beta=0.46251, loop_mhz=170.69, cm_loop_mhz=40.586, swing_gain_db=7.7351..7.743, dc_gain_hi_db=7.743, dc_gain_lo_db=7.7351
    row ota1_phase_margin, met on the schematic: 104.4421 deg (at least 55) at fast_slow_rc
    row cmfb1_phase_margin, met on the schematic: 136.7101 deg (at least 55) at fast_slow_rc
    row ota1_gain, met on the schematic: 22.8377 dB (at least 22.5, at most 23.5) at fast_slow_rc

loop2 at fast_slow_rc
---------------------

::

    signoff sim build/crossings/crossings.toml loop2 --corner fast_slow_rc --samples 0
    loop2 fast_slow_rc: op_converged=1, fu_diff=1.4126e+08, ph_diff=-91.286, t_mid_db=23.779, fu_cm=70968, ph_cm=-67.494, dc_gain_db=29.983, pm_diff_deg=88.714, pm_cm_deg=112.51, gbw_mhz=288.55, beta=0.48953, loop_mhz=141.26, cm_loop_mhz=0.070968, swing_gain_db=29.897..29.897, dc_gain_hi_db=29.897, dc_gain_lo_db=29.897
    row ota2_phase_margin, met on the schematic: 88.71421 deg (at least 55) at fast_slow_rc
    row cmfb2_phase_margin, met on the schematic: 112.5056 deg (at least 55) at fast_slow_rc
    row ota2_gain, met on the schematic: 29.98299 dB (at least 26) at fast_slow_rc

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
    comparator fast_slow_rc: yk=-7.222e-08..1.32, trise=2.4069e-10, tpin=7.1238e-10, tfall=2.4002e-10, t_follow_errors=0, offset_mv=0.34375, decision_ns=0.24069, clk_to_y_ns=0.71238
    row t_follow, met on the schematic: 0 decisions (at most 0) at fast_slow_rc
    row comparator_decision, met on the schematic: 0.240693 ns (at most 1) at fast_slow_rc

switch_thd at fast_slow_rc
--------------------------

::

    signoff sim build/crossings/crossings.toml switch_thd --corner fast_slow_rc --samples 0
    switch_thd fast_slow_rc: crossing=1.0663e-07..1.0066e-06, sample=-0.53577..0.53441, thd_dbc=-113.31
    row thd, met: -113.309 dBc (at most -70) at fast_slow_rc

integrator at fast_slow_rc
--------------------------

::

    signoff sim build/crossings/crossings.toml integrator --corner fast_slow_rc --samples 0
    integrator fast_slow_rc: settle_ns=5.7606, step_v=0.51471, phases=5
    row settling, missed on the schematic: 5.76057 ns (at most 5) at fast_slow_rc
    row settling_step, met on the schematic: 0.514706 V (at least 0.4) at fast_slow_rc
    the run failed: child process exited abnormally

