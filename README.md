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

The CI run of commit 3678086 (`.ci/run` on a clean clone with an empty HOME) ended
SIGNOFF OPEN for both configurations, so the macro is not signed off. The table below
gives each row of the specification from that run, with its limit, its worst figure
over the corners typ, slow_hot, slow_cold and fast_hot (or over the mismatch samples
at typ), whether it is met, and what was simulated. A row that names one corner is run
at that corner alone, and the engine's rows are run once, since no transistor corner
bears on them.

| Row | Quantity | Limit | Worst figure | Met | Source |
|---|---|---|---|---|---|
| density_typ | first-stage density error at half-scale DC, 256 cycles, at typ | at most 0.05 FS | 0.0234 FS | yes | transistors, core extracted |
| density | the same at every corner | at most 0.05 FS | as density_typ, reached at slow_hot and slow_cold too | yes | transistors, core extracted |
| density_mismatch | the same in 4 mismatch samples | at most 0.05 FS | 0.0234 FS | yes | transistors, core extracted |
| power | analog supply power in operation, at typ | at most 4.0 mW | 1.22 mW | yes | transistors, core extracted |
| thd | sampled-value THD, 1.1 MHz at -1 dBFS, switch pair into 0.4 pF per side | at most -70 dBc | -103.4 dBc (slow_cold) | yes | core extracted |
| thd_mismatch | the same in 10 mismatch samples | at most -70 dBc | -105.4 dBc | yes | core extracted |
| settling | first integrator settles within 0.2% of its own final value | at most 5.0 ns | 5.70 ns (typ and slow_cold) | no | core extracted |
| ota1_phase_margin | first OTA differential loop phase margin | at least 55 deg | 93.03 deg (slow_cold) | yes | core extracted |
| cmfb1_phase_margin | first integrator common-mode loop phase margin | at least 55 deg | 137.6 deg (typ) | yes | core extracted |
| ota2_phase_margin | second OTA differential loop phase margin | at least 55 deg | 83.79 deg (slow_cold) | yes | schematic |
| cmfb2_phase_margin | second integrator common-mode loop phase margin | at least 55 deg | 106.7 deg (fast_hot) | yes | schematic |
| wakeup | power-down release to first-integrator output CM within 10 mV of final | at most 200 ns | no figure at any corner | no figure | transistors, core extracted |
| startup | first-integrator output CM error 1 us after the supply ramp from 0 V, modulator running | at most 10 mV | 7.06 mV (typ) | yes | transistors, core extracted |
| powerdown_current | analog supply current in power-down, clock running, at fast_hot | at most 2.0 uA | 1.51 uA | yes | transistors, core extracted |
| sndr_cal | peak SNDR after calibration, model with sampled kT/C noise | at least 62 dB | 59.20 dB (fast_hot), met at slow_cold only | no | model |
| sndr_gain | peak SNDR raised by calibration, same run | at least 8 dB | 7.35 dB (typ), met at slow_hot only | no | model |
| sndr_cal_stretch | peak SNDR after calibration, stretch | at least 65 dB | as sndr_cal | no, stretch row | model |
| sfdr | SFDR after calibration at -1 dBFS, stretch | at least 75 dBc | 62.40 dBc (fast_hot) | no, stretch row | model |
| model_agreement | model against transistors, first-stage density at -0.5, 0 and 0.5 FS | at most 0.02 FS | 0.0156 FS (every corner) | yes | transistors, core extracted, and model |
| logic_bench | failed checks of the engine's self-checking bench around the model | at most 0 checks | 0 checks | yes | RTL |
| logic_reset | outputs unknown after reset in Icarus | at most 0 outputs | 0 outputs | yes | RTL |
| setup_slack | worst setup slack at the slow and fast library corners with 5% derate | at least 0 ns | 1.19 ns | yes | routed engine |
| hold_slack | worst hold slack at the slow and fast library corners with 5% derate | at least 0 ns | 0.091 ns | yes | routed engine |
| route_violations | violations left after detailed routing | at most 0 markers | 0 markers | yes | routed engine |
| settling of the core configuration | first integrator with the drawn switch pair settles within 0.2% of its own final value | at most 5.0 ns | as settling | no | core extracted |

