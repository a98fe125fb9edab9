# =============================================================================
# logic.tcl    logic bench and reset test of the engine
# =============================================================================

source [file join [file dirname [info script]] text.tcl]

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable iverilog {iverilog -g2012 -Wall -Wno-timescale}
    variable rtl {rtl/lms_control.sv rtl/lms_engine.sv}
}

# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

# Listed misses, one a line as "case  reason"
proc logic::read_misses {path} {
    set misses [dict create]
    foreach line [split [read_text $path "list of misses"] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([a-z0-9_]+)\s+(\S.*)$} $line -> name reason]} {
            error "[file tail $path]: a listed miss needs a case and a reason: $line"
        }
        dict set misses $name $reason
    }
    return $misses
}

# Cases and figures of one bench's output, which must end with "done NAME"
proc logic::read_cases {text bench} {
    set cases [dict create]
    set figures {}
    set done 0
    foreach line [split $text "\n"] {
        if {[regexp {^(pass|fail) (.*)$} $line -> status rest]} {
            if {![regexp {^([a-z0-9_]+)(?:: (.*))?$} $rest -> name detail]} {
                error "$bench printed a case without a name: $line"
            }
            if {[dict exists $cases $name]} {
                error "$bench printed the case $name twice"
            }
            dict set cases $name [list $status $detail]
        } elseif {[regexp {^figure (.*)$} $line -> rest]} {
            if {![regexp {^([a-z0-9_]+) = (\S+)$} $rest -> name value]
                || ![string is double -strict $value]} {
                error "$bench printed a garbled figure: $line"
            }
            lappend figures $name $value
        } elseif {$line eq "done $bench"} {
            set done 1
        }
    }
    if {!$done} {
        error "$bench stopped before its end"
    }
    if {[dict size $cases] == 0} {
        error "$bench printed no case"
    }
    return [list $cases $figures]
}

# The reset test's count of unknown output bits
proc logic::read_unknowns {text} {
    if {![regexp -line {^reset_unknowns = (\S+)$} $text -> count]
        || ![string is integer -strict $count] || $count < 0} {
        error "the reset test printed no count of unknown outputs"
    }
    return $count
}

# -----------------------------------------------------------------------------
# Judging
# -----------------------------------------------------------------------------

# A failed case counts unless it is listed. A listed case that passes, or that
# no bench ran, counts too, so that the list is kept to what still fails.
proc logic::judge {cases misses} {
    set failures 0
    set lines {}
    dict for {name result} $cases {
        lassign $result status detail
        if {[dict exists $misses $name]} {
            if {$status eq "fail"} {
                lappend lines "miss $name: $detail (listed: [dict get $misses $name])"
            } else {
                lappend lines "fail $name: passes but is listed as a miss"
                incr failures
            }
        } elseif {$status eq "fail"} {
            lappend lines "fail $name: $detail"
            incr failures
        } else {
            lappend lines "pass $name"
        }
    }
    dict for {name reason} $misses {
        if {![dict exists $cases $name]} {
            lappend lines "fail $name: listed as a miss but not run"
            incr failures
        }
    }
    return [list $failures $lines]
}

# The largest value printed under each figure name
proc logic::worst_figures {figures} {
    set worst [dict create]
    foreach {name value} $figures {
        if {![dict exists $worst $name] || $value > [dict get $worst $name]} {
            dict set worst $name $value
        }
    }
    return $worst
}

# -----------------------------------------------------------------------------
# Running
# -----------------------------------------------------------------------------

# Output of one command, kept in folder/name.log; a command that fails stops
proc logic::run {folder name command} {
    set log [file join $folder $name.log]
    if {[catch {exec {*}$command >& $log} message]} {
        error "$name failed, see $log"
    }
    return [read_text $log "log of $name"]
}

proc logic::control_bench {folder} {
    variable iverilog
    set image [file join $folder control_bench.vvp]
    run $folder control_build [list {*}$iverilog -o $image \
        tests/logic/control_bench.sv rtl/lms_control.sv]
    return [run $folder control_bench [list vvp -n $image]]
}

# Verilator build of the engine around the model, run on the fixed parameters
proc logic::engine_bench {folder} {
    variable rtl
    set objects [file join $folder engine_obj]
    file delete -force $objects
    run $folder engine_build [list verilator --cc --exe --build --build-jobs 1 \
        --top-module engine_top --Mdir $objects -o engine_bench -CFLAGS -O1 \
        model/mash_model.sv {*}$rtl tests/logic/engine_top.sv \
        tests/logic/engine_bench.cpp]
    return [run $folder engine_bench [list [file join $objects engine_bench] \
        tests/logic/model_params.txt]]
}

proc logic::reset_test {folder} {
    variable iverilog
    variable rtl
    set image [file join $folder reset_test.vvp]
    run $folder reset_build [list {*}$iverilog -o $image tests/logic/reset_test.sv {*}$rtl]
    return [run $folder reset_test [list vvp -n $image]]
}

proc logic::main {} {
    variable root
    cd $root
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "build/logic"}]
    file mkdir $folder

    if {[catch {
        set cases [dict create]
        set figures {}
        foreach {bench text} [list control_bench [control_bench $folder] \
                                   engine_bench [engine_bench $folder]] {
            lassign [read_cases $text $bench] found printed
            set cases [dict merge $cases $found]
            lappend figures {*}$printed
        }
        set unknowns [read_unknowns [reset_test $folder]]
        lassign [judge $cases [read_misses tests/logic/misses.txt]] failures lines
    } message]} {
        puts stderr "logic: $message"
        exit 1
    }

    foreach line $lines {
        puts $line
    }
    puts "bench_failures = $failures"
    puts "reset_unknowns = $unknowns"
    dict for {name value} [worst_figures $figures] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    logic::main
}
