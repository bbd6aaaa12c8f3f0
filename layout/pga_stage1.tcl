# pga_stage1 layout

source [file join [file dirname [info script]] draw.tcl]

# Set the unit sizes
# MIM sides and trim switch widths in um, as the schematic has them. Each Cf leg
# has a fixed unit and trim units of bits 0 to 2, and every Cf unit of a leg has
# the same sizes. The Cf array takes its pitch from its largest unit.
set big_unit 29.4
set cf_unit(0) 5.91
set cf_unit(1) 7.2
set cf_unit(2) 7.2
set cf_unit(3) 7.2
set trim_unit(0,0) 2.14
set trim_unit(0,1) 3.09
set trim_unit(0,2) 4.43
set trim_unit(1,0) 2.63
set trim_unit(1,1) 3.78
set trim_unit(1,2) 5.41
set trim_unit(2,0) 2.63
set trim_unit(2,1) 3.78
set trim_unit(2,2) 5.41
set trim_unit(3,0) 2.63
set trim_unit(3,1) 3.78
set trim_unit(3,2) 5.41
set trim_switch(0,0) 0.5
set trim_switch(0,1) 1.0
set trim_switch(0,2) 2.0
set trim_switch(1,0) 0.5
set trim_switch(1,1) 1.0
set trim_switch(1,2) 2.0
set trim_switch(2,0) 1.0
set trim_switch(2,1) 2.0
set trim_switch(2,2) 4.0
set trim_switch(3,0) 2.0
set trim_switch(3,1) 4.0
set trim_switch(3,2) 8.0

# Start the cell
set cell pga_stage1
snap internal
load $cell
puts "pga_stage1: drawing devices"

# The kit's generators always draw at the origin, whatever the box. Each device is
# moved out by this offset right after it is drawn, so the origin stays empty, and
# the block is shifted home before the wiring. A move erases what it passes over,
# so a device goes north near the origin first and east into the offset last.
set stage 2000.0

# Place generator output
proc stage_move {x y reach {rotate 0}} {
    box [grid -$reach] [grid -$reach] [grid $reach] [grid $reach]
    select area
    if {$rotate} {
        clockwise 270 -origin
    }
    move n [grid $y]
    move e [grid [expr {$x + $::stage}]]
    select clear
}

proc mim {size x y} {
    box 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $size l $size]]
    stage_move $x $y 20
}

proc nfet {width x y} {
    box 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge \
        [sky130::sky130_fd_pr__nfet_01v8_defaults] [list w $width l 0.15]]
    stage_move $x $y [expr {max(6.0, $width / 2.0 + 2.0)}]
}

# Draw a resistor row along x and return its description
proc resistor_row {length count x y} {
    box 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge \
        [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $length nx $count]]
    stage_move $x $y 130 1
    return [bar_row $length $count $x $y]
}

# Set the floorplan
# opamp_s1 sits at the lower right with its pins on its top edge. The vcm filter
# capacitors take the lower left, the Cf array and the switches sit above the
# op-amp, then come Rin, Rf and the vcm filter resistors, and Cin on top.
set amp_x 140.0
set pin_top 100.0
foreach {name offset} {vdd 10 vss 25 ib 40 pos 60 sum 80 out 100} {
    set pin($name) [expr {$amp_x + $offset}]
}
set right_edge 260.0

# A MIM unit's bottom plate reaches 0.2 um past the cap, and 0.93 um on the side
# of its contact strip; the top plate is centred 0.73 um left of the unit.
set big_half_x [expr {$big_unit / 2.0 + 0.93}]
set big_half_y [expr {$big_unit / 2.0 + 0.2}]
set big_pitch_x [expr {2 * $big_half_x + 1.24}]
set big_pitch_y [expr {2 * $big_half_y + 1.4}]

