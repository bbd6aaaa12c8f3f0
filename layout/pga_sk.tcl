# pga_sk layout

source [file join [file dirname [info script]] draw.tcl]

# Set the unit sizes
# MIM sides and switch widths in um, as the schematic has them. Row 1 of the
# array holds the fixed units, rows 2 to 4 the trim units of bits 0 to 2.
set c1_unit {11.45 4.37 6.23 8.88}
set c2_unit {10.07 4.48 6.41 9.12}
set dummy_unit 11.8
set c2_switch {1 2 4}
set c1_nswitch {1 1.5 3}
set c1_pswitch {4 6 12}
set c1_pfingers {1 1 2}
set r_unit 99.855

# Start the cell
set cell pga_sk
load $cell
drc off

# Draw wires 0.4 um wide unless told
set wire_width 0.4

# Set the floorplan
# opamp_sk sits at the bottom with its pins on its top edge. The resistor row
# lies above it with every string end on its left, then comes the MIM array,
# and the switch bank stands right of the array.
set amp_top 74.0
set amp_pin [dict create inn 2.6 inp 4.2 out 64.0 vdd 100.0 ib 106.0 vss 108.0]
set right_edge 147.5
set lane(vdd) 144.0
set lane(vss) 145.2
set lane(fb) 146.4

puts "pga_sk: resistor row"

# Draw R1 and R2
# One row of ten bars, a dummy at each end and the units between them in the
# order ABBAABBA (A is R1, B is R2), so both have their centroid in the middle.
# Each string is entered from the left and also ends on the left.
set row_x 59.78
set row_y 82.0
set row_count 10
place res_high_po_0p35 $row_x $row_y [list l $r_unit nx $row_count] 90
set resistors [bar_row $r_unit $row_count $row_x $row_y]

# Tie the end dummies, then join the units
foreach side {1 -1} {
    bar_to_guard $resistors 0 $side
    bar_to_guard $resistors 9 $side
}
set jumpers {{1 4 1} {2 3 1} {5 8 1} {6 7 1} {3 6 -1} {4 5 -1}}
draw_jumpers $resistors $jumpers 1
draw_jumpers $resistors $jumpers -1

# Bring the string ends to the hub tracks on the left
# n2 takes the track right above the op-amp's inp pin, and in the outermost.
set hub(n2) [track_x $resistors -1 2]
set hub(n1) [track_x $resistors -1 3]
set hub(in) [track_x $resistors -1 4]
bar_to_track $resistors 7 -1 $hub(n2)
bar_to_track $resistors 2 -1 $hub(n1)
bar_to_track $resistors 8 -1 $hub(n1)
bar_to_track $resistors 1 -1 $hub(in)

puts "pga_sk: capacitor array"

# Size the array
# Seven columns by six rows at the pitch of the largest unit, with a ring of
# dummies. Column 1 holds C2 and its trim units, columns 2 to 5 the four C1
# units with theirs. A unit's bottom plate reaches 0.2 um past the cap, and
# 0.93 um on the side of its contact strip; the top plate is centred 0.73 um
# left of the unit.
set columns 7
set rows 6
set half_x [expr {$dummy_unit / 2.0 + 0.93}]
set half_y [expr {$dummy_unit / 2.0 + 0.2}]
set pitch_x 16.3
set pitch_y 15.2
set array_left 8.0
set array_bottom 90.0
set array_right [expr {$array_left + ($columns - 1) * $pitch_x + 2 * $half_x}]
set array_top [expr {$array_bottom + ($rows - 1) * $pitch_y + 2 * $half_y}]

proc column_x {column} {
    return [expr {$::array_left + $::half_x + $column * $::pitch_x}]
}

proc row_y {row} {
    return [expr {$::array_bottom + $::half_y + $row * $::pitch_y}]
}

proc unit_size {column row} {
    if {$column < 1 || $column > 5 || $row < 1 || $row > 4} {
        return $::dummy_unit
    }
    if {$column == 1} {
        return [lindex $::c2_unit [expr {$row - 1}]]
    }
    return [lindex $::c1_unit [expr {$row - 1}]]
}

