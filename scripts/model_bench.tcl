# =============================================================================
# model_bench.tcl    block runs, real-number model and its SNDR
# =============================================================================
package require Tcl 8.6

set model_script_folder [file dirname [file normalize [info script]]]
source [file join $model_script_folder text.tcl]
source [file join $model_script_folder waveform.tcl]
source [file join $model_script_folder spectrum.tcl]
source [file join $model_script_folder settle_post.tcl]

namespace eval model {
    variable root    [file dirname $::model_script_folder]
    variable harness [file join $root build model harness]

    # physical constants
    variable boltzmann 1.380649e-23

    # swing of the loop benches' far points, differential
    variable swing1_v 0.6
    variable swing2_v 0.1
    variable full_scale_v 0.6

    # run lengths, in clock periods
    variable settings {
        calibrate_cycles 4194304
        record_length    65536
        record_settle    2048
        bin_high         901
        bin_low          245
        band_bin         1024
        sfdr_level_dbfs  -1.0
        dc_skip          34
        dc_count         256
    }

    # input levels in dBFS, finer towards full scale where the peaks lie
    variable levels {}
    for {set level -6.0} {$level < -1.9} {set level [expr {$level + 0.5}]} {
        lappend levels $level
    }
    for {set level -1.75} {$level < 0.1} {set level [expr {$level + 0.25}]} {
        lappend levels $level
    }
    dict set settings level_count [llength $levels]
    for {set k 0} {$k < [llength $levels]} {incr k} {
        dict set settings level_$k [lindex $levels $k]
    }
}

# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------
# Figures printed as 'name = number'; a name printed twice keeps its last value
proc model::printed {text} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    return $found
}

# The deck's title, the corner's header and cells, then the deck's body with
# its own netlists named from the project's root
proc model::assemble {title body} {
    variable root
    set lines [list $title ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    foreach line [split $body "\n"] {
        if {[regexp {^\.include\s+\.\./netlists/(\S+)\s*$} $line -> name]} {
            set line ".include [file join $root netlists $name]"
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

# A deck's body: every line after its title
proc model::deck_body {name} {
    variable root
    set text [read_text [file join $root benches $name.sp] deck]
    return [join [lrange [split $text "\n"] 1 end] "\n"]
}

# Run one deck in its own folder under the run folder. Any ngspice error
# ends the bench.
proc model::simulate {folder name deck} {
    set work [file join $folder $name]
    file mkdir $work
    set path [file join $work run.sp]
    set stream [open $path w]
    puts $stream $deck
    close $stream
    set status [catch {exec -ignorestderr sh -c "cd '$work' && ngspice -b run.sp > run.log 2>&1"} message]
    set log [read_text [file join $work run.log] log]
    if {$status != 0} {
        error "ngspice failed on $name ($message); see [file join $work run.log]"
    }
    foreach line [split $log "\n"] {
        if {[regexp {^\s*Error\M} $line] || [regexp {simulation\(s\) aborted} $line]} {
            error "ngspice reported '$line' on $name; see [file join $work run.log]"
        }
    }
    return $log
}

proc model::need {figures names what} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$what printed no $name"
        }
    }
}

# OTA noise held on the integrator output, from a .noise run of a loop
# bench's circuit with its ties made noiseless. ngspice's .noise does not run
# under KLU, which the loop benches do not use.
proc model::noise_deck {loop} {
    set body {}
    foreach line [split [deck_body $loop] "\n"] {
        if {[string match .control* $line]} {
            break
        }
        if {[regexp {^rtie\w*\s} $line]} {
            append line " noisy=0"
        }
        lappend body $line
    }
    lappend body ".control" "optran 0 1 1 0 0 0" "op" \
        "noise v(outp, outn) vprobep dec 20 1e3 1e10" \
        "let ota_noise_v = onoise_total" \
        "print ota_noise_v" \
        ".endc" ".end"
    return [join $body "\n"]
}

# One unit of OTA1's rppd load alone, whose .noise density must be 4kTR, so
# that the OTA1 noise run is known to count its load
proc model::resistor_deck {} {
    return [join {
        "xrcheck   rcheck    0         0         rppd w=1u l=35.09u m=1 b=0"
        "icheck    0         rcheck    dc 1u ac 0"
        ".control"
        "op"
        "let rcheck_ohm = v(rcheck) / 1u"
        "print rcheck_ohm"
        "noise v(rcheck) icheck lin 1 1e6 1e6"
        "setplot noise1"
        "let rcheck_density = onoise_spectrum^2"
        "print rcheck_density"
        ".endc"
        ".end"
    } "\n"]
}

# Capacitance of each element between two nets of a subcircuit in the
# cells netlist, keyed by the sorted pair of nets
proc model::capacitors {netlist cell carea} {
    set text [read_text $netlist netlist]
    set inside 0
    set found 0
    set pairs [dict create]
    set joined [regsub -all {\n\+} $text " "]
    foreach line [split $joined "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            break
        }
        set first [string index [lindex $words 0] 0]
        set value ""
        if {$first eq "x" && [lindex $words 3] eq "cap_cmim"} {
            set size [dict create m 1]
            foreach word [lrange $words 4 end] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key number]} {
                    dict set size $key [spice_number $number]
                }
            }
            set w [expr {[dict get $size w] * 1e6}]
            set l [expr {[dict get $size l] * 1e6}]
            set value [expr {[dict get $size m] * ($carea * $w * $l + 40e-18 * 2.0 * ($w + $l))}]
        } elseif {$first eq "c"} {
            set value [spice_number [lindex $words 3]]
        } elseif {$first eq "x" && [lindex $words 3] eq "cparasitic"} {
            regexp {c=(\S+)} $line -> number
            set value [spice_number [string tolower $number]]
        }
        if {$value ne ""} {
            set pair [lsort [lrange $words 1 2]]
            dict set pairs $pair [expr {[dict_get_or $pairs $pair 0.0] + $value}]
        }
    }
    if {!$found} {
        error "$netlist holds no subcircuit $cell"
    }
    return $pairs
}

