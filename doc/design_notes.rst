.. ============================================================================
.. design_notes.rst    design failures met, with cause and fix
.. ============================================================================

==========================
golden-mash design notes
==========================

1 Failures and their fixes
==========================

Each note below records one failure met while designing, its cause and its fix.
Figures come from schematic runs at the corner named.

1.1 Whole-macro runs past the time-out
--------------------------------------

The first modulator run at typical had not finished after 30 minutes. Two causes
were found. First, ngspice in batch mode runs the transient a second time when a
deck holds a .meas card as well as a control block that calls run. The decks now
measure inside the control block only. Second, each unit rppd is a full r3_cmc
model, and the series unit chains of the OTA loads and the bias core took about
30% of the device evaluation time. Each chain is now one rppd whose length adds
the inner contact heads (0.273 um for each inner pair), which keeps the resistance
of the drawn unit chain to within 0.1%. The whole-macro decks also relax reltol to
1e-3, which halved their time points, and the integrator deck gives its maximum step
(50 ps) apart from its 5 ps print step, since ngspice otherwise caps every step at the
print step.

1.2 OTA1 gain spread over corners
---------------------------------

OTA1 was first drawn with a plain NMOS pair. Its gain moved from 18 to 24 dB over the
corners, because the kit's NMOS reaches a gm/gds of only 22 at L = 0.5 um and 34 at
L = 2 um near 0.45 V of drain voltage, so the transistors' own output resistance sets
as much of the load as the rppd resistor does. The pair is now a split-length device
(two series NMOS with tied gates, the drain half twice as wide), which lifts gm/gds to
about 75. The gain at typical is 23.3 dB, but it still spans 20.4 to 23.8 dB over the
corners (loop1 bench, schematic), so the row ota1_gain stays open. A gain that rests on
a resistor ratio alone needs a bias loop that sets the tail current from a replica
half-circuit's gain, which is the next step.

1.3 Constant-gm core in strong inversion
----------------------------------------

With a single rppd unit as its resistor, the beta-multiplier core ran in strong
inversion, its current rose at fast_hot and pushed the input pair out of saturation,
and OTA1's gain fell to 18 dB. The core resistor is now three units, which gives about
13 uA of core current at typical and keeps the pair saturated.

1.4 Start-up device feeding the running core
--------------------------------------------

At slow_cold the start-up node sat at 0.45 V, so the start-up device kept injecting
current into the running constant-gm core. The sense device was too weak. It is now
10/1 um, with a 0.5/0.13 um start-up device.

1.5 Loop benches with 1 Tohm ties
---------------------------------

The review asked for the OTA inputs and the CMFB node to be held by 1 Tohm ties in
the AC benches. Gate leakage of about 0.1 nA at the sense node and tens of pA at the
inputs moves such a tie by volts, and even 100 Mohm left 10 mV of input offset (144 mV
at the output). The ties are 10 Mohm, which still sits far below every pole of the
loops (under 1 kHz against 0.1 to 600 MHz).

1.6 Sampled value read too late
-------------------------------

The first THD bench read each sample as phi2 rose and gave -76 dBc, mostly HD3. The
input switch's signal-dependent charge injection moves the floating plate ap after the
bottom plate has opened, and about 100 fF of junctions on bp turn a fifth of that step
into a voltage across Cs1, although the charge on bp, which the integrator receives,
does not change. The bench now reads each sample as phi1s falls through 0.8 vdd, after
the bottom plate has opened and before the input switch opens, and gives -101 dBc.

1.7 Bootstrap gate protection
-----------------------------

The protection device MGP saw 1.58 V in the on phase at slow_cold, because the node
under it floated low. A 1 um PMOS, MGC, now holds that node at vdda in the on phase.

1.8 Non-overlap and phase lag of the first clock generator
----------------------------------------------------------

A four-inverter delay line with a fan-out of about six gave 262 ps of non-overlap and
266 ps of phi1d lag. The delay line was removed, and each non-overlap NOR now drives one
inverter and the output driver, for 187 to 195 ps of non-overlap at typical.

1.9 Calibration switches too weak at mid-rail
---------------------------------------------

Transmission gates of 8/32 um at 0.6 V reached 2.2 kohm at slow_cold, too slow for
Cs1. The phi1z switches of Cs1 are now 16/64 um.

1.10 Settling bench stimulus in phase with the DAC
--------------------------------------------------

The first integrator bench switched the DAC select in phase with the input, so each
integrate phase made a step of 0.05 FS instead of 1.9 FS, and settle_ns was read against
a band of 57 uV. The select now opposes the input, each phase steps about 0.5 V, and
the bench prints the step it used (step_v), held by the row settling_step.

1.11 Auxiliary pair gates pulled down at the clock edge
-------------------------------------------------------

The injected t first measured 47 mV instead of about 150 mV. At the clock edge the
StrongARM's tail node dropped and pulled the auxiliary gates about 130 mV down
through their gate capacitance, and 1 um transmission gates (about 10 kohm) could not
restore them in time. The gates are now 8/16 um, which delivers about 0.9 of vtp - vtn,
and the ladder step between vtp and vtn was raised to 168 mV to recover the target.

1.12 Comparator hysteresis from the latch load
----------------------------------------------

The trip points with t high and low were asymmetric by about 4 mV, because the first
NAND latch loaded the two StrongARM outputs differently depending on the state it
held. Two identical inverters now sit between the StrongARM and a NOR latch.

1.13 Ladder switches too resistive
----------------------------------

The first power-down switches at the ends of the ladder were about 900 ohm and 660
ohm, which took 5% of the ladder's step and left vcm 2 mV low. They are now a 16 um
PMOS and a 6 um NMOS.

1.14 Slow decisions at low supply and cold
------------------------------------------

At 1.08 V and -40 C both StrongARM outputs hang near 0.55 V for about 0.4 ns, where
both cross-coupled pairs sit at threshold, and a 1 mV decision takes 1.37 ns against
the 1 ns target. A larger tail, a higher inverter threshold and larger latch devices
gained about 0.1 ns. The row comparator_decision stays open at slow_cold.

1.15 Operating points that do not converge
------------------------------------------

The operating point of clock_gen does not converge at slow_cold (gmin and source
stepping both fail), and ngspice's fallback transient start once failed too. The
modulator, powercycle, integrator and switch_thd benches therefore start from 0 V with
uic, and the comparator bench runs as one transient from a single operating point,
setting each input in turn.

1.16 Power-down current at fast_hot
-----------------------------------

The powercycle bench reads 9.55 uA of analog supply current in power-down at
fast_hot, against 2 uA, while typ gives 0.26 uA and slow_hot 0.64 uA. The block runs
of the OTAs, the bias cell, clock_gen and the switch cells added up to about 1.4 uA at
fast_hot, so the extra current flows in a path that only the whole macro forms. It is
not found yet, and the row powerdown_current stays open.

1.17 Power-cycle run stopped at slow_cold
-----------------------------------------

At slow_cold the powercycle run stops about 300 ns after the second release of pd,
with a time step too small at node refp. The same node held up the operating point of
the first THD bench at slow_cold. The cause is not found yet, so the wakeup row has no
figure at that corner.

