.. ============================================================================
.. design_review.rst    findings of the design reviews of the plan
.. ============================================================================

=======================================
golden-mash design review of the plan
=======================================

1 First review
==============

The plan was reviewed against the specification before any circuit was drawn.
Concrete cases were worked through the plan by reading and calculation (headroom,
range, stability and start-up at the worst corner, the logic's sequences, the CPU time
of the longest run).
Each finding below gives the failing case, its severity, the fix now in the plan, and
the bench or run that covers it. A row that names a part not built yet stands in
signoff/pending until that part lands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With A = 20 V/V and r2 = 1/4 the calibration gain is 7.6 dB, under the 8 dB row
       at every corner.
     - high
     - OTA1 at 23 dB (A1 = 14 V/V) leaves the larger leak in stage 1, r2 = 1/16, and
       the LMS correlates a low-passed output. Dithering comparator 2 during
       calibration lowered the calibrated figure and was not adopted.
     - model bench, rows sndr_cal and sndr_gain (model not built yet)
   * - DR2
     - Stage 2 at r2 = 1/4 leaks twice as much as stage 1, and the residual of both
       leaks caps the calibrated SNDR near 61 dB whatever the FIR is.
     - high
     - Cf2 = 0.8 pF with C2a = 0.1 pF and C2b = C2d = 0.05 pF, so r2 = 1/16.
     - cap_array2 schematic; the model's block runs will print the ratios
   * - DR3
     - The 23 to 27 dB OTA window admits designs that miss the SNDR rows, and a gain
       set by gm and ro moves about 3 dB over temperature.
     - high
     - OTA1 gain 23 +/- 0.5 dB at every corner and mismatch sample, set by the ratio
       of an rppd load to the rppd of a constant-gm bias. OTA2 at least 24 dB.
     - loop1 and loop2 print dc_gain_db, held by the rows ota1_gain and ota2_gain
   * - DR4
     - The taps correlate with t delayed by the wrong lag, so w0 and w1 never move and
       w2 winds up to about 0.6.
     - high
     - Tap k correlates with t delayed by the measured pipeline lag plus k, plus the
       low-pass filter's group delay (DR18). The model bench fails if the lag it
       measures differs from the engine's.
     - logic bench, which also holds a planted fault of one period too few
   * - DR5
     - pd stops the analog but not the engine, so the taps drift during power-down
       and ready stays high over a frozen word.
     - high
     - pd enters the engine through a two-flop synchroniser and freezes the taps, the
       step schedule, t_en and ready while high and for 32 cycles after. The freeze
       is set asynchronously and only its release is synchronised (DR19).
     - logic bench, row logic_bench
   * - DR6
     - t launched on the clock's rising edge lands inside comparator 1's sampling
       window, so the injected value mixes two periods.
     - high
     - t launches on the falling edge, while comparator 1 is in reset.
     - comparator bench, row t_follow
   * - DR7
     - If pd grounds the bias mirror the reference current flows to ground unseen,
       and if it floats the pin the power-down figure is meaningless.
     - high
     - pd opens the ibias pin, and the benches source ibias from vdda through a PMOS
       mirror, so the measured supply current includes it and sees it stop.
     - powercycle bench, row powerdown_current
   * - DR8
     - A start-up row on the common mode alone passes with dead latches, a dead boost
       capacitor or a stuck DAC.
     - medium
     - Start-up is read in the modulator bench at +0.5 FS, and its post script gives
       no figure unless y1 toggles in the density window.
     - modulator bench, rows startup and density
   * - DR9
     - With every row in one configuration of kind models, DRC and LVS of the drawn
       core never run.
     - high
     - Drawn cells get layout keys, and a configuration of kind analog holds DRC, LVS
       and one row on the extracted core.
     - drawn core (not built yet)
   * - DR10
     - At slow_hot the PMOS load and the input pair leave too little swing, and a
       fixed vcmi starves the tail at fast_hot.
     - high
     - Headroom is checked at both slow corners with 30 mV margin, and vcmi comes from
       a replica of the pair and tail.
     - integrator and loop benches at every corner
   * - DR11
     - The CPU budget counted a third of the devices, so the whole-macro runs take
       12 to 19 CPU minutes.
     - medium
     - Each whole-macro run stays under 10 CPU minutes through timestep control, and
       the first run is timed and recorded.
     - modulator and powercycle run times, recorded in the datasheet
   * - DR12
     - In the phi2 configuration every OTA input and the CMFB node see only capacitors,
       so the AC benches have no operating point.
     - medium
     - Each loop bench ties those nodes to their DC values through 1 Tohm.
     - loop1 and loop2 at every corner

