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

## 1 Datasheet

The datasheet (doc/datasheet.rst) gives the ports, the operating conditions, every
row of the specification at every corner with the run that made it, the wake-up
time, the power in each mode, the SNDR against input level, the calibration sequence
and the engine's registers. Each design failure met on the way is kept in the design
notes (doc/design_notes.rst), and the faults found in the plan and in the circuit are
kept in the review table (doc/design_review.rst).

## 2 Status

The last CI run (commit db3d5d1, `.ci/run` on a clean clone with an empty HOME)
ended SIGNOFF OPEN for both configurations, so the macro is not signed off. Every row
it misses stands in signoff/pending with its best figure and the attempts made, and the
datasheet gives every figure. The main function, power, THD, phase margins, start-up,
power-down current, t and the comparator meet their rows at every corner, and so do the
model's agreement with the transistors, the engine's logic bench and reset test, and its
flow. The rows below are open.

| Row | Limit | Worst figure | Source |
|---|---|---|---|
| first integrator settling | at most 5 ns | 5.70 ns (typ and slow_cold) | transistors, core extracted |
| wake-up | at most 200 ns | 212 ns at typ, no figure at the other corners | transistors, core extracted |
| OTA1 DC gain (project window) | 22.5 to 23.5 dB | 21.82 dB (fast_hot) | core extracted |
| calibrated peak SNDR | at least 62 dB | 59.41 dB (fast_hot) | model |
| gain from calibration | at least 8 dB | 6.64 dB (slow_cold) | model |

The whole sign-off run also exceeds its CPU budget (section 4).

## 3 Drawn core

The core is drawn by layout/core.tcl in Magic from the kit's device generators, and
`make layout` writes its cells under build/layout. The table below gives each cell's
area and its checks, from the same run of signoff/core.toml.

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

## 4 CPU time

The CI run of section 2 took 78 minutes on 8 cores, about 480 CPU minutes, and exited 0.
That is over the 200 CPU minutes that CI can spend on a machine of 2 cores, and stands in
signoff/pending as cpu_budget. The table below gives the CPU minutes of each bench in
that run, read from its run folders (wall time of each run with runs on every core, and
for the flow, which runs two threads, its CPU time from a run of its own).

| Bench | Runs | CPU minutes a run | CPU minutes |
|---|---|---|---|
| agreement | 4 | 45.9 | 183.7 |
| modulator | 8 | 14.5 | 115.6 |
| powercycle | 4 | 11.2 | 44.8 |
| flow (two threads, 25.4 minutes of wall time) | 1 | 42 | 42 |
| calibration | 4 | 7.6 | 30.3 |
| model | 4 | 5.6 | 22.4 |
| comparator | 4 | 3.9 | 15.4 |
| switch_thd | 14 | 0.7 | 10.3 |
| integrator (signoff/modulator.toml) | 4 | 2.6 | 10.2 |
| integrator (signoff/core.toml) | 4 | 2.5 | 9.8 |
| tsize | 14 | 0.3 | 4.0 |
| loop1 | 14 | 0.2 | 2.3 |
| loop2 | 4 | 0.4 | 1.5 |
| logic | 1 | 0.8 | 0.8 |
| ratios | 4 | under 0.1 | under 0.1 |
| DRC, LVS and extraction of the core | 1 | 0.5 | 0.5 |
| planted faults | 5 | | 1.2 |

## 5 Use

The commands below run from the project's root.

| Command | What it does |
|---|---|
| `make check` | builds everything from source, runs the measurement tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make modulator` | netlists the leaf cells and runs the whole modulator at the typical corner |
| `make layout` | draws the core in Magic and writes build/layout |
| `make pex` | extracts the drawn core with each transistor's fingers merged and writes build/pex |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges and writes doc/crossings.rst, outside CI |
| `make logic` | lints the engine and runs its logic bench and reset test |
| `make model` | builds the model with the engine's RTL in Verilator, which the model and agreement benches run |
| `make flow` | runs the kit's stock OpenROAD flow on the engine and writes build/flow |
| `make windows` | runs the model at the corners of the OTA gain windows with three seeds each, outside CI |
| `make plots` | writes the datasheet's curves, the picture of the core and its results table from the last sign-off run, outside CI |

The project needs these tools on the machine: xschem, ngspice, Magic, KLayout,
Verilator with a C++ compiler, Icarus Verilog, Yosys with its built-in slang front
end, OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, Tcl with tcllib, GNU
make, GNU time, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off
command. `make plots` also needs Python 3 with matplotlib and numpy, which the
distribution's python3-matplotlib package gives. Only a last line of SIGNOFF PASS from
`signoff` means signed off. A last line of SIGNOFF OPEN means that everything that
fails stands in signoff/pending.
