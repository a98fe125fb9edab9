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
    loop1 fast_low_supply: op_converged=1, fu_diff=2.7015e+08, ph_diff=-67.411, t_mid_db=13.979, fu_cm=1.4044e+07, ph_cm=-19.719, dc_gain_db=21.508, pm_diff_deg=112.59, pm_cm_deg=160.28, gbw_mhz=642.75, beta=0.4203, loop_mhz=270.15, cm_loop_mhz=14.044, swing_gain_db=6.9056..6.9126, dc_gain_hi_db=6.9126, dc_gain_lo_db=6.9056
    row ota1_phase_margin, met on the schematic: 112.5885 deg (at least 55) at fast_low_supply
    row cmfb1_phase_margin, met on the schematic: 160.2814 deg (at least 55) at fast_low_supply
    row ota1_gain, missed on the schematic: 21.50782 dB (at least 22.5, at most 23.5) at fast_low_supply
    the run failed: child process exited abnormally

loop2 at fast_low_supply
------------------------

::

    signoff sim build/crossings/crossings.toml loop2 --corner fast_low_supply --samples 0
    loop2 fast_low_supply: op_converged=1, fu_diff=1.869e+08, ph_diff=-82.256, t_mid_db=21.325, fu_cm=59746, ph_cm=-74.643, dc_gain_db=27.677, pm_diff_deg=97.744, pm_cm_deg=105.36, gbw_mhz=388.33, beta=0.48128, loop_mhz=186.9, cm_loop_mhz=0.059746, swing_gain_db=27.457..27.457, dc_gain_hi_db=27.457, dc_gain_lo_db=27.457
    row ota2_phase_margin, met on the schematic: 97.74353 deg (at least 55) at fast_low_supply
    row cmfb2_phase_margin, met on the schematic: 105.3574 deg (at least 55) at fast_low_supply
    row ota2_gain, met on the schematic: 27.67714 dB (at least 26) at fast_low_supply

tsize at fast_low_supply
------------------------

::

    signoff sim build/crossings/crossings.toml tsize --corner fast_low_supply --samples 0
    tsize fast_low_supply: t_in_mv=169.63
    row t_size, met on the schematic: 169.629 mV (at least 138) at fast_low_supply

loop1 at slow_fast_rc
---------------------

::

    signoff sim build/crossings/crossings.toml loop1 --corner slow_fast_rc --samples 0
    loop1 slow_fast_rc: op_converged=1, fu_diff=3.4909e+08, ph_diff=-84.123, t_mid_db=16.065, fu_cm=8.5524e+06, ph_cm=-19.257, dc_gain_db=22.988, pm_diff_deg=95.877, pm_cm_deg=160.74, gbw_mhz=774.55, beta=0.4507, loop_mhz=349.09, cm_loop_mhz=8.5524, swing_gain_db=17.29..17.291, dc_gain_hi_db=17.29, dc_gain_lo_db=17.291
    row ota1_phase_margin, met on the schematic: 95.87725 deg (at least 55) at slow_fast_rc
    row cmfb1_phase_margin, met on the schematic: 160.743 deg (at least 55) at slow_fast_rc
    row ota1_gain, met on the schematic: 22.98756 dB (at least 22.5, at most 23.5) at slow_fast_rc

loop2 at slow_fast_rc
---------------------

::

    signoff sim build/crossings/crossings.toml loop2 --corner slow_fast_rc --samples 0
    loop2 slow_fast_rc: op_converged=1, fu_diff=3.1506e+08, ph_diff=-97.208, t_mid_db=24.108, fu_cm=1.0323e+05, ph_cm=-65.652, dc_gain_db=30.654, pm_diff_deg=82.792, pm_cm_deg=114.35, gbw_mhz=669.44, beta=0.47063, loop_mhz=315.06, cm_loop_mhz=0.10323, swing_gain_db=30.547..30.547, dc_gain_hi_db=30.547, dc_gain_lo_db=30.547
    row ota2_phase_margin, met on the schematic: 82.79166 deg (at least 55) at slow_fast_rc
    row cmfb2_phase_margin, met on the schematic: 114.3477 deg (at least 55) at slow_fast_rc
    row ota2_gain, met on the schematic: 30.65386 dB (at least 26) at slow_fast_rc

tsize at slow_fast_rc
---------------------

::

    signoff sim build/crossings/crossings.toml tsize --corner slow_fast_rc --samples 0
    tsize slow_fast_rc: t_in_mv=167.87
    row t_size, met on the schematic: 167.871 mV (at least 138) at slow_fast_rc

loop1 at fast_slow_rc
---------------------

::

    signoff sim build/crossings/crossings.toml loop1 --corner fast_slow_rc --samples 0
    loop1 fast_slow_rc: op_converged=1, fu_diff=1.642e+08, ph_diff=-75.737, t_mid_db=15.979, fu_cm=2.718e+07, ph_cm=-36.14, dc_gain_db=23.177, pm_diff_deg=104.26, pm_cm_deg=143.86, gbw_mhz=376.07, beta=0.43662, loop_mhz=164.2, cm_loop_mhz=27.18, swing_gain_db=14.614..14.619, dc_gain_hi_db=14.619, dc_gain_lo_db=14.614
    row ota1_phase_margin, met on the schematic: 104.2627 deg (at least 55) at fast_slow_rc
    row cmfb1_phase_margin, met on the schematic: 143.8603 deg (at least 55) at fast_slow_rc
    row ota1_gain, met on the schematic: 23.17745 dB (at least 22.5, at most 23.5) at fast_slow_rc

loop2 at fast_slow_rc
---------------------

::

    signoff sim build/crossings/crossings.toml loop2 --corner fast_slow_rc --samples 0
    loop2 fast_slow_rc: op_converged=1, fu_diff=1.4134e+08, ph_diff=-91.313, t_mid_db=23.843, fu_cm=70983, ph_cm=-67.496, dc_gain_db=30.043, pm_diff_deg=88.687, pm_cm_deg=112.5, gbw_mhz=288.57, beta=0.48979, loop_mhz=141.34, cm_loop_mhz=0.070983, swing_gain_db=29.968, dc_gain_hi_db=29.968, dc_gain_lo_db=29.968
    row ota2_phase_margin, met on the schematic: 88.68665 deg (at least 55) at fast_slow_rc
    row cmfb2_phase_margin, met on the schematic: 112.5036 deg (at least 55) at fast_slow_rc
    row ota2_gain, met on the schematic: 30.04321 dB (at least 26) at fast_slow_rc

tsize at fast_slow_rc
---------------------

::

    signoff sim build/crossings/crossings.toml tsize --corner fast_slow_rc --samples 0
    tsize fast_slow_rc: t_in_mv=169.63
    row t_size, met on the schematic: 169.629 mV (at least 138) at fast_slow_rc

