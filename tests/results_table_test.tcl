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

# Figures withheld by a bench, a miss at one corner in either place
set wake {name wake figure powercycle.wake_ns max 200 unit ns about wake-up}
set withheld {demo:spec:wake {typ {375 curve} slow_hot {{} gated} slow_cold {150 state} fast_hot {{} gated}}}
set line [results::line demo $wake $values {demo:spec:wake} $withheld]
check withheld_typ      [expr {[lindex $line 2] eq "375, curve"}] [lindex $line 2]
check withheld_none     [expr {[lindex $line 3] eq "none, gated"}] [lindex $line 3]
check withheld_cold     [expr {[lindex $line 4] eq "150, state"}] [lindex $line 4]
check withheld_fast     [expr {[lindex $line 5] eq "none, gated"}] [lindex $line 5]
check withheld_missed   [expr {[lindex $line end] eq "open, missed"}] [lindex $line end]
set swapped {demo:spec:wake {typ {150 curve} slow_hot {{} gated} slow_cold {375 state} fast_hot {{} gated}}}
set line [results::line demo $wake $values {demo:spec:wake} $swapped]
check withheld_swapped  [expr {[lindex $line end] eq "open, missed"}] [lindex $line end]
set inside {demo:spec:wake {typ {150 curve} slow_hot {{} gated} slow_cold {190 state} fast_hot {{} gated}}}
set line [results::line demo $wake $values {demo:spec:wake} $inside]
check withheld_inside   [expr {[lindex $line end] eq "open, not measured"}] [lindex $line end]

# Bad withheld figures fail
set power_held {demo:spec:power {typ {1 a} slow_hot {1 a} slow_cold {1 a} fast_hot {1 a}}}
check withheld_and_value [fails {results::line demo $power $values {} $power_held} "*values and figures withheld*"]
set short_held {demo:spec:wake {typ {375 curve} slow_hot {{} gated} slow_cold {150 state}}}
check withheld_corner    [fails {results::line demo $wake $values {} $short_held} "*not at typ slow_hot slow_cold fast_hot*"]
set extra_held [dict create demo:spec:wake [dict merge [dict get $withheld demo:spec:wake] {mid {1 a}}]]
check withheld_extra     [fails {results::line demo $wake $values {} $extra_held} "*not at typ slow_hot slow_cold fast_hot*"]
set word_held {demo:spec:wake {typ {slow curve} slow_hot {{} gated} slow_cold {150 state} fast_hot {{} gated}}}
check withheld_word      [fails {results::line demo $wake $values {} $word_held} "*no number*"]
set bare_held {demo:spec:wake {typ 375 slow_hot {{} gated} slow_cold {150 state} fast_hot {{} gated}}}
check withheld_no_note   [fails {results::line demo $wake $values {} $bare_held} "*no figure and note*"]

# Bad inputs fail
check garbled_value [fails {results::values [file join $cases garbled.csv]} "*no number*"]
check short_line    [fails {results::values [file join $cases short.csv]} "*cannot read the line*"]
check no_header     [fails {results::values [file join $cases nohead.csv]} "*header*"]
check missing_file  [fails {results::values [file join $cases absent.csv]} "*cannot read*"]
check unknown_bench [fails {results::line demo {name x figure nobench.y max 1 about x} $values $pending} "*no source*"]

exit [expr {$failures > 0}]
