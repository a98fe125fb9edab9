===========================================
golden-mash 1-1 MASH delta-sigma modulator
===========================================

1 Description
=============

golden-mash is a 1-1 cascade (MASH) discrete-time delta-sigma modulator hard macro on
IHP SG13G2 for the receive chain of a radio. It digitises a 1.25 MHz channel at
80 MS/s (OSR 32) from a 1.2 Vpp differential input. Both integrators use
single-stage OTAs of low DC gain (about 21 dB in stage 1 and 28 to 31 dB in stage 2),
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
       refp, refn --> ref_ladder (vcm, vocm, opened by pd)
       y1, y2 --> lms_engine (LMS, freeze, ready) --> word[15:0], ready, t, t_en

The bias currents come from a constant-gm core referenced to rppd. The current into the
ibias pin only starts that core, and is sunk to vssa while the core runs. Stage 1 runs
its output common mode at vocm, a ladder tap 43 mV under vcm, and its summing nodes near
vcmi1, a replica of OTA1's pair, so that the pair, its tail and the loads share the
headroom at 1.08 V. Its phi2 transfer switches have gates boosted to vcmi1 plus 0.87 of
the supply.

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

4 Results
=========

Every row of the specification and every row the project adds is given below at
each corner, from the CI run of commit d25e363 (`.ci/run` on a clean clone, which
runs `make check` and one `signoff run` of each configuration). The Source column
says what was simulated. "Transistors, core extracted" means the whole analog macro
with the four drawn cells (bootstrap_switch, ota1, cap_array1, sc_switches1) taken
from their extraction, capacitance only, and every other cell as its schematic with
estimated wire loads. "Model" means the real-number model of section 7 with the
parameters that its block runs gave at that corner. A row marked open stands in the
pending list of the sign-off configuration, with its best figure and the attempts
made. The table is written by scripts/results_table.tcl from that run. For the
wake-up row, whose bench printed no value, the script holds the figures of section 5.

.. include:: results.rst

5 Wake-up
=========

pd high stops every phase, turns the bias core and its mirrors off, opens the reference
ladder from refp and refn, and opens the ibias pin. The clock may keep running. When pd
falls, a counter in clock_gen holds the phases in their sampling state for eight clk
rises (about 100 ns), with each OTA output on its common-mode reference (vocm for OTA1,
vcm for OTA2), each summing node on its vcmi and each CMFB sense node on the load
replica's bias, so that every capacitor starts from its operating charge. A pd pulse
shorter than a clock period restarts the count.

The wake-up time is read from the first-integrator output common mode against the
common mode measured while the macro ran before pd, as the last time after release that
it leaves a 10 mV band around it. The bench prints no figure unless y1 toggles after the
wake reset and the first-stage density at +0.5 FS after wake-up is within 0.05 FS. It
is taken from three starting states (after 1 us of power-down, from a discharged macro,
and from floating plates at vdda), and the slowest is the figure. A pd pulse shorter
than a clock period is run as well. The table below gives the wake-up time for each
starting state and corner, in ns, from the powercycle bench of the CI run, which
simulates the whole macro on transistors with the core extracted. Where a state
prints no figure, the cell says why.

.. list-table::
   :header-rows: 1

   * - Corner
     - After 1 us of power-down
     - Discharged
     - Plates at vdda
     - pd pulse under one period
     - Row figure (slowest)
   * - typ
     - none, 10 decisions after wake-up
     - none, 10 decisions after wake-up
     - none, 6 decisions after wake-up
     - none, 5 decisions after wake-up
     - at least 375 from the curve below, missed
   * - slow_hot
     - none, 10 decisions after wake-up
     - none, 11 decisions after wake-up
     - none, 6 decisions after wake-up
     - none, 7 decisions after wake-up
     - none, withheld by the density gate
   * - slow_cold
     - 237
     - 287
     - 162
     - none, CM outside the band at the segment's end
     - at least 287, missed
   * - fast_hot
     - none, 10 decisions after wake-up
     - none, 11 decisions after wake-up
     - none, 7 decisions after wake-up
     - none, 6 decisions after wake-up
     - none, withheld by the density gate

The specification allows 200 ns, and the row is missed at typ and slow_cold. At typ
the first-integrator output common mode returns to its band about 375 ns after pd
falls (curve below). At slow_cold the slowest starting state that printed reads
287 ns, so the row figure is at least that. At slow_hot and fast_hot the density gate
withheld every state's figure, so the row has no figure there. A segment after
wake-up that holds fewer than 16 decisions, or whose density is more than 0.05 FS
from the input, gives no figure, since one decision in 16 is already 0.0625 FS.

The output common mode of OTA1 follows vocm, a ladder tap behind about 7 kohm that
the wake switches load, and vcmi1 carries 2 pF. The cause of the slow return is not
isolated.