# Size the Cf array
# Each active column holds one Cf unit and its three trim units, with dummies all
# round. Four metal5 straps leave each column, so the column pitch is never under
# four strap pitches, whatever the units.
set cf_dummy 0.0
foreach leg {0 1 2 3} {
    set cf_dummy [expr {max($cf_dummy, $cf_unit($leg))}]
    foreach bit {0 1 2} {
        set cf_dummy [expr {max($cf_dummy, $trim_unit($leg,$bit))}]
    }
}
set strap_pitch 3.3
set cf_half_x [expr {$cf_dummy / 2.0 + 0.93}]
set cf_half_y [expr {$cf_dummy / 2.0 + 0.2}]
set cf_pitch_x [expr {max(2 * $cf_half_x + 1.24, 4 * $strap_pitch)}]
set cf_pitch_y [expr {2 * $cf_half_y + 1.3}]

set ccm_columns 4
set ccm_rows 3
set cin_columns 8
set cin_rows 3
set cf_columns 10
set cf_rows 6
set cf_left 66.0
set cf_bottom 108.5
set cf_top [expr {$cf_bottom + ($cf_rows - 1) * $cf_pitch_y + 2 * $cf_half_y}]
set cf_right [expr {$cf_left + ($cf_columns - 1) * $cf_pitch_x + 2 * $cf_half_x}]

# Columns 1 to 8 hold the legs 3 2 3 1 0 3 2 3, so every leg has its centroid in
# the middle. Lines 1 to 3 hold the trim units of bits 0 to 2, line 4 the Cf unit.
set cf_legs {3 2 3 1 0 3 2 3}
set cf_nets {leg3 leg2 leg3 leg1 sum leg3 leg2 leg3}

proc cf_size {column line} {
    if {$column < 1 || $column > 8 || $line < 1 || $line > 4} {
        return $::cf_dummy
    }
    set leg [lindex $::cf_legs [expr {$column - 1}]]
    if {$line == 4} {
        return $::cf_unit($leg)
    }
    return $::trim_unit($leg,[expr {$line - 1}])
}

# Stack the trim switch rows
# Each row holds one bit, each column one leg. The rows sit above the summing
# node's bend, clear of the leg switches.
set bank_x [expr {max(199.0, $cf_right + 4.7)}]
set bank_pitch 6.5
set bank_base 133.5
for {set bit 0} {$bit < 3} {incr bit} {
    set widest 0.0
    foreach leg {0 1 2 3} {
        set widest [expr {max($widest, $trim_switch($leg,$bit))}]
    }
    set bank_y($bit) [expr {$bank_base + $widest / 2.0}]
    set trim_gate_y($bit) [expr {$bank_y($bit) + $widest / 2.0 + 1.1}]
    set bank_base [expr {$trim_gate_y($bit) + 2.6}]
}
set bank_top [expr {$trim_gate_y(2) + 0.15}]

# Place Rin, Rf, the vcm filter resistors and Cin from this height, clear of the
# Cf array and the trim switches
set upper [expr {max($cf_top, $bank_top + 3.0)}]
set cin_bottom [expr {$upper + 40.8}]

# Draw the resistor rows
set rin_row [resistor_row 200 6 143.05 [expr {$upper + 4.6}]]
set rf_row [resistor_row 210.1 24 138.0 [expr {$upper + 18.5}]]
set rcm_row [resistor_row 200.8 7 143.05 [expr {$upper + 33.7}]]

# Draw the vcm filter and input capacitors
for {set column 0} {$column < $ccm_columns} {incr column} {
    for {set line 0} {$line < $ccm_rows} {incr line} {
        mim $big_unit [expr {$big_half_x + $column * $big_pitch_x}] \
            [expr {$big_half_y + $line * $big_pitch_y}]
    }
}
for {set column 0} {$column < $cin_columns} {incr column} {
    for {set line 0} {$line < $cin_rows} {incr line} {
        mim $big_unit [expr {$big_half_x + $column * $big_pitch_x}] \
            [expr {$cin_bottom + $big_half_y + $line * $big_pitch_y}]
    }
}

