# =============================================================================
# agreement.tcl    first-stage density of the model against the transistors
# =============================================================================
package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] model_bench.tcl]

namespace eval agreement {
    variable inputs       {-0.5 0.0 0.5}
    variable first_period 30
    variable count        256
}

# -----------------------------------------------------------------------------
# Transistor runs
# -----------------------------------------------------------------------------
# The modulator deck with its input and density window set here. The window
# opens at period 30, so a run holds 287 periods.
proc agreement::macro_deck {input} {
    variable first_period
    variable count
    set body [model::deck_body modulator]
    foreach {name value} [list input_fs $input first_period $first_period count $count] {
        set pattern "(?n)^\\.param\\s+$name\\s*=.*$"
        if {[regsub $pattern $body ".param $name = $value" body] != 1} {
            error "the modulator deck has no .param $name line"
        }
    }
    return [model::assemble "golden-mash agreement run at $input FS" $body]
}

# First-stage bits of the density window, read as the modulator bench reads them
proc agreement::macro_bits {folder} {
    set parameters [waveform::read_parameters [file join $folder modulator_params.txt] \
        {period count vdd y1_first}]
    dict with parameters {}
    set table [waveform::read_table [file join $folder modulator_samples.txt]]
    if {![dict exists $table v(y1)]} {
        error "modulator_samples.txt in $folder has no column v(y1)"
    }
    set samples [waveform::per_period [dict get $table time] [dict get $table v(y1)] \
        $y1_first $period [expr {int($count)}]]
    set bits [waveform::bits $samples [expr {$vdd / 2.0}]]
    if {[waveform::toggles $bits] == 0} {
        error "y1 never toggles in $folder, so the macro is not running"
    }
    return $bits
}

# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------
proc agreement::model_bits {folder parameters input} {
    variable first_period
    variable count
    set work [file join $folder model_[string map {- m . p} $input]]
    file mkdir $work
    dict set parameters dc_skip $first_period
    dict set parameters dc_count $count
    model::write_parameters [file join $work model_params.txt] $parameters
    if {[catch {exec $model::harness [file join $work model_params.txt] $work dc $input 2>@1} message]} {
        error "the model run at $input FS failed: $message"
    }
    set bits [spectrum::read_column [file join $work model_bits.txt] 0 $count]
    return [lmap bit $bits {expr {int($bit)}}]
}

# -----------------------------------------------------------------------------
# Bench entry
# -----------------------------------------------------------------------------
proc agreement::main {} {
    variable inputs
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    if {![file executable $model::harness]} {
        error "no model build at $model::harness; run make model"
    }

    set parameters [model::block_parameters $folder]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 1}]
    dict set parameters seed $seed

    # one transistor run at a time, each input in its own folder
    set gap 0.0
    foreach input $inputs {
        set name macro_[string map {- m . p} $input]
        model::simulate $folder $name [macro_deck $input]
        set macro [spectrum::density [macro_bits [file join $folder $name]]]
        set model [spectrum::density [model_bits $folder $parameters $input]]
        set gap [expr {max($gap, abs($macro - $model))}]
        set label [string map {- m . p} $input]
        puts [format "density_macro_%s = %.6f" $label $macro]
        puts [format "density_model_%s = %.6f" $label $model]
    }
    puts [format "density_gap = %.6f" $gap]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {agreement::main} message]} {
        puts stderr "agreement: $message"
        exit 1
    }
}
