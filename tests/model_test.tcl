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
