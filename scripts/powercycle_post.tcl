# =============================================================================
# powercycle_post.tcl    wake-up times of the power-cycle bench
# =============================================================================

source [file join [file dirname [info script]] waveform.tcl]

namespace eval powercycle {
    variable columns {v(v1p) v(v1n) v(y1) v(xmac.vcm) v(xmac.xbias.pb)}
    variable final_count 8
    variable density_limit 0.05
    variable minimum_bits 16
}

# -----------------------------------------------------------------------------
# Per-period samples
# -----------------------------------------------------------------------------

# Read one run's table and sample it once a period: the common mode, vcm and
# the bias core's pb at cm_first + k period, y1 at y1_first + k period.
proc powercycle::sample_run {path parameters run_end} {
    variable columns
    dict with parameters {}
    set table [waveform::read_table $path]
    foreach column $columns {
        if {![dict exists $table $column]} {
            error "[file tail $path] has no column $column"
        }
    }
    set times [dict get $table time]
    set common {}
    foreach p [dict get $table v(v1p)] n [dict get $table v(v1n)] {
        lappend common [expr {($p + $n) / 2.0}]
    }
    set last [lindex $times end]
    if {$last < $run_end - $period} {
        error "[file tail $path] ends at $last, before the run's end $run_end"
    }

    set count [expr {int(floor(($last - $cm_first) / $period)) + 1}]
    set cm_times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend cm_times [expr {$cm_first + $k * $period}]
    }
    set count_y1 [expr {int(floor(($last - $y1_first) / $period)) + 1}]
    set y1_times {}
    for {set k 0} {$k < $count_y1} {incr k} {
        lappend y1_times [expr {$y1_first + $k * $period}]
    }
    return [dict create \
        cm_times $cm_times \
        cm       [waveform::per_period $times $common $cm_first $period $count] \
        vcm      [waveform::per_period $times [dict get $table v(xmac.vcm)] $cm_first $period $count] \
        pb       [waveform::per_period $times [dict get $table v(xmac.xbias.pb)] $cm_first $period $count] \
        y1_times $y1_times \
        bits     [waveform::bits [waveform::per_period $times [dict get $table v(y1)] $y1_first $period $count_y1] \
                     [expr {$vdd / 2.0}]]]
}

# Samples of one signal whose times lie in [from, to)
proc powercycle::window {times values from to} {
    set kept_times {}
    set kept {}
    foreach time $times value $values {
        if {$time >= $from && $time < $to} {
            lappend kept_times $time
            lappend kept $value
        }
    }
    return [list $kept_times $kept]
}

# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

# Mean of the last final_count samples before the end of a running segment
proc powercycle::running_value {times values from to} {
    variable final_count
    lassign [powercycle::window $times $values $from $to] - kept
    if {[llength $kept] < $final_count} {
        error "the running segment holds [llength $kept] samples, fewer than $final_count"
    }
    set sum 0.0
    foreach value [lrange $kept end-[expr {$final_count - 1}] end] {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / $final_count}]
}

# Time from release to the first sample after the last one outside the band
# around reference. A segment that ends outside the band gives no figure.
proc powercycle::settle_after {times values release end reference band what} {
    lassign [powercycle::window $times $values $release $end] kept_times kept
    if {[llength $kept] == 0} {
        error "no $what samples between [format %.4g $release] and [format %.4g $end]"
    }
    set settled [lindex $kept_times 0]
    set outside 0
    foreach time $kept_times value $kept {
        if {abs($value - $reference) > $band} {
            set outside 1
        } elseif {$outside} {
            set settled $time
            set outside 0
        }
    }
    if {$outside} {
        error "$what is still outside [format %.4g $band] of [format %.6g $reference] at the end of\
            the segment released at [format %.4g $release]"
    }
    return [expr {$settled - $release}]
}

# First-stage density over the segment after wake-up, in whole groups of four
# periods, the period of the +0.5 FS pattern
proc powercycle::density_after {y1_times bits from end input_fs} {
    variable density_limit
    variable minimum_bits
    lassign [powercycle::window $y1_times $bits $from $end] - kept
    set count [expr {4 * ([llength $kept] / 4)}]
    if {$count < $minimum_bits} {
        error "only [llength $kept] decisions after wake-up at [format %.4g $from], fewer than $minimum_bits"
    }
    set kept [lrange $kept end-[expr {$count - 1}] end]
    if {[waveform::toggles $kept] == 0} {
        error "y1 never toggles after wake-up at [format %.4g $from], so the modulator is not running"
    }
    set error [expr {abs([waveform::density $kept] - $input_fs)}]
    if {$error > $density_limit} {
        error "the density after wake-up at [format %.4g $from] is [format %.4f [waveform::density $kept]],\
            [format %.4f $error] FS from $input_fs"
    }
    return $error
}