2 Second review
===============

A second review worked six more cases through the plan by reading and calculation. Each held
for the plan. The table below gives what was done about each, and where the case is
covered now or which listed part will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - A 1.1 MHz tone puts every harmonic outside the 1.25 MHz band, so a gain that
       drops 20% at the output peaks gives about -66 dBc of third harmonic that the
       SNDR and SFDR rows never see.
     - high
     - The model bench runs its SNDR and SFDR figures also with a coherent tone near
       300 kHz, keeps OTA1's gain as a function of swing, and reports the worse
       result.
     - model bench (not built yet, listed)
   * - SR2
     - A fixed mirrored current makes gm move with temperature, so A1 reaches 17 V/V
       at -40 C and the calibration gain falls under 8 dB.
     - high
     - The bias cell holds a beta-multiplier core on rppd with a start-up device,
       gated by pd, and OTA1's load is rppd of the same unit. The transistors' own
       output resistance still moves the gain from 20.4 to 23.8 dB.
     - loop1 bench, row ota1_gain (still open, listed)
   * - SR3
     - No bench measures the injected t. With the input grounded the first stage idles
       at about +/-0.23 FS, so a t of 120 mV stops changing decisions, and a reversed
       t makes the LMS diverge.
     - high
     - The comparator bench measures the input-referred t with its sign at every
       corner, and the ladder sets it to about 155 mV, above the 138 mV idle swing.
       The model will take both figures from that bench.
     - comparator bench, row t_size; the model's use of it is not built yet
   * - SR4
     - pd never reaches the engine, so a calibration interrupted by power-down ends
       with ready high over unconverged taps.
     - high
     - As DR5. The engine's pd port exists, and the freeze, the restart of an
       interrupted calibration and the ready sequence come with the adaptation.
     - logic bench (not built yet, listed)
   * - SR5
     - The wake-up run starts after 1 us of power-down, while every capacitor still
       holds its charge, so it misses a recovery from plates that leaked to a rail.
     - medium
     - The powercycle bench starts with every node at 0 V and pd high, as after a
       long power-down, and prints the wake-up from that state as well as the one
       after 1 us. A start from the upper rail is not run yet.
     - powercycle bench, row wakeup (open, listed)
   * - SR6
     - Nothing grounds the input during calibration, so a live channel adds about ten
       times the budgeted LMS update noise.
     - medium
     - While t_en is high, clock_gen holds the bootstrap switches off and drives phi1z,
       which puts both Cs1 input plates on vcm in the sampling phase.
     - calibration bench, rows t_step and input_leak

3 Review of the first circuit
=============================