1.18 Comparator decision at slow_cold
-------------------------------------

A 1 mV decision took 1.37 ns at slow_cold against the 1 ns row. Four gates stood
between the StrongARM and y (inverter, both NOR gates of the latch, output buffer),
and the common-mode fall of the StrongARM's outputs was slow at 1.08 V and -40 C.
Five attempts were run on a one-comparator deck at slow_cold: a front end (tail,
input and auxiliary pairs) twice as wide gave 1.19 ns, three times as wide 1.12 ns,
and a raised inverter threshold with a smaller latch PMOS 1.10 ns. The output buffers
were then replaced by NOR gates, each driven by its own latch input and the latch
output of the other side, so that each edge of y comes one gate after the inverter
(1.00 ns), and a front end four times as wide gave 0.95 ns. The comparator bench
now reads 0.96 ns at slow_cold (schematic).

1.19 Auxiliary gates kicked by the wider pair
---------------------------------------------

With the auxiliary pair four times as wide, the injected t fell from 155 mV to 113 mV
at typ, under the 138 mV idle swing, because the tail's fall at the clock edge pulls
the auxiliary gates down through four times the gate capacitance, and the
transmission gates from the ladder restore them too slowly. A 300 fF cap_cmim now
holds each auxiliary gate, and t reads 167 mV at typ (tsize bench, schematic).

1.20 Input leak read from an incomplete fit
-------------------------------------------

The first calibration post script fitted each period's change of v1 on t, the input
and v1 alone, and read 0.066 FS of input reaching Cs1 at typ. The decision, which
follows v1 as well as t, was left out of the fit, and its error correlated with the
input by chance over 76 periods. The input leak is now fitted with y1's sign as a
regressor and reads 0.00087 FS, while the step that t makes is still fitted on t.

1.21 Whole-macro runs stopped under trap
----------------------------------------

Under trap the calibration run at typ, and a modulator run at typ with trap damped
(xmu 0.2), stopped with a time step too small at node refp at a clock edge. A
calibration run with the ladder's refp decoupling placed behind 20 ohm still stopped
under trap, so the cause is not found. Gear with the same relaxed tolerances (reltol
2e-3, trtol 20, KLU) finished every run, and took as long as trap did (8.4 against 8.8
CPU minutes for the modulator at typ), so the whole-macro decks integrate with gear.

1.22 Benches that ran on several threads
----------------------------------------

ngspice evaluates the OSDI devices on as many threads as the machine offers unless
told otherwise, so the first CPU figures summed several threads and the runs fought
each other for cores. Every simulation now sets num_threads to 1 through the
configurations' [spice] init.

1.23 False operating points in the loop benches
-----------------------------------------------

The loop benches reached their operating point through ngspice's transient fallback,
which at slow_cold settled on a skewed point with 0.23 V of differential output and
read OTA1's gain as 23.69 dB. With the fallback turned off (optran 0 1 1 0 0 0) the
operating point converges at every corner and sample, the bench prints op_converged
only after a successful op, and the first schematic's own gain at slow_cold reads
23.85 dB.

1.24 Slow bias start-up
-----------------------

The bias core took about 450 ns to start at slow_cold, because its 0.5 um start-up
device charged about 3.5 pF of 2 um mirror gates. A 4 um start-up device and mirrors
of 1 um length, at half the width and the same currents, start it in about 100 ns at
slow_cold and 50 ns at typ.

1.25 Gain collapse at the swing extremes
----------------------------------------

With v1 at 0.285 V from its centre on each side, the drain half of OTA1's split pair
entered triode and the gain fell to 11.9 dB at typ. Four units of the replica resistor
in place of six lower vcmi by about 70 mV, which gives 20.5 dB at typ but only about
10 dB at the hot corners (loop1, dc_gain_hi_db and dc_gain_lo_db).

1.26 OTA2 gain at fast_hot
--------------------------

OTA2's pair had its drain half at the edge of saturation at fast_hot (0.232 V of drain
to source voltage against 0.243 V of saturation voltage), and read 21.0 dB. A wider
pair (16.4 dB) and a wider source half (19.2 dB) made it worse. The lower vcmi, a tail
twice as wide and no load resistor give 28.3 dB or more at every corner.

1.27 OTA1 gain spread over corners
----------------------------------

The transistors' output conductance is about 55% of OTA1's load at typ and doubles at
fast_hot, while gm spreads by 11% either way. A tail 1.5 times as large with wider loads
gave 23.63, 22.06, 24.12 and 19.38 dB at typ, slow_hot, slow_cold and fast_hot; vcmi
lowered by 0.1 V gave 23.63, 22.26, 23.94 and 22.94 dB; the present design gives 23.18,
21.68, 23.42 and 22.53 dB, with 23.05 to 23.25 dB over ten samples at typ. The span of
1.7 dB over corners does not fit the 1 dB window with any single load resistor.

1.28 Settling read on the switches' kick
----------------------------------------

The settling post script ended each phase where phi2 falls through half the supply.
The switches that open there kick v1 by about 1 mV, as large as the 0.2% band, and the
reading alternated between 4.92 and 5.96 ns from one phase to the next. Each phase now
ends where phi2 falls through 0.9 vdd. Read that way the first schematic settles in
5.09 ns at typ instead of 4.90 ns.

1.29 Starved OTA1 in the running integrator
-------------------------------------------

In the running integrator the summing-node common mode sits 0.1 to 0.17 V under vcmi
(0.52 V against 0.63 V at typ), so the tail node falls to 0.03 to 0.06 V and the tail
runs in triode. OTA1 is then starved and slews through much of the phase, and its
output common mode becomes a slow mode that the CMFB drags along. Loading the CMFB
sense node with 445 fF more than the load gates barely changed the recovery per period,
so the gate capacitance of the loads is not the cause. A tail or pair twice as wide, or
a higher vcmi, left slow_cold at 5.77 to 5.82 ns.

1.30 Integrator bench time
--------------------------

The integrator bench took 6.7 CPU minutes at typ. Trap with KLU, a 100 ps maximum step,
a start near the wake-reset state and a window of 250 to 325 ns bring it to 3.1 CPU
minutes, with settle_ns within 0.001 ns of gear's at typ and slow_cold.

1.31 Wake counter
-----------------
The wake reset is a ripple counter of four static flip-flops in clock_gen, each a
NAND master and a NOR slave built with transmission gates, so that pd clears both
latches whatever the clock level. It holds phi1 high and phi2 low for eight clk rises
after pd falls, about 86 ns, and releases the phases at a clock rise, with the same
non-overlap as before (302 ps at typ, 489 ps at slow_cold). If pd falls within about
50 ps before clk falls, the counter's first clock is a runt and the count is uncertain
by one period. The counter added 98 devices to clock_gen (76 to 174).

1.32 vcm dragged during the wake reset
--------------------------------------

During the wake reset the OTA outputs pushed up to about 80 uA into vcm through the
wake switches, and the 7.6 kohm ladder let vcm move by 250 mV either way. A 560 ohm
hold from refp and from refn to vcm during the wake reset, in sc_switches1, cuts this to
about 60 mV.

1.33 Power-down current that only the whole macro draws
-------------------------------------------------------

