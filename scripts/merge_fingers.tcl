# =============================================================================
# merge_fingers.tcl    joins Magic's transistor fingers into kit devices
# =============================================================================
# Fingers of one transistor become one device with W summed and ng counted,
# never m, since copies made with m share one mismatch draw. Nets take the
# schematic's names wherever the devices match, so that a bench's probes and
# initial conditions find them.

set mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
set size_tolerance 0.01

# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
source [file join [file dirname [info script]] text.tcl]

# SPICE lines with their continuations joined
proc logical_lines {text} {
    set lines {}
    foreach line [split [string map {"\r" ""} $text] "\n"] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# A SPICE number in SI units, or an error
proc spice_number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set word [string tolower $word]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} \
            $word -> mantissa suffix]} {
        error "'$word' is no number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales $suffix]}]
}

# Name, nodes, model and parameters of an X line
proc parse_device {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set nodes {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters] > 0} {
            error "a node follows the parameters in '$line'"
        } else {
            lappend nodes $word
        }
    }
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]
    if {$model eq "" || [llength $nodes] < 2} {
        error "cannot read the device in '$line'"
    }
    return [dict create name $name nodes $nodes model [string tolower $model] parameters $parameters]
}

# Magic's netlist: its devices and capacitors, in the order written
proc read_extraction {path} {
    set devices {}
    set capacitors {}
    set inside 0
    set ended 0
    foreach line [logical_lines [read_text $path "extracted netlist"]] {
        # Magic ends some lines with a comment such as '$ **FLOATING'
        set line [string trim [regsub {\s\$.*$} $line ""]]
        if {$line eq "" || [string match "\\**" $line]} {
            continue
        }
        switch -regexp -- [string tolower $line] {
            {^\.subckt\s} {
                if {$inside || $ended} {
                    error "$path holds more than one subcircuit"
                }
                set inside 1
            }
            {^\.ends} {
                set inside 0
                set ended 1
            }
            {^x} {
                if {!$inside} {
                    error "a device lies outside the subcircuit in $path: '$line'"
                }
                lappend devices [parse_device $line]
            }
            {^c} {
                if {!$inside} {
                    error "a capacitor lies outside the subcircuit in $path: '$line'"
                }
                set words [regexp -all -inline {\S+} $line]
                if {[llength $words] != 4} {
                    error "cannot read the capacitor in '$line'"
                }
                spice_number [lindex $words 3]
                lappend capacitors $words
            }
            default {
                error "unexpected line in $path: '$line'"
            }
        }
    }
    if {!$ended} {
        error "$path holds no complete subcircuit"
    }
    if {[llength $devices] == 0} {
        error "$path holds no device"
    }
    return [dict create devices $devices capacitors $capacitors]
}

# The schematic's ports in order, from xschem's commented .subckt line, and
# its devices
proc read_schematic {path cell} {
    set ports {}
    set devices {}
    set in_ports 0
    foreach line [logical_lines [read_text $path "schematic netlist"]] {
        set line [string trim $line]
        if {[regexp "^\\*\\*\\.subckt\\s+$cell\\s+(.*)$" $line -> names]} {
            set ports [regexp -all -inline {\S+} $names]
            set in_ports 1
            continue
        }
        if {$in_ports && [regexp {^\*\+\s*(.*)$} $line -> names]} {
            lappend ports {*}[regexp -all -inline {\S+} $names]
            continue
        }
        set in_ports 0
        if {[regexp -nocase {^x} $line]} {
            lappend devices [parse_device $line]
        }
    }
    if {[llength $ports] == 0} {
        error "$path has no line '**.subckt $cell' with its ports"
    }
    return [dict create ports $ports devices $devices]
}

# -----------------------------------------------------------------------------
# Merging
# -----------------------------------------------------------------------------
proc parameter {device key default} {
    set parameters [dict get $device parameters]
    if {[dict exists $parameters $key]} {
        return [spice_number [dict get $parameters $key]]
    }
    return $default
}

