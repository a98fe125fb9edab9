# golden-mash

golden-mash is a 1-1 cascade (MASH) discrete-time delta-sigma modulator hard macro on IHP
SG13G2 for the receive chain of a radio. It digitises a 1.25 MHz channel at 80 MS/s
(OSR 32) from a 1.2 Vpp differential input, and is powered from 1.08 to 1.32 V over -40 to
85 C. Both integrators use single-stage OTAs of low gain (about 23 dB in stage 1), whose
leak is left in the analog loop and cancelled digitally. A sign-data LMS engine adds a
pseudo-random sequence at the first comparator through an auxiliary input pair and adapts
an 8-tap FIR on the second-stage bitstream, so that the digital filters match the leaky
analog transfer functions. The macro can be powered down, and a wake reset in the clock
generator puts every capacitor back on its operating charge for eight clock periods
after pd falls. The core (both bootstrapped switches and the first integrator) is
drawn and extracted. A real-number SystemVerilog model, whose parameters come from
block runs at each corner, runs the engine's RTL through calibration and an
input-level sweep, and is compared with the transistors.

## 1 Block diagram

The block diagram below shows the signal path, as in section 1 of the datasheet.

```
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
```

## 2 Results

The CI run of commit d25e363 (`.ci/run` on a clean clone with an empty HOME) ended
SIGNOFF PASS for the drawn core (signoff/core.toml) and SIGNOFF OPEN for the macro
(signoff/modulator.toml), so the macro is not signed off. The table below gives each
row of the specification from that run, with its limit, its worst figure over the
corners typ, slow_hot, slow_cold and fast_hot (or over the mismatch samples at typ),
whether it is met, and what was simulated. A row that names one corner is run at that
corner alone, and the engine's rows are run once, since no transistor corner bears on
them.

| Row | Quantity | Limit | Worst figure | Met | Source |
|---|---|---|---|---|---|
| density_typ | first-stage density error at half-scale DC, 256 cycles, at typ | at most 0.05 FS | 0.0156 FS | yes | transistors, core extracted |
| density | the same at every corner | at most 0.05 FS | 0.0234 FS (slow_hot, slow_cold, fast_hot) | yes | transistors, core extracted |
| density_mismatch | the same in 4 mismatch samples | at most 0.05 FS | 0.0234 FS | yes | transistors, core extracted |
| power | analog supply power in operation, at typ | at most 4.0 mW | 1.84 mW | yes | transistors, core extracted |
| thd | sampled-value THD, 1.1 MHz at -1 dBFS, switch pair into 0.4 pF per side | at most -70 dBc | -100.2 dBc (slow_cold) | yes | core extracted |
| thd_mismatch | the same in 10 mismatch samples | at most -70 dBc | -107.8 dBc | yes | core extracted |
| settling | first integrator settles within 0.2% of its own final value | at most 5.0 ns | 4.50 ns (slow_cold) | yes | core extracted |
| ota1_phase_margin | first OTA differential loop phase margin | at least 55 deg | 109.0 deg (fast_hot) | yes | core extracted |
| cmfb1_phase_margin | first integrator common-mode loop phase margin | at least 55 deg | 147.5 deg (slow_cold) | yes | core extracted |
| ota2_phase_margin | second OTA differential loop phase margin | at least 55 deg | 83.79 deg (slow_cold) | yes | schematic |
| cmfb2_phase_margin | second integrator common-mode loop phase margin | at least 55 deg | 107.1 deg (fast_hot) | yes | schematic |
| wakeup | power-down release to first-integrator output CM within 10 mV of final | at most 200 ns | about 375 ns (typ, wake-up curve), 287 ns (slow_cold, slowest state that printed), none at slow_hot and fast_hot, where the density gate withheld it | no, missed | transistors, core extracted |
| startup | first-integrator output CM error 1 us after the supply ramp from 0 V, modulator running | at most 10 mV | 1.87 mV (slow_cold) | yes | transistors, core extracted |
| powerdown_current | analog supply current in power-down, clock running, at fast_hot | at most 2.0 uA | 1.37 uA | yes | transistors, core extracted |
| sndr_cal | peak SNDR after calibration, model with sampled kT/C noise | at least 62 dB | 62.05 dB (fast_hot) | yes | model |
| sndr_gain | peak SNDR raised by calibration, same run | at least 8 dB | 9.14 dB (typ) | yes | model |
| sndr_cal_stretch | peak SNDR after calibration, stretch | at least 65 dB | as sndr_cal | no, stretch row | model |
| sfdr | SFDR after calibration at -1 dBFS, stretch | at least 75 dBc | 71.18 dBc (slow_hot) | no, stretch row | model |
| model_agreement | model against transistors, first-stage density at -0.5, 0 and 0.5 FS | at most 0.02 FS | 0.0078 FS (every corner) | yes | transistors, core extracted, and model |
| logic_bench | failed checks of the engine's self-checking bench around the model | at most 0 checks | 0 checks | yes | RTL |
| logic_reset | outputs unknown after reset in Icarus | at most 0 outputs | 0 outputs | yes | RTL |
| setup_slack | worst setup slack at the slow and fast library corners with 5% derate | at least 0 ns | 1.19 ns | yes | routed engine |
| hold_slack | worst hold slack at the slow and fast library corners with 5% derate | at least 0 ns | 0.091 ns | yes | routed engine |
| route_violations | violations left after detailed routing | at most 0 markers | 0 markers | yes | routed engine |
| settling of the core configuration | first integrator of the drawn cells alone, on bench sources | at most 5.0 ns | 4.29 ns (slow_hot) | yes | core extracted |

