# =============================================================================
# model_test.tcl    known-answer tests of the model and agreement scripts
# =============================================================================
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts agreement.tcl]
source [file join $root tests check.tcl]

set cases [file join $root tests cases]

# -----------------------------------------------------------------------------
# Numbers and printed figures
# -----------------------------------------------------------------------------
check number_femto  [near [model::spice_number 0.58964f] 0.58964e-15 1e-24]
check number_micro  [near [model::spice_number 8.11u] 8.11e-6 1e-15]
check number_meg    [near [model::spice_number 10meg] 1e7 1e-3]
check number_plain  [near [model::spice_number 1.5e-15] 1.5e-15 1e-24]
check number_garbled [fails {model::spice_number f0.5} "*not a SPICE number"]

set printed [model::printed "beta = 0.45\nnoise\n dc_gain_db = 2.3e+01\nbeta = 0.5\nname = text\n"]
check printed_last_value [expr {[dict get $printed beta] == 0.5}]
check printed_exponent   [near [dict get $printed dc_gain_db] 23.0 1e-9]
check printed_skips_text [expr {![dict exists $printed name]}]
check need_missing [fails {model::need $printed {beta pm_diff_deg} loop1} "loop1 printed no pm_diff_deg"]

# -----------------------------------------------------------------------------
# Capacitor ratios
# -----------------------------------------------------------------------------
# Cs is 4 units of 10 x 10 um with 20 fF of wire beside it, Cf 8 units on the
# p side and 7 on the n side; units are 1.5 fF/um2 plus 40 aF/um of edge.
set unit [expr {1.5e-15 * 100 + 40e-18 * 40}]
set netlist [file join $cases model_caps.spice]
set pairs [model::capacitors $netlist cap_array1 1.5e-15]
check cs_with_wire [near [model::between $pairs ap bp] [expr {4 * $unit + 20e-15}] 1e-20] \
    [model::between $pairs ap bp]
check cf_p_side    [near [model::between $pairs sp v1p] [expr {8 * $unit}] 1e-20]
check cf_n_side    [near [model::between $pairs sn v1n] [expr {7 * $unit}] 1e-20]
check cs_multiplied [near [model::between $pairs an bn] [expr {4 * $unit}] 1e-20]
check pair_either_order [near [model::between $pairs bp ap] [model::between $pairs ap bp] 1e-24]
check cap_area_scales [near [model::between [model::capacitors $netlist cap_array1 3e-15] sp v1p] \
    [expr {8 * ($unit + 150e-15)}] 1e-20]
check no_such_cell [fails {model::capacitors $netlist cap_array9 1.5e-15} "*no subcircuit cap_array9"]
check no_such_pair [fails {model::between $pairs ap v1n} "no capacitor between ap and v1n"]
check other_cell_ignored [expr {![dict exists $pairs [lsort {xap b2p}]]}]

# Both stages' ratios through a header that names a capacitor corner of
# 1.5 fF/um2, as the corner headers name the kit's cornerCAP.lib
set kit [scratch]
write [file join $kit cornerCAP.lib] ".lib cap_typ\n.param cap_carea = 1.5E-15\n.endl cap_typ\n"
write [file join $kit header.spice] ".lib [file join $kit cornerCAP.lib] cap_typ\n"
set env(SIGNOFF_HEADER) [file join $kit header.spice]
set ratios [model::ratios [file join $cases model_ratios.spice]]
check c2b_over_c2a [near [dict get $ratios r2b_over_r2a] [expr {3.0 / 7.0}] 1e-9] [dict get $ratios r2b_over_r2a]
check r2a_units    [near [dict get $ratios r2a] [expr {7.0 / 48.0}] 1e-9] [dict get $ratios r2a]
check r2b_units    [near [dict get $ratios r2b] [expr {1.0 / 16.0}] 1e-9] [dict get $ratios r2b]
check r2d_units    [near [dict get $ratios r2d] [expr {1.0 / 16.0}] 1e-9] [dict get $ratios r2d]
check r1_units     [near [dict get $ratios r1] 0.5 1e-9] [dict get $ratios r1]
check c2b_missing  [fails {model::ratios [file join $cases model_ratios_no_c2b.spice]} \
    "no capacitor between b2p and xbp"]

