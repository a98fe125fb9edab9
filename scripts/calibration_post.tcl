# =============================================================================
# calibration_post.tcl    t step and input leak in calibration
# =============================================================================

source [file join [file dirname [info script]] waveform.tcl]

namespace eval calibration {}

# -----------------------------------------------------------------------------
# Least squares
# -----------------------------------------------------------------------------

# Coefficients x that minimise |A x - y|, from the normal equations. rows holds
# one list of regressors a row.
proc calibration::least_squares {rows targets} {
    set size [llength [lindex $rows 0]]
    if {[llength $rows] < 2 * $size} {
        error "[llength $rows] rows are too few for $size coefficients"
    }

    # Normal equations
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set m($i,$j) 0.0
        }
    }
    foreach row $rows target $targets {
        for {set i 0} {$i < $size} {incr i} {
            set ai [lindex $row $i]
            for {set j 0} {$j < $size} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + $ai * [lindex $row $j]}]
            }
            set m($i,$size) [expr {$m($i,$size) + $ai * $target}]
        }
    }

    # Elimination with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs($m($i,$column)) > abs($m($pivot,$column))} {
                set pivot $i
            }
        }
        if {abs($m($pivot,$column)) < 1e-12 * [llength $rows]} {
            error "the regressors are not independent"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $m($column,$j)
            set m($column,$j) $m($pivot,$j)
            set m($pivot,$j) $swap
        }
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {$m($i,$column) / $m($column,$column)}]
            for {set j $column} {$j <= $size} {incr j} {
                set m($i,$j) [expr {$m($i,$j) - $factor * $m($column,$j)}]
            }
        }
    }

    set solution {}
    for {set i 0} {$i < $size} {incr i} {
        lappend solution [expr {$m($i,$size) / $m($i,$i)}]
    }
    return $solution
}

# -----------------------------------------------------------------------------
# Figures from one run folder
# -----------------------------------------------------------------------------

# Each period's change of v1 is fitted twice, with v1, the input u in FS and a
# constant as regressors. With s = +1 or -1 for t beside them, the coefficient
# of s is the step that t makes through the decisions it changes. With y1's
# sign in place of s, the fit holds the whole DAC step, so the coefficient of
# u is the input that still reaches Cs1, which is r1 FS in operation.
proc calibration::figures {folder} {
    set parameters [waveform::read_parameters [file join $folder calibration_params.txt] \
        {period tclk first_period count vdd full_scale r1}]
    dict with parameters {}
    set table [waveform::read_table [file join $folder calibration_samples.txt]]
    foreach column {v(t) v(y1) v(vinp) v(vinn) v(xmac.v1p) v(xmac.v1n)} {
        if {![dict exists $table $column]} {
            error "calibration_samples.txt has no column $column"
        }
    }
    set times [dict get $table time]
    set count [expr {int($count)}]
    set start [expr {$tclk + $first_period * $period}]

    # Per-period samples, from the period before the first one fitted
    set first [expr {$start - $period}]
    set length [expr {$count + 1}]
    set threshold [expr {$vdd / 2.0}]
    set t_bits [waveform::bits [waveform::per_period $times [dict get $table v(t)] \
        $first $period $length] $threshold]
    set y1_bits [waveform::bits [waveform::per_period $times [dict get $table v(y1)] \
        [expr {$first + 6e-9}] $period $length] $threshold]
    set late [expr {$first + 11.5e-9}]
    set v1p [waveform::per_period $times [dict get $table v(xmac.v1p)] $late $period $length]
    set v1n [waveform::per_period $times [dict get $table v(xmac.v1n)] $late $period $length]
    set sampled [expr {$first + 5.9e-9}]
    set inp [waveform::per_period $times [dict get $table v(vinp)] $sampled $period $length]
    set inn [waveform::per_period $times [dict get $table v(vinn)] $sampled $period $length]
    if {[waveform::toggles $y1_bits] == 0} {
        error "y1 never toggles, so the loop is not running"
    }

    # Regression rows
    set t_rows {}
    set y1_rows {}
    set targets {}
    set amplitude 0.0
    for {set k 1} {$k < $length} {incr k} {
        set previous [expr {[lindex $v1p [expr {$k - 1}]] - [lindex $v1n [expr {$k - 1}]]}]
        set present [expr {[lindex $v1p $k] - [lindex $v1n $k]}]
        set t_sign [expr {[lindex $t_bits $k] ? 1.0 : -1.0}]
        set y1_sign [expr {[lindex $y1_bits $k] ? 1.0 : -1.0}]
        set input [expr {([lindex $inp $k] - [lindex $inn $k]) / $full_scale}]
        set amplitude [expr {max($amplitude, abs($input))}]
        lappend t_rows [list 1.0 $t_sign $input $previous]
        lappend y1_rows [list 1.0 $y1_sign $input $previous]
        lappend targets [expr {$present - $previous}]
    }
    set t_step [lindex [calibration::least_squares $t_rows $targets] 1]
    set leak [lindex [calibration::least_squares $y1_rows $targets] 2]

    return [dict create \
        t_step_mv     [expr {-1000.0 * $t_step}] \
        input_leak_fs [expr {abs($leak) / ($r1 * $full_scale) * $amplitude}]]
}

# -----------------------------------------------------------------------------
# Post script entry
# -----------------------------------------------------------------------------
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    waveform::post calibration_post calibration::figures
}
