# pga_vcm layout

source [file join [file dirname [info script]] draw.tcl]

# Set the unit sizes
# MIM sides and resistor lengths in um, as the schematic has them
set filter_unit 29.62
set decoupling_unit 28.68
set divider_length 25
set filter_length 74.79
set filter_units 36

# Start the cell
set cell pga_vcm
snap internal
load $cell
drc off
puts "pga_vcm: drawing devices"

# Draw a resistor row along x and return its description
proc resistor_row {length count x y} {
    place res_high_po_0p35 $x $y [list l $length nx $count] 270
    return [bar_row $length $count $x $y]
}

# Tap a guard ring below its first bar and run the tap down to a line
proc guard_tap {row x line} {
    set y [expr {[bar_y $row 0] - 0.925}]
    via mcon $x $y
    via via1 $x $y
    vline metal2 $x [expr {$line - 0.4}] [expr {$y + 0.2}] 0.8
}

# Set the floorplan
# The capacitor array takes the bottom, with the filt bus above it and the
# decoupling bus below. Above lie the divider row, the Rf row and ota_vcm, with
# the ports on the top edge and vss on the left edge.
set cap_bottom 3.5
set filt_bus_y 161.0
set out_bus_y 1.5
set vss_y 164.0
set divider_x 28.0
set divider_y 198.5
set filter_x 102.5
set filter_y 185.0
set amp_x 177.0
set amp_y 167.0
set top_edge 233.0

# Place the capacitor array
# Eight columns of five units. Columns 0 and 7 are dummies, rows 0 and 1 of
# the others hold the decoupling units (out), rows 2 to 4 the filter units
# (filt). A unit's bottom plate reaches 0.2 um past the cap, and 0.93 um on the
# side of its contact strip; the top plate is centred 0.73 um left of the unit.
set half_x [expr {$filter_unit / 2.0 + 0.93}]
set half_y [expr {$filter_unit / 2.0 + 0.2}]
set pitch_x [expr {2 * $half_x + 1.24}]
set pitch_y [expr {2 * $half_y + 1.4}]
set columns 8
set rows 5
set cap_right [expr {($columns - 1) * $pitch_x + 2 * $half_x}]
set cap_top [expr {$cap_bottom + ($rows - 1) * $pitch_y + 2 * $half_y}]

proc unit_x {column} {
    return [expr {$::half_x + $column * $::pitch_x}]
}

proc unit_y {line} {
    return [expr {$::cap_bottom + $::half_y + $line * $::pitch_y}]
}

for {set column 0} {$column < $columns} {incr column} {
    for {set line 0} {$line < $rows} {incr line} {
        if {$column > 0 && $column < $columns - 1 && $line < 2} {
            set size $decoupling_unit
        } else {
            set size $filter_unit
        }
        place cap_mim_m3_1 [unit_x $column] [unit_y $line] [list w $size l $size]
    }
}

# Draw the resistor rows
# The divider holds its 72 units between one dummy at each end, the Rf row its
# units between one dummy at each end.
set divider [resistor_row $divider_length 74 $divider_x $divider_y]
set filter [resistor_row $filter_length [expr {$filter_units + 2}] $filter_x $filter_y]

# Place the amplifier
box [grid $amp_x] [grid $amp_y] [grid $amp_x] [grid $amp_y]
getcell ota_vcm child 0 0 parent [grid $amp_x] [grid $amp_y]
foreach {net offset} {vss 76.0 out 86.5 vdd 88.0 ib 89.5 inp 91.0 inn 92.5} {
    set pin($net) [expr {$amp_x + $offset}]
}
set amp_top [expr {$amp_y + 36.0}]

puts "pga_vcm: wiring"

