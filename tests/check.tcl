# =============================================================================
# check.tcl    case reporting shared by the measurement tests
# =============================================================================

set failures 0

# One line a case, in the form that tests/run.tcl counts
proc check {name condition {detail ""}} {
    if {$condition} {
        puts "pass $name"
    } else {
        puts "fail $name: $detail"
        incr ::failures
    }
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc fails {script pattern} {
    expr {[catch {uplevel 1 $script} message] && [string match $pattern $message]}
}

# A new folder for one synthetic run, named after the test file
proc scratch {} {
    set name [file rootname [file tail [info script]]]
    if {[info exists ::argv0]} {
        set name [file rootname [file tail $::argv0]]
    }
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        ${name}_[pid]_[incr ::scratch_count]]
    file mkdir $folder
    return $folder
}

proc write {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}
