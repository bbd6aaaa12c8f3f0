# Layout drawing procs

# Snap a length in um to the 5 nm grid
proc grid {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

# Paint rectangles
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc rect_at {layer x y {width 0.4} {height 0.4}} {
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Paint wires
# A wire without a width takes wire_width, which a script can change.
set wire_width 0.8

proc hwire {layer y x1 x2 {width {}}} {
    if {$width eq {}} {
        set width $::wire_width
    }
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 {width {}}} {
    if {$width eq {}} {
        set width $::wire_width
    }
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc hline {layer x1 x2 y width} {
    hwire $layer $y $x1 $x2 $width
}

proc vline {layer x y1 y2 width} {
    vwire $layer $x $y1 $y2 $width
}

# Size contacts
# side of each contact as Magic draws it, then each metal with its margin
set contact(mcon) {0.17 locali 0.10 metal1 0.10}
set contact(via1) {0.26 metal1 0.07 metal2 0.07}
set contact(via2) {0.28 metal2 0.06 metal3 0.11}
set contact(via3) {0.32 metal3 0.09 metal4 0.09}
set contact(via4) {1.18 metal4 0.11 metal5 0.21}

proc via {type x y} {
    lassign $::contact($type) side lower lower_margin upper upper_margin
    set half [expr {$side / 2.0}]
    foreach {layer margin} [list $lower $lower_margin $upper $upper_margin] {
        set reach [expr {$half + $margin}]
        rect $layer [expr {$x - $reach}] [expr {$y - $reach}] [expr {$x + $reach}] [expr {$y + $reach}]
    }
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stack {x y types} {
    foreach type $types {
        via $type $x $y
    }
}

# Draw a kit device with its origin at (x, y) in the cell named by cell
# The generators always paint at the origin, so each device is drawn in a
# scratch cell of its own, placed as an instance and flattened in place.
set parts 0

proc place {device x y parameters {orientation 0}} {
    global parts cell
    incr parts
    set part ${cell}_part$parts
    load $part
    box values 0 0 0 0
    sky130::sky130_fd_pr__${device}_draw \
        [dict merge [sky130::sky130_fd_pr__${device}_defaults] $parameters]
    load $cell
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    if {$orientation == 0} {
        set use [getcell $part child 0 0 parent [grid $x] [grid $y]]
    } else {
        set use [getcell $part $orientation child 0 0 parent [grid $x] [grid $y]]
    }
    flatten -doinplace $use
}

# Locate fingers, gate pads and guard rings of a generated MOS row
# Fingers share their diffusion contacts, so the pitch is l + 0.29 um.
# Region j is the contact strip left of gate j.
proc gate_x {x nf pitch k} {
    return [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
}

proc region_x {x nf pitch j} {
    return [expr {$x + ($j - $nf / 2.0) * $pitch}]
}

proc pad_half {l} {
    return [expr {($l - 0.04) / 2.0}]
}

proc ring_half {nf pitch l} {
    return [expr {(($nf - 1) * $pitch + $l + 1.43) / 2.0}]
}

# Join gate pads in metal1
proc pads {y x1 x2} {
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# Tie an end dummy's gate pad to the outer strip beside it
proc tie_dummy {strip_x gate_x strip_top pad_y} {
    set x1 [expr {min($strip_x, $gate_x) - 0.115}]
    set x2 [expr {max($strip_x, $gate_x) + 0.115}]
    rect metal1 $x1 [expr {$strip_top - 0.1}] $x2 [expr {$pad_y + 0.115}]
}

# Run a metal1 stub from a gate pad up to a via on a metal2 track
proc gate_stub {x pad_y track_y} {
    rect metal1 [expr {$x - 0.15}] [expr {$pad_y - 0.115}] [expr {$x + 0.15}] $track_y
    via via1 $x $track_y
}

# Put a via1 on a gate bar
# Metal1 reaches 0.03 um past the via on a 0.23 um bar (via.5a).
proc bar_via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect_at via1 $x $y 0.26 0.26
}

# Describe a resistor row along x by its centre, bar half length and bar count
# The generator draws each bar 0.08 um short at either end.
proc bar_row {length count x y} {
    return [dict create x $x y $y half [expr {$length / 2.0 - 0.08}] count $count]
}

# Find bar ends
proc bar_y {row index} {
    return [expr {[dict get $row y] + ($index - ([dict get $row count] - 1) / 2.0) * 0.83}]
}

proc bar_x {row side offset} {
    return [expr {[dict get $row x] + $side * ([dict get $row half] + $offset)}]
}

proc track_x {row side index} {
    return [bar_x $row $side [expr {3.73 + $index}]]
}

# Run metal1 from a bar end to a via on a metal2 track
proc bar_to_track {row index side track} {
    set y [bar_y $row $index]
    set inner [bar_x $row $side 1.0]
    set outer [expr {$track + $side * 0.2}]
    hline metal1 [expr {min($inner, $outer)}] [expr {max($inner, $outer)}] $y 0.3
    via via1 $track $y
}

# Tie a dummy bar end to its guard ring
proc bar_to_guard {row index side} {
    set y [bar_y $row $index]
    set inner [bar_x $row $side 1.0]
    set outer [bar_x $row $side 3.0]
    hline metal1 [expr {min($inner, $outer)}] [expr {max($inner, $outer)}] $y 0.3
    set edge [bar_x $row $side 2.5]
    hline locali [expr {min($edge, $outer)}] [expr {max($edge, $outer)}] $y 0.5
    set cut [bar_x $row $side 2.725]
    rect mcon [expr {$cut - 0.085}] [expr {$y - 0.085}] [expr {$cut + 0.085}] [expr {$y + 0.085}]
}

# Give each span the lowest free track
proc assign_tracks {spans} {
    set last {}
    set result {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span first final
        set chosen -1
        for {set index 0} {$index < [llength $last]} {incr index} {
            if {[lindex $last $index] < $first} {
                set chosen $index
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $last]
            lappend last $final
        } else {
            lset last $chosen $final
        }
        lappend result [list $first $final $chosen]
    }
    return $result
}

# List the jumpers of a series string entered on one side
# returns the jumpers as {from to side} and the side of the far end
proc series_jumpers {bars entry} {
    set jumpers {}
    set side $entry
    for {set index 0} {$index < [llength $bars] - 1} {incr index} {
        set side [expr {-$side}]
        lappend jumpers [list [lindex $bars $index] [lindex $bars [expr {$index + 1}]] $side]
    }
    return [list $jumpers [expr {-$side}]]
}

# Draw the jumpers of one side from first_track out and return the first free track
proc draw_jumpers {row jumpers side {first_track 0}} {
    set spans {}
    foreach jumper $jumpers {
        if {[lindex $jumper 2] == $side} {
            lappend spans [lsort -integer [lrange $jumper 0 1]]
        }
    }
    set free $first_track
    foreach span [assign_tracks $spans] {
        lassign $span first final index
        set track [expr {$first_track + $index}]
        set x [track_x $row $side $track]
        bar_to_track $row $first $side $x
        bar_to_track $row $final $side $x
        vline metal2 $x [expr {[bar_y $row $first] - 0.2}] [expr {[bar_y $row $final] + 0.2}] 0.46
        set free [expr {max($free, $track + 1)}]
    }
    return $free
}

# Label a port
proc port_label {name index layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}

# Write the cell and its GDS, and for a block its LEF
# Each generator leaves its own outline in the cell's FIXED_BBOX, which Magic
# writes out as the cell boundary, so it is set to the cell's extent here. The
# LEF is the abstract view for a floorplan: the outline, the port labels as pins
# and every other shape as one obstruction.
proc write_cell {cell {abstract 1}} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    property FIXED_BBOX "$x1 $y1 $x2 $y2"
    puts [format "%s: extent %.2f x %.2f um" $cell [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
    select clear
    save $cell
    gds write $cell.gds
    puts "$cell: wrote $cell.gds"
    if {$abstract} {
        lef write $cell.lef -hide
        puts "$cell: wrote $cell.lef"
    }
}
