# =============================================================================
# cap_array2.tcl    writes cap_array2.sch from the unit counts
# =============================================================================
# tclsh cells/cap_array2.tcl rewrites cap_array2.sch beside this file. Change
# the counts here and run it again, rather than editing the schematic.

# -----------------------------------------------------------------------------
# Unit and groups
# -----------------------------------------------------------------------------
# The kit's cap_cmim at typical holds 1.5 fF/um2 of area and 40 aF/um of edge.
# The unit is a fifth of the former 5.72 x 5.72 um unit of 50 fF.
set unit_um    2.53
set area_f     1.5e-15
set edge_f     40e-18
set inner_rows 7

# Code, name, units a side, top and bottom plate of the p side and of the
# n side. D is kept for the dummies.
set groups {
    A  C2a  12  {b2p xap}  {b2n xan}
    B  C2b   5  {b2p xbp}  {b2n xbn}
    E  C2d   5  {b2p xdp}  {b2n xdn}
    F  Cf2  80  {s2p v2p}  {s2n v2n}
}

# Layout of the drawing, in xschem units
set pitch_x  240
set pitch_y  140
set origin_x 0
set origin_y 0

# -----------------------------------------------------------------------------
# Sizes and reasons
# -----------------------------------------------------------------------------
proc gcd {a b} {
    while {$b != 0} { lassign [list $b [expr {$a % $b}]] a b }
    return $a
}

proc fraction {a b} {
    set common [gcd $a $b]
    return "[expr {$a / $common}]/[expr {$b / $common}]"
}

set unit_f [expr {$area_f * $unit_um * $unit_um + $edge_f * 4.0 * $unit_um}]
foreach {code name count top bottom} $groups {
    set units($name) $count
    set size_ff($name) [expr {$count * $unit_f * 1e15}]
}

set reason(C2a) [format "C2a, %d units, %.1f fF. C2b/C2a = %s = %.4f matches the stage-1 gain g1 = r1 / (1 + (1 + r1 + c1) / A1) of the drawn core, so that no input reaches stage 2." \
    $units(C2a) $size_ff(C2a) [fraction $units(C2b) $units(C2a)] [expr {double($units(C2b)) / $units(C2a)}]]
set reason(C2b) [format "C2b, %d units, %.1f fF, the y1 DAC charge. C2b/Cf2 = %s." \
    $units(C2b) $size_ff(C2b) [fraction $units(C2b) $units(Cf2)]]
set reason(C2d) [format "C2d, %d units, %.1f fF, the y2 DAC charge. C2d/Cf2 = %s sets the stage-2 leak (row cap_ratio2)." \
    $units(C2d) $size_ff(C2d) [fraction $units(C2d) $units(Cf2)]]
set reason(Cf2) [format "Cf2, %d units, %.0f fF, so that the stage-2 leak stays small." \
    $units(Cf2) $size_ff(Cf2)]

# -----------------------------------------------------------------------------
# Common-centroid placement
# -----------------------------------------------------------------------------
# Places are x, y from the array's centre. Each unit has a partner of its
# group mirrored through the centre. A group of odd count puts three units in
# a triple instead, two mirrored about the centre row in column x and one on
# the centre row at -2x, and its other side takes the triple at -x, so every
# group's centroid is still the centre.
set active 0
set odd {}
foreach {code name count top bottom} $groups {
    if {$count < 2} { error "$name needs two units or more to be centred" }
    incr active [expr {2 * $count}]
    if {$count % 2} { lappend odd [list $code $count] }
}
set odd [lmap item [lsort -integer -index 1 $odd] { lindex $item 0 }]
if {$inner_rows < 3 || $inner_rows % 2 == 0} { error "inner_rows must be odd and at least 3" }
set half_y [expr {($inner_rows - 1) / 2}]
set columns [expr {int(ceil(($active + 1.0) / $inner_rows))}]
if {$columns % 2 == 0} { incr columns }
set half_x [expr {($columns - 1) / 2}]
set spare [expr {($inner_rows * $columns - 1 - $active) / 2}]
if {2 * [llength $odd] > $half_x - $spare} {
    error "[llength $odd] groups of odd count do not fit in $columns columns"
}

proc put {x y code} {
    global place
    if {[info exists place($x,$y)]} { error "place $x $y taken twice" }
    set place($x,$y) $code
}