"Transistors, core extracted" means the whole analog macro with the four drawn cells
taken from their extraction and every other cell as its schematic. "Core extracted"
means a block bench whose drawn cells are taken from their extraction, and "schematic"
one that runs from the schematics alone. "Model" means the real-number model with the
parameters that its block runs gave at that corner, and "RTL" and "routed engine" mean
the engine's RTL and its stock OpenROAD flow.

The sign-off results hold no wake-up figure at any corner. The powercycle bench of the
same run read 212 ns at typ from its slowest starting state, and at the other corners
one starting state or more printed none (the datasheet, section 5). The rows that the
project adds, which the datasheet gives in section 4, are met as well, apart from the
OTA1 DC gain window of 22.5 to 23.5 dB, whose worst figure is 21.82 dB at fast_hot.
Every row that is not met stands in the sign-off pending list with its best figure and
the attempts made. The whole of CI stays within its CPU budget (section 5).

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
| sc_switches1 | 5614.2 | no errors | match |
| ota1 | 13644 | no errors | match |

Every bench simulates these cells from the project's own extraction, which `make pex`
writes under build/pex. layout/extract.tcl extracts each cell flat in Magic with the
sign-off command's settings, and scripts/merge_fingers.tcl joins the fingers of each
transistor into one device of the schematic's form (W summed, ng counted) and gives
inner nets their schematic names. signoff checks that this netlist matches the
schematic and holds Magic's capacitance. The whole macro then holds 472 MOS devices
where Magic's netlist of one device a finger held 701.

cap_array1 holds the Cs1 and Cf1 units of both sides in a common centroid inside a ring
of dummies. The OTA1 pair, its cascode halves and its loads are each drawn as equal
units in ABBA order, and the rppd load is four equal segments side by side. The layout
is shown in doc/core_layout.png.

![Drawn core](doc/core_layout.png)

## 5 CPU time

The CI run of section 2 took 18.5 minutes on a machine of 8 cores and exited 0. GNU time
(`/usr/bin/time -v bash .ci/run`) read 5,725 s of user time and 81 s of system time,
96.8 CPU minutes for the whole of .ci/run, against the 200 CPU minutes that CI can spend
on a machine of 2 cores. The table below gives the CPU minutes of each bench in that
run. Each run of a bench is timed from the first to the last file written in its run
folder, since signoff keeps one single-threaded run on each core. The flow runs two
threads, and its figure is the sum of the CPU times that the flow prints for its steps.
The benches add up to about 95 CPU minutes, and the builds and the measurement tests
take the rest. A second run of .ci/run on a clean clone of commit fa14213, whose
changes after 3678086 are documents alone, gave the same verdicts and figures in 12.0
minutes and 60.5 CPU minutes (3,578 s of user time and 53 s of system time). The
bench table comes from the first run, and the spread between the two runs is the
machine's.

| Bench | Runs | CPU minutes a run | CPU minutes |
|---|---|---|---|
| agreement | 4 | 6.6 | 26.6 |
| flow (two threads, 11.5 minutes of wall time) | 1 | 19.5 | 19.5 |
| modulator | 8 | 2.3 | 18.5 |
| model | 4 | 2.2 | 8.9 |
| powercycle | 4 | 1.4 | 5.8 |
| calibration | 4 | 1.0 | 4.1 |
| switch_thd | 14 | 0.2 | 3.1 |
| comparator | 4 | 0.5 | 1.8 |
| integrator (signoff/core.toml) | 4 | 0.4 | 1.5 |
| planted faults | 5 | | 1.5 |
| integrator (signoff/modulator.toml) | 4 | 0.3 | 1.3 |
| tsize | 14 | under 0.1 | 1.1 |
| loop1 | 14 | under 0.1 | 0.8 |
| loop2 | 4 | 0.2 | 0.7 |
| logic | 1 | 0.4 | 0.4 |
| ratios | 4 | under 0.1 | under 0.1 |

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