for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set size [unit_size $column $row]
        place cap_mim_m3_1 [column_x $column] [row_y $row] [list w $size l $size]
    }
}

# Tie the dummies
# Each dummy has its top plate strapped to its bottom plate contact, and the
# dummy bottom plates form one metal3 ring.
rect metal3 $array_left $array_bottom $array_right [expr {$array_bottom + 2 * $half_y}]
rect metal3 $array_left [expr {$array_top - 2 * $half_y}] $array_right $array_top
rect metal3 $array_left $array_bottom [expr {$array_left + 2 * $half_x}] $array_top
rect metal3 [expr {$array_right - 2 * $half_x}] $array_bottom $array_right $array_top
set plate_edge [expr {$dummy_unit / 2.0}]
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        if {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1} {
            continue
        }
        set x [column_x $column]
        set y [row_y $row]
        rect metal4 [expr {$x + $plate_edge - 1.15}] [expr {$y - $plate_edge + 0.85}] \
            [expr {$x + $plate_edge + 0.65}] [expr {$y + $plate_edge - 0.85}]
    }
}

# Join the bottom plates of each row
# The C1 units of a row share one metal3 bar and leave through a via to
# metal2 in the gap right of column 5. The C2 unit leaves through a via in
# the gap right of column 1, and its metal2 line runs under the C1 units.
# Each via keeps 1.34 um from the caps of the next column (capm.11).
set c1_exit [expr {[column_x 6] - 8.8}]
set c2_exit [expr {[column_x 1] + 7.6}]
for {set row 1} {$row <= 4} {incr row} {
    set y [row_y $row]
    hwire metal3 $y [column_x 2] [column_x 5] 1.0
    set size [unit_size 5 $row]
    rect metal3 [expr {[column_x 5] + $size / 2.0}] [expr {$y - 1.25}] [expr {$c1_exit + 0.25}] [expr {$y - 0.75}]
    via via2 $c1_exit [expr {$y - 1.0}]
    set size [unit_size 1 $row]
    rect metal3 [expr {[column_x 1] + $size / 2.0}] [expr {$y + 0.75}] [expr {$c2_exit + 0.25}] [expr {$y + 1.25}]
    via via2 $c2_exit [expr {$y + 1.0}]
}

# Join the top plates of each column
# A metal4 strap covers the column's units and ends in a via4 in the gap
# above the bottom dummies, and metal5 carries it over them to the bus below
# the array: n2 for column 1, n1 for the C1 columns.
set exit_y [expr {([row_y 0] + [row_y 1]) / 2.0}]
set bus(n2) 86.7
set bus(n1) 88.4
for {set column 1} {$column <= 5} {incr column} {
    set x [expr {[column_x $column] - 0.73}]
    set net [expr {$column == 1 ? "n2" : "n1"}]
    vwire metal4 $x [expr {$exit_y - 0.7}] [row_y 4] 3.0
    via via4 $x $exit_y
    vwire metal5 $x $bus($net) $exit_y 1.6
    via via4 $x $bus($net)
}
hwire metal4 $bus(n2) [expr {$hub(n2) - 0.25}] [expr {[column_x 1] - 0.73}] 0.4
hwire metal4 $bus(n1) [expr {$hub(n1) - 0.25}] [expr {[column_x 5] - 0.73}] 0.8
stack $hub(n2) $bus(n2) {via2 via3}
stack $hub(n1) $bus(n1) {via2 via3}
vwire metal2 $hub(n2) [expr {$amp_top - 0.4}] [expr {$bus(n2) + 0.2}] 0.46
vwire metal2 $hub(n1) [expr {[bar_y $resistors 2] - 0.2}] [expr {$bus(n1) + 0.2}] 0.46
vwire metal2 $hub(in) 75.8 [expr {[bar_y $resistors 1] + 0.2}] 0.46

puts "pga_sk: switch bank"

# Lay out the bank rows
# Each bit has one row beside its array row. The strips drop metal1 stubs to
# metal2 tracks below the devices, and the gates rise to tracks above them.
set bank_x [dict create c2 125.0 ntg 129.0 ptg 133.0 ninv 137.0 pinv 141.0]
set jumper_x 139.0
set track_offset [dict create c1b 0.0 c2b 0.7 fb 1.4 vss 2.1 vdd 2.8 off 3.5]

