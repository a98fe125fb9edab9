.. ============================================================================
.. crossings.rst    block benches at the crossings
.. ============================================================================
.. Written by scripts/crossings.tcl (make crossings); do not edit by hand.

===================================
golden-mash crossings of the ranges
===================================

1 Runs
======

Each block's shortest bench was run once on the schematic at the crossings
below, which the specification's ranges allow. The crossings are listed with
their process, supply, temperature and passive corners.

- fast_low_supply: process ff, vdd 1.08, temp 85, res bcs, cap bcs
- slow_fast_rc: process ss, vdd 1.08, temp -40, res bcs, cap bcs
- fast_slow_rc: process ff, vdd 1.32, temp 85, res wcs, cap wcs

2 Figures
=========

Each run below gives the command that made it, the figures that its bench
printed and the verdict on each row that the bench holds.

tsize at fast_low_supply
------------------------

::

    signoff sim build/crossings/crossings.toml tsize --corner fast_low_supply --samples 0
    tsize fast_low_supply: t_in_mv=169.49

tsize at slow_fast_rc
---------------------

::

    signoff sim build/crossings/crossings.toml tsize --corner slow_fast_rc --samples 0
    tsize slow_fast_rc: t_in_mv=167.62

tsize at fast_slow_rc
---------------------

::

    signoff sim build/crossings/crossings.toml tsize --corner fast_slow_rc --samples 0
    tsize fast_slow_rc: t_in_mv=169.84

