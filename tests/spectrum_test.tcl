# =============================================================================
# spectrum_test.tcl    known-answer tests of SNDR, SFDR and density
# =============================================================================
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spectrum.tcl]
source [file join $root tests check.tcl]

set cases [file join $root tests cases]

# -----------------------------------------------------------------------------
# Synthetic records
# -----------------------------------------------------------------------------
# A coherent tone of amplitude size at bin tone, tones at the listed bins with
# the listed amplitudes, and a floor of small tones of amplitude floor on
# every fourth bin from 12 to 248 away from the others. Every tone sits on a
# bin, so a Hann window keeps each one's power within its bin and the two
# beside it, and the expected figures are exact.
proc record {length tone size others floor} {
    set pi [expr {acos(-1.0)}]
    set bins [list $tone]
    foreach {bin amplitude} $others {
        lappend bins $bin
    }
    set floor_bins {}
    for {set bin 12} {$bin <= 248} {incr bin 4} {
        set clear 1
        foreach used $bins {
            if {abs($bin - $used) < 4} {
                set clear 0
            }
        }
        if {$clear} {
            lappend floor_bins $bin
        }
    }
    set samples {}
    for {set n 0} {$n < $length} {incr n} {
        set value [expr {$size * sin(2.0 * $pi * $tone * $n / $length + 0.4)}]
        foreach {bin amplitude} $others {
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $bin * $n / $length + 1.1)}]
        }
        foreach bin $floor_bins {
            set value [expr {$value + $floor * sin(2.0 * $pi * $bin * $n / $length + 0.37 * $bin)}]
        }
        lappend samples $value
    }
    return [list $samples [llength $floor_bins]]
}

proc db {power} {
    expr {10.0 * log10($power)}
}

# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
set length 8192
set band   256
set size   [expr {pow(10.0, -1.0 / 20.0)}]

# tone at -1 dBFS, third harmonic at -70 dBc, floor of small tones
set h3 [expr {$size * pow(10.0, -70.0 / 20.0)}]
lassign [record $length 41 $size [list 123 $h3] 1e-4] samples floors
set figures [spectrum::figures $samples 41 $band]
set want_sndr [db [expr {$size * $size / ($h3 * $h3 + $floors * 1e-8)}]]
check tone_sndr [near [dict get $figures sndr_db] $want_sndr 0.05] \
    "got [dict get $figures sndr_db] dB, want $want_sndr dB"
check tone_sfdr [near [dict get $figures sfdr_dbc] 70.0 0.05] \
    "got [dict get $figures sfdr_dbc] dBc, want 70 dBc"
check tone_level [near [dict get $figures signal_db] -1.0 0.02] \
    "got [dict get $figures signal_db] dBFS, want -1 dBFS"

# the floor alone, with twice the floor amplitude 6 dB lower
lassign [record $length 41 $size {} 1e-4] samples floors
set figures [spectrum::figures $samples 41 $band]
set want_floor [db [expr {$size * $size / ($floors * 1e-8)}]]
check floor_sndr [near [dict get $figures sndr_db] $want_floor 0.05] \
    "got [dict get $figures sndr_db] dB, want $want_floor dB"
lassign [record $length 41 $size {} 2e-4] samples floors
set doubled [spectrum::figures $samples 41 $band]
check floor_doubled [near [expr {[dict get $figures sndr_db] - [dict get $doubled sndr_db]}] 6.02 0.05] \
    "twice the floor moved SNDR by [expr {[dict get $figures sndr_db] - [dict get $doubled sndr_db]}] dB"

# the larger of two spurs sets SFDR, in both orders
set small [expr {$size * pow(10.0, -80.0 / 20.0)}]
set large [expr {$size * pow(10.0, -72.0 / 20.0)}]
lassign [record $length 41 $size [list 82 $large 123 $small] 1e-5] samples floors
check sfdr_h2_larger [near [dict get [spectrum::figures $samples 41 $band] sfdr_dbc] 72.0 0.05]
lassign [record $length 41 $size [list 82 $small 123 $large] 1e-5] samples floors
check sfdr_h3_larger [near [dict get [spectrum::figures $samples 41 $band] sfdr_dbc] 72.0 0.05]

# a spur out of band is not counted
lassign [record $length 41 $size [list 300 $large] 1e-4] samples floors
set figures [spectrum::figures $samples 41 $band]
check spur_out_of_band [near [dict get $figures sndr_db] $want_floor 0.05] \
    "got [dict get $figures sndr_db] dB, want $want_floor dB"

# a tone of the other sign gives the same figures
set negative {}
lassign [record $length 41 $size [list 123 $h3] 1e-4] samples floors
foreach value $samples {
    lappend negative [expr {-$value}]
}
check negated_tone [near [dict get [spectrum::figures $negative 41 $band] sfdr_dbc] 70.0 0.05]

# -----------------------------------------------------------------------------
# Refused inputs
# -----------------------------------------------------------------------------
check tone_out_of_band [fails {spectrum::figures $samples 300 $band} "*does not lie inside the band*"]
check tone_not_largest [fails {spectrum::figures $samples 61 $band} "*largest bin in band*"]
check not_power_of_two [fails {spectrum::figures [lrange $samples 0 999] 41 $band} "*not a power of 2*"]
check silent_band [fails {spectrum::figures [lrepeat 1024 0.0] 5 16} "*holds no tone*"]
check missing_record [fails {spectrum::read_column [file join $cases no_such_record.txt] 0} "*cannot read*"]
check garbled_record [fails {spectrum::read_column [file join $cases spectrum_garbled.txt] 0} "*not a finite number*"]
check short_record [fails {spectrum::read_column [file join $cases spectrum_short.txt] 0 8} "*holds 4 values, not 8*"]
check missing_column [fails {spectrum::read_column [file join $cases spectrum_short.txt] 3} "*has no column 3*"]
check read_second_column [expr {[spectrum::read_column [file join $cases spectrum_short.txt] 1] eq {-1.0 -0.5 0.5 1.0}}]

# -----------------------------------------------------------------------------
# Density
# -----------------------------------------------------------------------------
check density_half [near [spectrum::density {1 1 1 0}] 0.5 1e-12]
check density_negative [near [spectrum::density {0 0 0 1 0 0 0 0}] -0.75 1e-12]
check density_garbled [fails {spectrum::density {1 0 2 1}} "*is not a bit*"]
check density_empty [fails {spectrum::density {}} "no bits"]

# -----------------------------------------------------------------------------
# Worst and peak
# -----------------------------------------------------------------------------
check lowest_first_order [expr {[spectrum::lowest {61.2 63.4}] == 61.2}]
check lowest_second_order [expr {[spectrum::lowest {63.4 61.2}] == 61.2}]
check highest_first_order [expr {[spectrum::highest {61.2 63.4}] == 63.4}]
check highest_second_order [expr {[spectrum::highest {63.4 61.2}] == 63.4}]
check lowest_empty [fails {spectrum::lowest {}} "no values*"]
check lowest_garbled [fails {spectrum::lowest {61.2 nan}} "*not a number"]

exit [expr {$failures > 0}]
