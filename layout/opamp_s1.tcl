# opamp_s1 layout

source [file join [file dirname [info script]] draw.tcl]

# Start the cell
set cell opamp_s1
load $cell
drc off

# Connect a contact strip to a metal2 track
proc strip_via {x y} {
    rect_at via1 $x $y 0.26 0.4
}

# Set the pin positions on the top edge
set pin_x [dict create vdd 10 vss 25 ib 40 inp 60 inn 80 out 100]
set pin_y 99.0

# Set the metal3 column of each vertical net
set col_vss 25.0
set col_d1 33.0
set col_d2 44.0
set col_inp 60.0
set col_tail 61.6
set col_inn 80.0
set col_out 100.0

# Draw the bias mirror row (XMB, XMT, XM6)
# One row of 4 um fingers, l = 6: a dummy, XMB, then two-finger units
# alternating XM6 and XMT, the last XMT unit a single finger, and a dummy on
# tail. The left dummy sits beside the XMB drain, so its gate, drain and source
# are all on ib, and the right one has all three on tail.
puts "opamp_s1: bias mirror row"
set mx 46.0
set my 90.0
set mnf 14
set mpitch 6.29
place pfet_01v8 $mx $my {w 4 l 6 nf 14 viagl 100 viagr 100}

set m_pad [expr {$my + 2.0 + 0.32}]
set m_top [expr {$my + 2.0}]
set m_vdd [expr {$my + 1.4}]
set m_out $my
set m_tail [expr {$my - 1.4}]
set m_ring [ring_half $mnf $mpitch 6]

# Join the gates of g0 to g12 and the ib strips r0 and r1 on one bar
set r0 [region_x $mx $mnf $mpitch 0]
set r1 [region_x $mx $mnf $mpitch 1]
pads $m_pad [expr {$r0 - 0.115}] [expr {[gate_x $mx $mnf $mpitch 12] + [pad_half 6]}]
tie_dummy $r0 [gate_x $mx $mnf $mpitch 0] $m_top $m_pad
rect m1 [expr {$r1 - 0.115}] [expr {$m_top - 0.1}] [expr {$r1 + 0.115}] $m_pad
tie_dummy [region_x $mx $mnf $mpitch 14] [gate_x $mx $mnf $mpitch 13] $m_top $m_pad

# Connect the strips to the vdd, out and tail tracks
for {set j 2} {$j <= $mnf} {incr j} {
    set x [region_x $mx $mnf $mpitch $j]
    if {$j == $mnf} {
        strip_via $x $m_tail
    } elseif {$j % 2 == 0} {
        strip_via $x $m_vdd
    } elseif {(($j - 3) / 2) % 2 == 0} {
        strip_via $x $m_out
    } else {
        strip_via $x $m_tail
    }
}
hwire m2 $m_vdd [expr {$mx - $m_ring - 0.3}] [expr {$mx + $m_ring + 0.3}]
rect_at via1 [expr {$mx - $m_ring}] $m_vdd 0.26 0.4
rect_at via1 [expr {$mx + $m_ring}] $m_vdd 0.26 0.4
hwire m2 $m_out [expr {[region_x $mx $mnf $mpitch 3] - 0.4}] [expr {$col_out + 0.4}]
hwire m2 $m_tail [expr {[region_x $mx $mnf $mpitch 5] - 0.4}] \
    [expr {[region_x $mx $mnf $mpitch 14] + 0.4}]

# Draw the input pair in its own n-well on tail
# Two rows of 5 um fingers, l = 1, in two-finger units: ABBAABBAAB above
# BAABBAABBA, so both devices share one centroid. A is XM1 (inn, d1), B is
# XM2 (inp, d2). An end dummy on tail closes each row.
puts "opamp_s1: input pair"
set px 78.0
set pnf 22
set ppitch 1.29
set p_ring [ring_half $pnf $ppitch 1]
set row_upper 79.5
set row_lower 68.0

# Track offsets from the row centre
set p_tail 1.8
set p_d2 -1.8
set p_inn 4.5
set p_inp 5.7

