# =============================================================================
# powercycle_test.tcl    known-answer tests of the power-cycle figures
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts powercycle_post.tcl]
set cases [file join $root tests cases]
source [file join $root tests check.tcl]

set parameters {period 12.5e-9 cm_first 11e-9 y1_first 6.5e-9 release1 50e-9 assert2 550e-9
    release2 1550e-9 assert3 1953e-9 release3 1958e-9 stop 2300e-9 plates_stop 450e-9
    tolerance 0.01 settle_band 0.001 input_fs 0.5 vdd 1.2}

proc parameter_text {parameters} {
    set text ""
    foreach {name value} $parameters {
        append text "$name $value\n"
    }
    return $text
}

# One run's table. segments holds {release end cm_step cm_tau bits} for each
# running segment: the CM is 0.6 V plus cm_step decaying with cm_tau from the
# release, vcm and pb follow with steps a tenth as large, and y1 repeats bits
# from the release. Outside the segments the macro is powered down.
proc run_text {stop segments} {
    set text "time v(v1p) v(v1n) v(y1) v(xmac.vcm) v(xmac.xbias.pb)\n"
    set rows [expr {int(round($stop / 0.5e-9))}]
    for {set k 0} {$k <= $rows} {incr k} {
        set time [expr {$k * 0.5e-9}]
        set cm 1.2
        set vcm 0.65
        set pb 1.2
        set y1 0.0
        foreach segment $segments {
            lassign $segment release end step tau bits
            if {$time >= $release && $time < $end} {
                set decay [expr {exp(-($time - $release) / $tau)}]
                set cm [expr {0.6 + $step * $decay}]
                set vcm [expr {0.6 + 0.1 * $step * $decay}]
                set pb [expr {0.66 + 0.1 * $step * $decay}]
                set index [expr {int(floor(($time - $release) / 12.5e-9))}]
                set y1 [expr {1.2 * [lindex $bits [expr {$index % [llength $bits]}]]}]
            }
        }
        append text [format "%.6e %.6f %.6f %.3f %.6f %.6f\n" $time [expr {$cm + 0.05}] \
            [expr {$cm - 0.05}] $y1 $vcm $pb]
    }
    return $text
}

# A whole run folder: taus and steps for the discharged, power-down, short
# pulse and plates segments
proc powercycle_case {steps taus {bits {1 1 1 0}} {plates_bits {1 1 1 0}}} {
    global parameters
    set folder [scratch]
    dict with parameters {}
    lassign $steps discharged powerdown short plates
    lassign $taus tau_discharged tau_powerdown tau_short tau_plates
    write [file join $folder powercycle_params.txt] [parameter_text $parameters]
    write [file join $folder powercycle_samples.txt] [run_text $stop [list \
        [list $release1 $assert2 $discharged $tau_discharged $bits] \
        [list $release2 $assert3 $powerdown $tau_powerdown $bits] \
        [list $release3 $stop $short $tau_short $bits]]]
    write [file join $folder powercycle_plates.txt] [run_text $plates_stop [list \
        [list $release1 $plates_stop $plates $tau_plates $plates_bits]]]
    return $folder
}

# Wake-up time on the sample grid cm_first + k period: the first sample after
# the step has decayed under the band
proc expected_wake {release step tau band} {
    set crossing [expr {$release + $tau * log(abs($step) / $band)}]
    set k [expr {int(ceil(($crossing - 11e-9) / 12.5e-9))}]
    return [expr {1e9 * (11e-9 + $k * 12.5e-9 - $release)}]
}

# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

# A -0.3 V step with tau 40 ns leaves the 10 mV band 136.05 ns after release1,
# so the CM is back at the sample of 198.5 ns, 148.5 ns after release.
check expected_grid [near [expected_wake 50e-9 -0.3 40e-9 0.01] 148.5 1e-6]

set folder [powercycle_case {-0.3 0.2 0.05 0.5} {40e-9 20e-9 10e-9 15e-9}]
set figures [powercycle_figures $folder]
check wake_discharged [near [dict get $figures wake_discharged_ns] 148.5 1e-6] $figures
check wake_powerdown  [near [dict get $figures wake_powerdown_ns] \
    [expected_wake 1550e-9 0.2 20e-9 0.01] 1e-6] $figures
check wake_plates     [near [dict get $figures wake_plates_ns] \
    [expected_wake 50e-9 0.5 15e-9 0.01] 1e-6] $figures
check wake_short      [near [dict get $figures wake_short_ns] \
    [expected_wake 1958e-9 0.05 10e-9 0.01] 1e-6] $figures
