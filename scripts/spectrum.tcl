# =============================================================================
# spectrum.tcl    SNDR, SFDR and density of bitstream records
# =============================================================================
package require Tcl 8.6

source [file join [file dirname [info script]] text.tcl]

namespace eval spectrum {
    # Hann leakage reaches two bins either side of a coherent tone
    variable tone_bins 2
    variable dc_bins   2
}

# -----------------------------------------------------------------------------
# Record reading
# -----------------------------------------------------------------------------
# One column of a whitespace table, every value a finite number
proc spectrum::read_column {path column {expected ""}} {
    set text [read_text $path record]
    set values {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {$column >= [llength $words]} {
            error "$path line $number has no column $column"
        }
        set word [lindex $words $column]
        if {![finite $word] || abs(double($word)) > 1e30} {
            error "$path line $number: '$word' is not a finite number"
        }
        lappend values [expr {double($word)}]
    }
    if {$expected ne "" && [llength $values] != $expected} {
        error "$path holds [llength $values] values, not $expected"
    }
    if {[llength $values] == 0} {
        error "$path holds no values"
    }
    return $values
}

# -----------------------------------------------------------------------------
# Power spectrum
# -----------------------------------------------------------------------------
# Radix-2 FFT in place on two lists of equal power-of-2 length
proc spectrum::fft {re_name im_name} {
    upvar 1 $re_name re $im_name im
    set length [llength $re]

    # bit-reversed order
    set j 0
    for {set i 0} {$i < $length} {incr i} {
        if {$i < $j} {
            set swap [lindex $re $i]; lset re $i [lindex $re $j]; lset re $j $swap
            set swap [lindex $im $i]; lset im $i [lindex $im $j]; lset im $j $swap
        }
        set bit [expr {$length >> 1}]
        while {$bit > 0 && ($j & $bit)} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # butterflies
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $length} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set angle [expr {-2.0 * $pi * $k / $size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set a $k} {$a < $length} {incr a $size} {
                set b [expr {$a + $half}]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
            }
        }
    }
}