# Run a strip down to its track
# On the 0.15 um devices the via steps outward, clear of the other strip.
proc strip_down {x step bottom track_y} {
    set via_x [expr {$x + $step}]
    rect metal1 [expr {$x - 0.115}] [expr {$bottom - 0.3}] [expr {$x + 0.115}] [expr {$bottom + 0.1}]
    rect metal1 [expr {min($x - 0.115, $via_x - 0.2)}] [expr {$track_y - 0.2}] \
        [expr {max($x + 0.115, $via_x + 0.2)}] [expr {$bottom - 0.3}]
    via via1 $via_x $track_y
}

# Drop the right side of an NMOS guard ring to the vss track
# The via stands 0.1 um outside the ring to clear the strip stub beside it.
proc ring_down {x ring bottom track_y} {
    set side [expr {$x + $ring}]
    rect metal1 [expr {$side - 0.115}] [expr {$track_y - 0.2}] [expr {$side + 0.115}] $bottom
    via via1 [expr {$side + 0.1}] $track_y
}

# Draw one bank device with its diffusion bottom at y
# The generator leaves out the lower gate pads, which moves the diffusion
# down by 0.155 um (nfet) or 0.18 um (pfet) from its origin.
proc bank_device {device x y width length fingers} {
    if {$device eq "nfet_01v8"} {
        set shift 0.155
        set pad 0.275
    } else {
        set shift 0.18
        set pad 0.32
    }
    set centre [expr {$y + $width / 2.0}]
    place $device $x [expr {$centre + $shift}] \
        [list w $width l $length nf $fingers botc 0 viagl 100 viagr 100]
    set pitch [expr {$length + 0.29}]
    set strips {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend strips [expr {$x + ($j - $fingers / 2.0) * $pitch}]
    }
    set pad_y [expr {$y + $width + $pad}]
    set first [expr {$x - ($fingers - 1) / 2.0 * $pitch}]
    set last [expr {$x + ($fingers - 1) / 2.0 * $pitch}]
    rect metal1 [expr {$first - 0.1}] [expr {$pad_y - 0.115}] [expr {$last + 0.1}] [expr {$pad_y + 0.115}]
    return [list $strips $pad_y [expr {(($fingers - 1) * $pitch + $length + 1.43) / 2.0}]]
}

