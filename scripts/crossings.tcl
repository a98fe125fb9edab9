# =============================================================================
# crossings.tcl    block benches at the crossings of the ranges
# =============================================================================

source [file join [file dirname [info script]] text.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------
set crossings {
    fast_low_supply  {process ff vdd 1.08 temp 85  res bcs cap bcs}
    slow_fast_rc     {process ss vdd 1.08 temp -40 res bcs cap bcs}
    fast_slow_rc     {process ff vdd 1.32 temp 85  res wcs cap wcs}
}
set benches {loop1 loop2 tsize comparator switch_thd integrator}
if {$argc > 0} {
    set benches $argv
}

# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

# The locked limits carry the specification's corners, and included files
# cannot be overridden, so the crossings run from a copy with its own corners.

# Drop the corners, and the rows that name corners of their own
proc without_corners {text} {
    set kept {}
    set block {}
    foreach line [split $text "\n"] {
        if {[string match {\[\[*\]\]*} $line]} {
            lappend kept {*}[keep_block $block]
            set block {}
        }
        lappend block $line
    }
    lappend kept {*}[keep_block $block]
    return [join $kept "\n"]
}

proc keep_block {block} {
    set head [lindex $block 0]
    if {[string match {\[\[corner\]\]*} $head]} {
        return {}
    }
    if {[string match {\[\[spec\]\]*} $head] && [lsearch -regexp $block {^corners\s*=}] >= 0} {
        return {}
    }
    return $block
}

set limits [without_corners [read_text signoff/modulator.limits.toml]]
set configuration [read_text signoff/modulator.toml]
if {![regsub {(?n)^include\s*=.*$} $configuration "" configuration]} {
    error "signoff/modulator.toml has no include line"
}

set corners ""
foreach {name settings} $crossings {
    append corners "\[\[corner\]\]\nname    = \"$name\"\n"
    dict for {key value} $settings {
        if {[string is double -strict $value]} {
            append corners [format "%-7s = %s\n" $key $value]
        } else {
            append corners [format "%-7s = \"%s\"\n" $key $value]
        }
    }
    append corners "\n"
}

file mkdir build/crossings
set stream [open build/crossings/crossings.toml w]
puts $stream "# Made by scripts/crossings.tcl from signoff/modulator.toml and its limits\n"
puts $stream $limits
puts $stream $corners
puts $stream $configuration
close $stream

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
set results {}
foreach {name settings} $crossings {
    foreach bench $benches {
        set command "signoff sim build/crossings/crossings.toml $bench --corner $name --samples 0"
        puts "crossings: $command"
        set status [catch {exec {*}$command 2>@1} output]
        set lines {}
        foreach line [split $output "\n"] {
            if {[regexp "^$bench $name: " $line] || [regexp {^row } $line]} {
                lappend lines $line
            }
        }
        if {$status != 0 || [llength $lines] == 0} {
            lappend lines "the run failed: [lindex [split [string trim $output] "\n"] end]"
        }
        lappend results [list $name $bench $command $lines]
    }
}

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
set text ".. [string repeat = 76]\n.. crossings.rst    block benches at the crossings\n.. [string repeat = 76]\n"
append text ".. Written by scripts/crossings.tcl (make crossings); do not edit by hand.\n\n"
set title "golden-mash crossings of the ranges"
set rule [string repeat = [string length $title]]
append text "$rule\n$title\n$rule\n\n"
append text "1 Runs\n======\n\n"
append text "The benches of section 2 were run once at the crossings below, which the\n"
append text "specification's ranges allow, with the drawn core extracted and every other\n"
append text "cell as its schematic. The crossings are listed with their process, supply,\n"
append text "temperature and passive corners.\n\n"
foreach {name settings} $crossings {
    append text "- $name: [join [lmap {key value} $settings {string cat $key " " $value}] {, }]\n"
}
append text "\n2 Figures\n=========\n\n"
append text "Each run below gives the command that made it, the figures that its bench\n"
append text "printed, and the verdict of each row that the run judges.\n\n"
foreach result $results {
    lassign $result name bench command lines
    append text "$bench at $name\n[string repeat - [string length "$bench at $name"]]\n\n"
    append text "::\n\n    $command\n"
    foreach line $lines {
        append text "    $line\n"
    }
    append text "\n"
}
set stream [open doc/crossings.rst w]
puts -nonewline $stream $text
close $stream
puts "crossings: wrote doc/crossings.rst"
