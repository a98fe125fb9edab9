# =============================================================================
# windows.tcl    model at the corners of the OTA gain windows
# =============================================================================
package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] model_bench.tcl]

namespace eval windows {
    variable corners {typ slow_hot slow_cold fast_hot}
    variable gains   {13.5 15.0}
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

proc windows::main {} {
    variable corners
    variable gains
    variable seeds
    variable folder
    file mkdir $folder
    cd $model::root

    # OTA2's lowest gain over the corners
    set lowest ""
    foreach corner $corners {
        lassign [signoff_sim loop2 $corner] run log
        if {![regexp {dc_gain_db=([-+0-9.e]+)} $log -> gain]} {
            error "loop2 at $corner printed no dc_gain_db"
        }
        if {$lowest eq "" || $gain < $lowest} {
            set lowest $gain
            set lowest_corner $corner
        }
    }

    # the model's parameters at typ, from the model bench's own block runs
    lassign [signoff_sim model typ] run log
    set base [dict create]
    foreach {name value} [regexp -all -inline {\S+} [read_text [file join $run model model_params.txt] parameters]] {
        dict set base $name $value
    }

    set rows {}
    foreach gain $gains {
        foreach seed $seeds {
            set parameters $base
            set scale1 [expr {$gain / [dict get $base gain1_mid]}]
            set scale2 [expr {[model::gain $lowest] / [dict get $base gain2_mid]}]
            foreach side {mid hi lo} {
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
    puts $stream "# OTA2 at $lowest dB, its lowest over the corners ($lowest_corner); model parameters of typ"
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
    if {[catch {windows::main} message]} {
        puts stderr "windows: $message"
        exit 1
    }
}