# Join the fingers that share model, gate, bulk, L and the pair of drain and
# source nets. A finger turned the other way gives its ad to the merged as.
proc merge_fingers {devices} {
    global mos_models
    set groups {}
    set merged {}
    foreach device $devices {
        set model [dict get $device model]
        if {[parameter $device m 1] != 1} {
            error "[dict get $device name] carries m=[dict get [dict get $device parameters] m]"
        }
        if {$model ni $mos_models} {
            lappend merged $device
            continue
        }
        if {[llength [dict get $device nodes]] != 4} {
            error "[dict get $device name] is a transistor without four nodes"
        }
        lassign [dict get $device nodes] drain gate source bulk
        set length [format %.6g [parameter $device l 0]]
        set key [list $model $gate $bulk $length [lsort [list $drain $source]]]
        set finger [dict create \
            w  [parameter $device w 0] \
            ng [parameter $device ng 1] \
            ad [parameter $device ad 0] as [parameter $device as 0] \
            pd [parameter $device pd 0] ps [parameter $device ps 0]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create device $device w 0 ng 0 ad 0 as 0 pd 0 ps 0]
            lappend merged $key
        }
        set group [dict get $groups $key]
        set turned [expr {$drain ne [lindex [dict get $group device nodes] 0]}]
        foreach field {w ng} {
            dict set group $field [expr {[dict get $group $field] + [dict get $finger $field]}]
        }
        foreach {field other} {ad as as ad pd ps ps pd} {
            set from [expr {$turned ? $other : $field}]
            dict set group $field [expr {[dict get $group $field] + [dict get $finger $from]}]
        }
        dict set groups $key $group
    }

    # Each group in the place of its first finger
    set result {}
    foreach item $merged {
        if {[dict exists $groups $item]} {
            set group [dict get $groups $item]
            set device [dict get $group device]
            set parameters [dict create \
                w  [format %.6gu [expr {[dict get $group w] * 1e6}]] \
                l  [format %.6gu [expr {[parameter $device l 0] * 1e6}]] \
                ng [format %d [expr {round([dict get $group ng])}]] \
                ad [format %.6gp [expr {[dict get $group ad] * 1e12}]] \
                as [format %.6gp [expr {[dict get $group as] * 1e12}]] \
                pd [format %.6gu [expr {[dict get $group pd] * 1e6}]] \
                ps [format %.6gu [expr {[dict get $group ps] * 1e6}]] \
                pre_layout 0]
            lappend result [dict replace $device parameters $parameters]
        } else {
            lappend result $item
        }
    }
    return $result
}

# -----------------------------------------------------------------------------
# Naming nets after the schematic
# -----------------------------------------------------------------------------
# A transistor's W is the schematic's w times m. A resistor drawn as
# segments in series matches no schematic resistor, and names no net.
proc same_size {drawn wanted} {
    global mos_models size_tolerance
    set model [dict get $drawn model]
    if {$model ne [dict get $wanted model]} {
        return 0
    }
    set multiple [expr {$model in $mos_models ? [parameter $wanted m 1] : 1}]
    foreach key {w l} {
        if {![dict exists [dict get $drawn parameters] $key] || ![dict exists [dict get $wanted parameters] $key]} {
            continue
        }
        set a [parameter $drawn $key 0]
        set b [expr {[parameter $wanted $key 0] * ($key eq "w" ? $multiple : 1)}]
        if {abs($a - $b) > $size_tolerance * max(abs($a), abs($b))} {
            return 0
        }
    }
    return 1
}

# The names that matching drawn to wanted implies, as a dict, or an error
proc implied_names {drawn_nodes wanted_nodes names taken} {
    set new {}
    foreach drawn $drawn_nodes wanted $wanted_nodes {
        if {[dict exists $names $drawn]} {
            if {[dict get $names $drawn] ne $wanted} {
                error clash
            }
        } elseif {[dict exists $new $drawn]} {
            if {[dict get $new $drawn] ne $wanted} {
                error clash
            }
        } elseif {[dict exists $taken $wanted] || $wanted in [dict values $new]} {
            error clash
        } else {
            dict set new $drawn $wanted
        }
    }
    return $new
}

# Match drawn devices to the schematic's one at a time, each where only one
# match is left, starting from the ports. Returns nets and device names.
proc match_schematic {devices schematic} {
    global mos_models
    set names {}
    set taken {}
    foreach port [dict get $schematic ports] {
        dict set names $port $port
        dict set taken $port 1
    }
    set wanted [dict get $schematic devices]
    set open_drawn {}
    for {set i 0} {$i < [llength $devices]} {incr i} {
        lappend open_drawn $i
    }
    set open_wanted {}
    for {set j 0} {$j < [llength $wanted]} {incr j} {
        lappend open_wanted $j
    }
    set device_names {}

    # Each pass matches at least one device, or the search ends
    for {set pass 0} {$pass <= [llength $devices]} {incr pass} {
        set progress 0
        foreach i $open_drawn {
            set drawn [lindex $devices $i]
            set found {}
            foreach j $open_wanted {
                set other [lindex $wanted $j]
                if {![same_size $drawn $other]} {
                    continue
                }
                set orders [list [dict get $other nodes]]
                if {[dict get $other model] in $mos_models} {
                    lassign [dict get $other nodes] d g s b
                    lappend orders [list $s $g $d $b]
                }
                foreach order $orders {
                    if {![catch {implied_names [dict get $drawn nodes] $order $names $taken} new]} {
                        lappend found [list $j $new]
                    }
                }
            }
            if {[llength $found] == 0} {
                continue
            }
            set implied [lsort -unique [lmap one $found {lsort -stride 2 [lindex $one 1]}]]
            if {[llength $implied] != 1} {
                continue
            }
            lassign [lindex $found 0] j new
            dict for {drawn_net wanted_net} $new {
                dict set names $drawn_net $wanted_net
                dict set taken $wanted_net 1
            }
            dict set device_names $i [dict get [lindex $wanted $j] name]
            set open_drawn [lsearch -all -inline -not -exact $open_drawn $i]
            set open_wanted [lsearch -all -inline -not -exact $open_wanted $j]
            set progress 1
        }
        if {!$progress} {
            break
        }
    }
    return [dict create nets $names devices $device_names]
}

