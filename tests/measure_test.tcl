# =============================================================================
# measure_test.tcl    known-answer tests of the waveform measurements
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts waveform.tcl]
source [file join $root scripts modulator_post.tcl]
source [file join $root scripts settle_post.tcl]
set cases [file join $root tests cases]
source [file join $root tests check.tcl]

# Table text in the form of ngspice's wrdata, one row a time step
proc table_text {names rows} {
    set text "[join $names { }]\n"
    foreach row $rows {
        append text [join $row " "] "\n"
    }
    return $text
}

# -----------------------------------------------------------------------------
# Density
# -----------------------------------------------------------------------------
check density_three_quarters [near [waveform::density {1 1 1 0}] 0.5 1e-12]
check density_one_quarter    [near [waveform::density {0 1 0 0}] -0.5 1e-12]
check density_empty_fails    [fails {waveform::density {}} "no bits"]
check toggles_counted        [expr {[waveform::toggles {0 1 1 0 1}] == 3}]

# -----------------------------------------------------------------------------
# Modulator figures on a synthetic run
# -----------------------------------------------------------------------------

# y1 is high in three periods of four, held from 2 ns after each period start;
# the common mode falls from 0.62 V to 0.60 V by the end.
proc modulator_case {pattern input_fs start_cm} {
    set folder [scratch]
    set period 12.5e-9
    set count 16
    write [file join $folder modulator_params.txt] \
        "period $period\ncount $count\ninput_fs $input_fs\nvdd 1.2\ny1_first 6.25e-9\ncm_first 11e-9\ncm_start 11e-9\n"
    set rows {}
    for {set step 0} {$step <= ($count + 1) * 50} {incr step} {
        set time [expr {$step * $period / 50.0}]
        set index [expr {int(floor(($time - 2e-9) / $period))}]
        set bit [expr {$index < 0 ? 0 : [lindex $pattern [expr {$index % [llength $pattern]}]]}]
        set cm [expr {$time < 100e-9 ? $start_cm : 0.6}]
        lappend rows [list $time [expr {1.2 * $bit}] [expr {$cm + 0.1}] [expr {$cm - 0.1}]]
    }
    write [file join $folder modulator_samples.txt] [table_text {time v(y1) v(xmac.v1p) v(xmac.v1n)} $rows]
    return [modulator_figures $folder]
}

set figures [modulator_case {1 1 1 0} 0.5 0.62]
check modulator_half_scale     [near [dict get $figures density_error] 0.0 1e-9] $figures
check modulator_startup_20mv   [near [dict get $figures startup_cm_mv] 20.0 1e-6] $figures
set figures [modulator_case {1 1 1 0} 0.25 0.60]
check modulator_quarter_off    [near [dict get $figures density_error] 0.25 1e-9] $figures
set figures [modulator_case {0 0 0 1} 0.5 0.60]
check modulator_sign_swapped   [near [dict get $figures density_error] 1.0 1e-9] $figures
check modulator_stuck_fails    [fails {modulator_case {1} 0.5 0.6} "*never toggles*"]

set folder [scratch]
check modulator_missing_fails  [fails {modulator_figures $folder} "no file*"]
file copy [file join $cases modulator_params.txt] $folder
file copy [file join $cases garbled_samples.txt] [file join $folder modulator_samples.txt]
check modulator_garbled_fails  [fails {modulator_figures $folder} "*is not a number*"]
file delete [file join $folder modulator_samples.txt]
file copy [file join $cases short_samples.txt] [file join $folder modulator_samples.txt]
check modulator_short_fails    [fails {modulator_figures $folder} "*rows, fewer than*"]
write [file join $folder modulator_params.txt] "period 12.5e-9\ncount sixteen\n"
check modulator_bad_parameter  [fails {modulator_figures $folder} "*cannot read*"]

# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

# A first-order step of tau 0.5 ns settles to 0.2% of its step in tau ln 500.
proc exponential {start tau amplitude times} {
    set values {}
    foreach time $times {
        lappend values [expr {$time < $start ? 0.0 : $amplitude * (1 - exp(-($time - $start) / $tau))}]
    }
    return $values
}
set times {}
for {set k 0} {$k <= 8000} {incr k} {
    lappend times [expr {$k * 1e-12}]
}
set expected [expr {0.5e-9 * log(500.0)}]
set rising [waveform::settle_time $times [exponential 1e-9 0.5e-9 0.57 $times] 1e-9 7e-9 0.002]
set falling [waveform::settle_time $times [exponential 1e-9 0.5e-9 -0.57 $times] 1e-9 7e-9 0.002]
check settle_rising  [near $rising $expected 0.01e-9] "$rising against $expected"
check settle_falling [near $falling $expected 0.01e-9] "$falling against $expected"
check settle_no_step [fails {waveform::settle_time $times [lrepeat [llength $times] 0.3] 1e-9 7e-9 0.002} "no step*"]

