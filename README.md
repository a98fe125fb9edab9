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
drawn and extracted. The engine here is a first cut that forms the output word with
the nominal taps; its adaptation, and the freeze of the taps through power-down, are
listed in signoff/pending.

## 1 Block diagram

```
            +-----------+    +--------------------+  v1   +-----------+  y1
 vinp ----->| bootstrap |--->| integrator 1       |--+--->| comparator|---+---------> y1
 vinn ----->| switch x2 |    | ota1, cap_array1,  |  |    | 1 (+aux)  |   |
            +-----------+    | sc_switches1       |<-|----+-----------+   | DAC
                             +--------------------+  |         ^  t      |
                                       ^  y1 DAC     |         |         |
                             +--------------------+  |    +-----------+  |  y2
                             | integrator 2       |<-+    | comparator|--|------+--> y2
                             | ota2, cap_array2,  |------>| 2         |  |      |
                             | sc_switches2       |  v2   +-----------+  |      |
                             +--------------------+<----------------------+------+
   clk --> clock_gen (phases, gated by pd)     ibias --> bias (vcmi replica, gated by pd)
   refp, refn --> ref_ladder (vcm, vt levels, opened by pd)
   y1, y2 --> lms_engine (SystemVerilog) --> word[15:0], ready, t, t_en
```

## 2 Results

The figures below come from one `signoff run` of each configuration in signoff/ on this
tree (`make check`), at the four corners of the specification (typ: tt, 1.20 V, 27 C;
slow_hot: ss, 1.08 V, 85 C; slow_cold: ss, 1.08 V, -40 C; fast_hot: ff, 1.32 V, 85 C)
and, where a row asks for it, at fixed-seed mismatch samples at typ. The four cells of
the drawn core (bootstrap_switch, ota1, cap_array1, sc_switches1) are simulated
extracted, with capacitance only, in every bench, and every other cell as its
schematic with estimated wire loads. A row marked open stands in signoff/pending. The
model and the calibrated figures wait for the real-number model, which is not built
yet.

Every row at every corner is given in the table below, from that run.

| Row | Limit | typ | slow_hot | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| density error at +0.5 FS, 256 cycles | at most 0.05 FS | 0.023 | 0.023 | 0.023 | 0.016 | met |
| density error, 4 mismatch samples | at most 0.05 FS | 0.016 to 0.023 | | | | met |
| analog supply power | at most 4 mW at typ | 1.21 mW | | | | met |
| start-up CM error 1 us after the ramp | at most 10 mV | 0.13 | 1.20 | 1.45 | 1.15 | met |
| sampled-value THD, 1.096 MHz, -1 dBFS | at most -70 dBc | -106.0 | -108.5 | -105.7 | -111.5 | met |
| THD, 10 mismatch samples | at most -70 dBc | -107.9 to -104.6 | | | | met |
| first integrator settling to 0.2%, core extracted | at most 5 ns | 5.72 | 5.66 | 5.70 | 5.52 | open |
| largest step of the settling record | at least 0.4 V | 0.477 | 0.426 | 0.466 | 0.484 | met |
| OTA1 differential / CM phase margin | at least 55 deg | 112.1 / 145.9 | 98.0 / 154.9 | 95.8 / 145.5 | 106.0 / 152.4 | met |
| OTA2 differential / CM phase margin | at least 55 deg | 93.4 / 112.8 | 86.7 / 113.1 | 83.8 / 122.3 | 89.0 / 106.7 | met |
| OTA1 DC gain | 22.5 to 23.5 dB | 23.21 | 21.72 | 23.45 | 22.58 | open |
| OTA1 DC gain, 10 mismatch samples | 22.5 to 23.5 dB | 23.10 to 23.33 | | | | met |
| OTA1 DC gain at +/-0.285 V swing (printed only) | | 20.7 | 10.2 | 18.9 | 11.0 | |
| OTA2 DC gain | at least 26 dB | 30.52 | 28.34 | 31.31 | 29.20 | met |
| wake-up from pd release | at most 200 ns | no figure | no figure | no figure | no figure | open |
| power-down current | at most 2 uA at fast_hot | | | | 2.84 uA | open |
| injected t, input referred | at least 138 mV | 167.3 | 167.9 | 168.5 | 169.6 | met |
| injected t, 10 mismatch samples | at least 138 mV | 162.3 to 171.1 | | | | met |
| decisions that miss their period's t | 0 | 0 | 0 | 0 | 0 | met |
| comparator decision at 1 mV | at most 1 ns | 0.40 | 0.71 | 0.96 | 0.25 | met |
| step of v1 that t makes in calibration | at least 135 mV | -1.4 | 2.6 | 15.4 | -0.8 | open |
| input that reaches Cs1 in calibration | at most 0.01 FS | 0.00002 | 0.0003 | 0.0087 | 0.00001 | met |