foreach {py pattern} [list $row_upper ABBAABBAAB $row_lower BAABBAABBA] {
    place pfet_01v8_lvt $px $py {w 5 l 1 nf 22 viagl 100 viagr 100}

    set pad [expr {$py + 2.5 + 0.32}]
    set top [expr {$py + 2.5}]
    set tail [expr {$py + $p_tail}]
    set d1 $py
    set d2 [expr {$py + $p_d2}]
    set inn [expr {$py + $p_inn}]
    set inp [expr {$py + $p_inp}]

    tie_dummy [region_x $px $pnf $ppitch 0] [gate_x $px $pnf $ppitch 0] $top $pad
    tie_dummy [region_x $px $pnf $ppitch 22] [gate_x $px $pnf $ppitch 21] $top $pad

    # Connect drains to d1 or d2 and sources to tail
    set d1_x {}
    set d2_x {}
    for {set j 0} {$j <= $pnf} {incr j} {
        set x [region_x $px $pnf $ppitch $j]
        if {$j % 2 == 1 || $j == 0 || $j == $pnf} {
            strip_via $x $tail
        } elseif {[string index $pattern [expr {($j - 2) / 2}]] eq "A"} {
            strip_via $x $d1
            lappend d1_x $x
        } else {
            strip_via $x $d2
            lappend d2_x $x
        }
    }

    # Join the pads of neighbouring gates of one device, then run a stub up
    # to its gate track
    set inn_x {}
    set inp_x {}
    set first 1
    for {set k 1} {$k <= 20} {incr k} {
        set device [string index $pattern [expr {($k - 1) / 2}]]
        if {$k < 20 && [string index $pattern [expr {$k / 2}]] eq $device} {
            continue
        }
        set x1 [gate_x $px $pnf $ppitch $first]
        set x2 [gate_x $px $pnf $ppitch $k]
        pads $pad [expr {$x1 - [pad_half 1]}] [expr {$x2 + [pad_half 1]}]
        set xc [expr {($x1 + $x2) / 2.0}]
        if {$device eq "A"} {
            set track $inn
            lappend inn_x $xc
        } else {
            set track $inp
            lappend inp_x $xc
        }
        rect m1 [expr {$xc - 0.15}] [expr {$pad - 0.115}] [expr {$xc + 0.15}] [expr {$track + 0.2}]
        rect_at via1 $xc $track 0.3 0.4
        set first [expr {$k + 1}]
    }

    # Run the tracks out to the metal3 columns
    hwire m2 $tail [expr {$col_tail - 0.4}] [expr {$px + $p_ring + 0.3}]
    rect_at via1 [expr {$px - $p_ring}] $tail 0.26 0.4
    rect_at via1 [expr {$px + $p_ring}] $tail 0.26 0.4
    rect_at via2 $col_tail $tail
    hwire m2 $d1 [expr {$col_d1 - 0.4}] [expr {[lindex $d1_x end] + 0.4}]
    rect_at via2 $col_d1 $d1
    hwire m2 $d2 [expr {$col_d2 - 0.4}] [expr {[lindex $d2_x end] + 0.4}]
    rect_at via2 $col_d2 $d2
    set inn_left [expr {min([lindex $inn_x 0], $col_inn) - 0.4}]
    set inn_right [expr {max([lindex $inn_x end], $col_inn) + 0.4}]
    hwire m2 $inn $inn_left $inn_right 0.6
    rect_at via2 $col_inn $inn
    hwire m2 $inp [expr {$col_inp - 0.4}] [expr {[lindex $inp_x end] + 0.4}] 0.6
    rect_at via2 $col_inp $inp
}

# Draw the load mirror XM3/XM4
# Two 6 um fingers each, side by side between vss dummies. r2 is the XM3
# drain and diode, r4 the XM4 drain.
puts "opamp_s1: load mirror and second stage"
set nx 22.0
set ny 10.0
set nnf 6
set npitch 6.29
place nfet_01v8 $nx $ny {w 6 l 6 nf 6 viagl 100 viagr 100}

set n_pad [expr {$ny + 3.0 + 0.275}]
set n_top [expr {$ny + 3.0}]
set n_vss [expr {$ny + 1.4}]
set n_d2 [expr {$ny - 1.4}]
set n_ring [ring_half $nnf $npitch 6]
set n_link [expr {$ny + 5.0}]

pads $n_pad [expr {[gate_x $nx $nnf $npitch 1] - [pad_half 6]}] \
    [expr {[gate_x $nx $nnf $npitch 4] + [pad_half 6]}]
set r2 [region_x $nx $nnf $npitch 2]
rect m1 [expr {$r2 - 0.115}] [expr {$n_top - 0.1}] [expr {$r2 + 0.115}] $n_pad
tie_dummy [region_x $nx $nnf $npitch 0] [gate_x $nx $nnf $npitch 0] $n_top $n_pad
tie_dummy [region_x $nx $nnf $npitch 6] [gate_x $nx $nnf $npitch 5] $n_top $n_pad
foreach j {0 1 3 5 6} {
    strip_via [region_x $nx $nnf $npitch $j] $n_vss
}
strip_via [region_x $nx $nnf $npitch 4] $n_d2
hwire m2 $n_d2 [expr {[region_x $nx $nnf $npitch 4] - 0.4}] [expr {$col_d2 + 0.4}]
rect_at via2 $col_d2 $n_d2

# Bring d1 down onto the gate bar
bar_via $col_d1 $n_pad
vwire m2 $col_d1 [expr {$n_pad - 0.2}] [expr {$n_link + 0.4}]
rect_at via2 $col_d1 $n_link

# Draw the second stage XM5
set fx 49.0
set fnf 4
set fpitch 0.79
place nfet_01v8 $fx $ny {w 5 l 0.5 nf 4 viagl 100 viagr 100}

set f_pad [expr {$ny + 2.5 + 0.275}]
set f_ring [ring_half $fnf $fpitch 0.5]
pads $f_pad [expr {[gate_x $fx $fnf $fpitch 0] - [pad_half 0.5]}] \
    [expr {[gate_x $fx $fnf $fpitch 3] + [pad_half 0.5]}]