check wake_slowest    [near [dict get $figures wake_ns] 148.5 1e-6] $figures
check bias_band       [near [dict get $figures bias_settle_discharged_ns] \
    [expected_wake 50e-9 -0.03 40e-9 0.001] 1e-6] $figures
check vcm_band        [near [dict get $figures vcm_settle_plates_ns] \
    [expected_wake 50e-9 0.05 15e-9 0.001] 1e-6] $figures
check density_exact   [near [dict get $figures density_error_powerdown] 0.0 1e-12] $figures

# The same slow and fast wake-ups in the other order: the row still holds the
# slowest, now from the plates
set figures [powercycle_figures [powercycle_case {0.5 0.2 0.05 -0.3} {15e-9 20e-9 10e-9 40e-9}]]
check wake_slowest_last [near [dict get $figures wake_ns] 148.5 1e-6] $figures
check wake_fast_first   [near [dict get $figures wake_discharged_ns] \
    [expected_wake 50e-9 0.5 15e-9 0.01] 1e-6] $figures

# The short pulse is printed but does not set the row
set figures [powercycle_figures [powercycle_case {0.02 0.02 -0.3 0.02} {10e-9 10e-9 40e-9 10e-9}]]
check short_printed  [near [dict get $figures wake_short_ns] \
    [expected_wake 1958e-9 -0.3 40e-9 0.01] 1e-6] $figures
check short_not_row  [expr {[dict get $figures wake_ns] < 50}] $figures

# -----------------------------------------------------------------------------
# Runs that must give no figure
# -----------------------------------------------------------------------------

# Pinned at an offset from the running CM, as a macro whose CM never returns
check offset_fails [fails {powercycle_figures [powercycle_case {-0.3 0.2 0.05 0.5} \
    {40e-9 20e-9 10e-9 1e-3}]} "*still outside*"]

# Sign of the density swapped: 0.25 ones is -0.5 FS
check density_sign_fails [fails {powercycle_figures [powercycle_case {-0.3 0.2 0.05 0.5} \
    {40e-9 20e-9 10e-9 15e-9} {1 0 0 0}]} "*density after wake-up*"]

# y1 stuck high after wake-up in the plates run only
check stuck_y1_fails [fails {powercycle_figures [powercycle_case {-0.3 0.2 0.05 0.5} \
    {40e-9 20e-9 10e-9 15e-9} {1 1 1 0} {1}]} "*never toggles*"]

# A wake-up so slow that too few decisions follow it
check late_wake_fails [fails {powercycle_figures [powercycle_case {-0.3 0.2 0.05 0.5} \
    {40e-9 20e-9 10e-9 70e-9}]} "*fewer than 16*"]

# A state that gives no figure leaves wake_ns out, and the others printed
lassign [powercycle::measure [powercycle_case {-0.3 0.2 0.05 0.5} {40e-9 20e-9 10e-9 1e-3}]] figures problems
check partial_no_row    [expr {![dict exists $figures wake_ns]}] $figures
check partial_others    [near [dict get $figures wake_discharged_ns] 148.5 1e-6] $figures
check partial_no_plates [expr {![dict exists $figures wake_plates_ns] && [llength $problems] == 1}] $problems

# Missing and garbled input
set folder [scratch]
check missing_params_fails [fails {powercycle_figures $folder} "no file*"]
set folder [powercycle_case {-0.3 0.2 0.05 0.5} {40e-9 20e-9 10e-9 15e-9}]
file delete [file join $folder powercycle_plates.txt]
check missing_plates_fails [fails {powercycle_figures $folder} "no file*powercycle_plates.txt"]
file copy [file join $cases powercycle_garbled.txt] [file join $folder powercycle_plates.txt]
check garbled_plates_fails [fails {powercycle_figures $folder} "*is not a number*"]
file delete [file join $folder powercycle_plates.txt]
file copy [file join $cases powercycle_no_pb.txt] [file join $folder powercycle_plates.txt]
check missing_column_fails [fails {powercycle_figures $folder} "*no column v(xmac.xbias.pb)*"]
file delete [file join $folder powercycle_plates.txt]
file copy [file join $cases powercycle_short_run.txt] [file join $folder powercycle_plates.txt]
check short_run_fails [fails {powercycle_figures $folder} "*before the run's end*"]
write [file join $folder powercycle_params.txt] [parameter_text [dict replace $parameters assert2 40e-9]]
check order_fails [fails {powercycle_figures $folder} "*out of order*"]

exit [expr {$failures > 0}]