# Draw the Cf array
for {set column 0} {$column < $cf_columns} {incr column} {
    for {set line 0} {$line < $cf_rows} {incr line} {
        mim [cf_size $column $line] [expr {$cf_left + $cf_half_x + $column * $cf_pitch_x}] \
            [expr {$cf_bottom + $cf_half_y + $line * $cf_pitch_y}]
    }
}

# Draw the leg switches
set switch_x 221.5
set switches {
    leg1 leg_on0 1 127.0
    leg2 leg_on1 2 121.5
    leg3 leg_on2 4 114.0
}
foreach {leg gate width y} $switches {
    nfet $width $switch_x $y
}

# Draw the trim switches
foreach leg {0 1 2 3} {
    for {set bit 0} {$bit < 3} {incr bit} {
        nfet $trim_switch($leg,$bit) [expr {$bank_x + $leg * $bank_pitch}] $bank_y($bit)
    }
}

puts "pga_stage1: moving devices into place"
box [grid [expr {$stage - 20}]] -20um [grid [expr {$stage + 300}]] 400um
select area
move w [grid $stage]
select clear

puts "pga_stage1: wiring"

# Wire the Rf legs
# One row of 22 units with a dummy at each end, interleaved so that every leg has
# its centroid in the middle. Each leg starts and ends on the right.
set pattern [split "ABCABDABCABBACBADBACBA" ""]
set rf_jumpers {}
set rf_ends {}
foreach {key net} {A sum B leg1 C leg2 D leg3} {
    set bars {}
    for {set index 0} {$index < [llength $pattern]} {incr index} {
        if {[lindex $pattern $index] eq $key} {
            lappend bars [expr {$index + 1}]
        }
    }
    set rf_jumpers [concat $rf_jumpers [lindex [series_jumpers $bars 1] 0]]
    set rf_start($net) [lindex $bars 0]
    lappend rf_ends [lindex $bars end]
}
set rf_last [expr {[dict get $rf_row count] - 1}]
foreach side {1 -1} {
    bar_to_guard $rf_row 0 $side
    bar_to_guard $rf_row $rf_last $side
}
draw_jumpers $rf_row $rf_jumpers -1 0
draw_jumpers $rf_row $rf_jumpers 1 6

# Bring the leg ends to the hub tracks
# sum takes track 0 and the next one stays free, to keep sum off leg1
set hub_nets {sum leg1 leg2 leg3 fb}
foreach net $hub_nets index {0 2 3 4 5} {
    set hub_x($net) [track_x $rf_row 1 $index]
}
foreach net {sum leg1 leg2 leg3} {
    bar_to_track $rf_row $rf_start($net) 1 $hub_x($net)
}
set fb_top 0.0
foreach index $rf_ends {
    bar_to_track $rf_row $index 1 $hub_x(fb)
    set fb_top [expr {max($fb_top, [bar_y $rf_row $index] + 0.2)}]
}

# Wire Rin
# Two strings of two units in parallel, in bars 1 4 and 2 3, so both strings share
# the row's centroid. Each string turns on the left, which puts both of its ends on
# the right. sum leaves bars 1 and 2 for the hub, and cin enters bars 3 and 4.
foreach side {1 -1} {
    bar_to_guard $rin_row 0 $side
    bar_to_guard $rin_row 5 $side
}
draw_jumpers $rin_row {{1 4 -1} {2 3 -1}} -1 0
bar_to_track $rin_row 1 1 $hub_x(sum)
bar_to_track $rin_row 2 1 $hub_x(sum)