# Integrate phases of 5.9 ns, each with its own time constant. The DAC lands
# as a wrong-way blip of size kick, gone by 1 ns, and with tau 1.36 ns the
# phase ends 1.3% of its step short of the asymptote. A column named in drop
# is left out of the table.
proc tau_case {taus {kick 0.0} {step 0.57} {drop ""}} {
    set folder [scratch]
    write [file join $folder integrator_params.txt] "first_phase 0\nvdd 1.2\nfraction 0.002\n"
    set names {time v(v1p) v(v1n) v(phi2)}
    set keep [lsearch -all -not -exact $names $drop]
    set rows {}
    for {set k 0} {$k <= 25000} {incr k} {
        set time [expr {$k * 1e-12}]
        set index [expr {int($time / 12.5e-9)}]
        set offset [expr {$time - $index * 12.5e-9}]
        set phi2 [expr {$offset >= 6.4e-9 && $offset < 12.3e-9 ? 1.2 : 0.0}]
        set tau [lindex $taus [expr {min($index, [llength $taus] - 1)}]]
        set sign [expr {$index % 2 ? -1.0 : 1.0}]
        set from [expr {-$step / 2 * $sign}]
        set value $from
        if {$offset >= 6.4e-9} {
            set into [expr {$offset - 6.4e-9}]
            set value [expr {$from + $sign * ($step * (1 - exp(-$into / $tau))
                - $kick * (exp(-$into / 0.1e-9) - exp(-$into / 0.05e-9)))}]
        }
        set row [list $time [expr {0.6 + $value / 2}] [expr {0.6 - $value / 2}] $phi2]
        lappend rows [lmap column $keep {lindex $row $column}]
    }
    write [file join $folder integrator_samples.txt] [table_text [lmap column $keep {lindex $names $column}] $rows]
    return [settle_figures $folder]
}

# Two integrate phases of unequal speed, in both orders: the slower one counts.
proc settle_case {taus} {
    return [tau_case $taus]
}
set slow_first [settle_case {0.8e-9 0.4e-9}]
set slow_last  [settle_case {0.4e-9 0.8e-9}]
# The slow phase ends 5.9 ns after it starts, still r = exp(-5.9 / 0.8) short of
# its asymptote, so its band is met once exp(-t / tau) = 0.002 (1 - r) + r.
set remainder [expr {exp(-5.9 / 0.8)}]
set expected [expr {-0.8 * log(0.002 * (1 - $remainder) + $remainder)}]
check settle_worst_slow_first [near [dict get $slow_first settle_ns] $expected 0.02] $slow_first
check settle_worst_slow_last  [near [dict get $slow_last settle_ns] $expected 0.02] $slow_last
check settle_step_size        [near [dict get $slow_first step_v] 0.57 0.002] $slow_first

# phi2 falls over 200 ps, and the opening switches kick v1 by 2 mV once phi2
# is below 0.85 of the supply. The phase ends before the kick, so a step of
# tau 0.4 ns settles in tau ln 500 whatever the kick.
proc settle_kick_case {} {
    set folder [scratch]
    write [file join $folder integrator_params.txt] "first_phase 0\nvdd 1.2\nfraction 0.002\n"
    set rows {}
    for {set k 0} {$k <= 25000} {incr k} {
        set time [expr {$k * 1e-12}]
        set index [expr {int($time / 12.5e-9)}]
        set offset [expr {$time - $index * 12.5e-9}]
        if {$offset < 6.4e-9} {
            set phi2 0.0
        } elseif {$offset < 12.2e-9} {
            set phi2 1.2
        } else {
            set phi2 [expr {max(0.0, 1.2 * (1 - ($offset - 12.2e-9) / 0.2e-9))}]
        }
        set sign [expr {$index % 2 ? -1.0 : 1.0}]
        set from [expr {-0.285 * $sign}]
        set value [expr {$offset < 6.4e-9 ? $from : $from + 0.57 * $sign * (1 - exp(-($offset - 6.4e-9) / 0.4e-9))}]
        if {$offset >= 12.2e-9 && $phi2 < 1.02} {
            set value [expr {$value + 0.002}]
        }
        lappend rows [list $time [expr {0.6 + $value / 2}] [expr {0.6 - $value / 2}] $phi2]
    }
    write [file join $folder integrator_samples.txt] [table_text {time v(v1p) v(v1n) v(phi2)} $rows]
    return [settle_figures $folder]
}
set kicked [settle_kick_case]
check settle_edge_kick [near [dict get $kicked settle_ns] [expr {0.4 * log(500.0)}] 0.02] $kicked