# -----------------------------------------------------------------------------
# Figures from one run folder
# -----------------------------------------------------------------------------

# Returns the figures and the reasons why any starting state gave none. A
# missing or garbled input is an error. A state whose CM does not return, or
# whose modulator does not run after wake-up, prints none of its figures, and
# then wake_ns is not printed either, so the row wakeup has no value.
proc powercycle::measure {folder} {
    set parameters [waveform::read_parameters [file join $folder powercycle_params.txt] \
        {period cm_first y1_first release1 assert2 release2 assert3 release3 stop plates_stop
         tolerance settle_band input_fs vdd}]
    dict with parameters {}
    if {!($release1 < $assert2 && $assert2 < $release2 && $release2 < $assert3 \
            && $assert3 < $release3 && $release3 < $stop && $release1 < $plates_stop)} {
        error "powercycle_params.txt: the release and assert times are out of order"
    }
    set main   [powercycle::sample_run [file join $folder powercycle_samples.txt] $parameters $stop]
    set plates [powercycle::sample_run [file join $folder powercycle_plates.txt] $parameters $plates_stop]

    # Reference: the macro running before the long power-down
    set reference [dict create]
    foreach signal {cm vcm pb} {
        dict set reference $signal [powercycle::running_value \
            [dict get $main cm_times] [dict get $main $signal] $release1 $assert2]
    }

    set figures {}
    set problems {}
    set wake_times {}
    foreach {state run release end} [list \
            discharged $main $release1 $assert2 \
            powerdown  $main $release2 $assert3 \
            plates     $plates $release1 $plates_stop \
            short      $main $release3 $stop] {
        set cm_times [dict get $run cm_times]
        set failed [catch {
            set wake [powercycle::settle_after $cm_times [dict get $run cm] $release $end \
                [dict get $reference cm] $tolerance "the $state first-integrator CM"]
            set density_error [powercycle::density_after [dict get $run y1_times] [dict get $run bits] \
                [expr {$release + $wake}] $end $input_fs]
            set bias [powercycle::settle_after $cm_times [dict get $run pb] $release $end \
                [dict get $reference pb] $settle_band "the $state bias core pb"]
            set ladder [powercycle::settle_after $cm_times [dict get $run vcm] $release $end \
                [dict get $reference vcm] $settle_band "the $state ladder vcm"]
        } message]
        if {$failed} {
            lappend problems $message
            continue
        }
        lappend figures \
            wake_${state}_ns          [expr {1e9 * $wake}] \
            bias_settle_${state}_ns   [expr {1e9 * $bias}] \
            vcm_settle_${state}_ns    [expr {1e9 * $ladder}] \
            density_error_${state}    $density_error
        if {$state ne "short"} {
            lappend wake_times [expr {1e9 * $wake}]
        }
    }

    # The row holds the slowest of the three starting states
    if {[llength $problems] == 0} {
        set figures [list wake_ns [tcl::mathfunc::max {*}$wake_times] {*}$figures]
    }
    return [list $figures $problems]
}

# Every figure, or an error naming the first state that gave none
proc powercycle_figures {folder} {
    lassign [powercycle::measure $folder] figures problems
    if {[llength $problems] > 0} {
        error [lindex $problems 0]
    }
    return $figures
}

# -----------------------------------------------------------------------------
# Post script entry
# -----------------------------------------------------------------------------

# The figures that could be measured are printed, with the reasons for any
# that could not on stderr, so that the power-down current keeps its value
# when the wake-up row has none.
proc powercycle::post {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "powercycle_post: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {powercycle::measure $::env(SIGNOFF_DIR)} found]} {
        puts stderr "powercycle_post: $found"
        exit 1
    }
    lassign $found figures problems
    foreach problem $problems {
        puts stderr "powercycle_post: no wake-up figure: $problem"
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    powercycle::post
}