# Bring cin across the row
# cin rises to the Cin bus from the left end, where the metal4 tracks are clear, and
# runs to the right on metal1 along the top of the row, over the guard ring. It drops
# onto bar 4 short of the top dummy's end.
set cin_x [bar_x $rin_row -1 1.08]
set cin_y [bar_y $rin_row 6]
stack $cin_x $cin_y {via1 via2 via3}
set cin_drop [bar_x $rin_row 1 -1.0]
set cin_bar_y [bar_y $rin_row 4]
hline metal1 [expr {$cin_x - 0.2}] [expr {$cin_drop + 0.15}] $cin_y 0.3
vline metal1 $cin_drop $cin_bar_y [expr {$cin_y + 0.15}] 0.3
hline metal1 [expr {$cin_drop - 0.15}] [bar_x $rin_row 1 1.2] $cin_bar_y 0.3
rect metal1 [bar_x $rin_row 1 0.6] [expr {[bar_y $rin_row 3] - 0.155}] \
    [bar_x $rin_row 1 1.2] [expr {$cin_bar_y + 0.155}]

# Wire the vcm filter resistors, vcm on the right and pos on the left
foreach side {1 -1} {
    bar_to_guard $rcm_row 0 $side
    bar_to_guard $rcm_row 6 $side
}
set rcm_jumpers [lindex [series_jumpers {1 2 3 4 5} 1] 0]
draw_jumpers $rcm_row $rcm_jumpers 1 0
draw_jumpers $rcm_row $rcm_jumpers -1 0
set vcm_x [track_x $rcm_row 1 1]
set vcm_y [bar_y $rcm_row 1]
bar_to_track $rcm_row 1 1 $vcm_x
hline metal2 [expr {$vcm_x - 0.2}] $right_edge $vcm_y 0.4
set pos_x [track_x $rcm_row -1 1]
set pos_y [bar_y $rcm_row 5]
bar_to_track $rcm_row 5 -1 $pos_x
set pos_riser 14.6
hline metal2 [expr {$pos_riser - 0.4}] [expr {$pos_x + 0.2}] $pos_y 0.4
stack $pos_riser $pos_y {via2 via3}

# Tap the resistor guard rings
set guard_tap_x 60.0
foreach row [list $rin_row $rf_row $rcm_row] {
    set guard_y [expr {[bar_y $row 0] - 0.925}]
    via mcon $guard_tap_x $guard_y
    via via1 $guard_tap_x $guard_y
    set guard_top [expr {$guard_y + 0.3}]
}

# Join the vcm filter capacitor plates
# bottom plates in one sheet on vss, top plates up to a bus on pos
set ccm_right [expr {($ccm_columns - 1) * $big_pitch_x + 2 * $big_half_x}]
set ccm_top [expr {($ccm_rows - 1) * $big_pitch_y + 2 * $big_half_y}]
rect metal3 0 0 $ccm_right $ccm_top
set ccm_bus_y 94.5
set pos_line_y 106.5
for {set column 0} {$column < $ccm_columns} {incr column} {
    set x [expr {$big_half_x + $column * $big_pitch_x - 0.73}]
    vline metal4 $x $big_half_y [expr {$ccm_bus_y + 1.0}] 4.0
}
set ccm_riser [expr {$ccm_right - 7.76}]
hline metal4 [expr {$pos_riser - 1.0}] [expr {$ccm_riser + 1.0}] $ccm_bus_y 2.0
vline metal4 $pos_riser [expr {$ccm_bus_y - 1.0}] [expr {$pos_y + 0.25}] 2.0
vline metal4 $ccm_riser [expr {$ccm_bus_y - 1.0}] [expr {$pos_line_y + 0.5}] 2.0

# Join the input capacitor plates
# bottom plates in one sheet on inp, top plates down to a bus on cin
set cin_right [expr {($cin_columns - 1) * $big_pitch_x + 2 * $big_half_x}]
set cin_top [expr {$cin_bottom + ($cin_rows - 1) * $big_pitch_y + 2 * $big_half_y}]
rect metal3 0 $cin_bottom $cin_right $cin_top
set cin_bus_y [expr {$upper + 38.6}]
for {set column 0} {$column < $cin_columns} {incr column} {
    set x [expr {$big_half_x + $column * $big_pitch_x - 0.73}]
    vline metal4 $x [expr {$cin_bus_y - 1.0}] \
        [expr {$cin_bottom + $big_half_y + ($cin_rows - 1) * $big_pitch_y}] 4.0
}
hline metal4 [expr {$big_half_x - 2.73}] \
    [expr {$big_half_x + ($cin_columns - 1) * $big_pitch_x + 1.27}] $cin_bus_y 2.0