"Transistors, core extracted" means the whole analog macro with the four drawn cells
taken from their extraction and every other cell as its schematic. "Core extracted"
means a block bench whose drawn cells are taken from their extraction, and "schematic"
one that runs from the schematics alone. "Model" means the real-number model with the
parameters that its block runs gave at that corner, and "RTL" and "routed engine" mean
the engine's RTL and its stock OpenROAD flow.

The wake-up row is missed. The first-integrator output common mode returns to its band
about 375 ns after pd falls at typ, and 287 ns at slow_cold from the slowest starting
state that printed, against 200 ns. At slow_hot and fast_hot the density gate withheld
the figure, since the segments after wake-up hold too few decisions to judge (the
datasheet, section 5).

The calibrated SNDR holds at every corner, by 0.05 dB at fast_hot. Of the rows that
the project adds, which the datasheet gives in section 4, four are open: the OTA1 gain
window (20.60 dB at slow_hot and 22.03 dB at slow_cold against 20.7 to
21.7 dB, and one mismatch sample at 21.73 dB), the OTA1 gain drop at the 0 dBFS swing
(up to 6.73 dB at fast_hot against 1 dB), and the step that t makes on v1 (125.3 mV at
slow_hot against 135 mV). Every row that is not met stands in the sign-off pending list
with its best figure and the attempts made. The whole of CI went over its CPU budget
in the run of 3cd8848, with the decks that stayed within it in the run of d25e363
(section 5).

## 3 Documents

The documents below, under doc, hold what this file leaves out.

| Document | What it holds |
|---|---|
| golden-mash 1-1 MASH delta-sigma modulator (the datasheet) | the ports, the operating conditions, every row at every corner with the run that made it, the wake-up time of each starting state, the power in each mode, the SNDR against input level, the calibration sequence and the engine's registers |
| golden-mash design notes | each design failure met on the way, with its cause and fix |
| golden-mash design review of the plan | the faults found in the plan and in the circuit |
| golden-mash crossings of the ranges | each block's shortest bench at the crossings of the ranges, run outside CI |

## 4 Drawn core

The core is drawn by layout/core.tcl in Magic from the kit's device generators, and
`make layout` writes its cells under build/layout. The table below gives each cell's
area and its checks, from the CI run of section 2 (signoff/core.toml).

| Cell | Area (um2) | DRC | LVS |
|---|---|---|---|
| bootstrap_switch | 1003.4 | no errors | match |
| cap_array1 | 9529.8 | no errors | match |
| sc_switches1 | 9516.3 | no errors | match |
| ota1 | 6327.8 | no errors | match |

Every bench simulates these cells from the project's own extraction, which `make pex`
writes under build/pex. layout/extract.tcl extracts each cell flat in Magic with the
sign-off command's settings, and scripts/merge_fingers.tcl joins the fingers of each
transistor into one device of the schematic's form (W summed, ng counted) and gives
inner nets their schematic names. signoff checks that this netlist matches the
schematic and holds Magic's capacitance. The whole macro then holds 565 MOS devices.

cap_array1 holds the Cs1 and Cf1 units of both sides in a common centroid inside a ring
of dummies. OTA1 stands beside it in tiers: the pair in ABBA order with the tail, and
the loads in ABBA order with the rppd load of eight equal segments, in one short
channel, with the bias, switch and capacitor tiers above. sc_switches1 holds each
boosted transfer switch beside its bootstrap circuit and capacitor. The layout is
shown in doc/core_layout.png.