# The ratios bench's command prints the figure, and fails with no C2b
set bench [file join $root scripts model_bench.tcl]
set env(SIGNOFF_NETLIST) [file join $cases model_ratios.spice]
set status [catch {exec tclsh $bench ratios 2>@1} printed]
check ratios_printed [expr {$status == 0 && [regexp -line {^r2b_over_r2a = 0\.428571$} $printed]}] $printed
set env(SIGNOFF_NETLIST) [file join $cases model_ratios_no_c2b.spice]
set status [catch {exec tclsh $bench ratios 2>@1} printed]
check ratios_fails_no_c2b [expr {$status != 0 && [string match "*no capacitor between b2p and xbp*" $printed]}] $printed
unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)

# -----------------------------------------------------------------------------
# Measured lag against the engine's
# -----------------------------------------------------------------------------
set rtl "    localparam int ORDER = 8;\n    localparam int LAG   = 2;\n"
check lag_agrees [expr {[model::check_lag "lag_y2 1\nlag_word 3\n" $rtl] == 3}]
check lag_one_short [fails {model::check_lag "lag_word 2\n" $rtl} "*2 periods after its decision, but the engine's LAG is 2"]
check lag_one_long [fails {model::check_lag "lag_word 4\n" $rtl} "*4 periods after*"]
check lag_missing [fails {model::check_lag "lag_y2 1\n" $rtl} "the model run wrote no lag_word"]
check lag_no_engine [fails {model::check_lag "lag_word 3\n" "module x;"} "the engine holds no localparam LAG"]

# -----------------------------------------------------------------------------
# Bench figures: worst tone, peak level
# -----------------------------------------------------------------------------
proc sweep_results {high_cal low_cal high_nominal low_nominal} {
    set results [dict create]
    foreach tone {bin_high bin_low} cal [list $high_cal $low_cal] nominal [list $high_nominal $low_nominal] {
        foreach level {-2.0 -1.0} value $cal {
            dict set results $tone cal $level [dict create sndr_db $value sfdr_dbc [expr {$value + 10}]]
        }
        foreach level {-2.0 -1.0} value $nominal {
            dict set results $tone nominal $level [dict create sndr_db $value sfdr_dbc 0]
        }
    }
    return $results
}

set figures [model::bench_figures [sweep_results {62.5 61.0} {61.8 62.1} {53.0 53.9} {52.0 51.5}] -1.0]
check cal_worst_tone_low   [near [dict get $figures sndr_cal_db] 62.1 1e-9] $figures
check uncal_worst_tone_low [near [dict get $figures sndr_uncal_db] 52.0 1e-9] $figures
check gain_worst_tone      [near [dict get $figures sndr_gain_db] 8.6 1e-9] $figures
check sfdr_at_level        [near [dict get $figures sfdr_dbc] 71.0 1e-9] $figures
set figures [model::bench_figures [sweep_results {61.8 62.1} {62.5 61.0} {52.0 51.5} {53.0 53.9}] -1.0]
check cal_worst_tone_high  [near [dict get $figures sndr_cal_db] 62.1 1e-9] $figures
check gain_worst_other     [near [dict get $figures sndr_gain_db] 8.6 1e-9] $figures
check sfdr_level_missing [fails {model::bench_figures [sweep_results {62 61} {62 61} {53 52} {53 52}] -0.5} \
    "no record at -0.5 dBFS*"]

