.. Written by scripts/results_table.tcl from a sign-off run and the figures that it
.. holds for rows whose bench printed no value. Do not edit.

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
     - 0.0156
     - 
     - 
     - 
     - 
     - transistors, core extracted
     - met
   * - first-stage density error at half-scale DC, 256 cycles, every corner
     - at most 0.05 FS
     - 0.0156
     - 0.0234
     - 0.0234
     - 0.0234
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
     - 1.84
     - 
     - 
     - 
     - 
     - transistors, core extracted
     - met
   * - sampled-value THD, 1.1 MHz at -1 dBFS, switch pair into 0.4 pF per side
     - at most -70 dBc
     - -109.1
     - -110.7
     - -100.2
     - -114.0
     - 
     - core extracted
     - met
   * - sampled-value THD, mismatch samples
     - at most -70 dBc
     - 
     - 
     - 
     - 
     - 10 samples, -111.1 to -107.8
     - core extracted
     - met
   * - first integrator settles within 0.2% of its own final value
     - at most 5.0 ns
     - 3.29
     - 4.29
     - 4.50
     - 2.41
     - 
     - core extracted
     - met
   * - first OTA differential loop phase margin
     - at least 55 deg
     - 109.1
     - 112.0
     - 110.2
     - 109.0
     - 
     - core extracted
     - met
   * - first integrator common-mode loop phase margin
     - at least 55 deg
     - 157.4
     - 159.8
     - 147.5
     - 166.2
     - 
     - core extracted
     - met
   * - second OTA differential loop phase margin
     - at least 55 deg
     - 94.71
     - 86.70
     - 83.80
     - 89.71
     - 
     - schematic
     - met
   * - second integrator common-mode loop phase margin
     - at least 55 deg
     - 113.2
     - 113.6
     - 122.8
     - 107.1
     - 
     - schematic
     - met
   * - power-down release to first-integrator output CM within 10 mV of final
     - at most 200 ns
     - 375, read off the wake-up curve
     - none, withheld by the density gate
     - 287, slowest state that printed
     - none, withheld by the density gate
     - 
     - transistors, core extracted
     - open, missed
   * - first-integrator output CM error 1 us after the supply ramp from 0 V, modulator running
     - at most 10 mV
     - 0.0363
     - 0.532
     - 1.87
     - 0.179
     - 
     - transistors, core extracted
     - met
   * - analog supply current in power-down, clock running
     - at most 2.0 uA
     - 
     - 
     - 
     - 1.37
     - 
     - transistors, core extracted
     - met
   * - peak SNDR after calibration, model with sampled kT/C noise
     - at least 62 dB
     - 62.76
     - 62.43
     - 63.24
     - 62.05
     - 
     - model
     - met
   * - peak SNDR raised by calibration, same run
     - at least 8 dB
     - 9.14
     - 9.31
     - 9.32
     - 9.66
     - 
     - model
     - met
   * - peak SNDR after calibration, stretch
     - at least 65 dB
     - 62.76
     - 62.43
     - 63.24
     - 62.05
     - 
     - model
     - stretch, missed
   * - SFDR after calibration at -1 dBFS, stretch
     - at least 75 dBc
     - 77.06
     - 71.18
     - 74.55
     - 75.50
     - 
     - model
     - stretch, missed
   * - model against transistors, first-stage density at -0.5, 0 and 0.5 FS
     - at most 0.02 FS
     - 0.0078
     - 0.0078
     - 0.0078
     - 0.0078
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
   * - OTA1 DC gain, 21.2 +/- 0.5 dB at every corner, the window that puts the stage-1 leak at 0.035 to 0.038 (loss table)
     - at least 20.7 dB, at most 21.7 dB
     - 21.63
     - 20.60
     - 22.03
     - 21.11
     - 
     - core extracted
     - open, missed
   * - OTA1 DC gain, 21.2 +/- 0.5 dB in every mismatch sample
     - at least 20.7 dB, at most 21.7 dB
     - 
     - 
     - 
     - 
     - 10 samples, 21.54 to 21.73
     - core extracted
     - open, missed
   * - OTA1 gain drop from the centre to the worse end of the 0 dBFS swing, 0.6 +/- 0.30 V a side (loss table)
     - at most 1.0 dB
     - 1.49
     - 4.19
     - 1.39
     - 6.73
     - 
     - core extracted
     - open, missed
   * - stage-1 summing-node capacitance over Cf1, at most the value with which the first integrator settles within its budget
     - at most 0.8
     - 0.642
     - 0.550
     - 0.591
     - 0.712
     - 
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
     - 0.506
     - 0.496
     - 0.495
     - 0.506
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
     - 168.2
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
     - 10 samples, 163.8 to 174.3
     - schematic
     - met
   * - step of v1 that t makes in calibration, with its sign, at least 0.9 of the r1 FS / 2 that a t above the idle swing gives
     - at least 135 mV
     - 126.7
     - 125.3
     - 139.3
     - 131.8
     - 
     - transistors, core extracted
     - open, missed
   * - -1 dBFS input that still reaches Cs1 in calibration, at most -40 dBFS
     - at most 0.01 FS
     - 0.0001
     - 0.0001
     - 0.0007
     - 0.0001
     - 
     - transistors, core extracted
     - met
   * - clock to decision with 1 mV at the input
     - at most 1.0 ns
     - 0.401
     - 0.716
     - 0.965
     - 0.235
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
   * - C2b over C2a as drawn, equal within 2% to the stage-1 gain g1 = 0.4205 at the OTA1 window centre (21.2 dB) and the mean c1 of the corners (0.67)
     - at least 0.4120, at most 0.4289
     - 0.417
     - 0.417
     - 0.417
     - 0.417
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
     - 3.35
     - 4.29
     - 4.25
     - 2.40
     - 
     - core extracted
     - met