The first circuit ran on transistors at typical and showed the failing cases below,
which were then worked through the revised plan by reading and calculation. The table
gives each case, its severity, the fix now in the circuit or the reason it is still
open, and the bench that covers it. The figures are schematic runs unless a row says
extracted, and rows still open stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - In power-down ota1 pulls its outputs, the CMFB sense node and the load gates to
       vdda, so the sense capacitors lose their charge, and the first circuit woke in
       362 to 437 ns against 200 ns.
     - high
     - A wake counter in clock_gen holds the phases in their sampling state for eight
       clock periods after pd falls, while the OTA outputs sit on vcm, the sense nodes
       on the load replica's bias and the summing nodes on vcmi. With OTA1's outputs
       brought to vcm the wake-up reads 212 ns at typ; at the other corners the bench
       prints no figure (open, see the design notes).
     - powercycle bench, row wakeup
   * - DR14
     - With the wake reset pinning the output common mode, a macro whose bias never
       starts would read a wake-up of about 2 ns.
     - high
     - The common mode is read against its running value before pd, as the last time
       it leaves the 10 mV band, and no figure is printed unless y1 toggles after
       release and the +0.5 FS density after wake-up is within 0.05 FS. Three starting
       states and a pd pulse shorter than a clock period are run.
     - powercycle bench and its post script tests
   * - DR15
     - The macro drew 9.55 uA in power-down at fast_hot while its blocks alone drew
       1.4 uA.
     - high
     - The summing nodes floated at their running level and kept each OTA pair on into
       its off tail. A pd-gated NMOS now ties each summing node to vcmi, and the macro
       drew 1.78 uA at fast_hot; with both OTA tails made twice as wide for settling it
       drew 2.84 uA. The replica sink of each OTA then leaked 0.6 to 0.7 uA with the
       whole supply across it, and a pd-gated NMOS under each sink brings the macro to
       1.51 uA. The bench prints each block's current.
     - powercycle bench, row powerdown_current
   * - DR16
     - A whole-macro period cost 2.1 CPU seconds, so the modulator and agreement runs
       alone would pass the 200 CPU minutes that CI can spend on 2 cores.
     - high
     - One thread a run, KLU, saved nodes only and a density window that opens once the
       loop has settled. Relaxed tolerances that halved a run stopped at a clock edge,
       so the whole-macro decks run gear at reltol 1e-3. The project's own extraction
       with merged fingers (FC6) brings the whole run from about 390 to about 240 CPU
       minutes (open, listed as cpu_budget).
     - README, CPU minutes of each bench
   * - DR17
     - The OTA1 and OTA2 windows stack in the SNDR budget.
     - high
     - OTA2 is held at 26 dB or more and reads 28.4 to 31.4 dB. make windows runs the
       model at the corners of the OTA1 window with OTA2 at its lowest gain, three
       seeds each. At the first window, 13.5 and 15 V/V with OTA2 at 28.43 dB, it read
       59.9 to 60.5 dB calibrated and 6.8 to 7.9 dB of gain, so both rows missed there
       as they did at the corners (FC7). The window is now 10.8 to 12.2 V/V (20.7 to
       21.7 dB). make windows on commit b364e43, with OTA2 at 28.43 dB and typ's other
       parameters, reads 62.00 to 63.18 dB calibrated and 8.22 to 9.50 dB of gain, so
       both rows hold at the window's corners, the calibrated one by 0.00 dB at
       12.2 V/V with seed 3.
     - loop2 bench, row ota2_gain; make windows, outside CI
   * - DR18
     - The binomial low-pass smears each tap's correlation over its neighbours, so
       with t undelayed tap 5 is driven far harder by tap 1's residual than by its own.
     - high
     - t is delayed by the filter's group delay (half its order of 8) as well as the
       lag and the tap's index.
     - logic bench, taps against the model's exact W within 8 LSB in band
   * - DR19
     - A pd pulse shorter than a clock period can slip past a two-flop synchroniser
       while it restarts clock_gen's wake reset.
     - medium
     - pd clears the engine's release chain asynchronously, and only the release is
       synchronised.
     - logic bench, pd pulse of 3 ns during calibration and in operation, and a
       planted fault that samples pd on the clock
   * - DR20
     - ready held low for 32 cycles after release comes long after the wake-up that the
       datasheet lists.
     - medium
     - ready rises at the 20th clock rise after pd falls, once the wake reset has ended
       and the FIR has been refilled, while the taps stay frozen for 32 cycles.
     - logic bench prints the time to ready (247 ns at most)
   * - DR21
     - loop1 and loop2 reached their operating point through ngspice's transient
       fallback, which at slow_cold gave a skewed point.
     - medium
     - The fallback is turned off in both benches, and each prints op_converged only
       after a successful operating point, at every corner and sample.
     - loop1 and loop2
   * - FC1
     - OTA1's gain spanned 20.4 to 23.7 dB over the corners against 22.5 to 23.5 dB.
     - high
     - A wider tail and a lower vcmi brought the span to 21.7 to 23.4 dB. With the
       replica sink resized for the output common mode (FC5) it reads 21.8 to 23.5 dB,
       low at slow_hot and fast_hot and high at slow_cold, while ten samples at typ hold
       23.09 to 23.27 dB (open).
     - loop1 bench, row ota1_gain with ten samples
   * - FC2
     - The first integrator settled in 5.87 ns at slow_cold against 5 ns.
     - high
     - A vcmi replica eight times as strong keeps the summing nodes on vcmi and OTA1's
       tail saturated, and the schematic settles in 3.94 to 5.74 ns; with the core
       extracted it takes 5.34 to 5.70 ns (open, see the design notes).
     - integrator bench, row settling, and the extracted core in signoff/core.toml
   * - FC3
     - A 1 mV comparator decision took 1.37 ns at slow_cold against 1 ns.
     - medium
     - Output NOR gates one gate after each latch input and a front end four times as
       wide give 0.96 ns, and 300 fF on each auxiliary gate keeps t at 162 mV or more
       in ten samples.
     - comparator bench, row comparator_decision; tsize bench, row t_size
   * - FC4
     - The powercycle run stopped at slow_cold with a time step too small at refp.
     - medium
     - With the wake reset the run finishes at every corner. The same stop was seen
       again in other whole-macro runs, under trap in five of twelve runs and under
       gear in one. The decks now run gear, at the default trtol in the calibration
       and power-cycle decks, where it ran through every stop seen, and at trtol 20 in
       the modulator deck, to keep its time. A trap run with 2 pF from refp and refn
       to ground ran through, so the stop is trap's undamped ringing of that stiff
       node, but it took longer than gear and is not kept.
     - powercycle, modulator and calibration benches
   * - FC5
     - In calibration t stepped v1 by -1.4 to 15.4 mV against at least 135 mV.
     - high
     - OTA1's outputs sat about 0.2 V above vcm, since the running tail carries about
       0.6 of its share while the load replica assumed all of it, and the comparator's
       main pair then took most of the tail current from the auxiliary pair. A replica
       sink of 11.2 um in place of 18 um brings the outputs near vcm, and the step
       reads 149 to 162 mV at every corner.
     - calibration bench, row t_step
   * - FC6
     - Magic's netlist of the drawn core holds one device a finger, 701 MOS devices in
       the whole macro, which set most of a run's time.
     - medium
     - The project extracts the core itself and merges each transistor's fingers into
       one device of the schematic's form, and signoff simulates that netlist: 472 MOS
       devices, with LVS and the extracted capacitance unchanged.
     - signoff/core.toml checks lvs and pex on the project's netlists
   * - FC7
     - The model calibrates to 59.4 to 60.9 dB against 62 dB, and calibration gains
       6.6 to 7.0 dB against 8 dB at three corners.
     - high
     - The summing-node parasitics of both integrators (0.58 to 0.94 of Cf) cost about
       0.9 dB and the noise about 0.5 dB, against 0.3 dB of margin in the plan. No fix
       is built (open, design note 1.50).
     - model bench, rows sndr_cal and sndr_gain
   * - FC8
     - The engine's flow took 61.4 CPU minutes against about 10 in the CPU budget.
     - medium
     - Wider supply stripes and a lower placement density bring it to about 42 CPU
       minutes (open, listed as cpu_budget).
     - flow bench