# One-sided power of bins 0 .. N/2 of a Hann-windowed real record, scaled so
# that a sine of amplitude A sums to A^2/2 over its bins. The N real samples
# run as N/2 complex ones, even samples real and odd ones imaginary, and the
# two halves are separated after the transform.
proc spectrum::power {samples} {
    set length [llength $samples]
    if {$length < 16 || ($length & ($length - 1)) != 0} {
        error "a record of $length samples is not a power of 2 of at least 16"
    }
    set pi [expr {acos(-1.0)}]
    set half [expr {$length / 2}]

    # window
    set re {}
    set im {}
    set window_power 0.0
    set n 0
    foreach {even odd} $samples {
        set we [expr {0.5 - 0.5 * cos(2.0 * $pi * $n / $length)}]
        set wo [expr {0.5 - 0.5 * cos(2.0 * $pi * ($n + 1) / $length)}]
        lappend re [expr {$we * $even}]
        lappend im [expr {$wo * $odd}]
        set window_power [expr {$window_power + $we * $we + $wo * $wo}]
        incr n 2
    }
    fft re im

    # X[k] = E[k] + e^(-j 2 pi k / N) O[k], E and O from Z[k] and conj Z[N/2 - k]
    set scale [expr {2.0 / ($length * $window_power)}]
    set bins {}
    for {set k 0} {$k <= $half} {incr k} {
        set zr [lindex $re [expr {$k % $half}]]
        set zi [lindex $im [expr {$k % $half}]]
        set cr [lindex $re [expr {($half - $k) % $half}]]
        set ci [expr {-[lindex $im [expr {($half - $k) % $half}]]}]
        set er [expr {0.5 * ($zr + $cr)}]
        set ei [expr {0.5 * ($zi + $ci)}]
        set or [expr {0.5 * ($zi - $ci)}]
        set oi [expr {-0.5 * ($zr - $cr)}]
        set angle [expr {-2.0 * $pi * $k / $length}]
        set xr [expr {$er + cos($angle) * $or - sin($angle) * $oi}]
        set xi [expr {$ei + cos($angle) * $oi + sin($angle) * $or}]
        set value [expr {($xr * $xr + $xi * $xi) * $scale}]
        if {$k == 0 || $k == $half} {
            set value [expr {$value / 2.0}]
        }
        lappend bins $value
    }
    return $bins
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
# SNDR and SFDR of a coherent tone at bin tone, over bins up to band. The
# signal is the tone's bin and its Hann leakage; noise and distortion are
# every other bin in band above the DC bins. A spur is a bin with its two
# neighbours.
proc spectrum::figures {samples tone band} {
    variable tone_bins
    variable dc_bins
    set bins [power $samples]
    set last [expr {[llength $bins] - 1}]
    if {$band > $last} {
        error "band edge bin $band lies above the last bin $last"
    }
    if {$tone - $tone_bins <= $dc_bins || $tone + $tone_bins > $band} {
        error "tone bin $tone does not lie inside the band (bins [expr {$dc_bins + 1}] to $band)"
    }

    # the tone must be the largest bin in band
    set largest_bin 0
    set largest -1.0
    for {set k [expr {$dc_bins + 1}]} {$k <= $band} {incr k} {
        if {[lindex $bins $k] > $largest} {
            set largest [lindex $bins $k]
            set largest_bin $k
        }
    }
    if {$largest <= 0.0} {
        error "the band holds no tone"
    }
    if {abs($largest_bin - $tone) > 1} {
        error "the largest bin in band is $largest_bin, not the tone at bin $tone"
    }

    set signal 0.0
    set noise 0.0
    for {set k [expr {$dc_bins + 1}]} {$k <= $band} {incr k} {
        if {abs($k - $tone) <= $tone_bins} {
            set signal [expr {$signal + [lindex $bins $k]}]
        } else {
            set noise [expr {$noise + [lindex $bins $k]}]
        }
    }

    set spur 0.0
    for {set k [expr {$dc_bins + 2}]} {$k < $band} {incr k} {
        if {abs($k - $tone) <= $tone_bins + 1} {
            continue
        }
        set sum [expr {[lindex $bins [expr {$k - 1}]] + [lindex $bins $k] + [lindex $bins [expr {$k + 1}]]}]
        set spur [expr {max($spur, $sum)}]
    }
    if {$noise <= 0.0 || $spur <= 0.0} {
        error "the band holds no noise, so SNDR is not measured"
    }
    return [dict create \
        sndr_db   [expr {10.0 * log10($signal / $noise)}] \
        sfdr_dbc  [expr {10.0 * log10($signal / $spur)}] \
        signal_db [expr {10.0 * log10(2.0 * $signal)}]]
}

# Bitstream density d = 2 ones / N - 1, in FS, from bits of 0 and 1
proc spectrum::density {bits} {
    if {[llength $bits] == 0} {
        error "no bits"
    }
    set ones 0
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            error "'$bit' is not a bit"
        }
        incr ones $bit
    }
    return [expr {2.0 * $ones / [llength $bits] - 1.0}]
}

# -----------------------------------------------------------------------------
# Worst and peak
# -----------------------------------------------------------------------------
proc spectrum::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs(double($value))}} size]} {
        return 0
    }
    return [expr {$size == $size && $size < 1e300}]
}

# Smallest or largest of a list of numbers, by the math function min or max
proc spectrum::extreme {function values what} {
    if {[llength $values] == 0} {
        error "no values to pick the $what of"
    }
    set pick [lindex $values 0]
    foreach value $values {
        if {![finite $value]} {
            error "'$value' is not a number"
        }
        set pick [::tcl::mathfunc::$function $pick $value]
    }
    return $pick
}

proc spectrum::lowest {values} {
    return [extreme min $values worst]
}

proc spectrum::highest {values} {
    return [extreme max $values peak]
}