proc model::dict_get_or {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

proc model::spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?} $text -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scale $suffix]}]
}

proc model::between {pairs a b} {
    set pair [lsort [list $a $b]]
    if {![dict exists $pairs $pair]} {
        error "no capacitor between $a and $b"
    }
    return [dict get $pairs $pair]
}

# The header's capacitor corner names a section of cornerCAP.lib
proc model::cap_area {} {
    set header [read_text $::env(SIGNOFF_HEADER) header]
    if {![regexp -line {^\.lib\s+(\S+cornerCAP\.lib)\s+(\S+)} $header -> library section]} {
        error "the header names no capacitor corner"
    }
    set inside 0
    foreach line [split [read_text $library library] "\n"] {
        if {[regexp -nocase {^\.lib\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $section}]
        } elseif {$inside && [regexp {^\.param\s+cap_carea\s*=\s*(\S+)} $line -> expression]} {
            return [expr [string map {E e} $expression]]
        }
    }
    error "$library has no cap_carea in $section"
}

# Capacitor ratios of both stages from the cells netlist, both sides
# averaged, and C2b/C2a, which must match the stage-1 gain g1. The extracted
# wiring from the Cs1 plate that joins the summing node in phi2 to the output
# on the same side adds to Cf1 in that phase.
proc model::ratios {netlist} {
    set carea [cap_area]
    set array1 [capacitors $netlist cap_array1 $carea]
    set array2 [capacitors $netlist cap_array2 $carea]
    set cs1 [expr {([between $array1 ap bp] + [between $array1 an bn]) / 2.0}]
    set cf1 [expr {([between $array1 sp v1p] + [between $array1 sn v1n]) / 2.0}]
    if {[dict exists $array1 {bp v1p}] && [dict exists $array1 {bn v1n}]} {
        set cf1 [expr {$cf1 + ([between $array1 bp v1p] + [between $array1 bn v1n]) / 2.0}]
    }
    set c2a [expr {([between $array2 b2p xap] + [between $array2 b2n xan]) / 2.0}]
    set c2b [expr {([between $array2 b2p xbp] + [between $array2 b2n xbn]) / 2.0}]
    set c2d [expr {([between $array2 b2p xdp] + [between $array2 b2n xdn]) / 2.0}]
    set cf2 [expr {([between $array2 s2p v2p] + [between $array2 s2n v2n]) / 2.0}]
    return [dict create cs1 $cs1 cf1 $cf1 c2a $c2a c2b $c2b c2d $c2d cf2 $cf2 \
        r1 [expr {$cs1 / $cf1}] r2a [expr {$c2a / $cf2}] r2b [expr {$c2b / $cf2}] \
        r2d [expr {$c2d / $cf2}] r2b_over_r2a [expr {$c2b / $c2a}]]
}