# -----------------------------------------------------------------------------
# Peak levels
# -----------------------------------------------------------------------------
proc level_results {values} {
    set results [dict create]
    foreach level {-1.0 -0.75 -0.5} value $values {
        dict set results bin_high cal $level [dict create sndr_db $value sfdr_dbc 70]
        dict set results bin_low cal $level [dict create sndr_db [expr {$value - 1}] sfdr_dbc 70]
        dict set results bin_high nominal $level [dict create sndr_db [expr {$value - 8}] sfdr_dbc 60]
        dict set results bin_low nominal $level [dict create sndr_db [expr {$value - 9}] sfdr_dbc 60]
    }
    return $results
}
set figures [model::bench_figures [level_results {61.0 62.5 61.9}] -1.0]
check peak_level_inside [near [dict get $figures peak_cal_high_dbfs] -0.75 1e-9] $figures
check peak_value_inside [near [dict get $figures peak_cal_high_db] 62.5 1e-9] $figures
check peak_level_low_tone [near [dict get $figures peak_uncal_low_dbfs] -0.75 1e-9] $figures
set figures [model::bench_figures [level_results {61.9 61.0 62.5}] -1.0]
check peak_level_top [near [dict get $figures peak_cal_low_dbfs] -0.5 1e-9] $figures
set figures [model::bench_figures [level_results {62.5 61.0 61.9}] -1.0]
check peak_level_bottom [near [dict get $figures peak_cal_high_dbfs] -1.0 1e-9] $figures
set figures [model::bench_figures [dict create bin_high [dict get [level_results {62.5 61.0 61.9}] bin_high] \
    bin_low [dict get [level_results {62.5 61.0 61.9}] bin_low]] -1]
check sfdr_level_as_integer [near [dict get $figures sfdr_dbc] 70.0 1e-9] $figures

check levels_reach_full_scale [near [lindex $model::levels end] 0.0 1e-9] $model::levels
check levels_fine_at_top [near [expr {[lindex $model::levels end] - [lindex $model::levels end-1]}] 0.25 1e-9]
check levels_coarse_at_bottom [near [expr {[lindex $model::levels 1] - [lindex $model::levels 0]}] 0.5 1e-9]

# -----------------------------------------------------------------------------
# Stage-1 gain and leak
# -----------------------------------------------------------------------------
set stage [model::stage1 [dict create r1 0.5 c1 0.7 gain1_mid 14.0]]
check g1_known  [near [dict get $stage g1] [expr {0.5 / (1.0 + 2.2 / 14.0)}] 1e-12] $stage
check eps1_known [near [dict get $stage eps1] [expr {0.5 / 14.0 / (1.0 + 2.2 / 14.0)}] 1e-12] $stage

# -----------------------------------------------------------------------------
# Loss table variants
# -----------------------------------------------------------------------------
source [file join $root scripts losses.tcl]

set corner [dict create r1 0.5 c1 0.7 c2 0.9 r2a 0.125 r2b 0.0625 r2d 0.0625 settle1 0.002 \
    noise_cs1_v 2e-4 noise_c2_v 7e-5 noise_ota1_v 2.4e-4 noise_ota2_v 4e-4 \
    gain1_lo_far 5.0 gain1_lo_near 13.0 gain1_mid 14.0 gain1_hi_near 13.5 gain1_hi_far 6.0 \
    gain2_lo_far 33.0 gain2_lo_near 33.5 gain2_mid 34.0 gain2_hi_near 33.6 gain2_hi_far 33.2]
set kept [losses::remove $corner parasitic]
check parasitic_keeps_leak [near [dict get [model::stage1 $kept] eps1] [dict get [model::stage1 $corner] eps1] 1e-12] $kept
check parasitic_gone [expr {[dict get $kept c1] == 0.0 && [dict get $kept c2] == 0.0}]
check parasitic_far_point [near [dict get $kept gain1_hi_far] 6.7 1e-12] [dict get $kept gain1_hi_far]
check parasitic_stage2 [near [dict get $kept gain2_mid] 34.9 1e-12] [dict get $kept gain2_mid]
set flat [losses::remove $corner swing]
check swing_flat [expr {[dict get $flat gain1_lo_far] == 14.0 && [dict get $flat gain2_hi_far] == 34.0}]
check noise_gone [expr {[dict get [losses::remove $corner noise] noise_ota1_v] == 0.0}]
check settling_gone [expr {[dict get [losses::remove $corner settling] settle1] == 0.0}]
set bare [losses::remove $corner all]
check all_removed [expr {[dict get $bare c1] == 0.0 && [dict get $bare settle1] == 0.0
    && [dict get $bare noise_cs1_v] == 0.0 && [dict get $bare gain1_lo_far] == [dict get $bare gain1_mid]}] $bare