![Drawn core](doc/core_layout.png)

## 5 CPU time

The CI run of commit 3cd8848 (`.ci/run` on a clean clone beside the shared lock, with an
empty HOME) took 48.0 minutes on a machine of 8 cores and exited 0 with the verdicts of
section 2. GNU time (`/usr/bin/time bash .ci/run`) read 16,971 s of user time and 82 s
of system time, 284.2 CPU minutes for the whole of .ci/run, over the 200 CPU minutes
that CI can spend on a machine of 2 cores. The budget stands in the pending list as
cpu_budget.

The table below gives the CPU minutes of each bench in that run, beside those of the CI
run of d25e363, which ran the same decks in 84.5 CPU minutes (5,005 s of user time and
63 s of system time). Each run of a bench is timed from the first to the last file
written in its run folder, since signoff keeps one single-threaded run on each core.
The flow runs two threads, and its figure is the sum of the CPU times that the flow
prints for its steps. In the run of 3cd8848 the benches and the planted faults add up
to about 287 CPU minutes, a little more than GNU time reads, since a run's first and
last files also bracket its waiting.

| Bench | Runs | CPU minutes a run | CPU minutes | CPU minutes in the run of d25e363 |
|---|---|---|---|---|
| agreement | 4 | 30.0 | 120.0 | 28.1 |
| modulator | 8 | 8.7 | 69.3 | 16.8 |
| powercycle | 4 | 6.2 | 24.8 | 4.8 |
| flow (two threads, 11.3 minutes of wall time) | 1 | 17.7 | 17.7 | 15.4 |
| calibration | 4 | 3.9 | 15.4 | 3.0 |
| model | 4 | 3.3 | 13.0 | 6.9 |
| switch_thd | 14 | 0.5 | 6.8 | 1.6 |
| comparator | 4 | 1.6 | 6.4 | 1.3 |
| integrator (signoff/modulator.toml) | 4 | 1.2 | 4.8 | 1.0 |
| loop1 | 14 | 0.2 | 2.7 | 1.3 |
| tsize | 14 | 0.1 | 2.0 | 0.8 |
| integrator (signoff/core.toml) | 4 | 0.3 | 1.2 | 0.4 |
| loop2 | 4 | 0.2 | 0.9 | 0.3 |
| logic | 1 | 0.3 | 0.3 | 0.3 |
| planted faults | 5 | | 1.2 | 1.2 |
| ratios | 4 | under 0.1 | under 0.1 | under 0.1 |

The cause of the longer run is not isolated (design note 1.73).

## 6 Use

The commands below run from the project's root.

| Command | What it does |
|---|---|
| `make check` | builds everything from source, runs the measurement tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make modulator` | netlists the leaf cells, draws and extracts the core, and runs the whole modulator at the typical corner |
| `make layout` | draws the core in Magic and writes build/layout |
| `make pex` | extracts the drawn core with each transistor's fingers merged and writes build/pex |
| `make crossings` | netlists the leaf cells, draws and extracts the core, runs each block's shortest bench at the crossings of the ranges and writes the crossings record, outside CI |
| `make logic` | lints the engine and runs its logic bench and reset test |
| `make model` | builds the model with the engine's RTL in Verilator, which the model and agreement benches run |
| `make flow` | runs the kit's stock OpenROAD flow on the engine and writes build/flow |
| `make windows` | netlists the leaf cells, draws and extracts the core, builds the model, and runs the model at the corners of the OTA gain windows with three seeds each, outside CI |
| `make losses` | netlists the leaf cells, draws and extracts the core, builds the model, and runs the model bench at each corner with each loss removed alone and all removed, with C2b/C2a as drawn and matched to g1, JOBS runs at once, outside CI (the loss table of design note 1.60) |
| `make plots` | writes the datasheet's curves, the picture of the core and its results table from the last sign-off run, outside CI |

The project needs these tools on the machine: xschem, ngspice, Magic, KLayout,
Verilator with a C++ compiler, Icarus Verilog, Yosys with its built-in slang front
end, OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, Tcl with tcllib, GNU
make, GNU time, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off
command. `make plots` also needs Python 3 with matplotlib and numpy, which the
distribution's python3-matplotlib package gives. Only a last line of SIGNOFF PASS from
`signoff` means signed off. A last line of SIGNOFF OPEN means that everything that
fails stands in signoff/pending.
