# =============================================================================
# results_table.tcl    datasheet results table from a sign-off run
# =============================================================================
# tclsh scripts/results_table.tcl OUT RUN CONFIG...
# RUN is a signoff run's build folder (build/signoff), CONFIG a configuration
# name such as modulator. The table is written as an RST list table.

source [file join [file dirname [file normalize [info script]]] text.tcl]

namespace eval results {
    variable corners {typ slow_hot slow_cold fast_hot}

    # What each bench simulates
    variable sources {
        modulator   {transistors, core extracted}
        powercycle  {transistors, core extracted}
        calibration {transistors, core extracted}
        agreement   {transistors, core extracted, and model}
        integrator  {core extracted}
        loop1       {core extracted}
        switch_thd  {core extracted}
        loop2       {schematic}
        comparator  {schematic}
        tsize       {schematic}
        ratios      {capacitor netlists, core extracted}
        model       {model}
        logic       {RTL}
        flow        {routed engine}
    }

    # Figures that a run read but printed as no row value, by pending key and
    # corner, each as {figure note} with an empty figure where none was read.
    # The powercycle bench prints wake_ns only when every starting state passes
    # its gates, so the typ figure is read off the wake-up curve of the CI run
    # of d25e363 and the slow_cold one is its slowest state that printed.
    variable withheld {
        modulator:spec:wakeup {
            typ       {375 {read off the wake-up curve}}
            slow_hot  {{}  {withheld by the density gate}}
            slow_cold {287 {slowest state that printed}}
            fast_hot  {{}  {withheld by the density gate}}
        }
    }
}

# -----------------------------------------------------------------------------
# Rows of a configuration and the files it includes
# -----------------------------------------------------------------------------
proc results::value {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} {
        return $inner
    }
    return $text
}

proc results::rows {path} {
    set rows {}
    set row {}
    foreach line [split [read_text $path configuration] "\n"] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict size $row] > 0} {
                lappend rows $row
            }
            set row {}
            if {$line eq {[[spec]]}} {
                set row {kind spec}
            }
            continue
        }
        if {[dict size $row] == 0} {
            if {[regexp {^include\s*=\s*(.*)$} $line -> included]} {
                lappend rows [list kind include path [value $included]]
            }
            continue
        }
        if {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key text]} {
            dict set row $key [value $text]
        }
    }
    if {[dict size $row] > 0} {
        lappend rows $row
    }

    # Included files first, as signoff reads them
    set specs {}
    foreach row $rows {
        if {[dict get $row kind] eq "include"} {
            lappend specs {*}[rows [dict get $row path]]
        } elseif {[dict exists $row name] && [dict exists $row figure]} {
            lappend specs $row
        }
    }
    return $specs
}

# -----------------------------------------------------------------------------
# Values of a run
# -----------------------------------------------------------------------------
proc results::values {path} {
    set lines [split [string trim [read_text $path "values file"]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header of a values file"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: cannot read the line '$line'"
        }
        lassign $fields row where value
        if {![string is double -strict $value]} {
            error "$path: $row at $where has no number"
        }
        dict lappend values $row [list $where $value]
    }
    return $values
}