vline metal4 $cin_x [expr {$cin_y - 0.25}] [expr {$cin_bus_y + 1.0}] 1.2

# Join the Cf array plates
# The units share a bottom plate on fb, and their top plates leave on metal5 over
# the units above and the dummies to a metal4 track for each net. Each dummy has
# its top plate strapped to its bottom plate contact, and the dummy bottom plates
# form a ring on vss.
set cf_x0 [expr {$cf_left + $cf_half_x}]
set cf_y0 [expr {$cf_bottom + $cf_half_y}]
set first_x [expr {$cf_x0 + $cf_pitch_x}]
set last_x [expr {$cf_x0 + ($cf_columns - 2) * $cf_pitch_x}]
set core_bottom [expr {$cf_y0 + $cf_pitch_y - $cf_half_y}]
set core_top [expr {$cf_y0 + ($cf_rows - 2) * $cf_pitch_y + $cf_half_y}]
rect metal3 $cf_left $cf_bottom $cf_right [expr {$cf_bottom + 2 * $cf_half_y}]
rect metal3 $cf_left [expr {$cf_top - 2 * $cf_half_y}] $cf_right $cf_top
rect metal3 $cf_left $cf_bottom [expr {$cf_left + 2 * $cf_half_x}] $cf_top
rect metal3 [expr {$cf_right - 2 * $cf_half_x}] $cf_bottom $cf_right $cf_top
rect metal3 [expr {$first_x - $cf_half_x}] $core_bottom [expr {$last_x + $cf_half_x}] $core_top
set plate_edge [expr {$cf_dummy / 2.0}]
for {set column 0} {$column < $cf_columns} {incr column} {
    for {set line 0} {$line < $cf_rows} {incr line} {
        if {$line > 0 && $line < $cf_rows - 1 && $column > 0 && $column < $cf_columns - 1} {
            continue
        }
        set x [expr {$cf_x0 + $column * $cf_pitch_x}]
        set y [expr {$cf_y0 + $line * $cf_pitch_y}]
        rect metal4 [expr {$x + $plate_edge - 1.15}] [expr {$y - $plate_edge + 0.85}] \
            [expr {$x + $plate_edge + 0.65}] [expr {$y + $plate_edge - 0.85}]
    }
}

# Lay out the metal4 tracks
# The sum track keeps 2.9 um from the leg1 track, against coupling across an open
# switch. The trim nets t<leg>b<bit> take the tracks above fb.
set track_y(sum) [expr {$upper + 2.6}]
set track_y(leg1) [expr {$upper + 6.1}]
set track_y(leg2) [expr {$upper + 8.1}]
set track_y(leg3) [expr {$upper + 10.1}]
set track_y(fb) [expr {$upper + 12.1}]
set trim_nets {}
foreach leg {0 1 2 3} {
    foreach bit {0 1 2} {
        set net t${leg}b$bit
        set track_y($net) [expr {$upper + 14.0 + 1.8 * [llength $trim_nets]}]
        lappend trim_nets $net
    }
}
set fb_edge_y [expr {$upper + 10.6}]
foreach net [concat $hub_nets $trim_nets] {
    set track_start($net) 1e9
}