The injected t at the four corners was read with `signoff sim signoff/modulator.toml
tsize --samples 0` on this tree, since the run above judged its ten samples alone; the
corner row is in the configuration now. The wake-up bench prints no figure at any
corner because no starting state passes its density check after wake-up; a diagnostic
read of the same runs gives 387 to 487 ns. In power-down at fast_hot the blocks draw
the currents below, in uA, from the powercycle bench.

| clock_gen | bias | ref_ladder | bootstrap switches | integrator 1 | comparator 1 | integrator 2 | comparator 2 | ibias pin |
|---|---|---|---|---|---|---|---|---|
| 0.464 | 0.069 | 0.004 | 0.062 | 1.045 | 0.172 | 0.850 | 0.171 | 0.004 |

The drawn core's own configuration, signoff/core.toml, holds the settling row on the
extracted core and reads the same 5.52 to 5.72 ns. The loop and t benches were also
run at the crossings of the ranges (doc/crossings.rst), where OTA1's gain reads 21.5
dB at ff, 1.08 V and 85 C.

## 3 Drawn core

The core is drawn by layout/core.tcl in Magic from the kit's device generators, and
`make layout` writes its cells under build/layout. The table below gives each cell's
area and its checks, from the same run of signoff/core.toml.

| Cell | Area (um2) | DRC | LVS |
|---|---|---|---|
| bootstrap_switch | 1003.4 | no errors | match |
| cap_array1 | 9529.8 | no errors | match |
| sc_switches1 | 5614.2 | no errors | match |
| ota1 | 14762 | no errors | match |

cap_array1 holds the Cs1 and Cf1 units of both sides in a common centroid inside a ring
of dummies. The OTA1 pair, its cascode halves and its loads are each drawn as equal
units in ABBA order, and the rppd load is four equal segments side by side. The layout
is shown in doc/core_layout.png.

![Drawn core](doc/core_layout.png)

## 4 CPU time

The whole sign-off run of `bash .ci/run` on a clean clone of commit 0a619b1 took 55
minutes on 8 cores, about 390 CPU minutes, against the 200 CPU minutes that CI can spend on a machine of 2 cores; this
stands in signoff/pending as cpu_budget. The table below gives the CPU minutes of each
bench in that clean-clone run, read from its run folders, with eight runs side by
side.

| Bench | Runs | CPU minutes a run | CPU minutes |
|---|---|---|---|
| modulator | 8 | 22.0 | 175.6 |
| switch_thd | 14 | 4.9 | 67.9 |
| powercycle | 4 | 16.5 | 66.1 |
| calibration | 4 | 7.1 | 28.3 |
| comparator | 4 | 4.5 | 18.1 |
| integrator (signoff/modulator.toml) | 4 | 3.6 | 14.2 |
| integrator (signoff/core.toml) | 4 | 2.9 | 11.5 |
| loop1 | 14 | 0.3 | 4.6 |
| tsize | 14 | 0.25 | 3.5 |
| loop2 | 4 | 0.3 | 1.1 |
| DRC, LVS and extraction of the core | 1 | 0.9 | 0.9 |
| planted faults | 2 | | 0.6 |

One modulator run at typ with the same settings took 17 CPU minutes with three other
runs beside it, so the figures above, taken with eight side by side, run high.

## 5 Use

The commands below run from the project's root.

| Command | What it does |
|---|---|
| `make check` | builds everything from source, runs the measurement tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make modulator` | netlists the leaf cells and runs the whole modulator at the typical corner |
| `make layout` | draws the core in Magic and writes build/layout |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges and writes doc/crossings.rst, outside CI |

The project needs these tools on the machine: xschem, ngspice, Magic, KLayout,
Verilator, Icarus Verilog, Tcl with tcllib, GNU make, the IHP SG13G2 kit under
$PDK_ROOT, and `signoff`, the sign-off command. Only a last line of SIGNOFF PASS from
`signoff` means signed off. A last line of SIGNOFF OPEN means that everything that
fails stands in signoff/pending.
