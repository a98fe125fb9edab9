# =============================================================================
# core.tcl    drawn cells of the switch pair and first integrator
# =============================================================================
# A transistor cell is one tier or more, each a row of NMOS below a routing
# channel and a row of PMOS above it. Every device terminal rises or falls on
# Metal3 to its net's Metal2 track in the channel, so no two nets share a
# layer where they cross. Metal4 spines join a net's tracks in several tiers.

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out
units microns
drc off
crashbackups stop

# -----------------------------------------------------------------------------
# Geometry, in um
# -----------------------------------------------------------------------------
set wire     0.28   ;# Metal3 riser and via pad width
set pad_h    0.32   ;# via pad height
set via      0.20   ;# via1 to via4 contact area
set track_w  0.30   ;# Metal2 track width
set track_p  0.80   ;# Metal2 track pitch
set strip_p  0.51   ;# source and drain contact pitch of the kit's MOS
set gap_n    0.40   ;# NMOS cell spacing
set gap_p    0.70   ;# PMOS cell spacing on one well potential
set gap_well 2.00   ;# PMOS cell spacing between wells on other nets
set chain_p  2.20   ;# pitch of the units of a resistor chain

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2}] \
        [expr {max($x1, $x2)}] [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2}] [expr {min($y1, $y2)}] \
        [expr {$x + $width / 2}] [expr {max($y1, $y2)}]
}

# Pads on every metal from level low to level high, with the vias between.
# Levels in bare get no pad. A pad that stands alone is stretched toward
# extend (+1 up, -1 down) to reach the minimum metal area.
proc via_stack {x y low high {bare {}} {extend 0}} {
    global wire pad_h via
    for {set level $low} {$level <= $high} {incr level} {
        if {$level ni $bare} {
            set y1 [expr {$y - $pad_h / 2 + ($extend < 0 ? -0.2 : 0)}]
            set y2 [expr {$y + $pad_h / 2 + ($extend > 0 ? 0.2 : 0)}]
            rect metal$level [expr {$x - $wire / 2}] $y1 [expr {$x + $wire / 2}] $y2
        }
        if {$level < $high} {
            rect via$level [expr {$x - $via / 2}] [expr {$y - $via / 2}] \
                [expr {$x + $via / 2}] [expr {$y + $via / 2}]
        }
    }
}

# -----------------------------------------------------------------------------
# Kit devices
# -----------------------------------------------------------------------------
# Place a generated device with its lower left corner at x y, and return its
# box and its labelled terminals in the cell's coordinates.
proc place_device {cell inst model x y parameters} {
    # Name the instance in the parameters, or the kit reuses one cell for
    # equal devices and loses the second instance's name
    box 0 0 0 0
    magic::gencell sg13g2::$model $inst {*}$parameters owner $inst
    select cell $inst
    move to [on_grid $x] [on_grid $y]
    select cell $inst
    set placed [box values]
    set child [lindex [lindex [lindex [what -list] 2] 0] 1]
    load $child
    select top cell
    lassign [box values] cx1 cy1
    set terminals {}
    for {set port [port first]} {$port != -1} {set port [port $port next]} {
        set name [port $port name]
        findlabel $name
        lassign [box values] lx ly
        dict set terminals $name [list [expr {$lx - $cx1 + [lindex $placed 0]}] \
                                       [expr {$ly - $cy1 + [lindex $placed 1]}]]
    }
    load $cell
    select clear
    return [dict create box $placed terminals $terminals]
}

# Move a placed device right by dx
proc shift_device {inst placed dx} {
    select cell $inst
    move e [on_grid $dx]
    select clear
    lassign [dict get $placed box] x1 y1 x2 y2
    dict set placed box [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
    dict for {name point} [dict get $placed terminals] {
        dict set placed terminals $name [list [expr {[lindex $point 0] + $dx}] [lindex $point 1]]
    }
    return $placed
}

# Pins of a MOS: net, x and y where a Metal3 riser starts on Metal2, and
# the Metal1 to Metal2 stacks and straps that reach them. side is up or
# down, toward the channel. Drains sit on even strips, sources on odd ones.
# Strips lie one gate pitch apart, and bulk and gate pins one strip pitch
# outside them.
proc mos_plan {placed w nf d g s b side} {
    global strip_p
    set terms [dict get $placed terminals]
    set first [expr {[dict exists $terms D0] ? "D0" : "D"}]
    lassign [dict get $terms $first] x0 yc
    lassign [dict get $terms G] xg yg
    lassign [dict get $terms B] xb yb
    set second [expr {[dict exists $terms S1] ? "S1" : "S"}]
    set pitch [expr {[lindex [dict get $terms $second] 0] - $x0}]
    set wf [expr {double($w) / $nf}]
    set xlast [expr {$x0 + $nf * $pitch}]
    set stacks {}
    set straps {}

    # Bulk from the guard ring side that faces the channel
    set ring [expr {$side eq "up" ? 2 * $yc - $yb + 0.08 : $yb - 0.08}]
    set xbulk [expr {$x0 - $strip_p}]
    lappend stacks [list $xbulk $ring 1 2 {} [expr {$side eq "up" ? 1 : -1}]]

    # Gate row to a stub past the last strip. Gate contacts get Metal1 pads
    # as tall as the space to the strips and the ring allows.
    set ygate $yg
    set xgate [expr {$xlast + $strip_p}]
    set pads [list [list $xg $yg]]
    if {$nf == 1} { lappend pads [list $xg [expr {2 * $yc - $yg}]] }
    lappend stacks [list $xg $ygate 1 2 {1 2}]
    lappend straps [list $ygate [expr {$xg - 0.15}] $xgate]

    # A single gate leaves short strips: their Metal2 hangs below the via,
    # clear of the gate stub
    set drops {}
    if {$nf == 1} {
        set yd [expr {$yc - 0.1}]
        set ys $yd
        lappend drops [list $x0 $yc] [list $xlast $yc]
    } else {
        set yd [expr {$yc + $wf / 4}]
        set ys [expr {$yc - $wf / 4}]
        lappend straps [list $yd [expr {$x0 - 0.3}] \
            [expr {$x0 + 2 * ($nf / 2) * $pitch + 0.3}]]
        lappend straps [list $ys [expr {$x0 + $pitch - 0.3}] \
            [expr {$x0 + (2 * (($nf - 1) / 2) + 1) * $pitch + 0.3}]]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend stacks [list [expr {$x0 + $k * $pitch}] [expr {$k % 2 ? $ys : $yd}] 1 2 {1}]
        }
    }
    set pins [list [list $d $x0 $yd] [list $s [expr {$x0 + $pitch}] $ys] \
                   [list $g $xgate $ygate] [list $b $xbulk $ring]]
    return [dict create stacks $stacks straps $straps pads $pads drops $drops pins $pins]
}