In power-down the summing nodes of both integrators floated at their running level of
about 0.7 V, so each OTA pair stayed on into its off tail, which is 240 um wide, and
leaked 9.46 uA at fast_hot (5.8 uA in integrator 1 and 2.9 uA in integrator 2). A 1 um
NMOS gated by pd now ties each summing node to vcmi, which the bias cell grounds in
power-down, and the macro draws 1.78 uA at fast_hot (powercycle bench, schematic). Cf
then holds the whole supply in power-down, and its charge disturbs vcmi at wake-up.

1.34 Wake-up still slow
-----------------------

With the wake reset and the power-down ties the output common mode of the first
integrator still takes 387 to 487 ns to return within 10 mV of its running level (a
diagnostic read without the bench's gates). In the wake reset the OTA loads and tails
do not balance, and the difference flows through the wake switches into vcm, so the
output common mode starts about 100 mV off (340 mV from plates at vdda); the running
common mode itself sits 72 to 87 mV above vcm, which the CMFB's offset sets; and the
bias core's bias settles within 1 mV only 250 to 300 ns after release at the slow
corners. The row wakeup stays open.

1.35 Summing nodes under vcmi
-----------------------------

vcmi came from a replica diode that carried only the 13 uA of the bias core, so it
could not source current. In each phi1 the bottom plates of both stages pulled it
about 0.3 V down, and the replica won back only 0.03 V before phi1 ended, so the
plates and then the summing nodes sat 0.11 to 0.15 V under vcmi and OTA1's tail fell
to 0.004 to 0.09 V. Read in phi2 vcmi looked right, and the loop benches tie the OTA
inputs to vcmi, so neither showed it. The replica now carries eight times the core
current with every device scaled by eight, vcmi holds 0.618 V at the end of phi1 at
typ, and the tail keeps 0.09 to 0.18 V. Settling at typ went from 5.29 to 4.88 ns
(integrator bench, schematic). A 2 pF decoupling capacitor on vcmi added nothing
once the replica was stronger.

1.36 Output common mode above vcm
---------------------------------

The OTA loads need a gate voltage about 70 mV above the replica bias vbp, because the
tail, with 0.13 to 0.18 V across it, carries less than its tenfold share of ib while
the load replica assumes the full ratio. The CMFB therefore holds the outputs about 70
mV above vcm. Note 1.42 resizes MREFSINK.

1.37 Settling at the slow corners
---------------------------------

When the DAC lands, about 0.5 ns into phi2, the summing node jumps 0.29 V
differentially, the output first moves the wrong way by 1.3 times its step, and then
recovers with a time constant of 0.75 to 1 ns, while loop1's 609 MHz crossing at
slow_cold predicts 0.26 ns. The pair is steered by a large signal, and its gate
capacitance, about 0.54 pF against Cs1's 0.4 pF, both enlarges the jump and lowers the
feedback factor. Ten attempts were run at slow_cold: a stronger replica (5.72 ns), 2
pF on vcmi (5.72 ns), OTA1 scaled by 17/12 with 12 load units (5.64 ns), the replica
density raised by a third (5.55 ns), the original pair (5.62 ns), tail and loads twice
as wide (5.32 ns, rejected as the gain at slow_hot fell to 21.27 dB and at the swing
extreme to 6.4 dB), three times as wide (5.13 ns, rejected as the output common mode
fell to 0.40 V), the CMFB refreshed in phi2 (5.72 ns) and narrower transfer and
bottom-plate PMOS (5.73 ns). The schematic settles in 4.88 ns at typ, 3.94 ns at
fast_hot, 5.51 ns at slow_hot and 5.74 ns at slow_cold. Drawn and extracted, the core
adds about 0.8 ns at typ (5.72 ns, integrator bench on the extracted core), of which
OTA1's own wiring is about half.

1.38 Drawing the core in Magic
------------------------------

Magic has commands named snap and units that the kit's device generators call, so
the layout script names its own procedures otherwise. The generators reuse one cell
for devices of equal parameters and lose the second instance's name, so each call
passes a unique owner parameter. A single-finger gate contact holds 0.082 um2 of
Metal1, under the 0.09 um2 of rule M1.d, and turning it off pulls the guard ring into
pSD.i and pSD.j, so gate contacts get 0.51 x 0.21 um Metal1 pads. Magic writes rppd
without its EXTBlock layer, which LVS reads as a short, so the script adds it as a mask
hint and writes its values into the saved .mag itself. With the array's tracks in
alphabetical order sp ran beside sn and v1n with 31 fF and 28 fF of coupling; ordered
ap, bp, v1p, sp, vssa, sn, v1n, bn, an and at a 0.8 um pitch, sp carries 71 fF in all.

1.39 t no longer steps v1 in calibration
----------------------------------------

On the first calibration runs t stepped v1 by 145 mV at typ, near the r1 FS / 2 that a
t above the idle swing gives. In the full run of the final circuit (wake reset, new
OTAs and the stronger vcmi replica) the step reads -1.4 to 15.4 mV at the four corners,
and y1 follows the sign of v1 whatever t is. A diagnostic run at typ shows the
auxiliary gates following t by 0.15 V at every decision, yet a v1 of -0.06 V with t
high still gives y1 low, so t now counts for less than 60 mV at the comparator input
against 167 mV in the tsize bench. The tsize bench holds both pairs at a common mode of
0.6 V, while in the macro v1 sits about 70 mV above vcm (note 1.36) and the auxiliary
gates at vcm, so the main pair takes most of the tail current. The likely fix is to
bring OTA1's output common mode back to vcm, which note 1.42 does.

1.40 Power-down current after the wider tails
---------------------------------------------

The power-down ties of the summing nodes brought the macro to 1.78 uA at fast_hot. The
OTA tails were then made twice as wide for settling, and the comparator's front end
four times as wide for its decision time, and the macro draws 2.84 uA there: 1.05 uA in
integrator 1, 0.85 uA in integrator 2 and 0.17 uA in each comparator. In power-down
the OTA outputs are pulled to vdda, so the whole supply stands across the off pair and
tail. Note 1.41 finds the larger leak in the replica sinks.

1.41 Replica sinks leaking in power-down
----------------------------------------

An operating point of the whole macro in power-down at fast_hot, with the device
currents printed, showed each OTA's replica sink (MREFSINK) leaking 0.64 uA in OTA1
and 0.70 uA in OTA2. Its gate sits at 0 V, but the pull-up on vbp puts the whole
supply across it. A 4 um NMOS gated by pdb now sits under each sink, and the two off
devices in series leak 3 nA. Integrator 1 fell from 0.965 to 0.327 uA and integrator 2
from 0.860 to 0.165 uA in that operating point (schematic). The pair and tail of OTA1
still leak 0.22 uA, fed by the output pull-ups. The full run reads 1.51 uA at fast_hot
for the whole macro against 2 uA.

1.42 Output common mode far above vcm
-------------------------------------

The modulator run saves v1p and v1n, and their mean over the density window read
0.826 V at typ and 0.80 V at slow_cold, while the ladder's vcm sat near 0.64 V. In the
running integrator the summing nodes sit near vcmi, the tail has 0.13 to 0.18 V across
it and carries less than its tenfold share of ib, so the loads need a gate about 0.2 V
above the replica bias, and the switched-capacitor CMFB holds the outputs that far
above vcm. The loop bench ties the summing nodes to vcmi and so did not show it. This
also explains note 1.39: the auxiliary gates of the comparator sit at vcm, 0.2 V under
the main pair, which took most of the tail current. Short modulator runs at typ (80
periods, extracted core) with the replica sink at 18, 12 and 10 um put the outputs at
0.82, 0.63 and 0.55 V, with vcm at 0.64, 0.61 and 0.59 V. The sink is now 11.2 um, and
the full run reads a t step of 149, 162, 154 and 152 mV at typ, slow_hot, slow_cold and
fast_hot. loop1 reads the same gain at the centre (23.19 dB at typ, 21.88 dB at
slow_hot), while its gain at the swing extremes fell from 20.7 to 16.5 dB at typ and
from 10.2 to 9.4 dB at slow_hot, read at loop1's own operating point.
A replica of the half circuit, a replica pair on vcmi over a replica tail at the
tail's density, was also run under trap: the calibration bench then put the outputs at
0.66 V at typ and 0.64 V at slow_hot, 40 to 60 mV above vcm, and read a t step of 120
and 44 mV, against 174 and 123 mV with the 11.2 um sink under trap, so the simple sink
was kept. A ladder of 9, 5, 5 and 9 units in place of 10, 4, 4 and 10, which raised t
from 168 to 209 mV, read 159 and 122 mV under trap, and was not kept either. The step
of 123 mV at slow_hot was trap's: gear reads 162 mV there (note 1.43).

1.43 Time step too small at refp
--------------------------------

Whole-macro runs stopped now and then with a time step too small at refp: the
calibration run at typ under gear with trtol 20 at 101.2 ns, under trap at slow_hot at
176.9 ns, and the modulator run at typ under trap at 376.2 ns. A smaller gmin, a
larger abstol or the Sparse solver in place of KLU stopped at the same instant, and so
did ideal resistors in place of the two rppd hold resistors of sc_switches1 in the
modulator case. That case, saved whole, shows refp, the DAC plates and phi2d swinging
from one time point to the next, the point-to-point ringing of undamped trap, up to
the phi2d edge where the step collapsed. Trap damped with xmu 0.3 ran through it, but
in the full run it stopped in five of twelve whole-macro runs, and it read a density
error of 0.047 FS at typ where gear reads 0.023 FS. Gear at its default trtol ran
through all six of those stops. The modulator deck now runs gear with trtol 20, as in
the earlier full runs that finished every corner, and the calibration and power-cycle
decks gear at the default trtol. The cause in the circuit is not isolated.

1.44 Resistors lost when the layout is read with its hierarchy
--------------------------------------------------------------

The project extracts the drawn core itself (layout/extract.tcl) and merges each
transistor's fingers into one device (scripts/merge_fingers.tcl), since ngspice
evaluates every finger as a device of its own. Magic reading build/layout/ota1.gds
cell by cell found no rppd, 138 devices instead of 142 and 255 capacitors instead of
280, because the resistor body lies in its own cell and its EXTBlock layer in the top
cell. The script now flattens every subcell while reading and stops if one is left.
Its extraction then matches signoff's own flat one, 142 devices and 1026 fF in ota1.

1.45 Outer fringe counted once for each finger
----------------------------------------------

The kit's model card divides the outer fringe capacitance by ng, so one device of ng
fingers carries the gate fringe of one finger, while ng one-finger devices carry it ng
times. Four separate 5 um fingers showed 9.16 fF from gate to drain at 100 MHz, against
6.17 fF for one device with ng = 4, with DC currents equal. Magic's netlist, one device
a finger, therefore loaded OTA1's tail with 100 fF and its outputs with 12.6 fF each
more than the schematic form does. The merged netlist uses the schematic's form. The
integrator's settle_ns moved by -0.027 ns at typ, +0.001 ns at slow_cold and -0.072 ns
at fast_hot, and the step it reads rose by 1 to 2%.

1.46 Wake-up after the common-mode fix
--------------------------------------

With OTA1's outputs near vcm (note 1.42) the powercycle bench reads a wake-up of 212
ns at typ from every starting state, against 387 to 487 ns before. The bias core
settles in 99.5 ns and vcm in 374.5 ns, so vcm is now the long pole. During the wake
reset the hold keeps vcm about 45 mV above its running level (0.641 against 0.597 V at
typ), and once the hold opens vcm relaxes over about 150 ns with the output common
mode following it. A hold of 280 ohm in place of 560 ohm moved vcm by 3 mV in the hold
and left the wake-up at 212 ns, so it was not kept. At slow_hot, slow_cold and
fast_hot the bench prints no figure. Its density gate reads 11 to 23 decisions after
wake-up, where one decision is 0.0625 FS against the 0.05 FS allowed, and from plates
at vdda at slow_cold the common mode has not settled by the end of its segment. A
longer segment after each release would let the gate resolve 0.05 FS; it has not been
built, and the row wakeup stays open.

1.47 CPU time of the whole sign-off run
---------------------------------------

The whole sign-off run took about 390 CPU minutes before this round. The project's
extraction with merged fingers (note 1.44) cut the time of each Newton iteration of a
whole-macro run by about 30%, and the comparator bench runs trap, where the decision
time moved by 4 ps. Trap for the whole-macro decks halved their time points, but it
stopped in five of twelve runs and moved the density error (note 1.43), so they run
gear. In the CI run of commit 77073d0 a modulator run takes 14.5 CPU minutes with
eight runs side by side, and the whole run about 240 CPU minutes, 34 minutes on 8
cores, against the 200 CPU minutes that CI can spend on 2 cores. The modulator's eight
runs take 116 of them. The row cpu_budget stays open.

1.48 loop1 operating point at slow_cold
---------------------------------------

With the replica sink at 11.2 um, loop1's operating point failed at slow_cold: gmin
and source stepping both stopped with vbp near 0 V, since the replica diode can rest
off when its nodes start at 0 V. A nodeset of 0.6 V on vbp, beside the existing ones on
the outputs and the sense node, lets the operating point converge at every corner and
sample, and loop1 prints op_converged there (full run).


1.49 Cost of a whole-macro period
---------------------------------

A full modulator run at typ took 757 CPU seconds under gear (296 periods, 2.6 s a
period, with other runs beside it): 79 accepted time points and 400 Newton iterations
a period, 14% of the points rejected. Four variants ran the same 44 periods at typ.
Gear as committed took 117.6 s. Looser vntol (1e-5) and abstol (1e-10) took 109.5 s
with the same time points, a gain too small to matter. Looser still, with vntol 1e-4,
abstol 1e-9 and chgtol 1e-15, took 163.8 s, with 66% more time points. Trap took
131.0 s, with more rejected points. A full trap run with 2 pF from refp and from refn to
ground in the bench ran through to the end with the same density error (0.023 FS) and
power (1.225 mW), so the stop of note 1.43 is the undamped ringing of that stiff node,
but it took 900 s against gear's 757 s. None of these is kept. At about 14 us for each
PSP device and iteration, the cost is the 472 devices times the iterations, and the
remaining lever is the device count: the wake counter's 98 devices in clock_gen stay
static once it has counted, and the two comparators hold 122.

1.50 Calibrated SNDR under the plan
-----------------------------------

The model bench reads a calibrated peak of 59.4 to 60.9 dB against 62 dB, and a gain
from calibration of 6.6 to 8.4 dB against 8 dB. Experiments on the typ parameters at
1.1 MHz and 300 kHz placed the loss. With no noise the calibrated figure rose from
60.38 and 60.42 dB to 61.09 and 60.69 dB. With OTA1's gain held at its centre it read
60.56 and 60.75 dB, with no summing-node parasitic on stage 1 60.59 and 61.15 dB, and
with noise, swing, settling and both parasitics off 61.92 and 62.69 dB. The
summing-node parasitics (c1 = 0.58 to 0.82 and c2 = 0.66 to 0.94 of Cf, from the loop
benches' feedback factor) cost about 0.9 dB and the noise about 0.5 dB, where the plan
assumed none and kept 0.3 dB of margin. A calibration twice as long changed nothing
(61.07 against 61.09 dB without noise), and a binomial of order 4 or 6 lost 0.3 to
1.1 dB. C2b set to the effective stage-1 gain (about 43 fF) gained 0.45 dB in the
model, a change of cap_array2 that was not made. The rows stay open.

1.51 LMS sign and schedule
--------------------------

The first update sign drove taps 0 to 3 towards -8, so the update now adds the step
when the delayed t is 1. With the schedule of lms_control, cal rising right after
reset pushed the end of the 2^22-period schedule past cal's fall, so restore fired and
the calibrated word came out nominal. The harness now idles 64 periods after reset and
fails if t_en is still high when cal falls.

1.52 Exact W as a fixed point
-----------------------------

An in-band least-squares fit of W on the response to t gave 59.9 to 61.7 dB, below the
LMS, and the taps stayed 158.5 LSB away from it in an alternating pattern. t (0.28 FS)
exceeds the magnitude of v1 at every calibration decision, and the binomial's zeros at
fs/2 leave the alternating part of the taps nearly unobserved. The exact W is now the LMS's fixed
point, computed from the measured response of the bits to t, and the logic bench
compares the calibrated taps with it in band (2.8 LSB against 8 LSB).

1.53 Lag fault missed by the residual check
-------------------------------------------

With t delayed one period too few, the low-passed t left in D read 1.12 to 1.28 LSB,
inside the 2 LSB limit, so the residual alone missed the fault. The logic bench now
drives t into D through y1 at tap 3's lag and checks which tap drifts. The engine peaks
on tap 3 and the planted fault on tap 4.

1.54 Update after a calibration abandoned in power-down
-------------------------------------------------------

With cal falling during pd, the edge that ended the settling count raised adapt one
edge before the abandon took effect, and one update got through. adapt now also needs
the synchronised cal, and the case reads no update. A pd edge inside the taps' setup
window can still half-apply one update. This matters only in a calibration, which then
restarts from mu = 2^-10.

1.55 Reset test at time zero
----------------------------

With reset applied at time zero without an edge, the falling-edge flops of t and t_en
stayed unknown until the first falling clock. The reset test now asserts reset from
an unknown level, as at power-up, and reads no unknown output.

1.56 Engine flow
----------------

yosys-slang rejects an always_ff with an asynchronous reset and no else branch, which
Verilator and Icarus accept, so every such block has an else branch. The platform reads
ABC's clock period from a variable named clk_period, and an SDC that named it otherwise
gave ABC a period of 0. The platform's TopMetal rings failed with PDN-0185 on a small
core, so the engine has a grid of Metal1 followpins and TopMetal1 stripes, which are
also its supply pins. OpenROAD's final report gives one setup slack over both corners
and no hold slack, so a post-report script writes each corner's setup and hold slack.
On the 8,277-cell engine the flow took 61.4 CPU minutes, 47.9 of them in detailed
routing, whose first iteration met 2,276 markers, most of them Metal2 spacing and
shorts near the supply via stacks. Stripes at 75.6 um in place of 37.8 um with
placement density 0.45 cut that to 1,939 markers and 46.3 CPU minutes. Core
utilisation 30% with placement density 0.40 and the wider stripe pitch cut it to
1,925 markers, 453 after the second iteration, and 42.3 CPU minutes, with setup slack
1.19 ns, hold slack 0.091 ns and no violation left. That setting is kept.

1.57 OTA noise held in full on the integrator output
----------------------------------------------------

The model added each OTA's whole output noise from its .noise run (0.21 to 0.28 mV
for OTA1) to v1 every period, as an error that persists. When the integrate phase
ends, the OTA holds its summing node at minus its input noise, beta n for an output
noise n, and the input capacitors leave with their share of that charge. So v1 keeps
r1 beta n (0.23 n at typ) from one period to the next, and n itself reaches only that
period's comparator decision and stage-2 sample. Referred to the input, the model's
OTA1 term was 0.56 mV a sample at typ against the 0.2 mV of Cs1's kT/C, about 13 dB
too much in power. The model now keeps r beta n on each integrator output and adds n,
drawn afresh, to what each comparator and the stage-2 sampling capacitor read. A test
with ideal blocks and noise alone (tests/model_test.tcl) reads the in-band floor
within 1 dB of the hand value from 4kT/Cs1 and the OTA term, and 5.9 dB lower when
the OTA term is doubled with kT/C off.

1.58 Peak assumed at the top of the sweep
-----------------------------------------

The model bench swept from -6 to -0.5 dBFS and took the highest SNDR as the peak,
while the calibrated SNDR at typ still rose at -0.5 dBFS. The sweep now reaches
0 dBFS, in 0.25 dB steps above -2 dBFS, and the bench prints the level of each tone's
calibrated and uncalibrated peak. In the model runs of design note 1.60, as is, the calibrated
peaks lie between -1.25 and 0 dBFS, and five of the eight sit at -0.25 or 0 dBFS.

1.59 OTA1 gain beyond the measured swing
----------------------------------------

loop1 read OTA1's gain at the centre and at +-0.57 V differential, and the model
carried a quadratic through those three points out to the 0 dBFS swing of +-0.6 V.
loop1 now reads the gain at +-0.3 and +-0.6 V differential (0.15 and 0.30 V a side),
loop2 at +-0.05 and +-0.1 V, and the model interpolates linearly between the five
points of each. The table below gives OTA1's gain from the loop1 runs of
`make losses` (core extracted). loop1 also prints gain_drop_db, the drop from the
centre to the worse far point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Centre
     - At +-0.3 V differential
     - At +-0.6 V differential
     - Drop at +-0.6 V
   * - typ
     - 23.19 dB
     - 22.85 dB
     - 14.73 dB
     - 8.47 dB
   * - slow_hot
     - 21.88 dB
     - 20.64 dB
     - 7.85 dB
     - 14.03 dB
   * - slow_cold
     - 23.55 dB
     - 23.20 dB
     - 21.17 dB
     - 2.38 dB
   * - fast_hot
     - 21.82 dB
     - 14.66 dB
     - 5.08 dB
     - 16.74 dB

OTA2 drops 0.07 to 0.22 dB at +-0.1 V.

1.60 Loss table and OTA1's targets
----------------------------------

`make losses` runs the model bench at each corner through signoff sim (core
extracted), then the model with each loss removed alone and with all removed, with
the capacitors as drawn and again with C2b/C2a set to each run's g1. The noise is
removed whole (kT/C and OTA). Gain swing means each OTA's gain held at its centre
value over the swing. The parasitics c1 and c2 are removed at the corner's own leak,
eps = r / (A + 1 + r + c), so each gain point rises by the c that leaves. Settling
means settle1 set to 0. Each figure is one record at seed 1, and build/losses/losses.csv
holds the whole table. The table below gives the calibrated peak SNDR in dB, worse
tone, with the capacitors as drawn.

.. list-table::
   :header-rows: 1

   * - Corner
     - eps1
     - As is
     - No noise
     - No gain swing
     - No c1, c2
     - No settling
     - All removed
   * - typ
     - 0.0298
     - 61.43
     - 61.39
     - 61.79
     - 62.22
     - 61.77
     - 62.66
   * - slow_hot
     - 0.0343
     - 60.91
     - 60.49
     - 61.33
     - 60.90
     - 61.23
     - 62.21
   * - slow_cold
     - 0.0290
     - 62.25
     - 60.62
     - 62.22
     - 62.71
     - 61.96
     - 62.75
   * - fast_hot
     - 0.0339
     - 59.20
     - 58.92
     - 61.22
     - 59.59
     - 58.85
     - 61.81

The gain from calibration, in dB, for the same runs is given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - As is
     - No noise
     - No gain swing
     - No c1, c2
     - No settling
     - All removed
   * - typ
     - 7.35
     - 7.28
     - 8.34
     - 8.69
     - 7.63
     - 9.54
   * - slow_hot
     - 8.20
     - 8.33
     - 7.60
     - 8.22
     - 7.89
     - 9.14
   * - slow_cold
     - 7.73
     - 6.64
     - 8.21
     - 8.89
     - 7.63
     - 9.32
   * - fast_hot
     - 7.52
     - 8.70
     - 7.32
     - 9.19
     - 7.41
     - 8.27

With C2b/C2a matched to g1 (0.417 to 0.436 of C2a, against the drawn 0.5) the
calibrated peak reads 61.34, 62.33, 62.59 and 60.86 dB as is, and 62.32, 63.48, 63.65
and 62.36 dB with all removed, at typ, slow_hot, slow_cold and fast_hot. The matched
ratio raises the figure as is by 0.8 dB on average over the corners (-0.1 to +1.7 dB).

One record scatters by about 0.5 dB. Seeds 2 and 3 of the matched runs as is read
61.90 and 62.66 dB at typ where seed 1 read 61.34 dB, a standard deviation of 0.2 to
0.66 dB over the corners. A single removal that moves a figure by less than about
0.7 dB is therefore not resolved, and the table is read for its larger steps.

- The gain swing is the largest loss at the hot corners, where OTA1 drops 14 to 17 dB
  at +-0.6 V (design note 1.59). Holding the gain at its centre raises fast_hot from
  59.20 to 61.22 dB.
- The summing-node parasitics cost up to 0.8 dB with the drawn ratio (typ). Once
  C2b/C2a is matched, removing them moves the figure by -0.5 to +1.0 dB, within the
  scatter, so c1 costs no SNDR that the table resolves, and its target is the one
  that settling needs.
- Removing the noise lowers the figure at every corner, by up to 1.6 dB at
  slow_cold, since the noise dithers the idle tones of the one-bit loops. The noise
  costs nothing that the table resolves, and neither does settling, which moves the
  figure by -0.35 to +0.34 dB.
- With every loss removed the leak alone leaves 61.8 to 62.8 dB as drawn and 62.3 to
  63.7 dB matched. That is the ceiling of the calibrated row at the present leak.

The plan's reading holds. With C2b/C2a matched and a drop of 1 dB, the runs with
OTA1's centre gain set to 11, 12, 13, 14 and 16 V/V read a calibrated peak between
62.0 and 63.2 dB at every corner with no trend in the gain, while the gain from
calibration falls with it (at typ 9.18, 8.86, 8.42, 7.72 and 7.50 dB). The calibrated
row is set by the losses beyond the leak and the gain row by the leak. The same runs
with drops of 0.5, 1 and 2 dB at the measured centre gain read 62.07 to 63.04 dB, so a
drop of up to 2 dB is not resolved against the scatter, and 1 dB is kept as the
target.

The window runs at 11 and 12 V/V were repeated with seeds 2 and 3
(`tclsh scripts/losses.tcl one build/losses/model/spec/model/CORNER window11 matched
FOLDER SEED`). The table below gives the means over the three seeds, in dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Calibrated, 11 V/V
     - Gain, 11 V/V
     - Calibrated, 12 V/V
     - Gain, 12 V/V
     - Calibrated, as is
     - Gain, as is
   * - typ
     - 62.59
     - 9.18
     - 62.56
     - 8.86
     - 61.97
     - 7.52
   * - slow_hot
     - 62.35
     - 8.98
     - 62.32
     - 9.16
     - 61.97
     - 8.32
   * - slow_cold
     - 62.60
     - 9.54
     - 62.80
     - 9.48
     - 62.90
     - 8.00
   * - fast_hot
     - 62.60
     - 10.04
     - 62.37
     - 8.76
     - 60.63
     - 8.35

The lowest single record at 11 V/V reads 62.17 dB calibrated and 8.45 dB of gain, and
at 12 V/V 61.87 dB and 8.06 dB, both at typ. The targets for OTA1 and the first
integrator are therefore the following.

- OTA1's centre gain 20.7 to 21.7 dB (10.8 to 12.2 V/V), which at c1 of about 0.7
  is eps1 of 0.035 to 0.038. The window moves down from 22.5 to 23.5 dB and keeps its
  width. It stays above 20 dB.
- A drop of at most 1 dB from the centre gain at +-0.30 V a side, at every corner.
- C2b/C2a equal to g1 at the window centre, about 0.42 (g1 = r1 / (1 + (1 + r1 + c1) /
  A1) with A1 = 11.5 V/V and c1 = 0.7), within 2%.
- c1 as small as settling needs, since with the ratio matched it costs no SNDR that
  the table resolves.

At these targets the three-seed means leave 0.98 to 2.04 dB on the gain row at 11 V/V
and 0.76 to 1.48 dB at 12 V/V, but only 0.32 to 0.80 dB on the calibrated row, whose
ceiling with every loss removed is 62.3 to 63.7 dB at seed 1. The 0.5 dB margin on the
calibrated row at every corner is therefore not reached by OTA1's targets alone. It
is reached at typ, slow_cold and fast_hot at 11 V/V (0.59 to 0.60 dB) and missed at
slow_hot (0.35 dB).

1.61 SFDR level missing in the loss runs
----------------------------------------

The first run of scripts/losses.tcl failed in every variant with "no record at -1.0 dBFS for
the SFDR". The variants read their levels back from the corner's parameter file,
which writes -1.0 as -1, and the level was looked up as a dictionary key. The bench
now finds the SFDR record by comparing the levels as numbers, and a test holds the
case.

1.62 make modulator on a fresh clone
------------------------------------

On a fresh clone `make modulator` stopped at once with "there is no file
build/pex/bootstrap_switch.spice", since signoff/modulator.toml names the drawn cells'
extraction and the target built only the leaf netlists. The targets that run a bench
of signoff/modulator.toml (modulator, crossings, windows and losses) now build the
drawn core and its extraction first.

1.63 Transfer-gate pole outside the OTA1 loop
---------------------------------------------

The first integrator settled with a time constant of 1.04 ns at typ and 1.36 ns at
slow_cold (integrator bench, core extracted, tau_ns), while loop1 predicted 0.75 and
0.49 ns from its loop crossing. A loop crossing cannot show a pole outside the OTA
loop, and loop1's 8 um NMOS share switch, which has 1.0 kohm at typ and 68 kohm at
slow_cold at 0.6 V, also kept Cs1 off the summing node at the crossing. In the running
integrator the phi2 transfer gate of 16 um NMOS and 64 um PMOS had 173 ohm at typ but
1.1 to 3.4 kohm at slow_cold for summing nodes between 0.60 and 0.54 V, where both of
its devices sit near threshold, and with Cs1 it formed that pole. An ideal 20 ohm
switch in its place brought the schematic's slow_cold figure from 5.60 to 3.90 ns,
and the gate four times as wide only to 5.19 ns. loop1 now holds sc_switches1 with
its phases and selects at the rails, the ladder behind 20 ohm and the comparator and
stage-2 switch loads on v1, and fits tau_loop_ns to a 10 mV DAC step in the way that
settle_post.tcl fits the integrator. Before the redesign it read 1.02, 1.19, 1.42 and
0.80 ns at typ, slow_hot, slow_cold and fast_hot against 1.04, 1.26, 1.36 and 0.81 ns
from the integrator bench. The transfer switch is now a 12 um NMOS whose gate a
bootstrap circuit lifts to vcmi plus 0.87 vdda in phi2 (note 1.64).

1.64 Summing-node common mode set by the transfer switch
--------------------------------------------------------

The summing nodes float in phi2, and their common mode follows the charge that the
switches leave on them, against the pull of Cs1's bottom plates towards vcmi. Three
forms of the transfer switch were run at slow_cold (integrator bench of the
schematic, 400 ns from the start). A 32 um NMOS alone left the summing nodes 60 mV
under vcmi, and OTA1's tail with 0.01 to 0.05 V across it. The input bootstrap_switch
cell in its place drew the boosted gate's charge, about 100 fC a period, from the
summing node itself, and left the summing nodes 100 mV under vcmi. A 12 um NMOS with
its own bootstrap circuit, whose capacitor's bottom plate goes to vcmi and not to the
summing node, leaves them 44 to 65 mV above vcmi over the corners, and the tail 0.08
to 0.12 V in the final circuit. The replica that makes vcmi1 for stage 1 was set for
that offset (note 1.65), and loop1 ties the summing nodes 50 mV above vcmi1. The
boosted gates draw their charge from vcmi1, which dips by up to 0.1 V at each phi2
edge without decoupling, so the bias cell holds it with 2 pF.

1.65 OTA1 redesign
------------------

OTA1 was redesigned against the loss table's targets (note 1.60) and the settling
budget. The table below gives the sizes that changed and the reason for each.

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - Now
     - Reason
   * - Pair
     - split length, 40 plus 20 um at 0.5 um a side
     - one 56 um, 0.3 um device a side
     - less gate on the summing node (c1 of 0.55 to 0.71)
   * - Tail
     - 480 um, about 260 uA at typ
     - 480 um, about 620 uA at typ (ib1 4.8 times the core current)
     - gm for the settling budget
   * - Loads
     - 64 um, 0.5 um
     - 150 um, 0.5 um
     - low saturation voltage at the top of the 0 dBFS swing
   * - Load resistor
     - 17 units
     - 8 units
     - centre gain near the 20.7 to 21.7 dB window
   * - Summing-node common mode
     - vcmi, shared with stage 2
     - vcmi1, from a replica of the new pair over 30 mV
     - tail at 0.08 to 0.12 V in the running integrator (note 1.64)
   * - Output common mode
     - vcm, 0.600 V
     - vocm, a ladder tap at 0.557 V
     - balances the headroom of the pair and of the loads at 1.08 V
   * - Transfer switch
     - transmission gate at mid-rail
     - boosted 12 um NMOS
     - the pole of note 1.63
   * - Sense capacitors
     - 50 fF
     - 100 fF
     - the common-mode loop gain against the wider load gates
   * - Tail power-down switch
     - none
     - 96 um NMOS under the tail, gated by pdb
     - the power-down current at fast_hot (note 1.71)

A first cut with the tail as a triode device gated by pdb put the tail at 0.02 to
0.05 V, but the pair's current then followed the summing nodes' common mode, the
common-mode loop crossed at 20 kHz, and in the running integrator the tail starved
with the summing nodes under vcmi (settling 5.42 ns at slow_cold), so the tail stays a
current source. More tail current slowed that first cut, since the transfer gate set
the pole, and sped the final circuit at slow_cold from 4.07 to 3.51 ns (ib1 of 4 and
5.6 times the core current, 400 ns start). The macro draws 1.92 mW at typ against
4 mW, where it drew 1.22 mW before (modulator bench at typ, OTA1 and sc_switches1 as
schematics). With the core drawn again (note 1.70), the tail's power-down switch
(note 1.71) and the core extracted, the integrator settles in 3.29, 4.29, 4.50 and
2.41 ns at typ, slow_hot, slow_cold and fast_hot (integrator bench of
signoff/modulator.toml), with tau_ns of 0.48, 0.52, 0.50 and 0.48 ns, and in 3.35,
4.29, 4.25 and 2.40 ns in the core's own bench. c1 reads 0.55 to 0.71, under the 0.8
of the row summing_parasitic.

1.66 OTA1 gain drop at the swing extremes
-----------------------------------------

At 1.08 V and 0 dBFS each output swings 0.557 +- 0.30 V. The pair and its tail then
share 0.26 V at the low end and the loads have 0.22 V at the high end. There a kit LV
NMOS gives gm/gds of 1 to 15 at 0.15 V and 3 to 20 at 0.2 V of drain voltage (DC
sweep of a 40 um device at 180 uA, 0.5 to 2 um long, at the four corners). A drop of 1 dB needs the devices'
output resistance four times the load resistor at both ends, about 70 in gm/gds, so a
cascode would be needed, and it has no room. The r1 and A1 route was checked on
paper: at A1 of 20 dB or more, r1 = 0.37 gives eps1 = r1 / (A1 + 1 + r1 + c1) of 0.031
at most, under the loss table's 0.035, so the gain row would fall. The table below
gives the drop at +-0.6 V differential for the circuits that were run (loop1, OTA1 as
schematic, ties at the running summing-node level).

.. list-table::
   :header-rows: 1

   * - Circuit
     - typ
     - slow_hot
     - slow_cold
     - fast_hot
   * - Before the redesign (core extracted)
     - 8.47 dB
     - 14.03 dB
     - 2.38 dB
     - 16.74 dB
   * - Triode tail, vocm 0.557 V
     - 1.03 dB
     - 2.53 dB
     - 1.23 dB
     - 2.79 dB
   * - Current-source tail at 0.12 V
     - 2.84 dB
     - 8.42 dB
     - 2.02 dB
     - 13.2 dB
   * - Final, tail at 0.08 to 0.12 V
     - 1.65 dB
     - 4.34 dB
     - 1.42 dB
     - 7.79 dB

The triode tail was dropped for the reason of note 1.65. A bias core made of unit
copies of the new pair read 0.97, 2.33, 1.08 and 3.85 dB, but with 40% less OTA
current (loop crossing 380 to 570 MHz), and its settling was not run. With the core
extracted and the tail's power-down switch the final circuit reads 1.49, 4.19, 1.39
and 6.73 dB, and the row ota1_gain_drop stays open with these figures. The model bench carries the
measured profile, and with it the calibrated peak SNDR holds at every corner (note
1.68).

1.67 OTA1 gain window over corners
----------------------------------

loop1 reads OTA1's centre gain as 21.63, 20.60, 22.03 and 21.11 dB at typ, slow_hot,
slow_cold and fast_hot, a span of 1.43 dB against the 1 dB window, and 21.54 to
21.73 dB over ten samples at typ (core extracted). The load resistor went from 17 to 9 and then 8 units
(21.99 to 21.71 dB at typ). A bias core of unit copies of the pair, so that gm tracks
the rppd core resistor, left the span at 1.4 dB (20.0 to 21.4 dB), so the span comes
from the devices' output resistance, which carries about half of the load. A replica
loop that trims the tail is not built, and the row ota1_gain stays open.

1.68 Stage-2 input ratio
------------------------

C2b/C2a is now 5/12 = 0.4167, in units of 10 fF in a common centroid, against the
stage-1 gain g1 = 0.4205 at the window centre (21.2 dB) and the corners' mean c1 of
0.67. A ratio of 3/7 was drawn first and lay 1.9% above g1, at the edge of the 2%
row. The model bench with the redesigned OTA1 as schematic printed g1 of 0.4207,
0.4167, 0.4254 and 0.4139 at typ, slow_hot, slow_cold and fast_hot, and read a
calibrated peak of 62.57, 62.58, 63.19 and 62.15 dB and a gain from calibration of
8.79, 8.96, 9.35 and 9.34 dB, seed 1. With the core extracted and the tail's
power-down switch it reads 62.76, 62.43, 63.24 and 62.05 dB and 9.14, 9.31, 9.32 and
9.66 dB. Both rows hold at every corner, the calibrated one by 0.05 to 1.24 dB, within
the 0.5 dB that one record scatters at fast_hot.

1.69 Time step too small at refp with the boosted switches
----------------------------------------------------------

With the boosted transfer switches the modulator run stopped with a time step too
small at refp, at 101 ns at slow_hot and at 3.49 us at fast_hot, under gear with
trtol 20 (note 1.43). The default trtol ran through the slow_hot case, as did damped
trap, and the Sparse solver in place of KLU stopped at the same instant. Over the
first 100 ns at slow_hot the default trtol took 4.38 CPU seconds against 4.04 s, so
the modulator deck now keeps trtol at its default. The powercycle deck, at the default
trtol, ran more than 25 CPU minutes at each corner and stopped at refp at slow_cold.
Over its first 20 ns, in power-down, KLU took 2,645 Newton iterations for 147 time
points with the extracted sc_switches1, against 365 for 106 with its schematic, and
the Sparse solver took 360 with the extraction. The powercycle deck now runs the
Sparse solver, and a run takes about one CPU minute.

1.70 OTA1 drawn again
---------------------

OTA1 stood in one row 219 um long, with long Metal1 verticals on its outputs and
summing nodes. It is now drawn in 78 by 79 um beside cap_array1, as a core tier that
holds the pair in ABBA order with the tail under its channel and the loads in ABBA
order with the load resistor over it, a bias tier and a switch tier side by side
above the core, and the CMFB capacitors in a tier of their own. The
capacitors first drawn over the switch rows found no room for their pads among the
rows' risers. The kit puts drains on the outer strips of each finger pair, so the
ABBA units first gave the outputs the outer strips (14.84 um2 and 88 um of pair drain
against 10.64 um2 and 59 um), and the layout now names the output and tail sides as
source so that they take the inner strips. Extracted wiring fell from 26 to 11 fF on
each summing node and from 119 to 63 fF on each output. sc_switches1 grew to hold the
two bootstrap circuits, each beside its switch and its capacitor.

1.71 Power-down current after the redesign
------------------------------------------

The first powercycle runs of the redesigned core read 2.69 uA at fast_hot against
2 uA, 1.58 uA of it in integrator 1. OTA1 alone in power-down at fast_hot drew
1.37 uA: its outputs sit at vdda, so the short pair carries its leakage at the full
supply into the 480 um tail, which sinks it with 11 mV across. Removing the tail took
the figure to 33 nA, while pulling the tail node to vdda raised it to 12 uA, and a
pair 0.35 to 0.5 um long did not lower it. A 96 um NMOS gated by pdb now stands under
the tail, with 4.5 mV across it at typ and 3.2 mV at slow_cold in operation (loop1's
operating point). OTA1 alone then draws 0.105 uA at fast_hot, integrator 1 0.26 uA,
and the macro 1.37 uA (powercycle bench, core extracted). The powercycle deck uses the
Sparse solver (note 1.69).

1.72 Wake-up after the OTA1 redesign
------------------------------------

After the redesign the first-integrator output common mode returns to its 10 mV band
about 375 ns after pd falls at typ, against 212 ns before (powercycle bench of the CI
run of commit d25e363, core extracted). The cause was not isolated. Among the changes,
OTA1's wake switches now put its outputs on vocm, a ladder tap behind about 7 kohm
with 0.5 pF, where vcm has 2 pF, and vcmi1 carries 2 pF behind its replica. The
segments after each release then hold only 5 to
11 decisions, and the bench prints no figure at typ, slow_hot and fast_hot. At
slow_cold it reads 237, 287 and 162 ns from the three states, and no figure for the
short pulse. The row wakeup stays open, and the wake reset is reworked by the wake-up
work.

The documents first gave the row as not measured, since the bench printed no row
value. The figures of that run already exceed 200 ns at typ and slow_cold, so the
documents now give the row as missed there. scripts/results_table.tcl holds those two
figures for the results table, with the density gate named at slow_hot and fast_hot.

1.73 CPU time of CI over its budget
-----------------------------------

.ci/run took 284.2 CPU minutes on a clean clone of commit 3cd8848, against the 200 CPU
minutes of the budget, where the CI runs of d25e363 and c898efa took 84.5 and 78.8 with
the same decks. Each ngspice bench took 2.1 to 5.2 times as long, the model 1.9 times
and the flow 1.15 times. An integrator run at typ took 63 s alone on the idle machine
and 72 s within the run, so runs sharing cores do not explain it. No deck, schematic or
solver option changed after c898efa, and the cause is not isolated. No fix is built
yet, and the budget stands in the pending list as cpu_budget.