proc results::pending {path} {
    set keys {}
    foreach line [split [read_text $path "pending list"] "\n"] {
        if {[regexp {^([^#\s]\S*)} $line -> key]} {
            lappend keys $key
        }
    }
    return $keys
}

# -----------------------------------------------------------------------------
# Cells of the table
# -----------------------------------------------------------------------------
proc results::number {value} {
    set size [expr {abs($value)}]
    if {$size == 0} {
        return 0
    } elseif {$size >= 100} {
        return [format %.1f $value]
    } elseif {$size >= 1} {
        return [format %.2f $value]
    } elseif {$size >= 0.1} {
        return [format %.3f $value]
    }
    return [format %.4f $value]
}

proc results::limit {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts "at least [dict get $spec min]$unit"
    }
    if {[dict exists $spec max]} {
        lappend parts "at most [dict get $spec max]$unit"
    }
    return [join $parts ", "]
}

proc results::holds {spec value} {
    if {[dict exists $spec min] && $value < [dict get $spec min]} {
        return 0
    }
    if {[dict exists $spec max] && $value > [dict get $spec max]} {
        return 0
    }
    return 1
}

proc results::line {config spec values pending {withheld {}}} {
    variable corners
    variable sources

    set name  [dict get $spec name]
    set bench [lindex [split [dict get $spec figure] .] 0]
    set cells {}
    set found {}
    if {[dict exists $values $name]} {
        set found [dict get $values $name]
    }

    # Corners, then the spread of the samples
    set all 1
    foreach corner $corners {
        set cell ""
        foreach pair $found {
            lassign $pair where value
            if {$where eq $corner} {
                set cell [number $value]
                set all [expr {$all && [holds $spec $value]}]
            }
        }
        lappend cells $cell
    }
    set drawn {}
    foreach pair $found {
        lassign $pair where value
        if {[string match "* sample *" $where]} {
            lappend drawn $value
            set all [expr {$all && [holds $spec $value]}]
        }
    }
    if {[llength $drawn] > 0} {
        set drawn [lsort -real $drawn]
        lappend cells "[llength $drawn] samples, [number [lindex $drawn 0]] to [number [lindex $drawn end]]"
    } else {
        lappend cells ""
    }

    # Figures read but not printed as the row's value
    set key "$config:spec:$name"
    if {[dict exists $withheld $key]} {
        if {[llength $found] > 0} {
            error "row $name has values and figures withheld as well"
        }
        set read [dict get $withheld $key]
        if {[lsort [dict keys $read]] ne [lsort $corners]} {
            error "row $name has figures withheld at [dict keys $read], not at $corners"
        }
        set held {}
        foreach corner $corners {
            set entry [dict get $read $corner]
            lassign $entry figure note
            if {[llength $entry] != 2 || $note eq ""} {
                error "row $name has no figure and note withheld at $corner"
            }
            if {$figure eq ""} {
                lappend held "none, $note"
            } elseif {[string is double -strict $figure]} {
                lappend held "$figure, $note"
                set all [expr {$all && [holds $spec $figure]}]
            } else {
                error "row $name has no number withheld at $corner"
            }
        }
        set cells [list {*}$held [lindex $cells end]]
    }

    if {[dict exists $sources $bench]} {
        set source [dict get $sources $bench]
    } else {
        error "the bench $bench of row $name has no source in the table"
    }
    if {$config eq "core"} {
        set source "core extracted"
    }

    # Status
    set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"}]
    if {!$all} {
        set status "missed"
    } elseif {[llength $found] == 0} {
        set status "not measured"
    } else {
        set status "met"
    }
    if {$stretch} {
        set status "stretch, $status"
    } elseif {$key in $pending} {
        set status "open, $status"
    }
    return [list [dict get $spec about] [limit $spec] {*}$cells $source $status]
}

# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------
proc results::table {run configs pending_path} {
    variable withheld
    set pending [pending $pending_path]
    set out {}
    lappend out ".. list-table::"
    lappend out "   :header-rows: 1"
    lappend out ""
    set header {Row Limit typ slow_hot slow_cold fast_hot {Mismatch at typ} Source Status}
    set lines [list $header]
    foreach config $configs {
        set values [values [file join $run $config spec values.csv]]
        foreach spec [rows [file join signoff $config.toml]] {
            lappend lines [line $config $spec $values $pending $withheld]
        }
    }
    foreach fields $lines {
        set first 1
        foreach field $fields {
            set mark [expr {$first ? "   * - " : "     - "}]
            lappend out "$mark$field"
            set first 0
        }
    }
    return [join $out "\n"]
}

if {[info exists argv0] && [file tail $argv0] eq "results_table.tcl"} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh scripts/results_table.tcl OUT RUN CONFIG..."
        exit 2
    }
    set configs [lrange $argv 2 end]
    if {[catch {results::table [lindex $argv 1] $configs signoff/pending} text]} {
        puts stderr "results_table: $text"
        exit 1
    }
    set stream [open [lindex $argv 0] w]
    puts $stream ".. Written by scripts/results_table.tcl from a sign-off run and the figures that it"
    puts $stream ".. holds for rows whose bench printed no value. Do not edit."
    puts $stream ""
    puts $stream $text
    close $stream
}
