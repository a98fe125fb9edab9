# =============================================================================
# thd.tcl    sampled-value THD of the switch_thd bench
# =============================================================================
package require Tcl 8.6
package require math::fourier

namespace eval thd {
    variable samples_file  held_samples.txt
    variable record_length 73
    variable cycles        1
    variable harmonics     {2 3 4 5 6 7 8 9}
    variable floor_dbc     -300.0
}

# -----------------------------------------------------------------------------
# Record reading
# -----------------------------------------------------------------------------
proc thd::finite {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    if {[catch {expr {abs(double($text))}} magnitude]} {
        return 0
    }
    return [expr {$magnitude < 1e30}]
}

proc thd::read_record {path} {
    if {![file exists $path]} {
        error "no sample file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set samples {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set value [string trim $line]
        if {$value eq "" || [string index $value 0] eq "*"} {
            continue
        }
        if {![finite $value]} {
            error "$path line $number is not a finite number: '$value'"
        }
        lappend samples [expr {double($value)}]
    }
    if {[llength $samples] == 0} {
        error "$path holds no samples"
    }
    return $samples
}

# -----------------------------------------------------------------------------
# THD of a coherent record
# -----------------------------------------------------------------------------
proc thd::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# Bin that tone index k lands on after sampling, folded into 0 .. N/2
proc thd::folded_bin {k length} {
    set bin [expr {$k % $length}]
    if {$bin > $length / 2} {
        set bin [expr {$length - $bin}]
    }
    return $bin
}

# One-sided power of a bin, where the Nyquist bin has no mirror image
proc thd::bin_power {spectrum bin length} {
    lassign [lindex $spectrum $bin] re im
    set power [expr {$re * $re + $im * $im}]
    if {2 * $bin == $length} {
        return $power
    }
    return [expr {2.0 * $power}]
}

proc thd::dbc {samples {cycles 7} {harmonics {2 3 4 5 6 7 8 9}}} {
    variable floor_dbc
    set length [llength $samples]
    if {$length < 4} {
        error "record of $length samples is too short"
    }
    if {$cycles < 1 || 2 * $cycles >= $length} {
        error "$cycles cycles do not fit a record of $length samples"
    }
    if {[gcd $cycles $length] != 1} {
        error "$cycles cycles in $length samples is not coherent (common factor)"
    }

    set spectrum [::math::fourier::dft $samples]
    set fundamental [bin_power $spectrum $cycles $length]

    # largest tone other than DC must be the fundamental
    set largest_bin 1
    set largest 0.0
    for {set bin 1} {$bin <= $length / 2} {incr bin} {
        set power [bin_power $spectrum $bin $length]
        if {$power > $largest} {
            set largest $power
            set largest_bin $bin
        }
    }
    if {$largest_bin != $cycles || $fundamental <= 0.0} {
        error "fundamental (bin $cycles) is not the largest tone, bin $largest_bin is"
    }

    # harmonics folded into the first Nyquist zone, each bin counted once
    set bins {}
    foreach order $harmonics {
        set bin [folded_bin [expr {$order * $cycles}] $length]
        if {$bin == 0 || $bin == $cycles} {
            error "harmonic $order folds onto bin $bin and cannot be separated"
        }
        if {$bin ni $bins} {
            lappend bins $bin
        }
    }
    set distortion 0.0
    foreach bin $bins {
        set distortion [expr {$distortion + [bin_power $spectrum $bin $length]}]
    }

    if {$distortion <= 0.0} {
        return $floor_dbc
    }
    set value [expr {10.0 * log10($distortion / $fundamental)}]
    return [expr {max($value, $floor_dbc)}]
}

# -----------------------------------------------------------------------------
# Bench post step
# -----------------------------------------------------------------------------
proc thd::main {} {
    variable samples_file
    variable record_length
    variable cycles
    variable harmonics

    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set samples [read_record [file join $::env(SIGNOFF_DIR) $samples_file]]
    if {[llength $samples] != $record_length} {
        error "expected $record_length samples, found [llength $samples]"
    }
    puts [format "thd_dbc = %.3f" [dbc $samples $cycles $harmonics]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {thd::main} message]} {
        puts stderr "thd.tcl: $message"
        exit 1
    }
}
