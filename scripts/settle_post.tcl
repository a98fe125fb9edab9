# =============================================================================
# settle_post.tcl    first-integrator settling time per integrate phase
# =============================================================================

source [file join [file dirname [info script]] waveform.tcl]

# -----------------------------------------------------------------------------
# Time constant
# -----------------------------------------------------------------------------

# Window of the fit, from phi2 rising, and the lag of the difference
namespace eval settle {
    variable fit_start 2e-9
    variable fit_stop  5e-9
    variable lag       1e-9
    variable floor     1e-4
}

# Time constant of one phase, from a least-squares line through
# ln|v(t) - v(t + lag)| for t from fit_start to fit_stop - lag after the
# rise. By fit_start the DAC has landed and the wrong-way swing it starts is
# over, and fit_stop keeps clear of the edges that end the phase. The lagged
# difference decays with the record's own time constant and needs no final
# value. A fit against the phase's end value reads short, since the record
# is still 0.5 to 5% of its step from its asymptote when phi2 falls: 0.89 to
# 1.11 ns on the integrator bench at typ and slow_cold, where this fit reads
# 1.01 to 1.36 ns. Samples whose difference is under floor times the step
# are left out as solver noise.
proc settle::tau {times values rise fall} {
    variable fit_start
    variable fit_stop
    variable lag
    variable floor
    if {$rise + $fit_stop > $fall} {
        error "the phase at $rise ends before the fit window does"
    }
    set step [expr {abs([waveform::at $times $values $fall] - [waveform::at $times $values $rise])}]
    if {$step <= 0} {
        error "no step between $rise and $fall"
    }

    set points {}
    set sign 0
    foreach time $times value $values {
        if {$time < $rise + $fit_start || $time > $rise + $fit_stop - $lag} {
            continue
        }
        set change [expr {$value - [waveform::at $times $values [expr {$time + $lag}]]}]
        if {abs($change) < $floor * $step} {
            continue
        }
        set this [expr {$change > 0 ? 1 : -1}]
        if {$sign != 0 && $this != $sign} {
            error "v1 does not decay monotonically in the phase at $rise"
        }
        set sign $this
        lappend points [expr {$time - $rise}] [expr {log(abs($change))}]
    }
    if {[llength $points] < 20} {
        error "the phase at $rise leaves [expr {[llength $points] / 2}] samples to fit, fewer than 10"
    }

    # Least-squares slope
    set count [expr {[llength $points] / 2}]
    set mean_t 0.0
    set mean_y 0.0
    foreach {t y} $points {
        set mean_t [expr {$mean_t + $t / $count}]
        set mean_y [expr {$mean_y + $y / $count}]
    }
    set sum_ty 0.0
    set sum_tt 0.0
    foreach {t y} $points {
        set sum_ty [expr {$sum_ty + ($t - $mean_t) * ($y - $mean_y)}]
        set sum_tt [expr {$sum_tt + ($t - $mean_t) ** 2}]
    }
    if {$sum_tt <= 0} {
        error "the phase at $rise has no spread of time to fit"
    }
    set slope [expr {$sum_ty / $sum_tt}]
    if {$slope >= 0} {
        error "v1 does not settle from [expr {1e9 * $fit_start}] to [expr {1e9 * $fit_stop}] ns into the phase at $rise"
    }
    return [expr {-1.0 / $slope}]
}

# -----------------------------------------------------------------------------
# Figures from one run folder
# -----------------------------------------------------------------------------

# Each integrate phase starts at phi2 rising through half supply and ends as
# phi2 begins to fall, through 0.9 of the supply. The end is read before the
# falling edge, since the charge that the opening switches inject moves v1 by
# about 1 mV, which is as large as the band. The band is 0.2% of the step that
# the phase makes. Both figures are the worst phase's.
proc settle_figures {folder} {
    set parameters [waveform::read_parameters [file join $folder integrator_params.txt] {first_phase vdd fraction}]
    dict with parameters {}
    set table [waveform::read_table [file join $folder integrator_samples.txt]]
    foreach column {v(v1p) v(v1n) v(phi2)} {
        if {![dict exists $table $column]} {
            error "integrator_samples.txt has no column $column"
        }
    }
    set times [dict get $table time]
    set difference {}
    foreach p [dict get $table v(v1p)] n [dict get $table v(v1n)] {
        lappend difference [expr {$p - $n}]
    }

    # Phase edges
    set half [expr {$vdd / 2.0}]
    set high [expr {0.9 * $vdd}]
    set rises {}
    set falls {}
    set previous ""
    foreach time $times level [dict get $table v(phi2)] {
        if {$previous ne "" && $time > $first_phase} {
            if {$previous <= $half && $level > $half} {
                lappend rises [expr {$previous_time + ($half - $previous) * ($time - $previous_time) / ($level - $previous)}]
            } elseif {$previous > $high && $level <= $high && [llength $rises] > [llength $falls]} {
                lappend falls [expr {$previous_time + ($high - $previous) * ($time - $previous_time) / ($level - $previous)}]
            }
        }
        set previous $level
        set previous_time $time
    }
    if {[llength $falls] == 0} {
        error "no whole integrate phase after $first_phase"
    }

    set worst 0.0
    set slowest 0.0
    set steps {}
    foreach rise $rises fall $falls {
        if {$fall eq ""} {
            break
        }
        set settle [waveform::settle_time $times $difference $rise $fall $fraction]
        set worst [expr {max($worst, $settle)}]
        set slowest [expr {max($slowest, [settle::tau $times $difference $rise $fall])}]
        lappend steps [expr {[waveform::at $times $difference $fall] - [waveform::at $times $difference $rise]}]
    }
    set largest 0.0
    foreach step $steps {
        set largest [expr {max($largest, abs($step))}]
    }
    return [dict create settle_ns [expr {1e9 * $worst}] tau_ns [expr {1e9 * $slowest}] \
        step_v $largest phases [llength $steps]]
}

# -----------------------------------------------------------------------------
# Post script entry
# -----------------------------------------------------------------------------
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    waveform::post settle_post settle_figures
}