# A name that ngspice reads, for a net no schematic net matched
proc plain_net {net} {
    return "net_[string trim [regsub -all {[^A-Za-z0-9_]+} $net _] _]"
}

# -----------------------------------------------------------------------------
# Writing
# -----------------------------------------------------------------------------
proc device_line {name device nets} {
    set nodes [lmap node [dict get $device nodes] {dict get $nets $node}]
    set words [list $name {*}$nodes [dict get $device model]]
    dict for {key value} [dict get $device parameters] {
        lappend words $key=$value
    }
    return [join $words " "]
}

proc merge_cell {extracted_path schematic_path cell output_path} {
    global mos_models
    set extraction [read_extraction $extracted_path]
    set schematic [read_schematic $schematic_path $cell]
    set devices [merge_fingers [dict get $extraction devices]]
    set matched [match_schematic $devices $schematic]

    # Every net gets one name
    set nets [dict get $matched nets]
    set used [dict values $nets]
    set all_nets {}
    foreach device $devices {
        lappend all_nets {*}[dict get $device nodes]
    }
    foreach capacitor [dict get $extraction capacitors] {
        lappend all_nets {*}[lrange $capacitor 1 2]
    }
    foreach net [lsort -unique $all_nets] {
        if {![dict exists $nets $net]} {
            set name [plain_net $net]
            while {$name in $used} {
                append name _
            }
            dict set nets $net $name
            lappend used $name
        }
    }
    foreach port [dict get $schematic ports] {
        if {$port ni $all_nets} {
            error "the port $port of $cell has no net in $extracted_path"
        }
    }
    set schematic_nets {}
    foreach device [dict get $schematic devices] {
        lappend schematic_nets {*}[dict get $device nodes]
    }
    set missing {}
    foreach net [lsort -unique $schematic_nets] {
        if {$net ni [dict values [dict get $matched nets]]} {
            lappend missing $net
        }
    }
    if {[llength $missing] > 0} {
        error "no drawn net of $cell matches the schematic's [join $missing {, }]"
    }

    # Devices, named after the schematic's where they match, in a fixed order
    set device_names [dict get $matched devices]
    set named {}
    set unnamed {}
    for {set i 0} {$i < [llength $devices]} {incr i} {
        if {[dict exists $device_names $i]} {
            lappend named [device_line [dict get $device_names $i] [lindex $devices $i] $nets]
        } else {
            lappend unnamed [device_line "" [lindex $devices $i] $nets]
        }
    }
    set lines [lsort -dictionary -index 0 $named]
    set taken_names [string tolower [lmap line $named {lindex $line 0}]]
    set count 0
    foreach line [lsort $unnamed] {
        while {[string tolower [set name X[incr count]]] in $taken_names} {}
        lappend lines "$name [string trimleft $line]"
    }

    # Capacitors as Magic wrote them, in a fixed order, since Magic's varies
    # from run to run
    set on_devices {}
    foreach device $devices {
        foreach node [dict get $device nodes] {
            dict set on_devices [dict get $nets $node] 1
        }
    }
    set wires {}
    set loose {}
    foreach capacitor [dict get $extraction capacitors] {
        lassign $capacitor name a b value
        set pair [lsort [list [dict get $nets $a] [dict get $nets $b]]]
        lappend wires [list {*}$pair $value]
        foreach node $pair {
            if {![dict exists $on_devices $node] && $node ni [dict get $schematic ports]} {
                dict set loose $node 1
            }
        }
    }
    set index 0
    foreach wire [lsort -index 0 [lsort -index 1 [lsort -index 2 $wires]]] {
        lappend lines "Cw[incr index] [join $wire { }]"
    }

    # A DC path for metal that touches no device, as ngspice needs one
    set index 0
    foreach node [lsort [dict keys $loose]] {
        lappend lines "Rfloat[incr index] $node 0 1e15"
    }

    set stream [open $output_path w]
    puts $stream "* $cell, generated by scripts/merge_fingers.tcl from Magic's flat extraction"
    puts $stream ".subckt $cell [join [dict get $schematic ports] { }]"
    puts $stream [join $lines "\n"]
    puts $stream ".ends $cell"
    close $stream
    return [llength $devices]
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh merge_fingers.tcl EXTRACTED SCHEMATIC CELL OUTPUT"
        exit 2
    }
    lassign $argv extracted schematic cell output
    if {[catch {merge_cell $extracted $schematic $cell $output} message]} {
        file delete $output
        puts stderr "merge_fingers: $message"
        exit 1
    }
    puts "$cell: $message devices in $output"
}