# Order the divider
# Units are counted from vss: A (1 to 20) below trip_lo, B (21 to 25) below
# low_lo, C (26) below the tap, D (27) below low_hi, E (28 to 32) below trip_hi
# and F (33 to 72) above it. Bar p of the row (1 to 72) takes a group so that
# every group below a tap has its centroid at the row centre, 36.5, within half
# a bar: A holds p and 73 - p for p = 1, 4, ..., 28, F the other bars outside
# 31 to 42, and the middle twelve are split as below. A linear gradient along
# the row then moves the parts above and below each tap alike.
set middle [split "BEEBECDBBEBE" ""]
for {set p 1} {$p <= 72} {incr p} {
    if {$p >= 31 && $p <= 42} {
        set group [lindex $middle [expr {$p - 31}]]
    } elseif {(min($p, 73 - $p)) % 3 == 1} {
        set group A
    } else {
        set group F
    }
    lappend bars($group) $p
}

# Join each group in series and collect the taps
# Each group is entered on the side where the one below it ends.
set divider_jumpers {}
set entry 1
set nets {vss trip_lo low_lo tap low_hi trip_hi vdd}
set index 0
foreach group {A B C D E F} {
    lassign [series_jumpers $bars($group) $entry] jumpers far
    set divider_jumpers [concat $divider_jumpers $jumpers]
    lappend ends([lindex $nets $index]) [list [lindex $bars($group) 0] $entry]
    incr index
    lappend ends([lindex $nets $index]) [list [lindex $bars($group) end] $far]
    set entry $far
}
foreach side {1 -1} {
    bar_to_guard $divider 0 $side
    bar_to_guard $divider 73 $side
    set used($side) [draw_jumpers $divider $divider_jumpers $side]
}

# Run the tap nets on hub tracks outside the jumpers
# The thresholds and vdd run up to the top edge, vss down to its line.
set hub_order {vss tap trip_lo trip_hi vdd low_lo low_hi}
foreach net $hub_order {
    set side [lindex $ends($net) 0 1]
    set hub($net) [track_x $divider $side $used($side)]
    incr used($side)
    set low 1e9
    set high -1e9
    foreach end $ends($net) {
        lassign $end bar end_side
        bar_to_track $divider $bar $end_side $hub($net)
        set low [expr {min($low, [bar_y $divider $bar])}]
        set high [expr {max($high, [bar_y $divider $bar])}]
    }
    if {$net eq "vss"} {
        set low [expr {$vss_y + 0.2}]
    } elseif {$net ni {tap}} {
        set high $top_edge
    }
    vline metal2 $hub($net) [expr {$low - 0.4}] [expr {$high + 0.2}] 0.46
}

# Wire Rf in series, tap on the left at the bottom, filt on the left at the top
set filter_bars {}
for {set bar 1} {$bar <= $filter_units} {incr bar} {
    lappend filter_bars $bar
}
lassign [series_jumpers $filter_bars -1] filter_jumpers filter_far
foreach side {1 -1} {
    bar_to_guard $filter 0 $side
    bar_to_guard $filter [expr {$filter_units + 1}] $side
    set filter_used($side) [draw_jumpers $filter $filter_jumpers $side]
}
set filter_tap_x [track_x $filter -1 $filter_used(-1)]
set filter_out_x [track_x $filter -1 [expr {$filter_used(-1) + 1}]]
bar_to_track $filter 1 -1 $filter_tap_x
bar_to_track $filter $filter_units $filter_far $filter_out_x
vline metal2 $filter_tap_x [expr {[bar_y $filter 1] - 0.2}] [expr {$divider_y + 0.4}] 0.46

# Join the divider tap to Rf in metal3
via via2 $hub(tap) $divider_y
via via2 $filter_tap_x $divider_y
hline metal3 [expr {$hub(tap) - 0.2}] [expr {$filter_tap_x + 0.2}] $divider_y 0.4

# Take filt down to the filt bus
set filt_drop_y [expr {[bar_y $filter 0] - 3.0}]
vline metal2 $filter_out_x [expr {$filt_drop_y - 0.2}] [expr {[bar_y $filter $filter_units] + 0.2}] 0.46
via via2 $filter_out_x $filt_drop_y
vline metal3 $filter_out_x [expr {$filt_bus_y - 0.5}] [expr {$filt_drop_y + 0.3}] 0.8
via via3 $filter_out_x $filt_bus_y