proc mos_draw {plan} {
    global track_w
    foreach pad [dict get $plan pads] {
        lassign $pad x y
        rect metal1 [expr {$x - 0.255}] [expr {$y - 0.105}] [expr {$x + 0.255}] [expr {$y + 0.105}]
    }
    foreach point [dict get $plan stacks] { via_stack {*}$point }
    foreach drop [dict get $plan drops] {
        lassign $drop x y
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.4}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    }
    lassign [dict get $plan straps] stub
    hwire metal2 {*}$stub 0.2
    foreach strap [lrange [dict get $plan straps] 1 end] { hwire metal2 {*}$strap $track_w }
}

proc mos_place {cell inst model w l nf x y} {
    return [place_device $cell $inst $model $x $y \
        [list w [on_grid [expr {double($w) / $nf}]] l $l nf $nf guard 1 conn_gates 1 \
             viasrc 0 viadrn 0 viagate 0 doports 1]]
}

# Draw a MIM capacitor with both plates brought down to Metal3 pads at its
# left side, the bottom plate low and the top plate at mid height
proc mim_draw {cell inst w l top bottom x y} {
    set plan [mim_plan [mim_place $cell $inst $w $l $x $y] $top $bottom]
    mim_finish $plan
    return $plan
}

proc mim_place {cell inst w l x y} {
    return [place_device $cell $inst cap_cmim [expr {$x + 3.1}] $y [list w $w l $l doports 1]]
}

# Pads of a placed MIM: the bottom plate's low, the top plate's at mid
# height, both left of the plate
proc mim_plan {placed top bottom} {
    lassign [dict get $placed box] x1 y1 x2 y2
    lassign [dict get $placed terminals C1] xc yc
    set xbottom [expr {$x1 - 0.6}]
    set xtop    [expr {$x1 - 2.2}]
    return [dict create placed $placed xbottom $xbottom xtop $xtop \
        box [list [expr {$xtop - 0.82}] $y1 $x2 $y2] pins [list \
        [list $bottom $xbottom [expr {$y1 + 0.8}] 3] [list $top $xtop [expr {$yc - 1.2}] 3]]]
}

proc mim_finish {plan} {
    lassign [dict get [dict get $plan placed] box] x1 y1
    lassign [dict get [dict get $plan placed] terminals C1] xc yc
    set xbottom [dict get $plan xbottom]
    set xtop    [dict get $plan xtop]

    # Bottom plate: Metal5 tab out of the plate, clear of the MIM
    rect metal5 [expr {$xbottom - 0.3}] [expr {$y1 + 0.4}] [expr {$x1 + 0.3}] [expr {$y1 + 1.2}]
    via_stack $xbottom [expr {$y1 + 0.8}] 3 5 {} 1

    # Top plate: TopMetal1 tab to a TopVia1, then Metal5 down to the stack
    rect metal6 [expr {$xtop - 0.82}] [expr {$yc - 0.82}] $xc [expr {$yc + 0.82}]
    rect via5 [expr {$xtop - 0.31}] [expr {$yc - 0.31}] [expr {$xtop + 0.31}] [expr {$yc + 0.31}]
    rect metal5 [expr {$xtop - 0.45}] [expr {$yc - 1.6}] [expr {$xtop + 0.45}] [expr {$yc + 0.45}]
    via_stack $xtop [expr {$yc - 1.2}] 3 5 {} -1
}

# Draw a straight rppd with its ends brought to Metal2 stubs, the upper end
# to the left and the lower end to the right
proc rppd_draw {cell inst w l upper lower x y} {
    set placed [place_device $cell $inst rppd [expr {$x + 0.8}] $y \
        [list w $w l $l bar 0 guard 0 vias 0 doports 1]]
    lassign [dict get $placed terminals R1] x1 y1
    lassign [dict get $placed terminals R2] x2 y2
    global track_w
    via_stack $x1 $y1 1 2
    via_stack $x2 $y2 1 2
    hwire metal2 $y1 [expr {$x1 - 0.8}] $x1 $track_w
    hwire metal2 $y2 $x2 [expr {$x2 + 0.8}] $track_w
    lassign [dict get $placed box] bx1 by1 bx2 by2
    block_resistor $cell $bx1 $by1 $bx2 $by2
    return [dict create box [list [expr {$bx1 - 0.8}] $by1 [expr {$bx2 + 0.8}] $by2] pins [list \
        [list $upper [expr {$x1 - 0.8}] $y1] [list $lower [expr {$x2 + 0.8}] $y2]]]
}

# Magic leaves EXTBlock out of the GDS: give it as a mask hint 0.18 um
# around the resistor bodies in x1 y1 x2 y2, in the units in force
proc block_resistor {cell x1 y1 x2 y2} {
    global extblock
    foreach value [list [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]] {
        lappend extblock($cell) [on_grid $value]
    }
    property MASKHINTS_EXTBLOCK [join $extblock($cell)]
}

# Place equal rppd units side by side, a chain_p apart, for a resistor
# drawn as segments in series
proc chain_place {cell inst w l segments x y} {
    global chain_p
    set units {}
    for {set k 1} {$k <= $segments} {incr k} {
        set name ${inst}_$k
        set placed [place_device $cell $name rppd [expr {$x + 0.8 + ($k - 1) * $chain_p}] $y \
            [list w $w l [on_grid [expr {double($l) / $segments}]] bar 0 guard 0 vias 0 doports 1]]
        lappend units [list $name $placed]
    }
    return $units
}

proc chain_shift {units dx} {
    return [lmap unit $units {
        lassign $unit name placed
        list $name [shift_device $name $placed $dx]
    }]
}

# Joints and ends of a chain: the first end on the first unit's upper
# terminal, stubbed left, joints alternately low and high, and the last end
# stubbed right from wherever the last unit leaves
proc chain_plan {units first last} {
    set joints {}
    set count [llength $units]
    for {set k 0} {$k < $count - 1} {incr k} {
        set terminal [expr {$k % 2 ? "R1" : "R2"}]
        lassign [dict get [lindex $units $k 1] terminals $terminal] xa ya
        lassign [dict get [lindex $units [expr {$k + 1}] 1] terminals $terminal] xb
        lappend joints [list $ya $xa $xb]
    }
    lassign [dict get [lindex $units 0 1] terminals R1] xf yf
    set terminal [expr {$count % 2 ? "R2" : "R1"}]
    lassign [dict get [lindex $units end 1] terminals $terminal] xl yl
    set ends [list [list $yf [expr {$xf - 0.8}] $xf] [list $yl $xl [expr {$xl + 0.8}]]]
    set pins [list [list $first [expr {$xf - 0.8}] $yf] [list $last [expr {$xl + 0.8}] $yl]]
    lassign [dict get [lindex $units 0 1] box] x1 y1
    lassign [dict get [lindex $units end 1] box] - - x2 y2
    return [dict create joints $joints ends $ends pins $pins \
        box [list [expr {$x1 - 0.8}] $y1 [expr {$x2 + 0.8}] $y2] body [list $x1 $y1 $x2 $y2]]
}