4 Review of the drawn core and the model
========================================

The landing that drew the core and built the model was run from a clean clone, and its
records were read as a designer would: the model's parameters at each corner, its
noise, its sweep and the CPU time of the run. The revised plan was read by one
reviewer who had no part in it. The table below gives each finding that concerns the
model, the documents and the CPU budget, with the fix now built and the run that
covers it. The findings on OTA1, the first integrator, the stage-2 ratio, the core
bench and the wake-up are answered by the OTA1 redesign and the wake-up work, and
stand in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR22
     - The model added OTA1's whole output noise (0.21 to 0.28 mV) to v1 every period,
       about 13 dB more persistent noise in power than the charge that Cs1 takes from
       the summing node.
     - high
     - The model keeps r beta times the output noise on each integrator output, and
       adds the output noise only to what the comparators and the stage-2 sampling
       capacitor read that period (design note 1.57).
     - model test with ideal blocks and noise alone against the hand value from
       4kT/Cs1 and the OTA term, and with the OTA term doubled
   * - DR23
     - The model extrapolated a quadratic through OTA1's gain at the centre and at
       +-0.57 V differential out to the 0 dBFS swing, where OTA1 drops 2.4 to 16.7 dB.
     - high
     - loop1 reads the gain at +-0.3 and +-0.6 V differential and loop2 at +-0.05 and
       +-0.1 V, and the model interpolates the five points (design note 1.59). The
       limit on the drop, 1 dB at +-0.30 V a side, comes from the loss table (design
       note 1.60). The row that holds OTA1 to it comes with the OTA1 redesign.
     - loop1 and loop2 at every corner; model bench
   * - DR30
     - The sweep stopped at -0.5 dBFS, where the calibrated SNDR at typ still rose.
     - medium
     - The sweep reaches 0 dBFS in 0.25 dB steps above -2 dBFS, and the bench prints
       each peak's level (design note 1.58).
     - model bench; model test of the peak's level in both orders
   * - DR31
     - The pending list counted the CPU time of the sign-off run from the wall time of
       runs that shared cores.
     - low
     - The README gives the user and system time that GNU time reports for the whole
       of .ci/run.
     - README, section 5
   * - FC9
     - On a fresh clone make modulator stopped at once, since it did not build the
       drawn core's extraction that signoff/modulator.toml names.
     - medium
     - Every make target that runs a bench of signoff/modulator.toml builds the leaf
       netlists, the layout and its extraction first (design note 1.62).
     - make modulator on a fresh clone