check all_keeps_leak [near [dict get [model::stage1 $bare] eps1] [dict get [model::stage1 $corner] eps1] 1e-12]
check none_unchanged [expr {[losses::remove $corner none] eq $corner}]
check removal_unknown [fails {losses::remove $corner leak} "no loss named leak"]
set dropped [losses::remove $corner drop2]
check drop_far [near [dict get $dropped gain1_lo_far] [expr {14.0 / pow(10.0, 0.1)}] 1e-12] [dict get $dropped gain1_lo_far]
check drop_near [near [dict get $dropped gain1_hi_near] [expr {14.0 / pow(10.0, 0.025)}] 1e-12]
check drop_keeps_stage2 [expr {[dict get $dropped gain2_hi_far] == 33.2}]
set window [losses::remove $corner window12]
check window_centre [expr {[dict get $window gain1_mid] == 12}]
check window_far [near [dict get $window gain1_hi_far] [expr {12.0 / pow(10.0, 0.05)}] 1e-12]
set matched [losses::match_ratio $corner]
check ratio_matched [near [dict get $matched r2b] [expr {0.125 * 0.5 / (1.0 + 2.2 / 14.0)}] 1e-12] [dict get $matched r2b]

# -----------------------------------------------------------------------------
# Model noise floor against the hand value
# -----------------------------------------------------------------------------
# Ideal blocks and nominal taps, with kT/C and OTA noise scaled up until they
# stand about 15 dB over the quantisation noise at -6 dBFS. kT/C is 4kT/Cs1
# of a Cs1 of 0.4 fF. The OTA term on v1 is r1 beta times the output noise,
# so its share at the input is beta times it.
set harness [file join $root build model harness]
set ideal {
    record_length 65536  record_settle 2048  bin_high 901  bin_low 245  band_bin 1024
    level_count 1  level_0 -6.0  calibrate_cycles 4096  dc_skip 34  dc_count 256
    full_scale_v 0.6  swing1_v 0.6  swing2_v 0.1  t_size_v 0.167  seed 1
    gain1_lo_far 1e6  gain1_lo_near 1e6  gain1_mid 1e6  gain1_hi_near 1e6  gain1_hi_far 1e6
    gain2_lo_far 1e6  gain2_lo_near 1e6  gain2_mid 1e6  gain2_hi_near 1e6  gain2_hi_far 1e6
    r1 0.5  c1 0.5  r2a 0.125  r2b 0.0625  r2d 0.0625  c2 0.0  settle1 0.0
    noise_c2_v 0.0  noise_ota2_v 0.0
}

# Measured SNDR of one tone on the nominal taps
proc noise_sndr {harness parameters bin} {
    set folder [scratch]
    set lines {}
    dict for {name value} $parameters {
        lappend lines "$name $value"
    }
    write [file join $folder params.txt] [join $lines "\n"]
    exec $harness [file join $folder params.txt] $folder uncalibrated
    set record [spectrum::read_column [file join $folder record_${bin}_0.txt] 1 65536]
    return [dict get [spectrum::figures $record $bin 1024] sndr_db]
}

# In-band share of white noise per sample: 1017 bins of 32768 (DC and tone bins out)
proc hand_sndr {sigma_v} {
    set in_band [expr {2.0 * (1024 - 2 - 5) / 65536.0}]
    set noise [expr {pow($sigma_v / 0.6, 2) * $in_band}]
    return [expr {10.0 * log10(0.125 / $noise)}]
}