proc chain_draw {cell units plan} {
    global track_w
    foreach unit $units {
        foreach terminal {R1 R2} {
            via_stack {*}[dict get [lindex $unit 1] terminals $terminal] 1 2
        }
    }
    foreach strap [concat [dict get $plan joints] [dict get $plan ends]] {
        hwire metal2 {*}$strap $track_w
    }
    block_resistor $cell {*}[dict get $plan body]
}

# Magic saves mask hints empty: write them into the saved cell in its
# internal units, so that the .mag gives the same GDS when read again
proc keep_hints {cell} {
    global extblock
    if {![info exists extblock($cell)]} { return }
    set values [lmap value $extblock($cell) { magic::u2i $value }]
    set file [open $cell.mag]
    set text [read $file]
    close $file
    regsub -line {^string MASKHINTS_EXTBLOCK.*$} $text "string MASKHINTS_EXTBLOCK [join $values]" text
    set file [open $cell.mag w]
    puts -nonewline $file $text
    close $file
}

# Split each device into as many units as its name appears in the row, in
# that order, for interdigitated and common-centroid rows
proc split_units {devices row} {
    foreach name $row { dict incr count $name }
    set entries {}
    foreach name $row {
        set entry [lindex $devices [lsearch -index 0 $devices $name]]
        lassign $entry inst model w l nf d g s b
        set k [dict get $count $name]
        if {$nf % $k} { error "$name: $nf fingers do not split into $k units" }
        dict incr seen $name
        if {$k > 1} { set inst ${inst}_[dict get $seen $name] }
        lappend entries [list $inst $model [expr {double($w) / $k}] $l [expr {$nf / $k}] $d $g $s $b]
    }
    return $entries
}

# -----------------------------------------------------------------------------
# Rows, channel and ports
# -----------------------------------------------------------------------------
# Each riser is x, low y, high y and net. Two risers must keep a Metal3
# spacing wherever their spans overlap, unless they are one net on one line.
proc clashes {risers x y1 y2 net} {
    global wire
    foreach riser $risers {
        lassign $riser rx ry1 ry2 rnet
        set apart [expr {abs($rx - $x)}]
        if {($rnet ne $net || $apart > 0.01) && $apart < $wire + 0.22
            && $ry1 < $y2 + 0.55 && $y1 < $ry2 + 0.55} {
            return 1
        }
    }
    return 0
}

# Place one tier at x0 y0: its NMOS row, the channel above it and its PMOS
# row above that. A row entry is {inst model w l nf d g s b}, or in the
# PMOS row {inst rppd w l segments upper lower} for a resistor drawn as a
# chain. Options: extras, entries {inst cap_cmim w l top bottom} or {inst
# rppd w l upper lower} placed right of the rows in columns of stack; order,
# nets that take the lowest tracks in that order. Returns the tier's tracks,
# pins, risers and box.
proc place_tier {cell x0 y0 nmos pmos {options {}}} {
    global gap_n gap_p gap_well track_p
    set options [dict merge {extras {} stack 1 order {}} $options]
    dict with options {}

    # Tracks, nets of NMOS low and nets of PMOS high, so that risers from
    # the two rows rarely meet
    set nets {}
    foreach entry $nmos {
        foreach net [lrange $entry 5 8] { lappend nets $net; dict incr score $net 0 }
    }
    foreach entry $pmos {
        set ends [expr {[lindex $entry 1] eq "rppd" ? [lrange $entry 5 6] : [lrange $entry 5 8]}]
        foreach net $ends { lappend nets $net; dict incr score $net 2 }
    }
    foreach entry $extras {
        foreach net [lrange $entry 4 5] { lappend nets $net; dict incr score $net 1 }
    }
    foreach net $nets { dict incr count $net }
    set ranked {}
    foreach net [lsort -unique $nets] {
        if {$net in $order} {
            set rank [expr {[lsearch $order $net] - [llength $order]}]
        } else {
            set rank [expr {double([dict get $score $net]) / [dict get $count $net]}]
        }
        lappend ranked [list $net $rank]
    }
    set nets {}
    foreach item [lsort -real -index 1 [lsort -index 0 $ranked]] { lappend nets [lindex $item 0] }

    # NMOS row, its bottom on y0, terminals up
    set pins {}
    set x $x0
    set top $y0
    foreach entry $nmos {
        lassign $entry inst model w l nf d g s b
        set placed [mos_place $cell $inst $model $w $l $nf $x $y0]
        set plan [mos_plan $placed $w $nf $d $g $s $b up]
        mos_draw $plan
        lassign [dict get $placed box] x1 y1 x2 y2
        set x [expr {$x2 + $gap_n}]
        set top [expr {max($top, $y2)}]
        lappend pins {*}[dict get $plan pins]
    }
    set right $x

    # Channel above the NMOS row
    set base [expr {$top + 1.0}]
    set index 0
    foreach net $nets {
        dict set ytrack $net [expr {$base + $index * $track_p}]
        incr index
    }
    set ceiling [expr {$base + ($index - 1) * $track_p + 1.0}]
    set top $ceiling
    set risers {}
    foreach pin $pins {
        lassign $pin net px py
        lappend risers [list $px $py [dict get $ytrack $net] $net]
    }

    # PMOS row above the channel, terminals down, each moved right until its
    # risers clear those already drawn
    set x $x0
    set well ""
    foreach entry $pmos {
        lassign $entry inst model w l nf d g s b
        if {$model eq "rppd"} {
            if {$well ne ""} { set x [expr {$x + $gap_well - $gap_p}] }
            set units [chain_place $cell $inst $w $l $nf $x $ceiling]
            set kind chain
        } else {
            if {$well ne "" && $well ne $b} { set x [expr {$x + $gap_well - $gap_p}] }
            set placed [mos_place $cell $inst $model $w $l $nf $x $ceiling]
            set kind mos
        }
        for {set try 0} {$try < 80} {incr try} {
            if {$kind eq "chain"} {
                set plan [chain_plan $units $d $g]
            } else {
                set plan [mos_plan $placed $w $nf $d $g $s $b down]
            }
            set fits 1
            foreach pin [dict get $plan pins] {
                lassign $pin net px py
                if {[clashes $risers $px [dict get $ytrack $net] $py $net]} { set fits 0 }
            }
            if {$fits} { break }
            if {$kind eq "chain"} {
                set units [chain_shift $units 0.255]
            } else {
                set placed [shift_device $inst $placed 0.255]
            }
        }
        if {!$fits} { error "$cell: no room for the risers of $inst" }
        if {$kind eq "chain"} {
            chain_draw $cell $units $plan
            lassign [dict get $plan box] x1 y1 x2 y2
            set x [expr {$x2 + $gap_well}]
            set well ""
        } else {
            mos_draw $plan
            lassign [dict get $placed box] x1 y1 x2 y2
            set x [expr {$x2 + $gap_p}]
            set well $b
        }
        set top [expr {max($top, $y2)}]
        foreach pin [dict get $plan pins] {
            lassign $pin net px py
            lappend pins $pin
            lappend risers [list $px [dict get $ytrack $net] $py $net]
        }
    }
    set right [expr {max($right, $x)}]

    # Extra devices right of the rows, their pins brought to the channel. In
    # a column each one sits 0.6 um right of the one below, so that risers
    # from above pass the pads below.
    set x [expr {$right + 3.0}]
    set y $y0
    set column_right $x
    set blocked {}
    set index 0
    foreach entry $extras {
        lassign $entry inst model w l first second
        if {$model eq "rppd"} {
            set drawn [rppd_draw $cell $inst $w $l $first $second $x $y]
        } else {
            set drawn [mim_draw $cell $inst $w $l $first $second $x $y]
        }
        lassign [dict get $drawn box] x1 y1 x2 y2

        # Spines keep clear of a resistor and of a MIM's pads and tabs
        if {$model eq "rppd"} {
            lappend blocked [dict get $drawn box]
        } else {
            lappend blocked [list $x1 $y1 [expr {[dict get $drawn xbottom] + 0.9}] $y2]
        }
        set top [expr {max($top, $y2)}]
        set column_right [expr {max($column_right, $x2)}]
        foreach pin [dict get $drawn pins] {
            lassign $pin net px py
            lappend pins $pin
            lappend risers [list $px $py [dict get $ytrack $net] $net]
        }
        incr index
        if {$index % $stack} {
            set x [expr {$x + 0.6}]
            set y [expr {$y2 + 1.5}]
        } else {
            set x [expr {$column_right + 2.0}]
            set y $y0
            set column_right $x
        }
    }
    set right [expr {max($right, $column_right)}]
    return [dict create nets $nets ytrack $ytrack pins $pins risers $risers \
        blocked $blocked box [list $x0 $y0 $right $top]]
}

