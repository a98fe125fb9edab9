# =============================================================================
# corner_slack.tcl    worst setup and hold slack of each corner
# =============================================================================
# Runs after the flow's final report, on the extracted parasitics. That report
# gives one worst setup slack over both corners, and no hold slack.

set corner_report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $corner_report w]

foreach corner $::env(CORNERS) {
    foreach {check path_delay} {setup max hold min} {
        set stream [open $corner_report a]
        puts $stream "corner $corner $check"
        close $stream
        report_checks -scenes $corner -path_delay $path_delay -format slack_only -digits 4 \
            >> $corner_report
    }
}
