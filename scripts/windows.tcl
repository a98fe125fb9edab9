# =============================================================================
# windows.tcl    model at the corners of the OTA gain windows
# =============================================================================
package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] model_bench.tcl]

namespace eval windows {
    variable corners {typ slow_hot slow_cold fast_hot}
    variable gains   {10.8 12.2}
    variable seeds   {1 2 3}
    variable folder  [file join $model::root build windows]
    variable config  [file join $model::root signoff modulator.toml]
}

# One bench at one corner through signoff; returns the run folder
proc windows::signoff_sim {bench corner} {
    variable folder
    variable config
    set out [file join $folder ${bench}_$corner]
    file delete -force $out
    if {[catch {exec -ignorestderr signoff sim $config $bench --corner $corner --samples 0 --out $out 2>@1} log]} {
        error "signoff sim $bench at $corner failed: $log"
    }
    return [list [file join $out spec $bench $corner] $log]
}

# The typical run's parameters, and OTA2's lowest gain over the runs with the
# corner that gave it
proc windows::corner_gains {runs} {
    set lowest ""
    set base ""
    foreach run $runs {
        set parameters [model::run_parameters $run]
        set gain [dict get $parameters gain2_mid]
        if {$lowest eq "" || $gain < $lowest} {
            set lowest $gain
            set lowest_corner [file tail $run]
        }
        if {[file tail $run] eq "typ"} {
            set base $parameters
        }
    }
    if {$base eq ""} {
        error "no model run at typ among $runs"
    }
    return [list $base $lowest $lowest_corner]
}

# With no argument, run the model bench at each corner; or read the model
# runs of the corners from the folders given, the typical one named typ
proc windows::main {runs} {
    variable corners
    variable gains
    variable seeds
    variable folder
    file mkdir $folder
    cd $model::root

    if {[llength $runs] == 0} {
        foreach corner $corners {
            lassign [signoff_sim model $corner] run log
            lappend runs $run
        }
    }

    lassign [corner_gains $runs] base lowest lowest_corner
    set lowest_db [expr {20.0 * log10($lowest)}]

    set rows {}
    foreach gain $gains {
        foreach seed $seeds {
            set parameters $base
            set scale1 [expr {$gain / [dict get $base gain1_mid]}]
            set scale2 [expr {$lowest / [dict get $base gain2_mid]}]
            foreach side {lo_far lo_near mid hi_near hi_far} {
                dict set parameters gain1_$side [expr {[dict get $base gain1_$side] * $scale1}]
                dict set parameters gain2_$side [expr {[dict get $base gain2_$side] * $scale2}]
            }
            dict set parameters seed $seed
            set work [file join $folder run_${gain}_$seed]
            file mkdir $work
            set figures [model::bench_figures [model::sweep $work $parameters] \
                [dict get $model::settings sfdr_level_dbfs]]
            lappend rows [list $gain $seed [dict get $figures sndr_cal_db] [dict get $figures sndr_gain_db]]
        }
    }

    # table and margins against 62 dB and 8 dB
    set stream [open [file join $folder windows.csv] w]
    puts $stream [format "# OTA2 at %.2f dB, its lowest over the corners (%s); model parameters of typ" $lowest_db $lowest_corner]
    puts $stream "ota1_v_per_v,seed,sndr_cal_db,sndr_gain_db,cal_margin_db,gain_margin_db"
    foreach row $rows {
        lassign $row gain seed cal raise
        set line [format "%.1f,%d,%.2f,%.2f,%.2f,%.2f" $gain $seed $cal $raise [expr {$cal - 62.0}] [expr {$raise - 8.0}]]
        puts $stream $line
        puts $line
    }
    close $stream
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {windows::main $argv} message]} {
        puts stderr "windows: $message"
        exit 1
    }
}
