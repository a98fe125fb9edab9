# =============================================================================
# report.tcl    slack and routing figures from the flow's reports
# =============================================================================

source [file join [file dirname [file normalize [info script]]] .. scripts text.tcl]

namespace eval flow_report {
    variable corners {slow fast}
}

# -----------------------------------------------------------------------------
# Slack of each corner
# -----------------------------------------------------------------------------
# 6_corner_slack.rpt holds, for each corner and check, a line "corner NAME
# setup|hold" and then report_checks' slack_only table. Returns a dict of
# corner to check to the worst slack of any path group.
proc flow_report::corner_slack {path} {
    set slack [dict create]
    set section ""
    set number 0
    foreach line [split [read_text $path "corner slack report"] "\n"] {
        incr number
        set line [string trim $line]
        if {[regexp {^corner (\S+) (setup|hold)$} $line -> corner check]} {
            if {[dict exists $slack $corner $check]} {
                error "$path:$number: the $check slack of corner $corner is given twice"
            }
            set section [list $corner $check]
            dict set slack $corner $check ""
        } elseif {$line eq "" || [regexp {^Group\s+Slack$} $line] || [regexp {^-+$} $line]} {
            continue
        } elseif {$section ne "" && [regexp {^(\S+)\s+(\S+)$} $line -> group value]
                  && [string is double -strict $value]} {
            set worst [dict get $slack {*}$section]
            if {$worst eq "" || $value < $worst} {
                dict set slack {*}$section $value
            }
        } else {
            error "$path:$number: unexpected line '$line'"
        }
    }
    dict for {corner checks} $slack {
        dict for {check worst} $checks {
            if {$worst eq ""} {
                error "$path: no path group under the $check slack of corner $corner"
            }
        }
    }
    return $slack
}

# Worst setup and hold slack over the corners, each of which must be there
proc flow_report::worst_slack {slack} {
    variable corners
    set worst [dict create setup "" hold ""]
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slack $corner $check]} {
                error "no $check slack for corner $corner"
            }
            set value [dict get $slack $corner $check]
            if {[dict get $worst $check] eq "" || $value < [dict get $worst $check]} {
                dict set worst $check $value
            }
        }
    }
    return $worst
}

# -----------------------------------------------------------------------------
# Markers after detailed routing
# -----------------------------------------------------------------------------
# Each marker of 5_route_drc.rpt is a "violation type:" line with its srcs and
# bbox lines. An empty report means no marker.
proc flow_report::route_markers {path} {
    set markers 0
    set boxes 0
    set number 0
    foreach line [split [read_text $path "routing report"] "\n"] {
        incr number
        set line [string trim $line]
        switch -regexp -- $line {
            {^violation type: \S}            { incr markers }
            {^bbox = \(.*\) on Layer \S+$}   { incr boxes }
            {^srcs:}                         {}
            {^$}                             {}
            default {
                error "$path:$number: unexpected line '$line'"
            }
        }
    }
    if {$boxes != $markers} {
        error "$path: $markers markers but $boxes boxes"
    }
    return $markers
}

# The count of the last detailed routing iteration in the route log
proc flow_report::route_log_violations {path} {
    set text [read_text $path "routing log"]
    if {![regexp {DRT-0198\] Complete detail routing} $text]} {
        error "$path: detailed routing did not complete"
    }
    set counts [regexp -all -inline {Number of violations = (\d+)\.} $text]
    if {[llength $counts] == 0} {
        error "$path: no count of violations"
    }
    return [lindex $counts end]
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
proc flow_figures {reports logs} {
    set worst [flow_report::worst_slack \
        [flow_report::corner_slack [file join $reports 6_corner_slack.rpt]]]
    set markers [flow_report::route_markers [file join $reports 5_route_drc.rpt]]
    set logged [flow_report::route_log_violations [file join $logs 5_2_route.log]]
    if {$markers != $logged} {
        error "the routing report holds $markers markers and the route log $logged"
    }
    return [dict create \
        setup_slack_ns   [dict get $worst setup] \
        hold_slack_ns    [dict get $worst hold] \
        route_violations $markers]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh flow/report.tcl REPORTS_DIR LOGS_DIR"
        exit 1
    }
    if {[catch {flow_figures {*}$argv} figures]} {
        puts stderr "flow: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
