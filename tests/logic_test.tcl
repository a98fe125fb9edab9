# =============================================================================
# logic_test.tcl    known-answer tests of the logic bench's judging
# =============================================================================

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts logic.tcl]
source [file join $root tests check.tcl]

proc case_text {name} {
    read_text [file join $::cases $name]
}

# -----------------------------------------------------------------------------
# Cases of a bench
# -----------------------------------------------------------------------------
lassign [logic::read_cases [case_text logic_bench.txt] control_bench] found figures
check cases_counted [expr {[dict size $found] == 5}] $found
check case_failed   [expr {[lindex [dict get $found control_ready_after_pd] 0] eq "fail"}] $found
check case_passed   [expr {[lindex [dict get $found control_schedule] 0] eq "pass"}] $found
check case_detail   [string match "ready at rise 21 *" \
    [lindex [dict get $found control_ready_after_pd] 1]] $found

lassign [logic::judge $found [dict create]] failures lines
check unlisted_fails_count [expr {$failures == 2}] $lines

set misses [logic::read_misses [file join $cases logic_misses.txt]]
lassign [logic::judge $found $misses] failures lines
check listed_miss_not_counted [expr {$failures == 1}] $lines
check listed_miss_printed [expr {[lsearch -glob $lines "miss control_abandon: *"] >= 0}] $lines

dict set found control_abandon {pass ""}
lassign [logic::judge $found $misses] failures lines
check listed_pass_counts [expr {$failures == 2}] $lines

dict unset found control_abandon
lassign [logic::judge $found $misses] failures lines
check listed_unrun_counts [expr {$failures == 2}] $lines

# -----------------------------------------------------------------------------
# Worst figure, in both orders
# -----------------------------------------------------------------------------
check worst_last  [near [dict get [logic::worst_figures $figures] time_to_ready_ns] 259.5 1e-9] $figures
check worst_first [near [dict get [logic::worst_figures {time_to_ready_ns 259.5 time_to_ready_ns 247.0}] \
    time_to_ready_ns] 259.5 1e-9]
check worst_second [near [dict get [logic::worst_figures {time_to_ready_ns 247.0 time_to_ready_ns 259.5}] \
    time_to_ready_ns] 259.5 1e-9]

# -----------------------------------------------------------------------------
# Reset test
# -----------------------------------------------------------------------------
check reset_count [expr {[logic::read_unknowns [case_text logic_reset.txt]] == 3}]

# -----------------------------------------------------------------------------
# Missing or garbled input
# -----------------------------------------------------------------------------
check unended_fails   [fails {logic::read_cases [case_text logic_unended.txt] control_bench} \
    "*stopped before its end*"]
check other_end_fails [fails {logic::read_cases [case_text logic_bench.txt] engine_bench} \
    "*stopped before its end*"]
check empty_fails     [fails {logic::read_cases "done control_bench\n" control_bench} "*no case*"]
check nameless_fails  [fails {logic::read_cases "fail : broken\ndone control_bench\n" control_bench} \
    "*without a name*"]
check twice_fails     [fails {logic::read_cases "pass a\npass a\ndone control_bench\n" control_bench} \
    "*twice*"]
check figure_fails    [fails {logic::read_cases "pass a\nfigure time_to_ready_ns = soon\ndone control_bench\n" \
    control_bench} "*garbled figure*"]
check reset_garbled_fails [fails {logic::read_unknowns [case_text logic_reset_garbled.txt]} \
    "*no count*"]
check reset_missing_fails [fails {logic::read_unknowns "samples = 378\n"} "*no count*"]
check misses_garbled_fails [fails {logic::read_misses [file join $cases logic_misses_garbled.txt]} \
    "*needs a case and a reason*"]
check misses_missing_fails [fails {logic::read_misses [file join $cases logic_none.txt]} \
    "*cannot read*"]