set cs1 0.4e-15
set kt_v [expr {sqrt(4.0 * 1.380649e-23 * 300.0 / $cs1)}]
set ota_v [expr {2.0 * $kt_v}]
set beta [expr {1.0 / (1.0 + 0.5 + 0.5)}]
if {![file executable $harness]} {
    check noise_floor_harness 0 "no model build at $harness"
} else {
    set both [dict merge $ideal [dict create noise_cs1_v $kt_v noise_ota1_v $ota_v]]
    set hand [hand_sndr [expr {hypot($kt_v, $beta * $ota_v)}]]
    foreach bin {245 901} {
        set measured [noise_sndr $harness $both $bin]
        check noise_floor_bin$bin [near $measured $hand 1.0] "$measured dB against $hand dB"
    }

    set single [noise_sndr $harness [dict merge $ideal [dict create noise_cs1_v 0.0 noise_ota1_v $ota_v]] 245]
    set double [noise_sndr $harness [dict merge $ideal [dict create noise_cs1_v 0.0 \
        noise_ota1_v [expr {2.0 * $ota_v}]]] 245]
    check noise_ota_doubled [near [expr {$single - $double}] 6.02 0.5] "$single dB and $double dB"
    check noise_ota_hand [near $single [hand_sndr [expr {$beta * $ota_v}]] 1.0] "$single dB"

    set missing [dict remove $both noise_ota1_v]
    check noise_parameter_missing [fails {noise_sndr $harness $missing 245} "*no value for noise_ota1_v*"]
}

# -----------------------------------------------------------------------------
# Agreement: bits of a transistor run
# -----------------------------------------------------------------------------
proc macro_case {pattern} {
    set folder [scratch]
    set period 12.5e-9
    set count 16
    write [file join $folder modulator_params.txt] \
        "period $period\ncount $count\ninput_fs 0.5\nvdd 1.2\ny1_first 6.25e-9\ncm_first 11e-9\ncm_start 11e-9\n"
    set text "time v(y1)\n"
    for {set step 0} {$step <= ($count + 1) * 50} {incr step} {
        set time [expr {$step * $period / 50.0}]
        set index [expr {int(floor(($time - 2e-9) / $period))}]
        set bit [expr {$index < 0 ? 0 : [lindex $pattern [expr {$index % [llength $pattern]}]]}]
        append text "$time [expr {1.2 * $bit}]\n"
    }
    write [file join $folder modulator_samples.txt] $text
    return $folder
}

check macro_half [near [spectrum::density [agreement::macro_bits [macro_case {1 1 1 0}]]] 0.5 1e-12]
check macro_negative [near [spectrum::density [agreement::macro_bits [macro_case {0 1 0 0}]]] -0.5 1e-12]
check macro_stuck [fails {agreement::macro_bits [macro_case {1}]} "*never toggles*"]
check macro_missing [fails {agreement::macro_bits [file join $cases no_such_folder]} "no file*"]

set env(SIGNOFF_HEADER)  /run/header.spice
set env(SIGNOFF_NETLIST) /run/cells.spice
set deck [agreement::macro_deck -0.5]
check deck_header [regexp -line {^\.include /run/header\.spice$} $deck]
check deck_netlist [regexp -line "^\\.include [file join $root netlists mash_analog.spice]\$" $deck]
check deck_input  [regexp -line {^\.param input_fs = -0\.5$} $deck]
check deck_window [regexp -line {^\.param first_period = 30$} $deck]
check deck_count  [regexp -line {^\.param count = 256$} $deck]

# -----------------------------------------------------------------------------
# Gain windows: OTA2's lowest gain over the corners
# -----------------------------------------------------------------------------
source [file join $root scripts windows.tcl]

proc corner_run {parent corner gain} {
    file mkdir [file join $parent $corner model]
    write [file join $parent $corner model model_params.txt] "gain1_mid 14.4\ngain2_mid $gain\n"
    return [file join $parent $corner]
}

set parent [scratch]
set typ [corner_run $parent typ 33.6]
set hot [corner_run $parent slow_hot 26.4]
set cold [corner_run $parent slow_cold 37.0]
lassign [windows::corner_gains [list $typ $hot $cold]] base lowest corner
check window_lowest_middle [expr {$lowest == 26.4 && $corner eq "slow_hot"}] "$lowest at $corner"
lassign [windows::corner_gains [list $hot $cold $typ]] base lowest corner
check window_lowest_first [expr {$lowest == 26.4 && $corner eq "slow_hot"}] "$lowest at $corner"
check window_base_typ [expr {[dict get $base gain2_mid] == 33.6}]
check window_no_typ [fails {windows::corner_gains [list $hot $cold]} "no model run at typ*"]
check window_missing [fails {windows::corner_gains [list [file join $parent fast_hot]]} "cannot read*"]

exit [expr {$failures > 0}]