# Triples, the smallest groups nearest the centre
set index 0
foreach code $odd {
    incr index
    set y [expr {($index - 1) % $half_y + 1}]
    foreach side {P N} x [list $index [expr {-$index}]] {
        put $x $y $code$side
        put $x [expr {-$y}] $code$side
        put [expr {-2 * $x}] 0 $code$side
    }
}

# Spare pairs at the ends of the centre row, and the centre, are dummies
put 0 0 D
for {set k 0} {$k < $spare} {incr k} {
    put [expr {$half_x - $k}] 0 D
    put [expr {$k - $half_x}] 0 D
}

# Mirrored pairs, column by column outwards. Each group takes two places
# side by side, one for each side, in turn with the others by its share, so
# that it spreads over the array and its two sides lie alike.
set free {}
for {set x 0} {$x <= $half_x} {incr x} {
    for {set y [expr {-$half_y}]} {$y <= $half_y} {incr y} {
        if {($x > 0 || $y > 0) && ![info exists place($x,$y)]} { lappend free [list $x $y] }
    }
}
set wanted {}
foreach {code name count top bottom} $groups {
    dict set wanted $code [expr {$count / 2 - ($count % 2 ? 1 : 0)}]
}
set total [tcl::mathop::+ {*}[dict values $wanted]]
if {2 * $total != [llength $free]} {
    error "[expr {2 * $total}] pairs wanted and [llength $free] free"
}
set taken [dict map {code count} $wanted { expr {0} }]
set step 0
foreach {first second} $free {
    incr step
    set best ""
    dict for {code count} $wanted {
        set behind [expr {double($step) * $count / $total - [dict get $taken $code]}]
        if {$best eq "" || $behind > $most + 1e-9} {
            set best $code
            set most $behind
        }
    }
    dict incr taken $best
    set sides [expr {[dict get $taken $best] % 2 ? {P N} : {N P}}]
    foreach spot [list $first $second] side $sides {
        lassign $spot x y
        put $x $y $best$side
        put [expr {-$x}] [expr {-$y}] $best$side
    }
}

# Every group whole and centred
foreach {code name count top bottom} $groups {
    foreach side {P N} {
        set found 0
        set sum_x 0
        set sum_y 0
        foreach key [array names place] {
            if {$place($key) eq "$code$side"} {
                lassign [split $key ,] x y
                incr found
                incr sum_x $x
                incr sum_y $y
            }
        }
        if {$found != $count || $sum_x != 0 || $sum_y != 0} {
            error "$name $side holds $found units with centroid sum $sum_x, $sum_y"
        }
    }
}

# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------
set nets(D) {vssa vssa}
foreach {code name count top bottom} $groups {
    set nets(${code}P) $top
    set nets(${code}N) $bottom
}
set text {}
lappend text "v {xschem version=3.4.8RC file_version=1.3}" "G {}" "K {}" "V {}" "S {}" "E {}"
lappend text "T {============================================================
cap_array2.sch    second integrator capacitors, [format %.1f [expr {$unit_f * 1e15}]] fF cap_cmim units
============================================================} -400 -400 0 0 0.4 0.4 {}"
lappend text [format "T {Written by cap_array2.tcl beside this file. Change the unit counts there and run it again.} %d %d 0 0 0.3 0.3 {}" \
    $origin_x [expr {$origin_y - 240}]]

# Ports
set ports {xap xan xbp xbn xdp xdn b2p b2n s2p s2n v2p v2n vssa}
set k 0
foreach port $ports {
    incr k
    lappend text [format "C {iopin.sym} -400 %d 0 0 {name=p%d lab=%s}" [expr {($k - 1) * 20}] $k $port]
}

# Layout order, top row first, inside a ring of dummies
set rows {}
for {set y [expr {$half_y + 1}]} {$y >= -$half_y - 1} {incr y -1} {
    set row {}
    for {set x [expr {-$half_x - 1}]} {$x <= $half_x + 1} {incr x} {
        lappend row [expr {[info exists place($x,$y)] ? $place($x,$y) : "D"}]
    }
    lappend rows $row
}