# Strap each unit to its track
# Line 4 goes straight up. The lower lines step aside on metal5 first, to
# +1, -2 and -1 strap pitches, so that no strap passes over another's via.
# Magic's MIM contact does not stack, so a via4 on the top plate would replace
# the middle of it, and on a small unit the ring left over is too narrow for
# any via3 cut in the GDS. Each via4 therefore sits on a metal4 tab just above
# its unit, in the gap to the next row.
set strap_step {0 1 -2 -1 0}
for {set column 1} {$column <= 8} {incr column} {
    set leg [lindex $cf_legs [expr {$column - 1}]]
    set plate_x [expr {$cf_x0 + $column * $cf_pitch_x - 0.73}]
    for {set line 1} {$line <= 4} {incr line} {
        if {$line == 4} {
            set net [lindex $cf_nets [expr {$column - 1}]]
        } else {
            set net t${leg}b[expr {$line - 1}]
        }
        set plate_top [expr {$cf_y0 + $line * $cf_pitch_y + [cf_size $column $line] / 2.0}]
        set y [expr {$plate_top + 0.7}]
        set x [expr {$plate_x + [lindex $strap_step $line] * $strap_pitch}]
        rect metal4 [expr {$plate_x - 0.7}] [expr {$plate_top - 0.4}] [expr {$plate_x + 0.7}] $y
        via via4 $plate_x $y
        hline metal5 [expr {min($x, $plate_x) - 0.8}] [expr {max($x, $plate_x) + 0.8}] $y 1.6
        vline metal5 $x [expr {$y - 0.8}] [expr {$track_y($net) + 0.8}] 1.6
        via via4 $x $track_y($net)
        set track_start($net) [expr {min($track_start($net), $x - 0.7)}]
    }
}

# Tap fb beside the last column's Cf unit
# A metal4 tab runs from the unit's bottom plate contact out to the strap.
set fb_unit [cf_size 8 4]
set fb_y [expr {$cf_y0 + 4 * $cf_pitch_y}]
set fb_strap [expr {max($last_x - 0.73 + 2 * $strap_pitch + 0.1, $last_x + $fb_unit / 2.0 + 0.67)}]
rect metal4 [expr {$last_x + $fb_unit / 2.0 + 0.43}] [expr {$fb_y - 0.7}] \
    [expr {$fb_strap + 0.7}] [expr {$fb_y + 0.7}]
via via4 $fb_strap $fb_y
via via4 $fb_strap $track_y(fb)
vline metal5 $fb_strap [expr {$fb_y - 0.8}] [expr {$track_y(fb) + 0.8}] 1.6
set track_start(fb) [expr {min($track_start(fb), $fb_strap - 0.7)}]

# Wire the trim switches
# Each leg's column has its sources on a metal2 lane at the left, up to the leg
# track (sum for leg 0), and each drain on a metal3 lane of its own at the right,
# up to its trim track. A row's gates share a metal1 line out to the right edge.
set lane_offset 1.6
foreach leg {0 1 2 3} {
    set x [expr {$bank_x + $leg * $bank_pitch}]
    set source_x [expr {$x - $lane_offset}]
    set leg_net [lindex {sum leg1 leg2 leg3} $leg]
    for {set bit 0} {$bit < 3} {incr bit} {
        set y $bank_y($bit)
        set width $trim_switch($leg,$bit)
        set net t${leg}b$bit
        set drain_x [expr {$x + $lane_offset + $bit}]
        hline metal1 [expr {$source_x - 0.2}] [expr {$x - 0.2}] $y 0.4
        via via1 $source_x $y
        hline metal1 [expr {$x + 0.2}] [expr {$drain_x + 0.2}] $y 0.4
        stack $drain_x $y {via1 via2}
        vline metal3 $drain_x [expr {$y - 0.25}] [expr {$track_y($net) + 0.25}] 0.3
        via via3 $drain_x $track_y($net)
        set track_end($net) [expr {$drain_x + 0.25}]
        vline metal1 $x [expr {$y + $width / 2.0 + 0.2}] [expr {$trim_gate_y($bit) + 0.15}] 0.3
        set pad_y [expr {$y - $width / 2.0 - 0.16}]
        rect metal1 [expr {$x - 0.145}] [expr {$pad_y - 0.4}] [expr {$x + 0.145}] $pad_y
    }
    vline metal2 $source_x [expr {$bank_y(0) - 0.2}] [expr {$track_y($leg_net) + 0.3}] 0.46
    stack $source_x $track_y($leg_net) {via2 via3}
    set track_start($leg_net) [expr {min($track_start($leg_net), $source_x - 0.3)}]
}
for {set bit 0} {$bit < 3} {incr bit} {
    hline metal1 [expr {$bank_x - 0.15}] $right_edge $trim_gate_y($bit) 0.3
}
foreach net $trim_nets {
    hline metal4 $track_start($net) $track_end($net) $track_y($net) 0.6
}
foreach net $hub_nets {
    hline metal4 $track_start($net) [expr {$hub_x($net) + 0.3}] $track_y($net) 0.6
    stack $hub_x($net) $track_y($net) {via2 via3}
}