# -----------------------------------------------------------------------------
# Settling time constant
# -----------------------------------------------------------------------------

# The worse of two phases, in both orders, and a phase that ends on a kick
check tau_worst_slow_first [near [dict get $slow_first tau_ns] 0.8 0.016] $slow_first
check tau_worst_slow_last  [near [dict get $slow_last tau_ns] 0.8 0.016] $slow_last
check tau_edge_kick        [near [dict get $kicked tau_ns] 0.4 0.008] $kicked


# Known time constants read back within 2%, with and without the blip
set figures [tau_case {1.36e-9 1.36e-9} 0.3]
check tau_known_slow       [near [dict get $figures tau_ns] 1.36 0.0272] $figures
set figures [tau_case {0.5e-9 0.5e-9}]
check tau_known_fast       [near [dict get $figures tau_ns] 0.5 0.01] $figures

# The worse of 1.36 and 0.7 ns in both orders
set figures [tau_case {1.36e-9 0.7e-9} 0.3]
check tau_slow_then_fast   [near [dict get $figures tau_ns] 1.36 0.0272] $figures
set figures [tau_case {0.7e-9 1.36e-9} 0.3]
check tau_fast_then_slow   [near [dict get $figures tau_ns] 1.36 0.0272] $figures

# A flat record or a missing column fails
check tau_no_step_fails    [fails {tau_case {1e-9 1e-9} 0.0 0.0} "no step*"]
check tau_no_v1n_fails     [fails {tau_case {1e-9 1e-9} 0.0 0.57 v(v1n)} "*has no column v(v1n)"]
check tau_no_phi2_fails    [fails {tau_case {1e-9 1e-9} 0.0 0.57 v(phi2)} "*has no column v(phi2)"]

# One exponential of tau 1.36 ns read directly, on a 5 ps grid, with a phase
# shorter than the window and a ringing record refused
set times {}
set decay {}
set ringing {}
for {set k 0} {$k <= 1600} {incr k} {
    set time [expr {$k * 5e-12}]
    lappend times $time
    lappend decay [expr {0.57 * (1 - exp(-$time / 1.36e-9))}]
    lappend ringing [expr {0.57 * (1 - exp(-$time / 2e-9) * cos(2 * acos(-1) * $time / 1.5e-9))}]
}
set tau [settle::tau $times $decay 0.0 7e-9]
check tau_direct           [near $tau 1.36e-9 0.0272e-9] $tau
check tau_short_phase_fails [fails {settle::tau $times $decay 0.0 4e-9} "*ends before the fit window*"]
check tau_ringing_fails    [fails {settle::tau $times $ringing 0.0 7e-9} "*monotonically*"]
check tau_flat_fails       [fails {settle::tau $times [lrepeat [llength $times] 0.3] 0.0 7e-9} "no step*"]

# -----------------------------------------------------------------------------
# Recovery after power-down
# -----------------------------------------------------------------------------

# A 0.5 V error decaying with tau 30 ns is within 10 mV after tau ln 50 = 117 ns;
# the first sample period after that lies at 125 ns.
set sample_times {}
set rising {}
set falling {}
for {set k 0} {$k < 40} {incr k} {
    set time [expr {$k * 12.5e-9}]
    lappend sample_times $time
    lappend rising [expr {0.6 - 0.5 * exp(-$time / 30e-9)}]
    lappend falling [expr {0.6 + 0.5 * exp(-$time / 30e-9)}]
}
check recovery_from_below [near [waveform::recovery_time $sample_times $rising 0 0.01] 125e-9 1e-12]
check recovery_from_above [near [waveform::recovery_time $sample_times $falling 0 0.01] 125e-9 1e-12]
check recovery_never_fails [fails {waveform::recovery_time {0 1} {0 1} 0 0.01} "too few*"]

exit [expr {$failures > 0}]