for {set bit 0} {$bit < 3} {incr bit} {
    set y_row [row_y [expr {$bit + 2}]]
    set base [expr {$y_row - 4.0}]
    set bottom [expr {$base + 4.4}]
    foreach {net offset} $track_offset {
        set track($net) [expr {$base + $offset}]
    }
    set on_y [expr {$base + 11.6}]
    set off_y [expr {$base + 12.3}]
    set on_track($bit) $on_y

    # Bring the array's lines down to the tracks
    hwire metal2 [expr {$y_row - 1.0}] [expr {$c1_exit - 0.2}] 121.2
    vwire metal2 121.0 [expr {$track(c1b) - 0.2}] [expr {$y_row - 0.8}]
    hwire metal2 [expr {$y_row + 1.0}] [expr {$c2_exit - 0.2}] 122.2
    vwire metal2 122.0 [expr {$track(c2b) - 0.2}] [expr {$y_row + 1.2}]

    # Draw the C2 trim switch, c2b to vss
    lassign [bank_device nfet_01v8 [dict get $bank_x c2] $bottom [lindex $c2_switch $bit] 0.15 1] strips pad ring
    strip_down [lindex $strips 0] -0.1 $bottom $track(c2b)
    strip_down [lindex $strips 1] 0.1 $bottom $track(vss)
    ring_down [dict get $bank_x c2] $ring $bottom $track(vss)
    gate_stub [dict get $bank_x c2] $pad $on_y

    # Draw the C1 transmission gate, c1b to fb
    lassign [bank_device nfet_01v8 [dict get $bank_x ntg] $bottom [lindex $c1_nswitch $bit] 0.15 1] strips pad ring
    strip_down [lindex $strips 0] -0.1 $bottom $track(c1b)
    strip_down [lindex $strips 1] 0.1 $bottom $track(fb)
    ring_down [dict get $bank_x ntg] $ring $bottom $track(vss)
    gate_stub [dict get $bank_x ntg] $pad $on_y
    set fingers [lindex $c1_pfingers $bit]
    set width [expr {[lindex $c1_pswitch $bit] / double($fingers)}]
    set x [dict get $bank_x ptg]
    lassign [bank_device pfet_01v8_lvt $x $bottom $width 0.35 $fingers] strips pad ring
    for {set j 0} {$j <= $fingers} {incr j} {
        set net [expr {$j % 2 == 0 ? "c1b" : "fb"}]
        if {$fingers == 1 && $j == 1} {
            set net fb
        }
        strip_down [lindex $strips $j] 0.0 $bottom $track($net)
    }
    gate_stub $x $pad $off_y
    rect metal1 [expr {$x - $ring - 0.115}] $track(vdd) [expr {$x - $ring + 0.115}] $bottom
    via via1 [expr {$x - $ring}] $track(vdd)

    # Draw the inverter that gives trim_off
    lassign [bank_device nfet_01v8 [dict get $bank_x ninv] $bottom 0.42 0.15 1] strips pad ring
    strip_down [lindex $strips 0] -0.1 $bottom $track(off)
    strip_down [lindex $strips 1] 0.1 $bottom $track(vss)
    ring_down [dict get $bank_x ninv] $ring $bottom $track(vss)
    gate_stub [dict get $bank_x ninv] $pad $on_y
    set x [dict get $bank_x pinv]
    lassign [bank_device pfet_01v8 $x $bottom 0.84 0.15 1] strips pad ring
    strip_down [lindex $strips 0] -0.1 $bottom $track(off)
    strip_down [lindex $strips 1] 0.1 $bottom $track(vdd)
    rect metal1 [lindex $strips 1] [expr {$track(vdd) - 0.2}] [expr {$x + $ring + 0.115}] [expr {$bottom - 0.3}]
    rect metal1 [expr {$x + $ring - 0.115}] [expr {$bottom - 0.3}] [expr {$x + $ring + 0.115}] $bottom
    gate_stub $x $pad $on_y

    # Lay the tracks
    hwire metal2 $track(c1b) 120.8 [expr {[dict get $bank_x ptg] + 1.0}] 0.3
    hwire metal2 $track(c2b) 121.8 [expr {[dict get $bank_x c2] + 0.5}] 0.3
    hwire metal2 $track(fb) [expr {[dict get $bank_x ntg] - 0.2}] [expr {$lane(fb) + 0.2}] 0.3
    hwire metal2 $track(vss) [expr {[dict get $bank_x c2] - 0.2}] [expr {$lane(vss) + 0.2}] 0.3
    hwire metal2 $track(vdd) [expr {[dict get $bank_x ptg] - 1.5}] [expr {$lane(vdd) + 0.2}] 0.3
    hwire metal2 $track(off) [expr {[dict get $bank_x ninv] - 0.6}] [expr {[dict get $bank_x pinv] - 0.14}] 0.3
    hwire metal2 $on_y [expr {[dict get $bank_x c2] - 0.2}] $right_edge 0.3
    hwire metal2 $off_y [expr {[dict get $bank_x ptg] - 0.2}] [expr {$jumper_x + 0.2}] 0.3
    foreach net {fb vss vdd} {
        via via2 $lane($net) $track($net)
    }
    via via2 $jumper_x $track(off)
    via via2 $jumper_x $off_y
    vwire metal3 $jumper_x [expr {$track(off) - 0.25}] [expr {$off_y + 0.25}]
}

puts "pga_sk: supplies and feedback"

# Take the fixed row's plates to fb and vss, and the dummy ring to vss
set y [row_y 1]
hwire metal2 [expr {$y - 1.0}] [expr {$c1_exit - 0.2}] [expr {$lane(fb) + 0.2}]
via via2 $lane(fb) [expr {$y - 1.0}]
hwire metal2 [expr {$y + 1.0}] [expr {$c2_exit - 0.2}] [expr {$lane(vss) + 0.2}]
via via2 $lane(vss) [expr {$y + 1.0}]
set ring_x [column_x 6]
via via2 $ring_x $exit_y
hwire metal2 $exit_y [expr {$ring_x - 0.2}] [expr {$lane(vss) + 0.2}]
via via2 $lane(vss) $exit_y

