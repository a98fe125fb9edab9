# =============================================================================
# core.tcl    drawn cells of the switch pair and first integrator
# =============================================================================
# A transistor cell is one row of NMOS below a routing channel and one row of
# PMOS above it. Every device terminal rises or falls on Metal3 to its net's
# Metal2 track in the channel, so no two nets share a layer where they cross.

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
    set placed [place_device $cell $inst cap_cmim [expr {$x + 3.1}] $y \
        [list w $w l $l doports 1]]
    lassign [dict get $placed box] x1 y1 x2 y2
    lassign [dict get $placed terminals C1] xc yc

    # Bottom plate: Metal5 tab out of the plate, clear of the MIM
    set xbottom [expr {$x1 - 0.6}]
    set ybottom [expr {$y1 + 0.8}]
    rect metal5 [expr {$xbottom - 0.3}] [expr {$y1 + 0.4}] [expr {$x1 + 0.3}] [expr {$y1 + 1.2}]
    via_stack $xbottom $ybottom 3 5 {} 1

    # Top plate: TopMetal1 tab to a TopVia1, then Metal5 down to the stack
    set xtop [expr {$x1 - 2.2}]
    set ytop $yc
    rect metal6 [expr {$xtop - 0.82}] [expr {$ytop - 0.82}] $xc [expr {$ytop + 0.82}]
    rect via5 [expr {$xtop - 0.31}] [expr {$ytop - 0.31}] [expr {$xtop + 0.31}] [expr {$ytop + 0.31}]
    rect metal5 [expr {$xtop - 0.45}] [expr {$ytop - 1.6}] [expr {$xtop + 0.45}] [expr {$ytop + 0.45}]
    via_stack $xtop [expr {$ytop - 1.2}] 3 5 {} -1
    return [dict create box [list [expr {$xtop - 0.82}] $y1 $x2 $y2] pins [list \
        [list $bottom $xbottom $ybottom 3] [list $top $xtop [expr {$ytop - 1.2}] 3]]]
}