# Phase length of the integrator record: phi2 up through half supply to down
# through 0.9 supply, as settle_post.tcl reads it
proc model::phase_length {folder vdd} {
    set table [waveform::read_table [file join $folder integrator_samples.txt]]
    set rise ""
    set lengths {}
    set previous ""
    foreach time [dict get $table time] level [dict get $table v(phi2)] {
        if {$previous ne ""} {
            if {$previous <= $vdd / 2.0 && $level > $vdd / 2.0} {
                set rise $time
            } elseif {$previous > 0.9 * $vdd && $level <= 0.9 * $vdd && $rise ne ""} {
                lappend lengths [expr {$time - $rise}]
                set rise ""
            }
        }
        set previous $level
    }
    if {[llength $lengths] == 0} {
        error "the integrator record holds no whole phase"
    }
    return [expr {[tcl::mathop::+ {*}$lengths] / [llength $lengths]}]
}

# Run every block deck at this corner and derive the model's parameters
proc model::block_parameters {folder} {
    variable boltzmann
    variable swing1_v
    variable swing2_v
    variable full_scale_v

    set blocks [file join $folder blocks]
    file mkdir $blocks
    set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]
    set vdd $::env(SIGNOFF_VDD)

    # OTA gains and feedback factors
    set loop1 [printed [simulate $blocks loop1 [assemble "loop1 for the model" [deck_body loop1]]]]
    set profile {op_converged dc_gain_db gain_lo_far_db gain_lo_near_db gain_hi_near_db gain_hi_far_db beta}
    need $loop1 $profile loop1
    set loop2 [printed [simulate $blocks loop2 [assemble "loop2 for the model" [deck_body loop2]]]]
    need $loop2 $profile loop2

    # t referred to comparator 1, with its sign
    set tsize [printed [simulate $blocks tsize [assemble "tsize for the model" [deck_body tsize]]]]
    need $tsize {t_in_mv} tsize

    # first integrator settling
    simulate $blocks integrator [assemble "integrator for the model" [deck_body integrator]]
    set settle [settle_figures [file join $blocks integrator]]
    set phase [phase_length [file join $blocks integrator] $vdd]

    # OTA noise, and the rppd check
    set noise1 [printed [simulate $blocks noise1 [assemble "OTA1 noise for the model" [noise_deck loop1]]]]
    need $noise1 {ota_noise_v} "the OTA1 noise run"
    set noise2 [printed [simulate $blocks noise2 [assemble "OTA2 noise for the model" [noise_deck loop2]]]]
    need $noise2 {ota_noise_v} "the OTA2 noise run"
    set check [printed [simulate $blocks rppd [assemble "rppd noise for the model" [resistor_deck]]]]
    need $check {rcheck_ohm rcheck_density} "the rppd noise run"
    set thermal [expr {4.0 * $boltzmann * $kelvin * [dict get $check rcheck_ohm]}]
    set rppd_ratio [expr {[dict get $check rcheck_density] / $thermal}]
    if {$rppd_ratio < 0.5 || $rppd_ratio > 2.0} {
        error [format "the rppd check makes %.3g of its 4kTR noise, so .noise misses the OTA1 load" $rppd_ratio]
    }

    set ratios [ratios $::env(SIGNOFF_NETLIST)]
    dict with ratios {}

    # summing-node parasitic from the feedback factor, 1/beta = 1 + r + c
    set c1 [expr {max(0.0, 1.0 / [dict get $loop1 beta] - 1.0 - $r1)}]
    set c2 [expr {max(0.0, 1.0 / [dict get $loop2 beta] - 1.0 - $r2a - $r2b - $r2d)}]

    # unsettled share at the phase end, for an exponential that reaches
    # the 0.2% band at settle_ns
    set settle_ns [dict get $settle settle_ns]
    set settle1 [expr {pow(0.002, $phase * 1e9 / $settle_ns)}]

    # sampled kT/C, both sides and both phases, differential
    set kt [expr {$boltzmann * $kelvin}]
    set noise_cs1 [expr {sqrt(4.0 * $kt / $cs1)}]
    set noise_c2 [expr {sqrt(4.0 * $kt * ($c2a + $c2b + $c2d)) / $cf2}]

    set parameters [dict create full_scale_v $full_scale_v swing1_v $swing1_v swing2_v $swing2_v]
    foreach stage {1 2} loop [list $loop1 $loop2] {
        dict set parameters gain${stage}_mid [gain [dict get $loop dc_gain_db]]
        foreach point {lo_far lo_near hi_near hi_far} {
            dict set parameters gain${stage}_$point [gain [dict get $loop gain_${point}_db]]
        }
    }
    return [dict merge $parameters [dict create \
        r1           $r1 \
        c1           $c1 \
        r2a          $r2a \
        r2b          $r2b \
        r2d          $r2d \
        c2           $c2 \
        settle1      $settle1 \
        t_size_v     [expr {[dict get $tsize t_in_mv] / 1000.0}] \
        noise_cs1_v  $noise_cs1 \
        noise_c2_v   $noise_c2 \
        noise_ota1_v [dict get $noise1 ota_noise_v] \
        noise_ota2_v [dict get $noise2 ota_noise_v] \
        cs1_f        $cs1 \
        cf1_f        $cf1 \
        cf2_f        $cf2 \
        settle_ns    $settle_ns \
        phase_ns     [expr {$phase * 1e9}] \
        rppd_noise_ratio $rppd_ratio]]
}

