===========================================
golden-mash 1-1 MASH delta-sigma modulator
===========================================

1 Description
=============

golden-mash is a 1-1 cascade (MASH) discrete-time delta-sigma modulator hard macro on
IHP SG13G2 for the receive chain of a radio. It digitises a 1.25 MHz channel at
80 MS/s (OSR 32) from a 1.2 Vpp differential input. Both integrators use
single-stage OTAs of low DC gain (about 23 dB in stage 1 and 28 to 31 dB in stage 2),
and their leak is left in the analog loop. A sign-data LMS engine cancels it
digitally. To calibrate, the engine holds the input off the first sampling
capacitors, drives a pseudo-random bit t into an auxiliary input pair of comparator 1,
and adapts an 8-tap FIR on the second-stage bitstream until t no longer correlates
with the output word D = z^-1 Y1 + W(z) Y2. The taps are held through power-down, so
a wake-up needs no new calibration.

The block diagram below shows the signal path.

::

                +-----------+    +--------------------+  v1   +-----------+  y1
     vinp ----->| bootstrap |--->| integrator 1       |--+--->| comparator|---+-------> y1
     vinn ----->| switch x2 |    | ota1, cap_array1,  |  |    | 1 (+aux)  |   |
                +-----------+    | sc_switches1       |<-|----+-----------+   | DAC
                                 +--------------------+  |         ^  t      |
                                           ^  y1 DAC     |         |         |
                                 +--------------------+  |    +-----------+  |  y2
                                 | integrator 2       |<-+    | comparator|--|----+--> y2
                                 | ota2, cap_array2,  |------>| 2         |  |    |
                                 | sc_switches2       |  v2   +-----------+  |    |
                                 +--------------------+<---------------------+----+
       clk --> clock_gen (phases, wake reset)   ibias --> bias (constant gm on rppd)
       refp, refn --> ref_ladder (vcm, opened by pd)
       y1, y2 --> lms_engine (LMS, freeze, ready) --> word[15:0], ready, t, t_en

The bias currents come from a constant-gm core referenced to rppd, so that gm tracks
the rppd load of OTA1. The current into the ibias pin only starts that core, and is
sunk to vssa while the core runs.

2 Ports
=======

The macro has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - vinp, vinn
     - in
     - 0.6 V common mode, 1.2 Vpp differential at full scale
     - input, driven from 50 ohm
   * - refp, refn
     - in
     - 0.9 V, 0.3 V
     - DAC references, full scale FS = refp - refn
   * - ibias
     - in
     - 10 uA into the pin, none in power-down
     - start-up current of the bias core
   * - clk
     - in
     - 0 to vdda, 80 MHz, 50% duty cycle
     - clock, phi1 while high
   * - pd
     - in
     - logic, high active
     - power-down
   * - cal
     - in
     - logic, high active
     - calibration request to the engine
   * - rst_n
     - in
     - logic, low active
     - engine reset
   * - y1, y2
     - out
     - logic
     - first- and second-stage bitstreams, valid 2 ns after clk rises
   * - word[15:0]
     - out
     - two's complement, +1 FS = 4096
     - calibrated output word
   * - ready
     - out
     - logic
     - word valid
   * - t, t_en
     - out of the engine, into the analog macro
     - logic
     - test bit and its enable, launched on the falling clk edge
   * - vdda, vssa
     - supply
     - 1.08 to 1.32 V
     - analog supply

A first-stage density d = 2 ones / N - 1 compares directly with the input in units
of FS. The logic sits on the core digital supply.

3 Operating conditions
======================

The macro is specified over the conditions below. The corners of the results
table combine them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vdda
     - Temperature
     - Resistors, capacitors
   * - typ
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs

Mismatch samples are drawn with fixed seeds at typ. The three crossings of the
ranges (ff at 1.08 V and 85 C, ss devices with bcs passives, ff devices with wcs
passives) were run once for each block bench outside CI, and are reported in the
crossings record (doc/crossings.rst).

@@RESULTS@@