5 Review of the OTA1 redesign
=============================

The findings of the fourth review on OTA1, the first integrator, the stage-2 ratio and
the core configuration are answered by the OTA1 redesign. The table below gives each,
with the fix now built and the run that covers it. The figures are given in design
notes 1.63 to 1.68.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR23
     - OTA1's gain at the 0 dBFS swing fell to 1.9 V/V at fast_hot, 2.9 at slow_hot
       and 6.7 at typ against 12.3 to 15 at the centre.
     - high
     - A short pair, wider loads, the output common mode at a ladder tap of 0.557 V
       and the tail at 0.08 to 0.12 V cut the drop at +-0.6 V differential from 8.5
       to 16.7 dB to 1.4 to 6.7 dB. A drop of 1 dB has no room at 1.08 V in one stage
       (design note 1.66), and the row ota1_gain_drop stays open.
     - loop1, row ota1_gain_drop; model bench
   * - DR24
     - The integrator settled with tau of 1.0 to 1.36 ns where loop1 predicted 0.49 to
       0.75 ns, and the DAC landed 0.5 to 0.75 ns into phi2.
     - high
     - The gap was the phi2 transfer gate's resistance with Cs1 (up to 3.4 kohm at
       slow_cold). The transfer switch is a boosted NMOS of about 100 ohm, loop1 runs
       through the cell's own switches and the ladder and fits tau_loop_ns, and the
       integrator bench prints tau_ns beside settle_ns (design notes 1.63 and 1.64).
     - integrator bench in both configurations, row settling
   * - DR25
     - A short pair lets the devices' output resistance, not the rppd load, set OTA1's
       gain, and a single LV NMOS gives gm/gds of 9 or less at the low swing end.
     - high
     - The pair is short for c1 (0.55 to 0.71), and the load resistor at 8 units
       centres the gain in the window at typ, with the corner span left at 1.43 dB. A stacked or
       cascoded NMOS side has no headroom at 1.08 V, the r1 and A1 route puts eps1
       under the loss table's window, and a replica loop that trims the tail is not
       built (design notes 1.66 and 1.67).
     - loop1, rows ota1_gain, ota1_gain_mismatch and summing_parasitic
   * - DR28
     - signoff failed core:spec:settling whatever the figure, since the core's bench
       held cells without layout.
     - medium
     - benches/core_integrator.sp holds the drawn cells alone, with phases from bench
       sources through their drivers' resistance, the bias current through a kit
       mirror, vcmi1 from kit copies of its replica, the references and vcm and vocm
       behind the ladder's resistance, and kit devices as comparator 1's input and
       stage 2's sampling path. It reads settle_ns within 0.25 ns of the modulator's
       integrator bench at every corner.
     - signoff/core.toml
   * - DR29
     - C2a = 2 C2b assumed a stage-1 gain of r1 = 0.5, while g1 is about 0.42.
     - medium
     - C2b/C2a is 5/12 in 10 fF units in a common centroid, within 1% of g1 = 0.4205
       at the window centre, and the ratios bench prints it (design note 1.68).
     - ratios bench, row cap_ratio_input2