# Stage-1 gain and leak at the centre gain, g1 = r1 / (1 + (1 + r1 + c1)/A1)
# and eps1 = 1 - p1 = (r1/A1) / (1 + (1 + r1 + c1)/A1)
proc model::stage1 {parameters} {
    dict with parameters {}
    set load [expr {1.0 + (1.0 + $r1 + $c1) / $gain1_mid}]
    return [dict create g1 [expr {$r1 / $load}] eps1 [expr {$r1 / $gain1_mid / $load}]]
}

# The lag from a decision's t to the engine's registered word, measured in
# the model, must be the engine's LAG plus the word register
proc model::check_lag {taps rtl} {
    if {![regexp -line {^\s*lag_word\s+(-?\d+)\s*$} $taps -> measured]} {
        error "the model run wrote no lag_word"
    }
    if {![regexp -line {^\s*localparam int LAG\s*=\s*(\d+);} $rtl -> lag]} {
        error "the engine holds no localparam LAG"
    }
    if {$measured != $lag + 1} {
        error "t reaches the word $measured periods after its decision, but the engine's LAG is $lag"
    }
    return $measured
}

proc model::gain {db} {
    expr {pow(10.0, $db / 20.0)}
}

# The parameters that a model bench run wrote in its folder
proc model::run_parameters {run} {
    set parameters [dict create]
    foreach {name value} [regexp -all -inline {\S+} [read_text [file join $run model model_params.txt] parameters]] {
        dict set parameters $name $value
    }
    return $parameters
}

proc model::write_parameters {path parameters} {
    variable settings
    set stream [open $path w]
    dict for {name value} [dict merge $settings $parameters] {
        puts $stream [format "%-18s %.10g" $name $value]
    }
    close $stream
}

# -----------------------------------------------------------------------------
# Model runs and figures
# -----------------------------------------------------------------------------
# Calibrate, sweep both tones, and return the SNDR of every record
proc model::sweep {folder parameters {columns {cal nominal}}} {
    variable harness
    variable settings
    if {![file executable $harness]} {
        error "no model build at $harness; run make model"
    }
    set merged [dict merge $settings $parameters]
    set work [file join $folder model]
    file mkdir $work
    write_parameters [file join $work model_params.txt] $merged
    if {[catch {exec $harness [file join $work model_params.txt] $work sweep 2>@1} message]} {
        error "the model run failed: $message"
    }

    set length [dict get $merged record_length]
    set band [dict get $merged band_bin]
    set results [dict create]
    foreach tone {bin_high bin_low} {
        set bin [expr {int([dict get $merged $tone])}]
        for {set k 0} {$k < [dict get $merged level_count]} {incr k} {
            set level [dict get $merged level_$k]
            set path [file join $work record_${bin}_$k.txt]
            foreach column $columns {
                set index [lsearch -exact {cal nominal exact} $column]
                set figures [spectrum::figures [spectrum::read_column $path $index $length] $bin $band]
                dict set results $tone $column $level $figures
            }

            # Keep the record at the SFDR level of the upper tone for the datasheet's spectrum
            if {$tone eq "bin_high" && abs($level - [dict get $merged sfdr_level_dbfs]) < 1e-6} {
                file rename -force $path [file join $work spectrum_record.txt]
            } else {
                file delete $path
            }
        }
    }
    return $results
}

# Peak SNDR over level for one tone and one set of taps, with its level
proc model::peak {results tone column} {
    set values {}
    set levels {}
    dict for {level figures} [dict get $results $tone $column] {
        lappend values [dict get $figures sndr_db]
        lappend levels $level
    }
    set best [spectrum::highest $values]
    return [list $best [lindex $levels [lsearch -exact -real $values $best]]]
}

