.. Written by scripts/results_table.tcl from a sign-off run. Do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_hot
     - Mismatch at typ
     - Source
     - Status
   * - first-stage density error at half-scale DC, 256 cycles, typical alone
     - at most 0.05 FS
     - 0.0234
     - 
     - 
     - 
     - 
     - transistors, core extracted
     - met
   * - first-stage density error at half-scale DC, 256 cycles, every corner
     - at most 0.05 FS
     - 0.0234
     - 0.0234
     - 0.0234
     - 0.0156
     - 
     - transistors, core extracted
     - met
   * - first-stage density error at half-scale DC, mismatch samples
     - at most 0.05 FS
     - 
     - 
     - 
     - 
     - 4 samples, 0.0156 to 0.0234
     - transistors, core extracted
     - met
   * - analog supply power in operation
     - at most 4.0 mW
     - 1.22
     - 
     - 
     - 
     - 
     - transistors, core extracted
     - met
   * - sampled-value THD, 1.1 MHz at -1 dBFS, switch pair into 0.4 pF per side
     - at most -70 dBc
     - -107.1
     - -109.6
     - -103.4
     - -112.5
     - 
     - core extracted
     - met
   * - sampled-value THD, mismatch samples
     - at most -70 dBc
     - 
     - 
     - 
     - 
     - 10 samples, -108.6 to -105.4
     - core extracted
     - met
   * - first integrator settles within 0.2% of its own final value
     - at most 5.0 ns
     - 5.70
     - 5.65
     - 5.70
     - 5.34
     - 
     - core extracted
     - open, missed
   * - first OTA differential loop phase margin
     - at least 55 deg
     - 112.6
     - 96.28
     - 93.03
     - 106.6
     - 
     - core extracted
     - met
   * - first integrator common-mode loop phase margin
     - at least 55 deg
     - 137.6
     - 148.7
     - 141.3
     - 143.8
     - 
     - core extracted
     - met
   * - second OTA differential loop phase margin
     - at least 55 deg
     - 93.40
     - 86.70
     - 83.79
     - 89.07
     - 
     - schematic
     - met
   * - second integrator common-mode loop phase margin
     - at least 55 deg
     - 112.8
     - 113.2
     - 122.3
     - 106.7
     - 
     - schematic
     - met
   * - power-down release to first-integrator output CM within 10 mV of final
     - at most 200 ns
     - 
     - 
     - 
     - 
     - 
     - transistors, core extracted
     - open, not measured
   * - first-integrator output CM error 1 us after the supply ramp from 0 V, modulator running
     - at most 10 mV
     - 7.06
     - 1.68
     - 3.77
     - 3.76
     - 
     - transistors, core extracted
     - met
   * - analog supply current in power-down, clock running
     - at most 2.0 uA
     - 
     - 
     - 
     - 1.51
     - 
     - transistors, core extracted
     - met
   * - peak SNDR after calibration, model with sampled kT/C noise
     - at least 62 dB
     - 61.43
     - 60.91
     - 62.25
     - 59.20
     - 
     - model
     - open, missed
   * - peak SNDR raised by calibration, same run
     - at least 8 dB
     - 7.35
     - 8.20
     - 7.73
     - 7.52
     - 
     - model
     - open, missed
   * - peak SNDR after calibration, stretch
     - at least 65 dB
     - 61.43
     - 60.91
     - 62.25
     - 59.20
     - 
     - model
     - stretch, missed
   * - SFDR after calibration at -1 dBFS, stretch
     - at least 75 dBc
     - 71.70
     - 68.41
     - 74.35
     - 62.40
     - 
     - model
     - stretch, missed
   * - model against transistors, first-stage density at -0.5, 0 and 0.5 FS
     - at most 0.02 FS
     - 0.0156
     - 0.0156
     - 0.0156
     - 0.0156
     - 
     - transistors, core extracted, and model
     - met
   * - self-checking bench of the engine around the model
     - at most 0 checks
     - 0
     - 
     - 
     - 
     - 
     - RTL
     - met
   * - outputs unknown after reset in Icarus
     - at most 0 outputs
     - 0
     - 
     - 
     - 
     - 
     - RTL
     - met
   * - worst setup slack at the slow and fast corners with 5% derate
     - at least 0 ns
     - 1.19
     - 
     - 
     - 
     - 
     - routed engine
     - met
   * - worst hold slack at the slow and fast corners with 5% derate
     - at least 0 ns
     - 0.0910
     - 
     - 
     - 
     - 
     - routed engine
     - met
   * - violations left after detailed routing
     - at most 0 markers
     - 0
     - 
     - 
     - 
     - 
     - routed engine
     - met
   * - OTA1 DC gain, 23 +/- 0.5 dB at every corner, so that the calibrated SNDR rows hold
     - at least 22.5 dB, at most 23.5 dB
     - 23.19
     - 21.88
     - 23.55
     - 21.82
     - 
     - core extracted
     - open, missed
   * - OTA1 DC gain, 23 +/- 0.5 dB in every mismatch sample
     - at least 22.5 dB, at most 23.5 dB
     - 
     - 
     - 
     - 
     - 10 samples, 23.09 to 23.27
     - core extracted
     - met
   * - OTA2 DC gain, which keeps the stage-2 leak under the calibration floor
     - at least 26 dB
     - 30.53
     - 28.43
     - 31.36
     - 29.08
     - 
     - schematic
     - met
   * - largest step of the settling record, at least 0.7 of the 0.57 V full-scale step
     - at least 0.4 V
     - 0.510
     - 0.481
     - 0.461
     - 0.488
     - 
     - core extracted
     - met
   * - decisions that miss that period's t while t moves in phi2
     - at most 0 decisions
     - 0
     - 0
     - 0
     - 0
     - 
     - schematic
     - met
   * - input-referred t with its sign, above the idle swing of the grounded first stage
     - at least 138 mV
     - 167.3
     - 167.9
     - 168.5
     - 169.6
     - 
     - schematic
     - met
   * - input-referred t with its sign, in every mismatch sample
     - at least 138 mV
     - 
     - 
     - 
     - 
     - 10 samples, 162.3 to 171.1
     - schematic
     - met
   * - step of v1 that t makes in calibration, with its sign, at least 0.9 of the r1 FS / 2 that a t above the idle swing gives
     - at least 135 mV
     - 149.2
     - 162.5
     - 154.1
     - 152.4
     - 
     - transistors, core extracted
     - met
   * - -1 dBFS input that still reaches Cs1 in calibration, at most -40 dBFS
     - at most 0.01 FS
     - 0.0002
     - 0.0036
     - 0.0016
     - 0.0003
     - 
     - transistors, core extracted
     - met
   * - clock to decision with 1 mV at the input
     - at most 1.0 ns
     - 0.411
     - 0.716
     - 0.966
     - 0.247
     - 
     - schematic
     - met
   * - Cs1 over Cf1 as extracted, 0.5 within 2%, which the stage-2 DAC charges assume
     - at least 0.49, at most 0.51
     - 0.496
     - 0.496
     - 0.496
     - 0.496
     - 
     - capacitor netlists, core extracted
     - met
   * - C2d over Cf2, 1/16 within 2%, which sets the stage-2 leak (DR2)
     - at least 0.06125, at most 0.06375
     - 0.0625
     - 0.0625
     - 0.0625
     - 0.0625
     - 
     - capacitor netlists, core extracted
     - met
   * - first integrator with the drawn switch pair settles within 0.2% of its own final value, extracted
     - at most 5.0 ns
     - 5.70
     - 5.65
     - 5.70
     - 5.34
     - 
     - core extracted
     - open, missed
