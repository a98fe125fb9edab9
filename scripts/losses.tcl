# =============================================================================
# losses.tcl    model with each loss removed, at each corner
# =============================================================================
package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] model_bench.tcl]

namespace eval losses {
    variable corners  {typ slow_hot slow_cold fast_hot}
    variable removals {none noise swing parasitic settling all}

    # OTA1 centre gains and drops at the far points for its targets, in V/V
    # and dB, each with C2b/C2a matched
    variable targets  {drop0.5 drop1 drop2 window11 window12 window13 window14 window16}
    variable folder   [file join $model::root build losses]
    variable config   [file join $model::root signoff modulator.toml]
}

# -----------------------------------------------------------------------------
# Variants
# -----------------------------------------------------------------------------
# Remove one loss from a corner's parameters. The summing-node parasitics
# come out at the corner's own leak, eps = r / (A + 1 + r + c), so each gain
# point rises by the c that leaves.
proc losses::remove {parameters removal} {
    switch -- $removal {
        none {
        }
        noise {
            foreach name {noise_cs1_v noise_c2_v noise_ota1_v noise_ota2_v} {
                dict set parameters $name 0.0
            }
        }
        swing {
            foreach stage {1 2} {
                foreach point {lo_far lo_near hi_near hi_far} {
                    dict set parameters gain${stage}_$point [dict get $parameters gain${stage}_mid]
                }
            }
        }
        parasitic {
            foreach stage {1 2} {
                set c [dict get $parameters c$stage]
                foreach point {lo_far lo_near mid hi_near hi_far} {
                    dict set parameters gain${stage}_$point \
                        [expr {[dict get $parameters gain${stage}_$point] + $c}]
                }
                dict set parameters c$stage 0.0
            }
        }
        settling {
            dict set parameters settle1 0.0
        }
        all {
            foreach removal {noise swing parasitic settling} {
                set parameters [remove $parameters $removal]
            }
        }
        default {
            if {[regexp {^drop([0-9.]+)$} $removal -> drop]} {
                set parameters [drop_profile $parameters $drop]
            } elseif {[regexp {^window([0-9.]+)$} $removal -> centre]} {
                dict set parameters gain1_mid $centre
                set parameters [drop_profile $parameters 1.0]
            } else {
                error "no loss named $removal"
            }
        }
    }
    return $parameters
}

# OTA1's gain profile with a drop of so many dB at the far points and a
# quarter of it at the near ones, as a parabola in dB would give
proc losses::drop_profile {parameters drop} {
    set mid [dict get $parameters gain1_mid]
    foreach point {lo_far hi_far} {
        dict set parameters gain1_$point [expr {$mid * pow(10.0, -$drop / 20.0)}]
    }
    foreach point {lo_near hi_near} {
        dict set parameters gain1_$point [expr {$mid * pow(10.0, -$drop / 80.0)}]
    }
    return $parameters
}

# C2b/C2a set to the stage-1 gain g1, so that stage 2 sees no input
proc losses::match_ratio {parameters} {
    set g1 [dict get [model::stage1 $parameters] g1]
    dict set parameters r2b [expr {$g1 * [dict get $parameters r2a]}]
    return $parameters
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
# One variant of one corner's model run, in a folder of its own, with the
# run's own seed or the one given
proc losses::one {run removal ratio work {seed ""}} {
    set parameters [remove [model::run_parameters $run] $removal]
    if {$seed ne ""} {
        dict set parameters seed $seed
    }
    if {$ratio eq "matched"} {
        set parameters [match_ratio $parameters]
    }
    file mkdir $work
    set figures [model::bench_figures [model::sweep $work $parameters] \
        [dict get $model::settings sfdr_level_dbfs]]
    set stage [model::stage1 $parameters]
    set stream [open [file join $work figures.txt] w]
    dict for {name value} [dict merge $figures $stage [dict create r2b [dict get $parameters r2b]]] {
        puts $stream "$name $value"
    }
    close $stream
    file delete -force [file join $work model]
}

# The model bench at every corner in one call, which runs the corners side by side
proc losses::signoff_sim {} {
    variable folder
    variable config
    variable corners
    set out [file join $folder model]
    file delete -force $out
    catch {exec -ignorestderr signoff sim $config model --samples 0 --out $out 2>@1} log
    set runs {}
    foreach corner $corners {
        set run [file join $out spec model $corner]
        if {![file exists [file join $run model model_params.txt]]} {
            error "signoff sim model wrote no parameters at $corner: $log"
        }
        lappend runs $run
    }
    return $runs
}

# With no argument, run the model bench at each corner; or read the model
# runs of the corners from the folders given, each named after its corner.
# JOBS variants run at once, one run folder each.
proc losses::main {runs} {
    variable removals
    variable targets
    variable folder
    file mkdir $folder
    cd $model::root

    if {[llength $runs] == 0} {
        set runs [signoff_sim]
    }

    set jobs [expr {[info exists ::env(JOBS)] && $::env(JOBS) ne "" ? $::env(JOBS) : 4}]
    set list {}
    foreach run $runs {
        foreach ratio {drawn matched} {
            foreach removal $removals {
                set work [file join $folder [file tail $run]_${ratio}_$removal]
                lappend list "$run $removal $ratio $work"
            }
        }
        foreach target $targets {
            set work [file join $folder [file tail $run]_matched_$target]
            lappend list "$run $target matched $work"
        }
    }
    set stream [open [file join $folder jobs.txt] w]
    puts $stream [join $list "\n"]
    close $stream
    exec xargs -P $jobs -L 1 tclsh [info script] one < [file join $folder jobs.txt] 2>@1

    # table
    set table [open [file join $folder losses.csv] w]
    puts $table "corner,ratio,removed,eps1,g1,r2b,sndr_cal_db,sndr_uncal_db,sndr_gain_db,peak_cal_high_dbfs,peak_cal_low_dbfs,sfdr_dbc"
    foreach line $list {
        lassign $line run removal ratio work
        set figures [dict create]
        foreach {name value} [regexp -all -inline {\S+} [read_text [file join $work figures.txt] figures]] {
            dict set figures $name $value
        }
        dict with figures {}
        set row [format "%s,%s,%s,%.5f,%.4f,%.5f,%.2f,%.2f,%.2f,%.2f,%.2f,%.2f" [file tail $run] $ratio $removal \
            $eps1 $g1 $r2b $sndr_cal_db $sndr_uncal_db $sndr_gain_db $peak_cal_high_dbfs $peak_cal_low_dbfs $sfdr_dbc]
        puts $table $row
        puts $row
    }
    close $table
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[lindex $argv 0] eq "one"} {
        set status [catch {losses::one {*}[lrange $argv 1 end]} message]
    } else {
        set status [catch {losses::main $argv} message]
    }
    if {$status} {
        puts stderr "losses: $message"
        exit 1
    }
}