# The worse tone sets each figure; each tone's peaks are kept with their levels
proc model::bench_figures {results sfdr_level} {
    set cal {}
    set uncal {}
    set gain {}
    set sfdr {}
    set peaks [dict create]
    foreach tone {bin_high bin_low} name {high low} {
        lassign [peak $results $tone cal] best_cal cal_level
        lassign [peak $results $tone nominal] best_uncal uncal_level
        lappend cal $best_cal
        lappend uncal $best_uncal
        lappend gain [expr {$best_cal - $best_uncal}]
        dict set peaks peak_cal_${name}_db $best_cal
        dict set peaks peak_cal_${name}_dbfs $cal_level
        dict set peaks peak_uncal_${name}_db $best_uncal
        dict set peaks peak_uncal_${name}_dbfs $uncal_level
        set found ""
        dict for {level figures} [dict get $results $tone cal] {
            if {abs($level - $sfdr_level) < 1e-6} {
                set found [dict get $figures sfdr_dbc]
            }
        }
        if {$found eq ""} {
            error "no record at $sfdr_level dBFS for the SFDR"
        }
        lappend sfdr $found
    }
    return [dict merge $peaks [dict create \
        sndr_cal_db   [spectrum::lowest $cal] \
        sndr_uncal_db [spectrum::lowest $uncal] \
        sndr_gain_db  [spectrum::lowest $gain] \
        sfdr_dbc      [spectrum::lowest $sfdr]]]
}

# SNDR against input level for the datasheet, both tones
proc model::write_table {path results parameters} {
    variable settings
    set merged [dict merge $settings $parameters]
    set high [expr {int([dict get $merged bin_high])}]
    set low [expr {int([dict get $merged bin_low])}]
    set length [dict get $merged record_length]
    set stream [open $path w]
    puts $stream [format "# SNDR in dB against input level, tones at %.4f and %.4f MHz" \
        [expr {80.0 * $high / $length}] [expr {80.0 * $low / $length}]]
    puts $stream "level_dbfs,cal_high_db,uncal_high_db,cal_low_db,uncal_low_db"
    dict for {level figures} [dict get $results bin_high cal] {
        puts $stream [format "%.2f,%.2f,%.2f,%.2f,%.2f" $level \
            [dict get $figures sndr_db] \
            [dict get $results bin_high nominal $level sndr_db] \
            [dict get $results bin_low cal $level sndr_db] \
            [dict get $results bin_low nominal $level sndr_db]]
    }
    close $stream
}

# -----------------------------------------------------------------------------
# Bench entry
# -----------------------------------------------------------------------------
proc model::main {} {
    variable settings
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set parameters [block_parameters $folder]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 1}]
    dict set parameters seed $seed

    set results [sweep $folder $parameters]
    write_table [file join $folder sndr_table.csv] $results $parameters
    set figures [bench_figures $results [dict get $settings sfdr_level_dbfs]]

    foreach name {r1 r2a r2b r2d c1 c2 settle1 noise_ota1_v noise_ota2_v rppd_noise_ratio} {
        puts [format "%s = %.6g" $name [dict get $parameters $name]]
    }
    dict for {name value} [stage1 $parameters] {
        puts [format "%s = %.6g" $name $value]
    }
    set taps [read_text [file join $folder model model_taps.txt] taps]
    check_lag $taps [read_text [file join $model::root rtl lms_engine.sv] engine]
    foreach {name value} [regexp -all -inline {\S+} $taps] {
        if {[regexp {^(lag_word|tap\d)$} $name]} {
            puts [format "%s = %s" $name $value]
        }
    }
    dict for {name value} $figures {
        puts [format "%s = %.3f" $name $value]
    }
}

# The capacitor ratios alone, for the ratio rows
proc model::ratios_main {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set ratios [ratios $::env(SIGNOFF_NETLIST)]
    foreach name {r1 r2a r2b r2d r2b_over_r2a} {
        puts [format "%s = %.6g" $name [dict get $ratios $name]]
    }
    foreach name {cs1 cf1 cf2} {
        puts [format "%s_ff = %.5g" $name [expr {1e15 * [dict get $ratios $name]}]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set entry [expr {[lindex $argv 0] eq "ratios" ? "model::ratios_main" : "model::main"}]
    if {[catch {$entry} message]} {
        puts stderr "model_bench: $message"
        exit 1
    }
}
