# =============================================================================
# thd_test.tcl    known-answer tests of the THD post script
# =============================================================================
set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts thd.tcl]
set cases  [file join $root tests cases]
set work   [file join $root build tests thd]
source $script

source [file join $root tests check.tcl]

# Coherent record, harmonics given as {order dbc ...} relative to the fundamental
proc tone {length cycles amplitude offset harmonics} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < $length} {incr n} {
        set phase [expr {2.0 * $pi * $cycles * $n / $length}]
        set value [expr {$offset + $amplitude * sin($phase + 0.3)}]
        foreach {order level} $harmonics {
            set size [expr {$amplitude * pow(10.0, $level / 20.0)}]
            set value [expr {$value + $size * cos($order * $phase + 0.7 * $order)}]
        }
        lappend samples $value
    }
    return $samples
}

proc expected {levels} {
    set sum 0.0
    foreach level $levels {
        set sum [expr {$sum + pow(10.0, $level / 10.0)}]
    }
    return [expr {10.0 * log10($sum)}]
}

# -----------------------------------------------------------------------------
# Known answers on the proc
# -----------------------------------------------------------------------------
proc check_level {name samples cycles want} {
    if {[catch {thd::dbc $samples $cycles} got]} {
        check $name 0 $got
    } elseif {abs($got - $want) > 0.1} {
        check $name 0 [format "got %.3f dBc, want %.3f dBc" $got $want]
    } else {
        check $name 1
    }
}

check_level h2_minus60 [tone 512 7 0.27 0.0 {2 -60}] 7 -60.0
check_level h2_minus80 [tone 512 7 0.27 0.01 {2 -80}] 7 -80.0
check_level h2_larger_h3 [tone 512 7 0.27 0.0 {2 -66 3 -78}] 7 [expected {-66 -78}]
check_level h3_larger_h2 [tone 512 7 0.27 0.0 {2 -78 3 -66}] 7 [expected {-78 -66}]
check_level h9_minus70 [tone 512 7 0.27 0.0 {9 -70}] 7 -70.0

# 3 x 101 = 303 cycles folds onto bin 209, 9 x 101 onto bin 397 - 512 = 115
check_level h3_folded [tone 512 101 0.27 0.0 {3 -65}] 101 -65.0
check_level h9_folded [tone 512 101 0.27 0.0 {9 -72}] 101 -72.0

# In 14 samples of one cycle the seventh harmonic sits on the Nyquist bin,
# where it is +-a with mean square a squared. a is set for -40 dBc of power.
set record {}
set size [expr {0.27 * pow(10.0, -40.0 / 20.0) / sqrt(2.0)}]
foreach value [tone 14 1 0.27 0.0 {}] {
    lappend record [expr {$value + $size * (([llength $record] % 2) ? -1.0 : 1.0)}]
}
check_level h7_nyquist $record 1 -40.0

# tenth harmonic lies outside the sum
check_level h10_ignored [tone 512 7 0.27 0.0 {2 -75 10 -50}] 7 -75.0

set name pure_sine
if {[catch {thd::dbc [tone 512 7 0.27 0.0 {}] 7} got]} {
    check $name 0 $got
} elseif {$got >= -120.0} {
    check $name 0 "got $got dBc, want below -120 dBc"
} else {
    check $name 1
}

set name harmonic_above_fundamental
if {[catch {thd::dbc [tone 512 7 0.27 0.0 {3 6}] 7} got]} {
    check $name [string match "*not the largest*" $got] $got
} else {
    check $name 0 "accepted, returned $got"
}

# -----------------------------------------------------------------------------
# Script run on files, as the bench runs it
# -----------------------------------------------------------------------------
proc run_script {name source} {
    global script work root
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    if {$source ne ""} {
        file copy $source [file join $folder $thd::samples_file]
    }
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] $script 2>@1} output options]
    set code 0
    if {$status} {
        set code 1
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code [lindex $error_code 2]
        }
    }
    return [list $code $output]
}

proc check_fails {name source pattern} {
    lassign [run_script $name $source] code output
    if {$code == 0} {
        check $name 0 "script exited 0 with '$output'"
    } elseif {![string match -nocase $pattern $output]} {
        check $name 0 "failed for another reason: $output"
    } else {
        check $name 1
    }
}

file mkdir $work
set good [file join $work thd_h2_minus60.txt]
set channel [open $good w]
puts $channel "* held differential samples"
foreach value [tone 73 1 0.27 0.0 {2 -60}] {
    puts $channel [format %.9e $value]
}
close $channel

set name script_h2_minus60
lassign [run_script $name $good] code output
if {$code != 0} {
    check $name 0 "exit $code: $output"
} elseif {![regexp {^thd_dbc = (-?[0-9.]+)$} [string trim $output] -> value]} {
    check $name 0 "output is not one 'thd_dbc = number' line: $output"
} elseif {abs($value + 60.0) > 0.1} {
    check $name 0 "got $value dBc, want -60"
} else {
    check $name 1
}

check_fails missing_file    ""                                  "*no sample file*"
check_fails empty_file      [file join $cases thd_empty.txt]    "*no samples*"
check_fails garbled_line    [file join $cases thd_garbled.txt]  "*line 4*"
check_fails nan_line        [file join $cases thd_nan.txt]      "*line 2*"
check_fails short_record    [file join $cases thd_short.txt]    "*expected 73*found 100*"

exit [expr {$failures > 0}]
