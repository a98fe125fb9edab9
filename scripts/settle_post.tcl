# =============================================================================
# settle_post.tcl    first-integrator settling time per integrate phase
# =============================================================================

source [file join [file dirname [info script]] waveform.tcl]

# -----------------------------------------------------------------------------
# Figures from one run folder
# -----------------------------------------------------------------------------

# Each integrate phase starts at phi2 rising through half supply and ends as
# phi2 begins to fall, through 0.9 of the supply. The end is read before the
# falling edge, since the charge that the opening switches inject moves v1 by
# about 1 mV, which is as large as the band. The band is 0.2% of the step that
# the phase makes.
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
    set steps {}
    foreach rise $rises fall $falls {
        if {$fall eq ""} {
            break
        }
        set settle [waveform::settle_time $times $difference $rise $fall $fraction]
        set worst [expr {max($worst, $settle)}]
        lappend steps [expr {[waveform::at $times $difference $fall] - [waveform::at $times $difference $rise]}]
    }
    set largest 0.0
    foreach step $steps {
        set largest [expr {max($largest, abs($step))}]
    }
    return [dict create settle_ns [expr {1e9 * $worst}] step_v $largest phases [llength $steps]]
}

# -----------------------------------------------------------------------------
# Post script entry
# -----------------------------------------------------------------------------
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    waveform::post settle_post settle_figures
}