# Strap the capacitor plates
# Bottom plates form one metal3 sheet on vss. The top plates of each active
# column are joined by a metal4 strap, up to the filt bus from the filter units
# and down to the out bus from the decoupling units. Each dummy has its top plate
# strapped to its bottom plate contact.
rect metal3 0 $cap_bottom $cap_right $cap_top
set plate_edge [expr {$filter_unit / 2.0}]
for {set column 0} {$column < $columns} {incr column} {
    set x [unit_x $column]
    if {$column == 0 || $column == $columns - 1} {
        for {set line 0} {$line < $rows} {incr line} {
            set y [unit_y $line]
            rect metal4 [expr {$x + $plate_edge - 1.15}] [expr {$y - $plate_edge + 0.85}] \
                [expr {$x + $plate_edge + 0.65}] [expr {$y + $plate_edge - 0.85}]
        }
        continue
    }
    vline metal4 [expr {$x - 0.73}] [unit_y 2] [expr {$filt_bus_y + 1.0}] 4.0
    vline metal4 [expr {$x - 0.73}] [expr {$out_bus_y - 1.0}] [unit_y 1] 4.0
}
set first_strap [expr {[unit_x 1] - 2.73}]
hline metal4 [expr {min($first_strap, $filter_out_x - 0.5)}] [expr {$pin(inp) + 0.5}] $filt_bus_y 2.0
hline metal4 $first_strap [expr {$pin(out) + 0.5}] $out_bus_y 2.0

# Connect the amplifier pins
# inp drops to the filt bus and out to the out bus, right of the array
vline metal3 $pin(inp) [expr {$filt_bus_y - 0.5}] [expr {$amp_y + 0.8}] 0.8
via via3 $pin(inp) $filt_bus_y
vline metal3 $pin(out) [expr {$out_bus_y - 0.5}] $top_edge 0.8
via via3 $pin(out) $out_bus_y
vline metal3 $pin(vss) [expr {$vss_y - 0.4}] [expr {$amp_y + 0.8}] 0.8
via via2 $pin(vss) $vss_y
foreach net {vdd ib inn} {
    vline metal3 $pin($net) [expr {$amp_top - 0.8}] $top_edge 0.8
}

# Join vdd from the divider to the amplifier in metal4
set vdd_link_y [expr {$top_edge - 2.0}]
stack $hub(vdd) $vdd_link_y {via2 via3}
via via3 $pin(vdd) $vdd_link_y
hline metal4 [expr {$hub(vdd) - 0.3}] [expr {$pin(vdd) + 0.3}] $vdd_link_y 0.6

# Tie the guard rings, the bottom plates and the amplifier to the vss line
hline metal2 0 [expr {$pin(vss) + 0.4}] $vss_y 0.8
guard_tap $divider $divider_x $vss_y
guard_tap $filter $filter_x $vss_y
set sheet_tap_x 2.0
vline metal3 $sheet_tap_x [expr {$cap_top - 1.0}] [expr {$vss_y + 0.4}] 0.8
via via2 $sheet_tap_x $vss_y

# Label the ports
proc top_port {name index layer x width} {
    port_label $name $index $layer [expr {$x - $width / 2.0}] [expr {$::top_edge - 1.0}] \
        [expr {$x + $width / 2.0}] $::top_edge
}

top_port vdd 1 metal3 $pin(vdd) 0.8
port_label vss 2 metal2 0 [expr {$vss_y - 0.4}] 1 [expr {$vss_y + 0.4}]
top_port ib 3 metal3 $pin(ib) 0.8
top_port out 4 metal3 $pin(out) 0.8
top_port fb 5 metal3 $pin(inn) 0.8
top_port trip_lo 6 metal2 $hub(trip_lo) 0.46
top_port low_lo 7 metal2 $hub(low_lo) 0.46
top_port low_hi 8 metal2 $hub(low_hi) 0.46
top_port trip_hi 9 metal2 $hub(trip_hi) 0.46

# Write the cell, its GDS and its LEF
write_cell $cell
quit -noprompt