# Wire the leg switches
# sources to the sum trunk on the left, drains to the leg tracks on the right,
# gates out to the right edge
set sum_trunk $pin(sum)
foreach {leg gate width y} $switches {
    hline metal1 [expr {$sum_trunk - 0.3}] [expr {$switch_x - 0.2}] $y 0.4
    via via1 $sum_trunk $y
    hline metal1 [expr {$switch_x + 0.2}] [expr {$hub_x($leg) + 0.2}] $y 0.4
    via via1 $hub_x($leg) $y
    set gate_y [expr {$y + $width / 2.0 + 1.1}]
    vline metal1 $switch_x [expr {$y + $width / 2.0 + 0.2}] [expr {$gate_y + 0.15}] 0.3
    hline metal1 [expr {$switch_x - 0.15}] $right_edge $gate_y 0.3
    set gate_line($gate) $gate_y
    set drain_y($leg) $y
    # Widen the unused lower gate pad, which alone is under the metal1 minimum area.
    set pad_y [expr {$y - $width / 2.0 - 0.16}]
    rect metal1 [expr {$switch_x - 0.145}] [expr {$pad_y - 0.4}] [expr {$switch_x + 0.145}] $pad_y
}

# Run the hub tracks
set sum_bend 130.9
vline metal2 $sum_trunk [expr {$pin_top - 2.0}] [expr {$sum_bend + 0.4}] 0.8
hline metal2 [expr {$sum_trunk - 0.4}] [expr {$hub_x(sum) + 0.23}] $sum_bend 0.8
vline metal2 $hub_x(sum) [expr {$sum_bend - 0.4}] [expr {[bar_y $rf_row $rf_start(sum)] + 0.2}] 0.46
foreach leg {leg1 leg2 leg3} {
    vline metal2 $hub_x($leg) [expr {$drain_y($leg) - 0.2}] \
        [expr {[bar_y $rf_row $rf_start($leg)] + 0.2}] 0.46
}
vline metal2 $hub_x(fb) [expr {$fb_edge_y - 0.3}] $fb_top 0.46
hline metal2 [expr {$hub_x(fb) - 0.23}] $right_edge $fb_edge_y 0.6

# Connect the op-amp pins
# vdd, vss and ib leave for the left edge, out for the right edge
set vdd_y 102.1
set vss_y 103.6
set ib_y 105.0
set out_y 102.1
vline metal2 $pin(vdd) [expr {$pin_top - 2.0}] [expr {$vdd_y + 0.5}] 0.8
via via2 $pin(vdd) $vdd_y
hline metal3 0 [expr {$pin(vdd) + 0.4}] $vdd_y 1.0
vline metal2 $pin(vss) [expr {$pin_top - 2.0}] [expr {$vss_y + 0.4}] 0.8
hline metal2 0 [expr {$pin(vss) + 0.4}] $vss_y 0.8
vline metal2 $pin(ib) [expr {$pin_top - 2.0}] [expr {$ib_y + 0.5}] 0.8
via via2 $pin(ib) $ib_y
hline metal3 0 [expr {$pin(ib) + 0.4}] $ib_y 1.0
vline metal2 $pin(pos) [expr {$pin_top - 2.0}] [expr {$pos_line_y + 0.3}] 0.8
stack $pin(pos) $pos_line_y {via2 via3}
hline metal4 [expr {$ccm_riser - 1.0}] [expr {$pin(pos) + 0.4}] $pos_line_y 1.0
vline metal2 $pin(out) [expr {$pin_top - 2.0}] [expr {$out_y + 0.5}] 0.8
hline metal2 [expr {$pin(out) - 0.4}] $right_edge $out_y 1.0

