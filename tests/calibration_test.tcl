# =============================================================================
# calibration_test.tcl    known-answer tests of the calibration figures
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts calibration_post.tcl]
set cases [file join $root tests cases]
source [file join $root tests check.tcl]

# -----------------------------------------------------------------------------
# Synthetic run
# -----------------------------------------------------------------------------

# v1 follows v1 = pole v1 - step y + leak u each period, where y is +1 or -1
# and u a sine in FS. With no threshold y follows a pseudo-random t alone;
# with one, y is the sign of v1 plus t of that size, as in the comparator.
# Each value is held over its period, so every read time of the post script
# finds it.
proc calibration_case {step leak {threshold ""} {toggle 1}} {
    set folder [scratch]
    set period 12.5e-9
    set tclk 0.5e-9
    set first_period 4
    set count 60
    write [file join $folder calibration_params.txt] \
        "period $period\ntclk $tclk\nfirst_period $first_period\ncount $count\nvdd 1.2\nfull_scale 0.6\nr1 0.5\n"

    set state 0x7f
    set v1 0.0
    set text "time v(t) v(y1) v(vinp) v(vinn) v(xmac.v1p) v(xmac.v1n)\n"
    for {set k 0} {$k < $first_period + $count + 1} {incr k} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        set sign [expr {$bit ? 1.0 : -1.0}]
        if {$threshold eq ""} {
            set y1 $sign
        } else {
            set y1 [expr {$v1 + $threshold * $sign > 0 ? 1.0 : -1.0}]
        }
        if {!$toggle} {
            set y1 -1.0
        }
        set input [expr {0.89 * sin(2 * 3.14159265 * $k / 73.0)}]
        set v1 [expr {0.96 * $v1 - $step * $y1 + $leak * $input}]
        set start [expr {$tclk + $k * $period}]
        foreach offset {0.0 12.4e-9} {
            append text [format "%.6e %g %g %.9g %.9g %.9g %.9g\n" [expr {$start + $offset}] \
                [expr {1.2 * $bit}] [expr {$y1 > 0 ? 1.2 : 0.0}] \
                [expr {0.6 + 0.15 * $input}] [expr {0.6 - 0.15 * $input}] \
                [expr {0.6 + $v1 / 2}] [expr {0.6 - $v1 / 2}]]
        }
    }
    write [file join $folder calibration_samples.txt] $text
    return [calibration::figures $folder]
}

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

# The input is 0.3 V differential at its peak here, half of FS, so a leak of
# 0.003 V per unit of u is 0.003 / (r1 FS) of the 0.445 FS peak.
set figures [calibration_case 0.3 0.0]
check calibration_step_300mv [near [dict get $figures t_step_mv] 300.0 1e-3] $figures
check calibration_no_leak    [near [dict get $figures input_leak_fs] 0.0 1e-6] $figures

set figures [calibration_case 0.15 0.003]
check calibration_step_half  [near [dict get $figures t_step_mv] 150.0 1e-3] $figures
check calibration_leak_1pct  [near [dict get $figures input_leak_fs] [expr {0.003 / 0.3 * 0.89}] 1e-5] $figures

set figures [calibration_case -0.3 -0.003]
check calibration_step_sign  [near [dict get $figures t_step_mv] -300.0 1e-3] $figures
check calibration_leak_sign  [near [dict get $figures input_leak_fs] [expr {0.003 / 0.3 * 0.89}] 1e-5] $figures

# Decisions that follow v1 as well as t leave the leak exact, and t's step
# between zero and the DAC step
set figures [calibration_case 0.3 0.003 0.168]
check calibration_leak_in_loop [near [dict get $figures input_leak_fs] [expr {0.003 / 0.3 * 0.89}] 1e-5] $figures
check calibration_step_in_loop [expr {[dict get $figures t_step_mv] > 50 && [dict get $figures t_step_mv] < 300}] $figures

check calibration_stuck_fails [fails {calibration_case 0.3 0.0 "" 0} "*never toggles*"]

set folder [scratch]
check calibration_missing_fails [fails {calibration::figures $folder} "no file*"]
write [file join $folder calibration_params.txt] \
    "period 12.5e-9\ntclk 0.5e-9\nfirst_period 4\ncount 60\nvdd 1.2\nfull_scale 0.6\nr1 0.5\n"
file copy [file join $cases garbled_samples.txt] [file join $folder calibration_samples.txt]
check calibration_garbled_fails [fails {calibration::figures $folder} "*is not a number*"]
write [file join $folder calibration_params.txt] "period 12.5e-9\nr1 half\n"
check calibration_bad_parameter [fails {calibration::figures $folder} "*cannot read*"]

check least_squares_too_few [fails {calibration::least_squares {{1 2}} {3}} "*too few*"]
check least_squares_singular [fails {calibration::least_squares {{1 1} {2 2} {3 3} {4 4}} {1 2 3 4}} "*not independent*"]
