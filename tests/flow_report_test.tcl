# =============================================================================
# flow_report_test.tcl    known-answer tests of the flow's figures
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow report.tcl]
set cases [file join $root tests cases]
source [file join $root tests check.tcl]

proc case {name} {
    file join $::cases $name
}

# A reports folder and a logs folder for flow_figures, from three cases
proc run_folders {slack drc log} {
    set folder [scratch]
    file mkdir [file join $folder reports] [file join $folder logs]
    foreach {source target} [list $slack reports/6_corner_slack.rpt $drc reports/5_route_drc.rpt \
                                 $log logs/5_2_route.log] {
        if {$source ne ""} {
            file copy [case $source] [file join $folder $target]
        }
    }
    return [list [file join $folder reports] [file join $folder logs]]
}

# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
# A report of a flow run: setup 2.8773 at slow, hold 0.1254 at fast
set slack [flow_report::corner_slack [case flow_corner_slack.rpt]]
check known_slow_setup [near [dict get $slack slow setup] 2.8773 1e-9] [dict get $slack slow setup]
check known_fast_hold  [near [dict get $slack fast hold] 0.1254 1e-9] [dict get $slack fast hold]
set worst [flow_report::worst_slack $slack]
check known_setup [near [dict get $worst setup] 2.8773 1e-9] [dict get $worst setup]
check known_hold  [near [dict get $worst hold] 0.1254 1e-9] [dict get $worst hold]

check known_one_marker  [expr {[flow_report::route_markers [case flow_route_drc_one.rpt]] == 1}]
check known_no_marker   [expr {[flow_report::route_markers [case flow_route_drc_empty.rpt]] == 0}]
check known_log_zero    [expr {[flow_report::route_log_violations [case flow_route.log]] == 0}]
check known_log_one     [expr {[flow_report::route_log_violations [case flow_route_one.log]] == 1}]

set figures [flow_figures {*}[run_folders flow_corner_slack.rpt flow_route_drc_one.rpt flow_route_one.log]]
check figures_known [expr {[dict get $figures setup_slack_ns] == 2.8773
    && [dict get $figures hold_slack_ns] == 0.1254 && [dict get $figures route_violations] == 1}] $figures

# -----------------------------------------------------------------------------
# Worst of two corners, in both orders
# -----------------------------------------------------------------------------
# Both cases hold a setup of -0.35 and a hold of 0.17, in opposite corners
# and sections, with the worst path group listed first and second.
foreach name {flow_corners_slow_first.rpt flow_corners_fast_first.rpt} {
    set worst [flow_report::worst_slack [flow_report::corner_slack [case $name]]]
    check worst_setup_$name [near [dict get $worst setup] -0.35 1e-9] [dict get $worst setup]
    check worst_hold_$name  [near [dict get $worst hold] 0.17 1e-9] [dict get $worst hold]
}

# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------
check missing_slack_report  [fails {flow_report::corner_slack [case flow_no_such.rpt]} "cannot read*"]
check missing_drc_report    [fails {flow_report::route_markers [case flow_no_such.rpt]} "cannot read*"]
check missing_route_log     [fails {flow_report::route_log_violations [case flow_no_such.log]} "cannot read*"]
check missing_fast_corner   [fails {flow_report::worst_slack [flow_report::corner_slack \
    [case flow_corners_no_fast.rpt]]} "no setup slack for corner fast"]
check no_paths              [fails {flow_report::corner_slack [case flow_corners_no_paths.rpt]} "*unexpected line*"]
check garbled_slack         [fails {flow_report::corner_slack [case flow_corners_garbled.rpt]} "*unexpected line*"]
check empty_section         [fails {flow_report::corner_slack [case flow_corners_empty_section.rpt]} "*no path group*"]
check garbled_drc_report    [fails {flow_report::route_markers [case flow_route_drc_garbled.rpt]} "*unexpected line*"]
check drc_marker_no_box     [fails {flow_report::route_markers [case flow_route_drc_no_box.rpt]} "*2 markers but 1 boxes"]
check unfinished_route_log  [fails {flow_report::route_log_violations [case flow_route_unfinished.log]} "*did not complete"]
check report_against_log    [fails {flow_figures {*}[run_folders flow_corner_slack.rpt flow_route_drc_empty.rpt \
    flow_route_one.log]} "*holds 0 markers and the route log 1"]
check figures_no_drc_report [fails {flow_figures {*}[run_folders flow_corner_slack.rpt "" flow_route.log]} "cannot read*"]

# The script itself exits non-zero and prints no figure on a missing report
lassign [run_folders flow_corner_slack.rpt "" flow_route.log] reports logs
set status [catch {exec tclsh [file join $root flow report.tcl] $reports $logs 2>@1} output]
check script_fails_on_missing [expr {$status != 0 && ![string match "*=*" $output]}] $output

exit [expr {$failures > 0}]
