# =============================================================================
# results_table_test.tcl    tests of the datasheet results table
# =============================================================================
set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases results]
source [file join $root scripts results_table.tcl]
source [file join $root tests check.tcl]

set spec {name gain figure loop1.dc_gain_db min 22.5 max 23.5 unit dB about {OTA1 gain}}
set values [results::values [file join $cases values.csv]]
set pending [results::pending [file join $cases pending]]

# Corners, samples and status
set line [results::line demo $spec $values $pending]
check corner_typ       [expr {[lindex $line 2] eq "23.20"}] [lindex $line 2]
check corner_slow_hot  [expr {[lindex $line 3] eq "21.80"}] [lindex $line 3]
check corner_missing   [expr {[lindex $line 4] eq ""}] [lindex $line 4]
check samples_sorted   [expr {[lindex $line 6] eq "2 samples, 23.09 to 23.27"}] [lindex $line 6]
check source_loop1     [expr {[lindex $line 7] eq "core extracted"}] [lindex $line 7]
check status_open      [expr {[lindex $line 8] eq "open, missed"}] [lindex $line 8]
check limit_both_sides [expr {[lindex $line 1] eq "at least 22.5 dB, at most 23.5 dB"}] [lindex $line 1]

# A limit held, and the same value outside in either direction
check holds_inside [expr {[results::holds $spec 23.0]}]
check holds_low    [expr {![results::holds $spec 22.4]}]
check holds_high   [expr {![results::holds $spec 23.6]}]

# A row with no value, and a row met
set power {name power figure modulator.power_mw max 4 unit mW about power}
check status_met [expr {[lindex [results::line demo $power $values $pending] end] eq "met"}]
set sndr {name sndr_cal figure model.sndr_cal_db min 62 unit dB about SNDR}
check status_unmeasured [expr {[lindex [results::line demo $sndr $values $pending] end] eq "not measured"}]

# Bad inputs fail
check garbled_value [fails {results::values [file join $cases garbled.csv]} "*no number*"]
check short_line    [fails {results::values [file join $cases short.csv]} "*cannot read the line*"]
check no_header     [fails {results::values [file join $cases nohead.csv]} "*header*"]
check missing_file  [fails {results::values [file join $cases absent.csv]} "*cannot read*"]
check unknown_bench [fails {results::line demo {name x figure nobench.y max 1 about x} $values $pending} "*no source*"]

exit [expr {$failures > 0}]