# Risers and tracks of a placed tier. reach holds, for some nets, points
# that their tracks must reach besides the pins. Returns each net's track
# as y, left end and right end.
proc wire_tier {tier {reach {}}} {
    global wire track_w
    set ytrack [dict get $tier ytrack]
    foreach pin [dict get $tier pins] {
        lassign $pin net px py level
        set yt [dict get $ytrack $net]
        if {$level ne "3"} { via_stack $px $py 2 3 }
        via_stack $px $yt 2 3
        vwire metal3 $px $py $yt $wire
        lappend span($net) $px
    }
    dict for {net xs} $reach { lappend span($net) {*}$xs }
    set tracks {}
    foreach net [dict get $tier nets] {
        set yt [dict get $ytrack $net]
        set xs [lsort -real $span($net)]
        set x1 [expr {[lindex $xs 0] - 0.4}]
        set x2 [expr {[lindex $xs end] + 0.4}]
        hwire metal2 $yt $x1 $x2 $track_w
        dict set tracks $net [list $yt $x1 $x2]
    }
    return $tracks
}

# Label a port on Metal2 at x y
proc port_label {ports net x y} {
    box [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    label $net c metal2
    port make [expr {[lsearch $ports $net] + 1}]
}

proc save_cell {cell} {
    select top cell
    writeall force
    keep_hints $cell
    gds write $cell
}

# Draw one cell as a single tier, its ports at the left ends of their tracks
proc draw_cell {cell ports nmos pmos {extras {}}} {
    file delete $cell.mag
    load $cell -silent
    set tier [place_tier $cell 0 0 $nmos $pmos [dict create extras $extras]]
    set tracks [wire_tier $tier]
    dict for {net track} $tracks {
        lassign $track yt x1
        if {$net in $ports} { port_label $ports $net [expr {$x1 + 0.1}] $yt }
    }
    save_cell $cell
}

# -----------------------------------------------------------------------------
# Tiers joined by spines
# -----------------------------------------------------------------------------
# Place of a Metal4 spine of net from ylow to yhigh with vias to its
# tracks in the tiers held: of the places that the spines drawn, the extra
# devices of every tier it passes and the risers at each via leave free,
# the one that lengthens the net's tracks least, counting a spine within
# 2 um as 3 um more
proc spine_place {tiers held net ylow yhigh spines} {
    set spans {}
    foreach t $held {
        set xs {}
        foreach pin [dict get [lindex $tiers $t] pins] {
            if {[lindex $pin 0] eq $net} { lappend xs [lindex $pin 1] }
        }
        lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set left  [tcl::mathfunc::min {*}[lmap span $spans { lindex $span 0 }]]
    set right [tcl::mathfunc::max {*}[lmap span $spans { lindex $span 1 }]]
    set places {}
    for {set x [expr {$left - 10.0}]} {$x <= $right + 10.0} {set x [expr {$x + 0.255}]} {
        set x [on_grid $x]
        set cost 0.0
        foreach span $spans {
            lassign $span x1 x2
            set cost [expr {$cost + max(0.0, $x1 - $x, $x - $x2)}]
        }
        foreach spine $spines {
            lassign $spine sx sy1 sy2
            if {abs($sx - $x) < 2.0 && $sy1 < $yhigh && $ylow < $sy2} { set cost [expr {$cost + 3.0}] }
        }
        lappend places [list $x $cost]
    }

    foreach place [lsort -real -index 1 $places] {
        set x [lindex $place 0]
        set free 1
        foreach spine $spines {
            lassign $spine sx sy1 sy2
            if {abs($sx - $x) < 0.9 && $sy1 < $yhigh + 1.0 && $ylow < $sy2 + 1.0} { set free 0 }
        }
        foreach tier $tiers {
            foreach box [dict get $tier blocked] {
                lassign $box bx1 by1 bx2 by2
                if {$x > $bx1 - 1.0 && $x < $bx2 + 1.0 && $by1 < $yhigh && $ylow < $by2} { set free 0 }
            }
        }
        foreach t $held {
            set tier [lindex $tiers $t]
            lassign [dict get $tier box] x1 - x2
            set yt [dict get $tier ytrack $net]
            if {$x < $x1 || $x > $x2 || [clashes [dict get $tier risers] $x $yt $yt ""]} { set free 0 }
        }
        if {$free} { return $x }
    }
    error "no room for a spine of $net"
}

# Join each net that lies in more than one tier. columns lists groups of
# tiers, one above another, that one spine may join: it runs from the net's
# track in the lowest tier of a group that holds it to that in the highest.
# A net that the first tier does not hold and that lies in more than one
# group is joined across by a Metal5 bridge, each at its own height from
# bridge_y up, and the spines of each group reach down to it. Returns, for
# each tier, the points its tracks must reach.
proc join_tiers {tiers columns bridge_y bridge_top} {
    set reach [lrepeat [llength $tiers] {}]
    for {set t 0} {$t < [llength $tiers]} {incr t} {
        foreach net [dict get [lindex $tiers $t] nets] { dict lappend holders $net $t }
    }
    set spines {}
    set yb $bridge_y
    foreach net [lsort [dict keys $holders]] {
        set held [dict get $holders $net]
        set groups {}
        foreach column $columns {
            set group [lmap t $column { expr {$t in $held ? $t : [continue]} }]
            if {[llength $group] > 0} { lappend groups $group }
        }
        set bridged [expr {0 ni $held && [llength $groups] > 1}]
        if {$bridged && $yb > $bridge_top} { error "no room for a bridge of $net" }

        # Spines, each with its vias
        set ends {}
        foreach group $groups {
            if {[llength $group] < 2 && !$bridged} { continue }
            set ys [lmap t $group { dict get [lindex $tiers $t] ytrack $net }]
            set ylow [expr {$bridged ? $yb : [tcl::mathfunc::min {*}$ys]}]
            set yhigh [tcl::mathfunc::max {*}$ys]
            set x [spine_place $tiers $group $net $ylow $yhigh $spines]
            foreach t $group {
                set tier [lindex $tiers $t]
                set yt [dict get $tier ytrack $net]
                via_stack $x $yt 2 4 {2} 1
                dict lappend tier risers [list $x $yt $yt $net]
                lset tiers $t $tier
                set points [lindex $reach $t]
                dict lappend points $net $x
                lset reach $t $points
            }
            vwire metal4 $x [expr {$ylow - 0.16}] [expr {$yhigh + 0.16}] 0.4
            lappend spines [list $x $ylow $yhigh]
            lappend ends $x
        }

        # Bridge between the groups
        if {$bridged} {
            foreach x $ends { via_stack $x $yb 4 5 {5} }
            set ends [lsort -real $ends]
            hwire metal5 $yb [expr {[lindex $ends 0] - 0.2}] [expr {[lindex $ends end] + 0.2}] 0.4
            set yb [expr {$yb + 0.8}]
        }
    }
    return $reach
}

# -----------------------------------------------------------------------------
# Capacitor arrays
# -----------------------------------------------------------------------------
proc farther {reach key value} {
    if {![dict exists $reach $key] || [dict get $reach $key] < $value} {
        dict set reach $key $value
    }
    return $reach
}

# Draw rows of unit MIMs, listed top row first, each unit named by its group
# in groups {code {top bottom}}. Top plates rise on TopMetal1 into the
# channel above their row and bottom plates fall on Metal5 into the channel
# below, so the two never meet. A Metal4 spine for each net joins its tracks,
# and the spine of the net named substrate ends on a substrate tap. Tracks
# and spines lie in the order given, which sets their neighbours.
proc draw_array {cell ports order substrate side rows groups} {
    global track_p track_w
    file delete $cell.mag
    load $cell -silent
    set pitch_x [expr {$side + 2.2}]
    set plate [expr {$side / 2 + 0.6}]

    # Channel k lies below row k, counted from the bottom; the last one lies
    # above the top row
    set rows [lreverse $rows]
    set pins {}
    set index 0
    foreach row $rows {
        foreach code $row {
            lassign [dict get $groups $code] top bottom
            lappend pins [list $index $bottom] [list [expr {$index + 1}] $top]
        }
        incr index
    }
    set y 0.0
    for {set k 0} {$k <= [llength $rows]} {incr k} {
        set nets {}
        foreach pin $pins {
            if {[lindex $pin 0] == $k} { lappend nets [lindex $pin 1] }
        }
        set nets [lmap net $order { expr {$net in $nets ? $net : [continue]} }]
        set y [expr {$y + 1.6}]
        foreach net $nets {
            dict set ytrack $k $net $y
            set y [expr {$y + $track_p}]
        }
        set y [expr {$y + 2.0 - $track_p}]
        dict set ybase $k $y
        set y [expr {$y + 2 * $plate}]
    }

    # Units and their risers
    set reach {}
    set index 0
    foreach row $rows {
        set yc [expr {[dict get $ybase $index] + $plate}]
        set column 0
        foreach code $row {
            set xc [expr {$column * $pitch_x + $plate}]
            set inst C${code}_${index}_${column}
            place_device $cell $inst cap_cmim [expr {$xc - $plate}] [expr {$yc - $plate}] \
                [list w $side l $side doports 1]
            lassign [dict get $groups $code] top bottom

            set xt [expr {$xc - 2.5}]
            set yt [dict get $ytrack [expr {$index + 1}] $top]
            set reach [farther $reach $yt [expr {$xt + 0.5}]]
            rect metal6 [expr {$xt - 0.82}] $yc [expr {$xt + 0.82}] [expr {$yt + 0.82}]
            rect via5 [expr {$xt - 0.31}] [expr {$yt - 0.31}] [expr {$xt + 0.31}] [expr {$yt + 0.31}]
            via_stack $xt $yt 2 5 {2} 1

            set xb [expr {$xc + 2.5}]
            set yb [dict get $ytrack $index $bottom]
            set reach [farther $reach $yb [expr {$xb + 0.5}]]
            rect metal5 [expr {$xb - 0.3}] [expr {$yb - 0.3}] [expr {$xb + 0.3}] [expr {$yc - $plate + 0.1}]
            via_stack $xb $yb 2 5 {2} 1
            incr column
        }
        incr index
    }

    # Tracks, each as long as its farthest pin, and spines
    set x -1.0
    foreach net $order {
        set ys {}
        dict for {k tracks} $ytrack {
            if {[dict exists $tracks $net]} { lappend ys [dict get $tracks $net] }
        }
        foreach yt $ys {
            hwire metal2 $yt [expr {$x - 0.3}] [dict get $reach $yt] $track_w
            via_stack $x $yt 2 4 {2} 1
        }
        set ys [lsort -real $ys]

        # Tie the substrate under the array to its net
        if {$net eq $substrate} {
            set ytap [expr {[lindex $ys 0] - 1.5}]
            rect psubdiff [expr {$x - 0.5}] [expr {$ytap - 0.5}] [expr {$x + 0.5}] [expr {$ytap + 0.5}]
            rect psubdiffcont [expr {$x - 0.2}] [expr {$ytap - 0.2}] [expr {$x + 0.2}] [expr {$ytap + 0.2}]
            via_stack $x $ytap 1 4 {} 1
            set ys [linsert $ys 0 $ytap]
        }
        vwire metal4 $x [expr {[lindex $ys 0] - 0.16}] [expr {[lindex $ys end] + 0.16}] 0.4
        box [on_grid $x] [on_grid [lindex $ys 0]] [on_grid $x] [on_grid [lindex $ys 0]]
        label $net c metal4
        port make [expr {[lsearch $ports $net] + 1}]
        set x [expr {$x - 0.9}]
    }
    select top cell
    writeall force
    gds write $cell
}

# =============================================================================
# bootstrap_switch
# =============================================================================
# Instance, model, W and L in um, fingers, drain, gate, source, bulk
set nmos {
    {MS   sg13_lv_nmos 24 0.13 8 vin          gate  vout         vssa}
    {MI   sg13_lv_nmos  4 0.13 2 vin          gate  boost_bottom vssa}
    {MB   sg13_lv_nmos  4 0.13 1 boost_bottom clk_b vssa         vssa}
    {MXA  sg13_lv_nmos  1 0.13 1 pgate        clk   boost_bottom vssa}
    {MXB  sg13_lv_nmos  1 0.13 1 pgate        gate  boost_bottom vssa}
    {MGP  sg13_lv_nmos  3 0.13 1 gate         vdda  gate_off     vssa}
    {MGO  sg13_lv_nmos  3 0.13 1 gate_off     clk_b vssa         vssa}
}
set pmos {
    {MT   sg13_lv_pmos  3 0.13 1 boost_top    gate  vdda         boost_top}
    {MP   sg13_lv_pmos  6 0.13 2 gate         pgate boost_top    boost_top}
    {MX   sg13_lv_pmos  1 0.13 1 pgate        clk   vdda         vdda}
    {MGC  sg13_lv_pmos  1 0.13 1 gate_off     clk_b vdda         vdda}
}

# Instance, model, W and L in um, top plate, bottom plate
set extras {
    {CB   cap_cmim     16 16     boost_top    boost_bottom}
}
draw_cell bootstrap_switch {vin vout clk clk_b vdda vssa} $nmos $pmos $extras

# =============================================================================
# cap_array1
# =============================================================================
# Cs1 (S) and Cf1 (F) units of both halves in a common centroid: each unit
# has a partner of its group mirrored through the array's centre. Dummies
# (D), both plates on vssa, ring the array.
set unit 8.11
set groups {
    SP {bp   ap}
    SN {bn   an}
    FP {sp   v1p}
    FN {sn   v1n}
    D  {vssa vssa}
}
set rows {
    {D D  D  D  D  D  D  D}
    {D FP SN FP FN SP FN D}
    {D FN SP FN FP SN FP D}
    {D FP SN FP FN SP FN D}
    {D FN SP FN FP SN FP D}
    {D D  D  D  D  D  D  D}
}

# Tracks in this order keep each summing node between its own output and
# vssa, away from the other half
set order {ap bp v1p sp vssa sn v1n bn an}
draw_array cap_array1 {ap an bp bn sp sn v1p v1n vssa} $order vssa $unit $rows $groups

# =============================================================================
# sc_switches1
# =============================================================================
# The switches of both summing nodes lie in mirror order about the middle,
# with each bootstrap circuit beside its transfer switch and near its
# capacitor. Instance, model, W and L in um, fingers, drain, gate, source,
# bulk.
set nmos {
    {MNA_up_b         sg13_lv_nmos  4 0.13  1 up_b           phi2d   up_b_stack     vssa}
    {MNB_up_b         sg13_lv_nmos  4 0.13  1 up_b_stack     y       vssa           vssa}
    {MNA_up           sg13_lv_nmos  2 0.13  1 up             phi2d_b vssa           vssa}
    {MNB_up           sg13_lv_nmos  2 0.13  1 up             y_b     vssa           vssa}
    {MNA_down_b       sg13_lv_nmos  4 0.13  1 down_b         phi2d   down_b_stack   vssa}
    {MNB_down_b       sg13_lv_nmos  4 0.13  1 down_b_stack   y_b     vssa           vssa}
    {MNA_down         sg13_lv_nmos  2 0.13  1 down           phi2d_b vssa           vssa}
    {MNB_down         sg13_lv_nmos  2 0.13  1 down           y       vssa           vssa}
    {MN_hold_n        sg13_lv_nmos  8 0.13  2 hold_n         wake    refn           vssa}
    {MN_zero_p        sg13_lv_nmos 16 0.13  4 ap             phi1z   vcm            vssa}
    {MN_ref_ap        sg13_lv_nmos 16 0.13  4 ap             down    refn           vssa}
    {MN_ref_an        sg13_lv_nmos 16 0.13  4 an             up      refn           vssa}
    {MN_zero_n        sg13_lv_nmos 16 0.13  4 an             phi1z   vcm            vssa}
    {MN_bottom_p      sg13_lv_nmos 16 0.13  4 bp             phi1    vcmi           vssa}
    {MN_off_sp        sg13_lv_nmos  1 0.13  1 sp             pd      vcmi           vssa}
    {MN_wake_p        sg13_lv_nmos  2 0.13  1 sp             wake    vcmi           vssa}
    {MN_transfer_p    sg13_lv_nmos 12 0.13  4 bp             tgate_p sp             vssa}
    {M_boost_in_p     sg13_lv_nmos  4 0.13  2 vcmi           tgate_p boost_bottom_p vssa}
    {M_boost_low_p    sg13_lv_nmos  4 0.13  1 boost_bottom_p phi2_b  vssa           vssa}
    {M_boost_keep_p   sg13_lv_nmos  1 0.13  1 pgate_p        tgate_p boost_bottom_p vssa}
    {M_boost_start_p  sg13_lv_nmos  1 0.13  1 pgate_p        phi2    boost_bottom_p vssa}
    {M_boost_off_p    sg13_lv_nmos  3 0.13  1 gate_off_p     phi2_b  vssa           vssa}
    {M_boost_guard_p  sg13_lv_nmos  3 0.13  1 tgate_p        vdda    gate_off_p     vssa}
    {M_boost_guard_n  sg13_lv_nmos  3 0.13  1 tgate_n        vdda    gate_off_n     vssa}
    {M_boost_off_n    sg13_lv_nmos  3 0.13  1 gate_off_n     phi2_b  vssa           vssa}
    {M_boost_start_n  sg13_lv_nmos  1 0.13  1 pgate_n        phi2    boost_bottom_n vssa}
    {M_boost_keep_n   sg13_lv_nmos  1 0.13  1 pgate_n        tgate_n boost_bottom_n vssa}
    {M_boost_low_n    sg13_lv_nmos  4 0.13  1 boost_bottom_n phi2_b  vssa           vssa}
    {M_boost_in_n     sg13_lv_nmos  4 0.13  2 vcmi           tgate_n boost_bottom_n vssa}
    {MN_transfer_n    sg13_lv_nmos 12 0.13  4 bn             tgate_n sn             vssa}
    {MN_wake_n        sg13_lv_nmos  2 0.13  1 sn             wake    vcmi           vssa}
    {MN_off_sn        sg13_lv_nmos  1 0.13  1 sn             pd      vcmi           vssa}
    {MN_bottom_n      sg13_lv_nmos 16 0.13  4 bn             phi1    vcmi           vssa}
}
set pmos {
    {MPA_up_b         sg13_lv_pmos  4 0.13  1 up_b           phi2d   vdda           vdda}
    {MPB_up_b         sg13_lv_pmos  4 0.13  1 up_b           y       vdda           vdda}
    {MPA_up           sg13_lv_pmos  6 0.13  1 up             phi2d_b up_stack       vdda}
    {MPB_up           sg13_lv_pmos  6 0.13  1 up_stack       y_b     vdda           vdda}
    {MPA_down_b       sg13_lv_pmos  4 0.13  1 down_b         phi2d   vdda           vdda}
    {MPB_down_b       sg13_lv_pmos  4 0.13  1 down_b         y_b     vdda           vdda}
    {MPA_down         sg13_lv_pmos  6 0.13  1 down           phi2d_b down_stack     vdda}
    {MPB_down         sg13_lv_pmos  6 0.13  1 down_stack     y       vdda           vdda}
    {MP_hold_p        sg13_lv_pmos 24 0.13  4 hold_p         wake_b  refp           vdda}
    {MP_zero_p        sg13_lv_pmos 64 0.13 16 ap             phi1z_b vcm            vdda}
    {MP_ref_ap        sg13_lv_pmos 32 0.13  8 ap             up_b    refp           vdda}
    {MP_ref_an        sg13_lv_pmos 32 0.13  8 an             down_b  refp           vdda}
    {MP_zero_n        sg13_lv_pmos 64 0.13 16 an             phi1z_b vcm            vdda}
    {MP_bottom_p      sg13_lv_pmos 64 0.13 16 bp             phi1_b  vcmi           vdda}
    {MP_wake_p        sg13_lv_pmos  4 0.13  1 sp             wake_b  vcmi           vdda}
    {M_boost_hold_p   sg13_lv_pmos  1 0.13  1 pgate_p        phi2    vdda           vdda}
    {M_boost_clamp_p  sg13_lv_pmos  1 0.13  1 gate_off_p     phi2_b  vdda           vdda}
    {M_boost_top_p    sg13_lv_pmos  3 0.13  1 boost_top_p    tgate_p vdda           boost_top_p}
    {M_boost_on_p     sg13_lv_pmos  6 0.13  2 tgate_p        pgate_p boost_top_p    boost_top_p}
    {M_boost_on_n     sg13_lv_pmos  6 0.13  2 tgate_n        pgate_n boost_top_n    boost_top_n}
    {M_boost_top_n    sg13_lv_pmos  3 0.13  1 boost_top_n    tgate_n vdda           boost_top_n}
    {M_boost_clamp_n  sg13_lv_pmos  1 0.13  1 gate_off_n     phi2_b  vdda           vdda}
    {M_boost_hold_n   sg13_lv_pmos  1 0.13  1 pgate_n        phi2    vdda           vdda}
    {MP_wake_n        sg13_lv_pmos  4 0.13  1 sn             wake_b  vcmi           vdda}
    {MP_bottom_n      sg13_lv_pmos 64 0.13 16 bn             phi1_b  vcmi           vdda}
}

# Instance, model, W and L in um, top plate or upper end, bottom plate or
# lower end
set passives {
    {C_boost_p        cap_cmim     16 16                     boost_top_p    boost_bottom_p}
    {C_boost_n        cap_cmim     16 16                     boost_top_n    boost_bottom_n}
    {R_hold_p         rppd          2  4                     hold_p         vcm}
    {R_hold_n         rppd          2  4                     vcm            hold_n}
}
draw_cell sc_switches1 {ap an bp bn sp sn vcmi vcm refp refn y y_b phi1 phi1_b \
    phi1z phi1z_b phi2 phi2_b phi2d phi2d_b wake wake_b pd vdda vssa} $nmos $pmos $passives

# =============================================================================
# ota1
# =============================================================================
# Instance, model, W and L in um, fingers, drain, gate, source, bulk. The
# tail, pair and loads name their tail and output side as source, so that it
# takes the inner strips, as the schematic's single devices have it.
set devices {
    {MINV       sg13_lv_nmos  0.5  0.13  1 pdb      pd       vssa   vssa}
    {PINV       sg13_lv_pmos  1    0.13  1 pdb      pd       vdda   vdda}
    {MBIAS      sg13_lv_nmos 48    0.5   8 ib       ib       vssa   vssa}
    {MBIASOFF   sg13_lv_nmos  0.5  0.13  1 ib       pd       vssa   vssa}
    {MTAIL      sg13_lv_nmos 480   0.5  48 tailsrc  ib       tail   vssa}
    {MTAILON    sg13_lv_nmos 96    0.13 16 vssa     pdb      tailsrc vssa}
    {MPAIR1     sg13_lv_nmos 56    0.3   8 tail     inp      outn   vssa}
    {MPAIR2     sg13_lv_nmos 56    0.3   8 tail     inn      outp   vssa}
    {MLOAD1     sg13_lv_pmos 150   0.5  20 vdda     vgate    outn   vdda}
    {MLOAD2     sg13_lv_pmos 150   0.5  20 vdda     vgate    outp   vdda}
    {MREF       sg13_lv_pmos  7.5  0.5   1 vbp      vbp      vdda   vdda}
    {MREFSINK   sg13_lv_nmos 11.2  0.5   1 vbp      ib       refsink vssa}
    {MREFON     sg13_lv_nmos  4    0.13  1 refsink  pdb      vssa   vssa}
    {MSPLITN    sg13_lv_nmos 10    0.13  1 vctrl    cmfbon   vgate  vssa}
    {MSPLITP    sg13_lv_pmos 20    0.13  1 vctrl    cmfbon_b vgate  vdda}
    {MONN       sg13_lv_nmos  0.5  0.13  1 cmfbon   pd       vssa   vssa}
    {MONP       sg13_lv_pmos  0.5  0.13  1 cmfbon   pd       vdda   vdda}
    {MONBN      sg13_lv_nmos  0.5  0.13  1 cmfbon_b cmfbon   vssa   vssa}
    {MONBP      sg13_lv_pmos  0.5  0.13  1 cmfbon_b cmfbon   vdda   vdda}
    {MOFFOUTP   sg13_lv_pmos  1    0.13  1 outp     pdb      vdda   vdda}
    {MOFFOUTN   sg13_lv_pmos  1    0.13  1 outn     pdb      vdda   vdda}
    {MOFFVCTRL  sg13_lv_pmos  1    0.13  1 vctrl    pdb      vdda   vdda}
    {MOFFVGATE  sg13_lv_pmos  1    0.13  1 vgate    pdb      vdda   vdda}
    {MOFFVBP    sg13_lv_pmos  1    0.13  1 vbp      pdb      vdda   vdda}
    {MS1AN      sg13_lv_nmos  1    0.13  1 a1       phi1     vcm    vssa}
    {MS1AP      sg13_lv_pmos  2    0.13  1 a1       phi1_b   vcm    vdda}
    {MS1BN      sg13_lv_nmos  1    0.13  1 b1       phi1     vbp    vssa}
    {MS1BP      sg13_lv_pmos  2    0.13  1 b1       phi1_b   vbp    vdda}
    {MS2AN      sg13_lv_nmos  1    0.13  1 a2       phi1     vcm    vssa}
    {MS2AP      sg13_lv_pmos  2    0.13  1 a2       phi1_b   vcm    vdda}
    {MS2BN      sg13_lv_nmos  1    0.13  1 b2       phi1     vbp    vssa}
    {MS2BP      sg13_lv_pmos  2    0.13  1 b2       phi1_b   vbp    vdda}
    {MS3AN      sg13_lv_nmos  1    0.13  1 a1       phi2     outp   vssa}
    {MS3AP      sg13_lv_pmos  2    0.13  1 a1       phi2_b   outp   vdda}
    {MS3BN      sg13_lv_nmos  1    0.13  1 b1       phi2     vctrl  vssa}
    {MS3BP      sg13_lv_pmos  2    0.13  1 b1       phi2_b   vctrl  vdda}
    {MS4AN      sg13_lv_nmos  1    0.13  1 a2       phi2     outn   vssa}
    {MS4AP      sg13_lv_pmos  2    0.13  1 a2       phi2_b   outn   vdda}
    {MS4BN      sg13_lv_nmos  1    0.13  1 b2       phi2     vctrl  vssa}
    {MS4BP      sg13_lv_pmos  2    0.13  1 b2       phi2_b   vctrl  vdda}
    {MWAKEPN    sg13_lv_nmos  2    0.13  1 outp     wake     vcm    vssa}
    {MWAKEPP    sg13_lv_pmos  4    0.13  1 outp     wake_b   vcm    vdda}
    {MWAKENN    sg13_lv_nmos  2    0.13  1 outn     wake     vcm    vssa}
    {MWAKENP    sg13_lv_pmos  4    0.13  1 outn     wake_b   vcm    vdda}
    {MWAKECN    sg13_lv_nmos  2    0.13  1 vctrl    wake     vbp    vssa}
    {MWAKECP    sg13_lv_pmos  4    0.13  1 vctrl    wake_b   vbp    vdda}
}

# Load resistor: instance, model, W and L in um, segments, ends. It is
# drawn as a chain of equal segments in series, side by side.
set load {RLOAD rppd 1 65.91 8 outp outn}

# Instance, model, W and L in um, top plate, bottom plate
set capacitors {
    {CSWITCH1   cap_cmim      5.66 5.66    a1       b1}
    {CSENSE1    cap_cmim      8.06 8.06    outp     vctrl}
    {CSENSE2    cap_cmim      8.06 8.06    outn     vctrl}
    {CSWITCH2   cap_cmim      5.66 5.66    a2       b2}
}

# Each tier is an NMOS row, a channel and a PMOS row; a device listed k
# times is drawn as k equal units in that order. The core tier holds the
# pair in ABBA order beside the tail, and the loads in ABBA order beside the
# load resistor, so that the summing nodes, outputs and tail stay in one
# short channel, with a quiet track between the outputs. Above it stand the
# bias tier and the switch tier side by side, and the capacitors lie in a
# tier of their own above the switches.
set core_nmos        {MPAIR1 MPAIR2 MPAIR2 MPAIR1 MTAIL MTAILON}
set core_pmos        {MLOAD1 MLOAD2 MLOAD2 MLOAD1}
set core_tracks      {inp vssa inn pdb ib tailsrc tail outn vdda outp vgate}
set bias_nmos        {MINV MBIASOFF MONN MONBN MBIAS MREFSINK MREFON MSPLITN}
set bias_pmos        {PINV MONP MONBP MOFFVBP MREF MOFFVGATE MOFFVCTRL MSPLITP}
set switch_nmos      {MS1BN MS3BN MS1AN MS3AN MWAKEPN MWAKECN MWAKENN MS4AN MS2AN MS4BN MS2BN}
set switch_pmos      {MS1BP MS3BP MS1AP MS3AP MWAKEPP MOFFOUTP MWAKECP MOFFOUTN MWAKENP
                      MS4AP MS2AP MS4BP MS2BP}
set switch_tracks    {phi1 phi2 vssa wake a1 b1 vbp vcm outp vctrl outn a2 b2 pdb phi1_b
                      phi2_b vdda wake_b}
set capacitor_tracks {a1 b1 outp vctrl outn b2 a2}

set cell  ota1
set ports {inp inn outp outn vcm ib phi1 phi1_b phi2 phi2_b pd wake wake_b vdda vssa}
file delete $cell.mag
load $cell -silent

# Core tier, and above it room for three bridges
set core [place_tier $cell 0 0 [split_units $devices $core_nmos] \
    [concat [list $load] [split_units $devices $core_pmos]] [dict create order $core_tracks]]
set bridge_y [expr {[lindex [dict get $core box] 3] + 1.2}]
set y [expr {$bridge_y + 2.8}]

# Bias and switch tiers side by side, and the capacitors above the switches
set bias [place_tier $cell 0 $y [split_units $devices $bias_nmos] [split_units $devices $bias_pmos]]
set x [expr {[lindex [dict get $bias box] 2] + 1.5}]
set switch [place_tier $cell $x $y [split_units $devices $switch_nmos] \
    [split_units $devices $switch_pmos] [dict create order $switch_tracks]]
set capacitor_y [expr {[lindex [dict get $switch box] 3] + 2.0}]
set capacitor [place_tier $cell $x $capacitor_y {} {} \
    [dict create extras $capacitors stack 2 order $capacitor_tracks]]

# Spines, bridges, tracks and ports, each port on its lowest track
set tiers [list $core $bias $switch $capacitor]
set reach [join_tiers $tiers {{0 2 3} {0 1}} $bridge_y [expr {$y - 1.2}]]
set labelled {}
foreach tier $tiers points $reach {
    dict for {net track} [wire_tier $tier $points] {
        lassign $track yt x1
        if {$net in $ports && $net ni $labelled} {
            port_label $ports $net [expr {$x1 + 0.1}] $yt
            lappend labelled $net
        }
    }
}
save_cell $cell

quit -noprompt