# Units by group, each group's plates joined by wires in rows of at most
# per_row units, with the net named at the start of each row
set per_row 40
set label 0
set counts(D) 0
foreach row $rows {
    foreach code $row { incr counts($code) 0 }
}
foreach row $rows {
    foreach code $row { incr counts($code) }
}
set order {}
foreach {code name count top bottom} $groups {
    lappend order ${code}P ${code}N
}
lappend order D
set sy $origin_y
set titles(D) "dummies"
foreach {code name count top bottom} $groups {
    set titles(${code}P) "$name, p side"
    set titles(${code}N) "$name, n side"
}
foreach code $order {
    lassign $nets($code) top bottom
    lappend text [format "T {%s} %d %d 0 0 0.3 0.3 {}" $titles($code) [expr {$origin_x - 60}] [expr {$sy - 80}]]
    for {set number 0} {$number < $counts($code)} {incr number} {
        set column [expr {$number % $per_row}]
        if {$column == 0 && $number > 0} {
            incr sy $pitch_y
        }
        set sx [expr {$origin_x + $column * $pitch_x}]

        # Sizes in metres, since the symbol's capacitance text cannot read a u suffix
        lappend text [format "C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=C%s%d model=cap_cmim w=%ge-6 l=%ge-6 m=1 spiceprefix=X}" \
            $sx $sy $code $number $unit_um $unit_um]
        if {$column == 0} {
            lappend text [format "C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}" $sx [expr {$sy - 30}] [incr label] $top]
            lappend text [format "C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}" $sx [expr {$sy + 30}] [incr label] $bottom]
        } else {
            set px [expr {$sx - $pitch_x}]
            lappend text [format "N %d %d %d %d {}" $px [expr {$sy - 30}] $sx [expr {$sy - 30}]]
            lappend text [format "N %d %d %d %d {}" $px [expr {$sy + 30}] $sx [expr {$sy + 30}]]
        }
    }
    incr sy [expr {$pitch_y + 40}]
}
set floor_y $sy

# The placement for the layout, as text
set plan [join [lmap row $rows { join [lmap code $row { format %-2s $code }] " " }] "\n"]
lappend text [format "T {Placement for the layout, top row first (A = C2a, B = C2b, E = C2d, F = Cf2, P and N the side, D dummy):\n%s} %d %d 0 0 0.3 0.3 {}" \
    $plan $origin_x $floor_y]
set floor_y [expr {$floor_y + 40 + 25 * ([llength $rows] + 1)}]

# Reasons under the array
proc words {names} {
    if {[llength $names] < 2} { return [join $names] }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}
set odd_names {}
set instances {}
foreach {code name count top bottom} $groups {
    if {$code in $odd} { lappend odd_names $name }
    lappend instances "$name is C${code}P and C${code}N"
}
set notes [list \
    [format "Unit %g x %g um cap_cmim, %.2f fF at typical. All units are equal, so each ratio is a ratio of unit counts." \
        $unit_um $unit_um [expr {$unit_f * 1e15}]] \
    "Each unit has a partner of its group mirrored through the array's centre, so every group's centroid is the centre."]
if {[llength $odd_names] > 0} {
    lappend notes "[words $odd_names] have odd counts. Each side of them puts three units in a triple, two in one column mirrored about
the centre row and one on the centre row twice as far out on the other side, and the other side's triple is its mirror."
}
lappend notes "Instance names give group and side. [words [concat $instances {{the dummies are CD}}]]." \
    $reason(C2a) $reason(C2b) $reason(C2d) $reason(Cf2) \
    [expr {$spare > 0
        ? "Dummies, both plates on vssa, ring the array and fill the centre and the [expr {2 * $spare}] places at the ends of the centre row that the units leave over."
        : "Dummies, both plates on vssa, ring the array and fill its centre."}]
set sy $floor_y
foreach note $notes {
    lappend text [format "T {%s} %d %d 0 0 0.3 0.3 {}" $note $origin_x $sy]
    incr sy [expr {40 + 25 * ([llength [split $note "\n"]] - 1)}]
}

set path [file join [file dirname [file normalize [info script]]] cap_array2.sch]
set stream [open $path w]
puts $stream [join $text "\n"]
close $stream

puts "wrote $path, [expr {$inner_rows + 2}] rows of [expr {$columns + 2}] units"
foreach row $rows {
    puts [join [lmap code $row { format %-2s $code }] " "]
}