# Take the resistor guard ring to the vss lane
# The top dummy's tie is carried on in metal1, above the string ends' vias.
set y [bar_y $resistors 9]
hwire metal1 $y [bar_x $resistors 1 2.5] [expr {$lane(vss) + 0.2}] 0.3
stack $lane(vss) $y {via1 via2}

# Place the op-amp
box 0um 0um 0um 0um
getcell opamp_sk child 0 0

# Connect the op-amp pins
# vss and vdd go to their lanes in metal3, ib and out to the right edge in
# metal2, inn to the fb lane in metal4, and inp straight up to n2.
set vss_y 74.6
set ib_y 75.4
set vdd_y 76.2
set out_y 77.0
set inn_y 75.5
set x [dict get $amp_pin vss]
vwire metal3 $x [expr {$amp_top - 0.5}] [expr {$vss_y + 0.2}]
hwire metal3 $vss_y [expr {$x - 0.2}] [expr {$lane(vss) + 0.2}]
set x [dict get $amp_pin ib]
vwire metal3 $x [expr {$amp_top - 0.5}] [expr {$ib_y + 0.25}]
via via2 $x $ib_y
hwire metal2 $ib_y [expr {$x - 0.2}] $right_edge
set x [dict get $amp_pin vdd]
vwire metal3 $x [expr {$amp_top - 0.5}] [expr {$vdd_y + 0.2}]
hwire metal3 $vdd_y [expr {$x - 0.2}] [expr {$lane(vdd) + 0.2}]
set x [dict get $amp_pin out]
vwire metal3 $x [expr {$amp_top - 0.5}] [expr {$out_y + 0.25}]
via via2 $x $out_y
hwire metal2 $out_y [expr {$x - 0.2}] $right_edge
set x [dict get $amp_pin inn]
vwire metal3 $x [expr {$amp_top - 0.5}] [expr {$inn_y + 0.25}]
via via3 $x $inn_y
hwire metal4 $inn_y [expr {$x - 0.25}] [expr {$lane(fb) + 0.25}] 0.5
via via3 $lane(fb) $inn_y
via via2 [dict get $amp_pin inp] [expr {$amp_top - 0.3}]

# Draw the lanes up to the top edge
set top_edge [expr {$array_top + 1.0}]
vwire metal3 $lane(vdd) [expr {$vdd_y - 0.2}] $top_edge
vwire metal3 $lane(vss) [expr {$vss_y - 0.2}] $top_edge
vwire metal3 $lane(fb) [expr {$inn_y - 0.25}] $top_edge

# Label the ports
port_label vdd 1 metal3 [expr {$lane(vdd) - 0.2}] [expr {$top_edge - 1.0}] [expr {$lane(vdd) + 0.2}] $top_edge
port_label vss 2 metal3 [expr {$lane(vss) - 0.2}] [expr {$top_edge - 1.0}] [expr {$lane(vss) + 0.2}] $top_edge
hwire metal2 75.9 0.0 [expr {$hub(in) + 0.23}] 0.4
port_label in 3 metal2 0.0 75.7 1.0 76.1
port_label ib 4 metal2 [expr {$right_edge - 1.0}] [expr {$ib_y - 0.2}] $right_edge [expr {$ib_y + 0.2}]
for {set bit 0} {$bit < 3} {incr bit} {
    port_label trim_on$bit [expr {5 + $bit}] metal2 [expr {$right_edge - 1.0}] [expr {$on_track($bit) - 0.15}] \
        $right_edge [expr {$on_track($bit) + 0.15}]
}
port_label out 8 metal2 [expr {$right_edge - 1.0}] [expr {$out_y - 0.2}] $right_edge [expr {$out_y + 0.2}]
port_label fb 9 metal3 [expr {$lane(fb) - 0.2}] [expr {$top_edge - 1.0}] [expr {$lane(fb) + 0.2}] $top_edge

# Write the cell, its GDS and its LEF
write_cell $cell
quit -noprompt