The curve below shows the wake-up at typ after 1 us of power-down, sampled once a
period late in phi2, from the same run (transistors, core extracted).

.. image:: wakeup.png

The engine's ready output falls with pd and rises at the 20th clk rise after pd falls,
once the wake reset has ended and the FIR has been refilled (8 rises of wake reset,
3 periods of pipeline lag, 8 taps and 1 period for the counter's first clock). The
logic bench of the CI run measured 247 ns at most from pd falling to ready, on the
RTL. The taps stay frozen for 32 periods after release.

6 Power
=======

The table below gives the analog supply power in each mode, from the CI run, on
transistors with the core extracted. Running
is the modulator bench over its 256-cycle window at +0.5 FS, calibrating is the
calibration bench with t_en high, and powered down is the power-cycle bench with the
clock running. The digital supply of the engine is not simulated.

.. list-table::
   :header-rows: 1

   * - Mode
     - typ
     - slow_hot
     - slow_cold
     - fast_hot
   * - Running, analog supply power
     - 1.844 mW
     - 1.581 mW
     - 1.107 mW
     - 2.978 mW
   * - Calibrating, analog supply power
     - 1.850 mW
     - 1.592 mW
     - 1.136 mW
     - 3.023 mW
   * - Powered down, analog supply current
     - 0.034 uA
     - 0.044 uA
     - 0.002 uA
     - 1.37 uA

The specification limits the running power to 4 mW at typ and the power-down current
to 2 uA at fast_hot.

7 SNDR against input level
==========================

The SNDR figures come from the real-number model (model/mash_model.sv) with the engine's
RTL in Verilator. The model holds both leaky integrators as the difference equations of
a switched-capacitor integrator with finite gain, each OTA's gain as a function of its
output swing, the first integrator's incomplete settling, the capacitor ratios read
from the netlists, the summing-node parasitics taken from the loop benches' feedback
factor, and the size of t. Its parameters come from block runs at the same corner
(loop1, loop2, integrator, tsize, two .noise runs and the capacitor netlists). Each
OTA's gain is measured at the centre and at half and all of its swing either way
(+-0.3 and +-0.6 V differential for OTA1, the last the 0 dBFS peak of v1), and the
model interpolates linearly between those points.

Sampled kT/C noise of Cs1 and of the stage-2 sampling capacitors, and OTA noise sized
from the .noise runs, come from a seeded generator. The .noise run gives each OTA's
output noise n in its integrate-phase loop. When the integrate phase ends, the OTA
holds its summing node at minus its input noise, beta n, and the input capacitors
leave with their share of that charge, so the model keeps r beta n on the integrator
output from one period to the next (r the ratio of the input capacitors to the
feedback capacitor). The output noise n itself is added only to what comparator 1,
comparator 2 and the stage-2 sampling capacitor read in that period. ngspice has no
periodic noise analysis, so this noise is an estimate.

Calibration runs for 2^22 periods with the input on vcm. A coherent tone near
1.1 MHz and again near 300 kHz is then swept from -6 to -2 dBFS in 0.5 dB steps and
from -1.75 to 0 dBFS in 0.25 dB steps, and each record of 65,536 outputs is read
through a Hann window over the 1.25 MHz band. The peak of each tone is the highest
SNDR over the sweep, and the bench prints its level.

The table below gives the peak figures at each corner from the model bench of the CI
run (core extracted, seed 1), each the worse of the two tones, with the level of the
worse tone's calibrated peak.

.. list-table::
   :header-rows: 1

   * - Corner
     - Calibrated peak SNDR
     - Level of that peak
     - Peak SNDR, nominal taps
     - Gain from calibration
     - SFDR at -1 dBFS
     - g1
   * - typ
     - 62.76 dB
     - -0.25 dBFS
     - 51.90 dB
     - 9.14 dB
     - 77.06 dBc
     - 0.421
   * - slow_hot
     - 62.43 dB
     - -0.25 dBFS
     - 51.37 dB
     - 9.31 dB
     - 71.18 dBc
     - 0.417
   * - slow_cold
     - 63.24 dB
     - 0 dBFS
     - 51.20 dB
     - 9.32 dB
     - 74.55 dBc
     - 0.426
   * - fast_hot
     - 62.05 dB
     - -0.5 dBFS
     - 50.81 dB
     - 9.66 dB
     - 75.50 dBc
     - 0.415

Both calibration rows hold at every corner, the calibrated one by 0.05 dB at fast_hot,
within the 0.5 dB by which one record scatters. The gain is the calibrated peak less
the uncalibrated peak of the same tone, and the worse tone sets each figure. g1 is the
stage-1 gain r1 / (1 + (1 + r1 + c1) / A1) at OTA1's centre gain, against the drawn
C2b/C2a of 5/12 = 0.417. The losses behind these figures, and the targets that they
set for OTA1, are given in design note 1.60 of the design notes, and the figures of
the redesigned OTA1 in design notes 1.65 to 1.68.

The curves below give the SNDR against input level at typ, calibrated and with
the nominal taps, for both tones.

.. image:: sndr_level.png

The calibrated output spectrum at -1 dBFS and 1.1 MHz, at typ, is shown below.

.. image:: spectrum.png

The agreement bench runs the whole macro on transistors at DC inputs of -0.5, 0 and
+0.5 FS, one ngspice run each, and the model at the same corner with the same
parameters, and compares the first-stage density over 256 cycles. The largest
difference was 0.0156 FS (two decisions in 256) at every corner, against 0.02 FS. The
model's density at +-0.5 FS lies 0 to 0.016 FS nearer the input than the
transistors', so the model leaks a little less at DC.

8 Calibration
=============

Calibration needs no input signal. While t_en is high, the Cs1 input plates sit on
vcm and the bootstrapped switches are off, so the input that still reaches Cs1 is at
most 0.0008 FS at -1 dBFS (calibration bench, CI run). The sequence is as follows.

1. cal is raised. It passes a two-flop synchroniser, and t_en rises on the next
   falling clk edge.
2. The taps of that moment are kept. The engine drives the PRBS15 bit t into the
   auxiliary pair of comparator 1, where it makes a step of 125 to 139 mV on v1 (calibration bench, CI run).
3. Each period, tap k adds mu times the low-passed word (binomial of order 8), with
   the sign of t delayed by the pipeline lag, plus 4 periods of the filter's group
   delay, plus k. mu steps from 2^-10 to 2^-20 in 11
   levels of 381,297 updates, 2^22 periods (52.4 ms at 80 MHz) from cal rising.
4. t_en falls when the schedule ends, and the taps hold. A finished calibration does
   not restart until cal falls and rises again.

pd during a calibration freezes the taps, the schedule and t_en, and the calibration
restarts from mu = 2^-10 once the macro has woken and 32 periods have passed. cal
falling before the schedule ends puts back the taps kept at step 2.

9 Engine registers
==================

The engine (rtl/lms_engine.sv with rtl/lms_control.sv) holds the registers below.
rst_n clears them. pd clears only the freeze chain, the settling count and ready.

.. list-table::
   :header-rows: 1

   * - Register
     - Width
     - Reset value
     - Function
   * - accumulator[0..7]
     - 8 x 34 bits
     - 1, -1, 0, 0, 0, 0, 0, 0 in the top 16 bits
     - tap accumulators; the top 16 bits are the taps, +1 = 4096
   * - kept[0..7]
     - 8 x 16 bits
     - nominal taps
     - taps in use when t_en rose, restored if cal is abandoned
   * - level
     - 5 bits
     - 10
     - mu_shift, mu = 2^-level
   * - step
     - 19 bits
     - 0
     - updates within the current level
   * - settle
     - 6 bits
     - 0
     - periods since release or since a calibration started, to 32
   * - release_sync, cal_sync
     - 2 + 2 bits
     - 0
     - synchronisers of the pd release and of cal
   * - calibrating, finished, ready, t_en
     - 1 bit each
     - 0
     - state of the schedule and outputs
   * - lfsr
     - 15 bits
     - all ones
     - PRBS15, x^15 + x^14 + 1, clocked on the falling edge
   * - t_line
     - 23 bits
     - 0
     - delay line of t
   * - low, low_delayed
     - 9 x 24 + 8 x 24 bits
     - 0
     - binomial low-pass of D
   * - y1_line, y2_line
     - 2 + 8 bits
     - 0
     - captured bitstreams
   * - word
     - 16 bits
     - 0
     - output word, saturated

The engine passed the kit's stock OpenROAD flow on ihp-sg13g2 at a 12.5 ns clock with
the slow and fast library corners and a 5% derate. In the CI run it routed with no violation, with a worst setup
slack of 1.19 ns and a worst hold slack of 0.091 ns over both corners.

10 What was not run
===================

- Noise in the transient runs. The model's noise is an estimate from .noise runs of
  the loop circuits, since ngspice has no periodic noise analysis and its devices are
  silent in transient. The model holds the part of the OTA noise that the input
  capacitors take from the summing node (section 7).
- Extraction of anything but the core. ota2, cap_array2, sc_switches2, the
  comparators, clock_gen, bias and ref_ladder are simulated as schematics with
  estimated wire loads, and the core's extraction holds capacitance only.
- The wake-up figure at slow_hot and fast_hot, where the density gate reads too few
  decisions after wake-up to print one.
- The crossings of the ranges inside CI. They were run once, outside CI.
- The engine on gates in a simulation, and the digital supply's power.
- Mismatch in the model. The model's parameters come from the nominal block runs at
  each corner.
