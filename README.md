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

The figures below come from the CI run of commit 77073d0, `bash .ci/run` on a clean
clone with an empty HOME, which runs `make check` and so one `signoff run` of each
configuration in signoff/, at the four corners of the specification (typ: tt, 1.20 V, 27 C;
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
| analog supply power | at most 4 mW at typ | 1.22 mW | | | | met |
| start-up CM error 1 us after the ramp | at most 10 mV | 7.06 | 1.68 | 3.77 | 3.76 | met |
| sampled-value THD, 1.096 MHz, -1 dBFS | at most -70 dBc | -107.1 | -109.6 | -103.4 | -112.5 | met |
| THD, 10 mismatch samples | at most -70 dBc | -108.6 to -105.4 | | | | met |
| first integrator settling to 0.2%, core extracted | at most 5 ns | 5.70 | 5.65 | 5.70 | 5.34 | open |
| largest step of the settling record | at least 0.4 V | 0.510 | 0.481 | 0.461 | 0.488 | met |
| OTA1 differential / CM phase margin | at least 55 deg | 112.6 / 137.6 | 96.3 / 148.7 | 93.0 / 141.3 | 106.6 / 143.8 | met |
| OTA2 differential / CM phase margin | at least 55 deg | 93.4 / 112.8 | 86.7 / 113.2 | 83.8 / 122.3 | 89.1 / 106.7 | met |
| OTA1 DC gain | 22.5 to 23.5 dB | 23.19 | 21.88 | 23.55 | 21.82 | open |
| OTA1 DC gain, 10 mismatch samples | 22.5 to 23.5 dB | 23.09 to 23.27 | | | | met |
| OTA1 DC gain at +/-0.285 V swing (printed only) | | 16.5 | 9.4 | 21.7 | 5.7 | |
| OTA2 DC gain | at least 26 dB | 30.53 | 28.43 | 31.36 | 29.08 | met |
| wake-up from pd release | at most 200 ns | 212 | no figure | no figure | no figure | open |
| power-down current | at most 2 uA at fast_hot | | | | 1.51 uA | met |
| injected t, input referred | at least 138 mV | 167.3 | 167.9 | 168.5 | 169.6 | met |
| injected t, 10 mismatch samples | at least 138 mV | 162.3 to 171.1 | | | | met |
| decisions that miss their period's t | 0 | 0 | 0 | 0 | 0 | met |
| comparator decision at 1 mV | at most 1 ns | 0.41 | 0.72 | 0.97 | 0.25 | met |
| step of v1 that t makes in calibration | at least 135 mV | 149.2 | 162.5 | 154.1 | 152.4 | met |
| input that reaches Cs1 in calibration | at most 0.01 FS | 0.0002 | 0.0036 | 0.0016 | 0.0003 | met |

The wake-up bench prints no figure at slow_hot, slow_cold and fast_hot, because its
density gate reads only 11 to 23 decisions after wake-up, where one decision is 0.0625
FS against the 0.05 FS it allows (design note 1.46). In power-down at fast_hot the
blocks draw the currents below, in uA, from the powercycle bench.

| clock_gen | bias | ref_ladder | bootstrap switches | integrator 1 | comparator 1 | integrator 2 | comparator 2 | ibias pin |
|---|---|---|---|---|---|---|---|---|
| 0.460 | 0.069 | 0.004 | 0.062 | 0.414 | 0.172 | 0.156 | 0.171 | 0.004 |

The drawn core's own configuration, signoff/core.toml, holds the settling row on the
extracted core and reads the same 5.34 to 5.70 ns. Every block bench was also run once
at the three crossings of the ranges with `make crossings` (doc/crossings.rst). Every
row holds there except two that are open at the corners as well: OTA1's gain reads
21.22 dB at ff, 1.08 V and 85 C, and settling reads 5.43 to 5.76 ns.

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

The same CI run took 34 minutes on 8 cores, about 240 CPU minutes, and exited 0. That
is over the 200 CPU minutes that CI can spend on a machine of 2 cores, and stands in
signoff/pending as cpu_budget. The table below gives the CPU minutes of each bench in
that run, read from its run folders, with eight runs side by side.

| Bench | Runs | CPU minutes a run | CPU minutes |
|---|---|---|---|
| modulator | 8 | 14.5 | 116.3 |
| powercycle | 4 | 11.2 | 44.9 |
| calibration | 4 | 7.0 | 28.2 |
| comparator | 4 | 3.5 | 13.8 |
| switch_thd | 14 | 0.7 | 9.9 |
| integrator (signoff/modulator.toml) | 4 | 2.4 | 9.7 |
| integrator (signoff/core.toml) | 4 | 1.9 | 7.8 |
| tsize | 14 | 0.2 | 3.4 |
| loop1 | 14 | 0.1 | 2.1 |
| loop2 | 4 | 0.3 | 1.4 |
| DRC, LVS and extraction of the core | 1 | 0.5 | 0.5 |
| planted faults | 2 | | 0.7 |

## 5 Use

The commands below run from the project's root.

| Command | What it does |
|---|---|
| `make check` | builds everything from source, runs the measurement tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make modulator` | netlists the leaf cells and runs the whole modulator at the typical corner |
| `make layout` | draws the core in Magic and writes build/layout |
| `make pex` | extracts the drawn core with each transistor's fingers merged and writes build/pex |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges and writes doc/crossings.rst, outside CI |

The project needs these tools on the machine: xschem, ngspice, Magic, KLayout,
Verilator, Icarus Verilog, Tcl with tcllib, GNU make, the IHP SG13G2 kit under
$PDK_ROOT, and `signoff`, the sign-off command. Only a last line of SIGNOFF PASS from
`signoff` means signed off. A last line of SIGNOFF OPEN means that everything that
fails stands in signoff/pending.