# Tie plates and taps to vss
# The vias to the bottom plate sheets sit in the gaps between units, clear of the caps.
set ccm_tap_x [expr {2 * $big_half_x + 0.54}]
vline metal2 $ccm_tap_x [expr {$ccm_top - 7.6}] [expr {$vss_y + 0.4}] 0.8
via via2 $ccm_tap_x [expr {$ccm_top - 7.2}]
set cf_tap_x [expr {$cf_left + 2 * $cf_half_x + 0.64}]
vline metal2 $cf_tap_x [expr {$vss_y - 0.4}] [expr {$cf_y0 + 0.4}] 0.8
via via2 $cf_tap_x $cf_y0
vline metal2 $guard_tap_x [expr {$vss_y - 0.4}] $guard_top 0.8
set switch_tap_x [expr {$switch_x + 0.6}]
set guard_low [expr {$drain_y(leg3) - 2.0 - 0.87}]
via via1 $pin(vss) $vss_y
hline metal1 [expr {$pin(vss) - 0.2}] [expr {$switch_tap_x + 0.15}] $vss_y 0.6
vline metal1 $switch_tap_x [expr {$vss_y - 0.3}] [expr {$guard_low + 0.12}] 0.3
rect locali [expr {$switch_tap_x - 0.2}] [expr {$guard_low - 0.35}] [expr {$switch_x + 0.875}] \
    [expr {$guard_low + 0.17}]
rect mcon [expr {$switch_tap_x - 0.085}] [expr {$guard_low - 0.165}] [expr {$switch_tap_x + 0.085}] \
    [expr {$guard_low + 0.005}]

# Place the op-amp
box [grid $amp_x] 0um [grid $amp_x] 0um
getcell opamp_s1 child 0 0

# Label the ports
port_label vdd 1 metal3 0 [expr {$vdd_y - 0.5}] 1 [expr {$vdd_y + 0.5}]
port_label vss 2 metal2 0 [expr {$vss_y - 0.4}] 1 [expr {$vss_y + 0.4}]
port_label inp 3 metal3 0 [expr {$cin_top - 2}] 2 $cin_top
port_label vcm 4 metal2 [expr {$right_edge - 1}] [expr {$vcm_y - 0.2}] $right_edge [expr {$vcm_y + 0.2}]
port_label ib 5 metal3 0 [expr {$ib_y - 0.5}] 1 [expr {$ib_y + 0.5}]
set index 6
foreach gate {leg_on0 leg_on1 leg_on2} {
    port_label $gate $index metal1 [expr {$right_edge - 1}] [expr {$gate_line($gate) - 0.15}] \
        $right_edge [expr {$gate_line($gate) + 0.15}]
    incr index
}
foreach bit {0 1 2} {
    port_label trim_on$bit $index metal1 [expr {$right_edge - 1}] [expr {$trim_gate_y($bit) - 0.15}] \
        $right_edge [expr {$trim_gate_y($bit) + 0.15}]
    incr index
}
port_label out 12 metal2 [expr {$right_edge - 1}] [expr {$out_y - 0.5}] $right_edge [expr {$out_y + 0.5}]
port_label fb 13 metal2 [expr {$right_edge - 1}] [expr {$fb_edge_y - 0.3}] \
    $right_edge [expr {$fb_edge_y + 0.3}]

# Write the cell, its GDS and its LEF
write_cell $cell
quit -noprompt