foreach j {0 2 4} {
    strip_via [region_x $fx $fnf $fpitch $j] $n_vss
}
foreach j {1 3} {
    strip_via [region_x $fx $fnf $fpitch $j] $n_d2
}

# Connect the XM5 gate to d2
rect m1 [expr {$fx - 0.15}] [expr {$f_pad - 0.115}] [expr {$fx + 0.15}] [expr {$n_link + 0.2}]
rect_at via1 $fx $n_link 0.3 0.4
hwire m2 $n_link [expr {$col_d2 - 0.4}] [expr {$fx + 0.3}]
rect_at via2 $col_d2 $n_link

# Draw the nulling resistor, d2 at the top and zc at the bottom
# Its terminal contacts are centred 11 um from the middle of the bar.
puts "opamp_s1: compensation"
set rx 60.0
set ry 16.0
set r_ring 0.74
place res_high_po_0p35 $rx $ry {l 20 viagl 100 viagr 100}
rect_at via1 $rx [expr {$ry + 11.0}] 0.26 0.4
hwire m2 [expr {$ry + 11.0}] [expr {$col_d2 - 0.4}] [expr {$rx + 0.13}]
rect_at via2 $col_d2 [expr {$ry + 11.0}]

# Draw the Miller capacitor, zc on the metal4 top plate and out on metal3
set cx 80.0
set cy 12.0
place cap_mim_m3_1 $cx $cy {w 16.5 l 16.5}

# Lift zc from the resistor to metal4 left of the capacitor
set zc_x 66.0
set zc_y [expr {$ry - 11.0}]
rect_at via1 $rx $zc_y 0.26 0.4
hwire m2 $zc_y [expr {$rx - 0.2}] [expr {$zc_x + 0.4}]
rect_at via2 $zc_x $zc_y
rect_at m3 $zc_x $zc_y 0.8 0.8
rect_at via3 $zc_x $zc_y
hwire m4 $zc_y [expr {$zc_x - 0.4}] [expr {$cx - 8.0}] 1.0

puts "opamp_s1: supplies, columns and pins"

# Run one vss track through both NMOS rows to the resistor ring
hwire m2 $n_vss [expr {$nx - $n_ring - 0.3}] [expr {$rx - $r_ring + 0.3}]
foreach x [list [expr {$nx - $n_ring}] [expr {$nx + $n_ring}] \
        [expr {$fx - $f_ring}] [expr {$fx + $f_ring}] [expr {$rx - $r_ring}]] {
    rect_at via1 $x $n_vss 0.26 0.4
}
rect_at via2 $col_vss $n_vss

# Connect the XM5 drains to the left of the bottom plate, the out column to
# its right
set out_x 69.0
hwire m2 $n_d2 [expr {[region_x $fx $fnf $fpitch 1] - 0.4}] [expr {$out_x + 0.4}]
rect_at via2 $out_x $n_d2
hwire m3 $n_d2 [expr {$out_x - 0.4}] [expr {$cx - 9.0}]
hwire m3 $cy [expr {$cx + 9.0}] [expr {$col_out + 0.4}]

# Draw the metal3 columns
vwire m3 $col_vss [expr {$n_vss - 0.4}] [expr {$pin_y + 0.4}]
vwire m3 $col_d1 [expr {$n_link - 0.4}] [expr {$row_upper + 0.4}]
vwire m3 $col_d2 [expr {$n_d2 - 0.4}] [expr {$row_upper + $p_d2 + 0.4}]
vwire m3 $col_inp [expr {$row_lower + $p_inp - 0.4}] [expr {$pin_y + 0.4}]
vwire m3 $col_tail [expr {$row_lower + $p_tail - 0.4}] [expr {$m_tail + 0.4}]
rect_at via2 $col_tail $m_tail
vwire m3 $col_inn [expr {$row_lower + $p_inn - 0.4}] [expr {$pin_y + 0.4}]
vwire m3 $col_out [expr {$cy - 0.4}] [expr {$pin_y + 0.4}]
rect_at via2 $col_out $m_out

# Run vdd and ib straight up in metal2
vwire m2 [dict get $pin_x vdd] [expr {$m_vdd - 0.4}] 98.0
bar_via [dict get $pin_x ib] $m_pad
vwire m2 [dict get $pin_x ib] [expr {$m_pad - 0.13}] 98.0

# Label the pins in schematic order, 2 um metal2 squares on the top edge
foreach name {vdd vss inp inn out ib} {
    set x [dict get $pin_x $name]
    if {$name ni {vdd ib}} {
        rect_at via2 $x $pin_y
    }
    rect m2 [expr {$x - 1.0}] 98.0 [expr {$x + 1.0}] 100.0
    label $name c metal2
    port make
}

# Report the extent, then save the cell and a GDS copy
select top cell
set extent [lmap value [box values] {expr {$value / 200.0}}]
puts "opamp_s1 extent (um): $extent"
select clear
save opamp_s1
gds write opamp_s1.gds
quit -noprompt