# Draw a straight rppd with its ends brought to Metal2 stubs, the upper end
# to the left and the lower end to the right
proc rppd_draw {cell inst w l upper lower x y} {
    set placed [place_device $cell $inst rppd [expr {$x + 0.8}] $y \
        [list w $w l $l bar 0 guard 0 vias 0 doports 1]]
    lassign [dict get $placed terminals R1] x1 y1
    lassign [dict get $placed terminals R2] x2 y2
    global track_w extblock
    via_stack $x1 $y1 1 2
    via_stack $x2 $y2 1 2
    hwire metal2 $y1 [expr {$x1 - 0.8}] $x1 $track_w
    hwire metal2 $y2 $x2 [expr {$x2 + 0.8}] $track_w

    # Magic leaves EXTBlock out of the GDS: give it as a mask hint 0.18 um
    # around the body, in the units in force
    lassign [dict get $placed box] bx1 by1 bx2 by2
    foreach value [list [expr {$bx1 - 0.18}] [expr {$by1 - 0.18}] [expr {$bx2 + 0.18}] [expr {$by2 + 0.18}]] {
        lappend extblock($cell) [on_grid $value]
    }
    property MASKHINTS_EXTBLOCK [join $extblock($cell)]
    return [dict create box [list [expr {$bx1 - 0.8}] $by1 [expr {$bx2 + 0.8}] $by2] pins [list \
        [list $upper [expr {$x1 - 0.8}] $y1] [list $lower [expr {$x2 + 0.8}] $y2]]]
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

# Draw one cell from its NMOS row, PMOS row and extra devices. A row entry
# is {inst model w l nf d g s b}; an extra entry is {inst cap_cmim w l top
# bottom} or {inst rppd w l upper lower}, placed right of the rows. ports
# lists the cell's ports in order.
proc draw_cell {cell ports nmos pmos {extras {}}} {
    global gap_n gap_p gap_well track_p track_w wire
    file delete $cell.mag
    load $cell -silent

    # Tracks, nets of NMOS low and nets of PMOS high, so that risers from
    # the two rows rarely meet
    set nets {}
    foreach entry $nmos {
        foreach net [lrange $entry 5 8] { lappend nets $net; dict incr score $net 0 }
    }
    foreach entry $pmos {
        foreach net [lrange $entry 5 8] { lappend nets $net; dict incr score $net 2 }
    }
    foreach entry $extras {
        foreach net [lrange $entry 4 5] { lappend nets $net; dict incr score $net 1 }
    }
    foreach net $nets { dict incr count $net }
    set order {}
    foreach net [lsort -unique $nets] {
        lappend order [list $net [expr {double([dict get $score $net]) / [dict get $count $net]}]]
    }
    set nets {}
    foreach item [lsort -real -index 1 [lsort -index 0 $order]] { lappend nets [lindex $item 0] }

    # NMOS row, its bottom on y = 0, terminals up
    set pins {}
    set x 0.0
    set top 0.0
    foreach entry $nmos {
        lassign $entry inst model w l nf d g s b
        set placed [mos_place $cell $inst $model $w $l $nf $x 0]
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
    set risers {}
    foreach pin $pins {
        lassign $pin net px py
        lappend risers [list $px $py [dict get $ytrack $net] $net]
    }

    # PMOS row above the channel, terminals down, each moved right until its
    # risers clear those already drawn
    set x 0.0
    set well ""
    foreach entry $pmos {
        lassign $entry inst model w l nf d g s b
        if {$well ne "" && $well ne $b} { set x [expr {$x + $gap_well - $gap_p}] }
        set well $b
        set placed [mos_place $cell $inst $model $w $l $nf $x $ceiling]
        for {set try 0} {$try < 80} {incr try} {
            set plan [mos_plan $placed $w $nf $d $g $s $b down]
            set fits 1
            foreach pin [dict get $plan pins] {
                lassign $pin net px py
                if {[clashes $risers $px [dict get $ytrack $net] $py $net]} { set fits 0 }
            }
            if {$fits} { break }
            set placed [shift_device $inst $placed 0.255]
        }
        if {!$fits} { error "$cell: no room for the risers of $inst" }
        mos_draw $plan
        lassign [dict get $placed box] x1 y1 x2 y2
        set x [expr {$x2 + $gap_p}]
        foreach pin [dict get $plan pins] {
            lassign $pin net px py
            lappend pins $pin
            lappend risers [list $px [dict get $ytrack $net] $py $net]
        }
    }
    set right [expr {max($right, $x)}]

    # Extra devices right of the rows, their pins brought to the channel
    set x [expr {$right + 3.0}]
    foreach entry $extras {
        lassign $entry inst model w l first second
        if {$model eq "rppd"} {
            set drawn [rppd_draw $cell $inst $w $l $first $second $x 0]
        } else {
            set drawn [mim_draw $cell $inst $w $l $first $second $x 0]
        }
        lassign [dict get $drawn box] x1 y1 x2 y2
        set x [expr {$x2 + 2.0}]
        foreach pin [dict get $drawn pins] {
            lassign $pin net px py
            lappend pins $pin
            lappend risers [list $px $py [dict get $ytrack $net] $net]
        }
    }

    # Risers and tracks
    foreach pin $pins {
        lassign $pin net px py level
        set yt [dict get $ytrack $net]
        if {$level ne "3"} { via_stack $px $py 2 3 }
        via_stack $px $yt 2 3
        vwire metal3 $px $py $yt $wire
        lappend span($net) $px
    }
    foreach net $nets {
        set yt [dict get $ytrack $net]
        set xs [lsort -real $span($net)]
        set x1 [expr {[lindex $xs 0] - 0.4}]
        hwire metal2 $yt $x1 [expr {[lindex $xs end] + 0.4}] $track_w
        if {$net in $ports} {
            box [on_grid [expr {$x1 + 0.1}]] [on_grid $yt] [on_grid [expr {$x1 + 0.1}]] [on_grid $yt]
            label $net c metal2
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }
    select top cell
    writeall force
    keep_hints $cell
    gds write $cell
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
# Instance, model, W and L in um, fingers, drain, gate, source, bulk
set nmos {
    {MN_bottom_p    sg13_lv_nmos 16 0.13  4 bp           phi1    vcmi         vssa}
    {MN_transfer_p  sg13_lv_nmos 16 0.13  4 bp           phi2    sp           vssa}
    {MN_wake_p      sg13_lv_nmos  2 0.13  1 sp           wake    vcmi         vssa}
    {MN_off_sp      sg13_lv_nmos  1 0.13  1 sp           pd      vcmi         vssa}
    {MN_zero_p      sg13_lv_nmos 16 0.13  4 ap           phi1z   vcm          vssa}
    {MN_ref_ap      sg13_lv_nmos 16 0.13  4 ap           down    refn         vssa}
    {MN_ref_an      sg13_lv_nmos 16 0.13  4 an           up      refn         vssa}
    {MN_zero_n      sg13_lv_nmos 16 0.13  4 an           phi1z   vcm          vssa}
    {MN_wake_n      sg13_lv_nmos  2 0.13  1 sn           wake    vcmi         vssa}
    {MN_off_sn      sg13_lv_nmos  1 0.13  1 sn           pd      vcmi         vssa}
    {MN_transfer_n  sg13_lv_nmos 16 0.13  4 bn           phi2    sn           vssa}
    {MN_bottom_n    sg13_lv_nmos 16 0.13  4 bn           phi1    vcmi         vssa}
    {MNA_up_b       sg13_lv_nmos  4 0.13  1 up_b         phi2d   up_b_stack   vssa}
    {MNB_up_b       sg13_lv_nmos  4 0.13  1 up_b_stack   y       vssa         vssa}
    {MNA_up         sg13_lv_nmos  2 0.13  1 up           phi2d_b vssa         vssa}
    {MNB_up         sg13_lv_nmos  2 0.13  1 up           y_b     vssa         vssa}
    {MNA_down_b     sg13_lv_nmos  4 0.13  1 down_b       phi2d   down_b_stack vssa}
    {MNB_down_b     sg13_lv_nmos  4 0.13  1 down_b_stack y_b     vssa         vssa}
    {MNA_down       sg13_lv_nmos  2 0.13  1 down         phi2d_b vssa         vssa}
    {MNB_down       sg13_lv_nmos  2 0.13  1 down         y       vssa         vssa}
    {MN_hold_n      sg13_lv_nmos  8 0.13  2 hold_n       wake    refn         vssa}
}
set pmos {
    {MP_bottom_p    sg13_lv_pmos 64 0.13 16 bp           phi1_b  vcmi         vdda}
    {MP_transfer_p  sg13_lv_pmos 64 0.13 16 bp           phi2_b  sp           vdda}
    {MP_wake_p      sg13_lv_pmos  4 0.13  1 sp           wake_b  vcmi         vdda}
    {MP_zero_p      sg13_lv_pmos 64 0.13 16 ap           phi1z_b vcm          vdda}
    {MP_ref_ap      sg13_lv_pmos 32 0.13  8 ap           up_b    refp         vdda}
    {MP_ref_an      sg13_lv_pmos 32 0.13  8 an           down_b  refp         vdda}
    {MP_zero_n      sg13_lv_pmos 64 0.13 16 an           phi1z_b vcm          vdda}
    {MP_wake_n      sg13_lv_pmos  4 0.13  1 sn           wake_b  vcmi         vdda}
    {MP_transfer_n  sg13_lv_pmos 64 0.13 16 bn           phi2_b  sn           vdda}
    {MP_bottom_n    sg13_lv_pmos 64 0.13 16 bn           phi1_b  vcmi         vdda}
    {MPA_up_b       sg13_lv_pmos  4 0.13  1 up_b         phi2d   vdda         vdda}
    {MPB_up_b       sg13_lv_pmos  4 0.13  1 up_b         y       vdda         vdda}
    {MPA_up         sg13_lv_pmos  6 0.13  1 up           phi2d_b up_stack     vdda}
    {MPB_up         sg13_lv_pmos  6 0.13  1 up_stack     y_b     vdda         vdda}
    {MPA_down_b     sg13_lv_pmos  4 0.13  1 down_b       phi2d   vdda         vdda}
    {MPB_down_b     sg13_lv_pmos  4 0.13  1 down_b       y_b     vdda         vdda}
    {MPA_down       sg13_lv_pmos  6 0.13  1 down         phi2d_b down_stack   vdda}
    {MPB_down       sg13_lv_pmos  6 0.13  1 down_stack   y       vdda         vdda}
    {MP_hold_p      sg13_lv_pmos 24 0.13  4 hold_p       wake_b  refp         vdda}
}

# Instance, model, W and L in um, ends
set passives {
    {R_hold_p       rppd          2 4              hold_p       vcm}
    {R_hold_n       rppd          2 4              vcm          hold_n}
}
draw_cell sc_switches1 {ap an bp bn sp sn vcmi vcm refp refn y y_b phi1 phi1_b \
    phi1z phi1z_b phi2 phi2_b phi2d phi2d_b wake wake_b pd vdda vssa} $nmos $pmos $passives

# =============================================================================
# ota1
# =============================================================================
# Instance, model, W and L in um, fingers, drain, gate, source, bulk
set devices {
    {MINV       sg13_lv_nmos  0.5  0.13  1 pdb      pd       vssa   vssa}
    {PINV       sg13_lv_pmos  1    0.13  1 pdb      pd       vdda   vdda}
    {MBIAS      sg13_lv_nmos 48    0.5   8 ib       ib       vssa   vssa}
    {MBIASOFF   sg13_lv_nmos  0.5  0.13  1 ib       pd       vssa   vssa}
    {MTAIL      sg13_lv_nmos 480   0.5  48 tail     ib       vssa   vssa}
    {MPAIR1     sg13_lv_nmos 40    0.5   8 outn     inp      src1   vssa}
    {MPAIR1S    sg13_lv_nmos 20    0.5   4 src1     inp      tail   vssa}
    {MPAIR2     sg13_lv_nmos 40    0.5   8 outp     inn      src2   vssa}
    {MPAIR2S    sg13_lv_nmos 20    0.5   4 src2     inn      tail   vssa}
    {MLOAD1     sg13_lv_pmos 64    0.5   8 outn     vgate    vdda   vdda}
    {MLOAD2     sg13_lv_pmos 64    0.5   8 outp     vgate    vdda   vdda}
    {MREF       sg13_lv_pmos  5.12 0.5   1 vbp      vbp      vdda   vdda}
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

# Instance, model, W and L in um, top plate, bottom plate
set passives {
    {CSENSE1    cap_cmim      5.7  5.7     outp     vctrl}
    {CSENSE2    cap_cmim      5.7  5.7     outn     vctrl}
    {CSWITCH1   cap_cmim      4.0  4.0     a1       b1}
    {CSWITCH2   cap_cmim      4.0  4.0     a2       b2}
}

# Load resistor: instance, W and L in um, segments, ends. It is drawn as
# equal straight segments in series, side by side.
set load {RLOAD 1 140.37 4 outp outn}
lassign $load name w l segments first last
for {set k 1} {$k <= $segments} {incr k} {
    set upper [expr {$k == 1 ? $first : "${name}_[expr {$k - 1}]"}]
    set lower [expr {$k == $segments ? $last : "${name}_$k"}]
    lappend passives [list ${name}$k rppd $w [expr {double($l) / $segments}] $upper $lower]
}

# Rows: a device listed k times is drawn as k equal units in that order.
# The pair, its cascode halves and the loads are each in ABBA order.
set nmos_row {
    MINV MBIASOFF MONN MONBN MBIAS MREFSINK MREFON MTAIL
    MPAIR1S MPAIR2S MPAIR2S MPAIR1S
    MPAIR1 MPAIR2 MPAIR2 MPAIR1 MPAIR1 MPAIR2 MPAIR2 MPAIR1
    MSPLITN MS1AN MS1BN MS2AN MS2BN MS3AN MS3BN MS4AN MS4BN
    MWAKEPN MWAKENN MWAKECN
}
set pmos_row {
    PINV MONP MONBP MOFFVBP MREF MOFFOUTP
    MLOAD1 MLOAD2 MLOAD2 MLOAD1 MLOAD1 MLOAD2 MLOAD2 MLOAD1
    MOFFOUTN MOFFVGATE MOFFVCTRL MSPLITP
    MS1AP MS1BP MS2AP MS2BP MS3AP MS3BP MS4AP MS4BP
    MWAKEPP MWAKENP MWAKECP
}
draw_cell ota1 {inp inn outp outn vcm ib phi1 phi1_b phi2 phi2_b pd wake wake_b vdda vssa} \
    [split_units $devices $nmos_row] [split_units $devices $pmos_row] $passives

quit -noprompt
