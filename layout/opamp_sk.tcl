# opamp_sk layout

source [file join [file dirname [info script]] draw.tcl]

# Start the cell
set cell opamp_sk
load $cell
drc off

# Set the metal3 columns and the pins on the top edge
set pin_y 74.0
set col_inn 2.6
set col_inp 4.2
set col_x1 16.0
set col_x2 21.2
set col_tail 22.8
set col_out 64.0
set col_vdd 100.0
set col_ib 106.0
set col_vss 108.0

# Draw the load mirror XMN3/XMN4
# Two 6 um fingers each, side by side between vss dummies. Region 2 is the
# XMN3 drain and diode, region 4 the XMN4 drain.
puts "opamp_sk: load mirror and second stage"
set ny 8.0
set nx 12.0
set nnf 6
set npitch 2.29
place nfet_01v8_lvt $nx $ny {w 6 l 2 nf 6 viagl 100 viagr 100}

set n_pad [expr {$ny + 3.0 + 0.275}]
set n_top [expr {$ny + 3.0}]
set n_vss [expr {$ny + 1.4}]
set n_x2 [expr {$ny - 1.4}]
set n_ring [ring_half $nnf $npitch 2]

pads $n_pad [expr {[gate_x $nx $nnf $npitch 1] - [pad_half 2]}] \
    [expr {[gate_x $nx $nnf $npitch 4] + [pad_half 2]}]
set r2 [region_x $nx $nnf $npitch 2]
rect metal1 [expr {$r2 - 0.115}] [expr {$n_top - 0.1}] [expr {$r2 + 0.115}] $n_pad
tie_dummy [region_x $nx $nnf $npitch 0] [gate_x $nx $nnf $npitch 0] $n_top $n_pad
tie_dummy [region_x $nx $nnf $npitch 6] [gate_x $nx $nnf $npitch 5] $n_top $n_pad
foreach j {0 1 3 5 6} {
    via via1 [region_x $nx $nnf $npitch $j] $n_vss
}
set r4 [region_x $nx $nnf $npitch 4]
via via1 $r4 $n_x2
hwire metal2 $n_x2 [expr {$r4 - 0.4}] [expr {$col_x2 + 0.4}]
via via2 $col_x2 $n_x2

# Bring x1 down onto the mirror's gate bar
stack $col_x1 $n_pad {via1 via2}

# Draw the second stage XMN6
# Ten 6.3 um fingers, sources on the even strips
set fx 30.06
set fnf 10
set fpitch 1.29
place nfet_01v8_lvt $fx $ny {w 6.3 l 1 nf 10 viagl 100 viagr 100}

set f_pad [expr {$ny + 3.15 + 0.275}]
set f_out [expr {$ny - 1.4}]
set f_ring [ring_half $fnf $fpitch 1]
pads $f_pad [expr {[gate_x $fx $fnf $fpitch 0] - [pad_half 1]}] \
    [expr {[gate_x $fx $fnf $fpitch 9] + [pad_half 1]}]
for {set j 0} {$j <= $fnf} {incr j} {
    if {$j % 2 == 0} {
        via via1 [region_x $fx $fnf $fpitch $j] $n_vss
    } else {
        via via1 [region_x $fx $fnf $fpitch $j] $f_out
    }
}
hwire metal2 $f_out [expr {[region_x $fx $fnf $fpitch 1] - 0.4}] [expr {$col_out + 0.4}]
via via2 $col_out $f_out

# Connect the XMN6 gate to x2 above the row
set x2_link 12.8
gate_stub $fx $f_pad $x2_link
hwire metal2 $x2_link [expr {$col_x2 - 0.4}] [expr {$fx + 0.4}]
via via2 $col_x2 $x2_link

# Run one vss track through both NMOS rows to the vss column
hwire metal2 $n_vss [expr {$nx - $n_ring - 0.4}] [expr {$col_vss + 0.4}]
foreach x [list [expr {$nx - $n_ring}] [expr {$nx + $n_ring}] \
        [expr {$fx - $f_ring}] [expr {$fx + $f_ring}]] {
    via via1 $x $n_vss
}
via via2 $col_vss $n_vss

# Draw the input pair in its own n-wells on tail
# Two rows of 5 um fingers, l = 1, in two-finger units: ABBA above BAAB, so
# both devices share one centroid. A is XMP1 (inn, x1), B is XMP2 (inp, x2).
# An end dummy on tail closes each row.
puts "opamp_sk: input pair"
set px 13.0
set pnf 10
set ppitch 1.29
set p_ring [ring_half $pnf $ppitch 1]
set row_lower 22.0
set row_upper 33.5

# Track offsets from the row centre
set p_tail 1.8
set p_x2 -1.8
set p_inn 4.5
set p_inp 5.7

foreach {py pattern} [list $row_upper ABBA $row_lower BAAB] {
    place pfet_01v8_lvt $px $py {w 5 l 1 nf 10 viagl 100 viagr 100}

    set pad [expr {$py + 2.5 + 0.32}]
    set top [expr {$py + 2.5}]
    set tail [expr {$py + $p_tail}]
    set x1 $py
    set x2 [expr {$py + $p_x2}]
    set inn [expr {$py + $p_inn}]
    set inp [expr {$py + $p_inp}]

    tie_dummy [region_x $px $pnf $ppitch 0] [gate_x $px $pnf $ppitch 0] $top $pad
    tie_dummy [region_x $px $pnf $ppitch $pnf] [gate_x $px $pnf $ppitch [expr {$pnf - 1}]] $top $pad

    # Connect drains to x1 or x2 and sources to tail
    set x1_x {}
    set x2_x {}
    for {set j 0} {$j <= $pnf} {incr j} {
        set x [region_x $px $pnf $ppitch $j]
        if {$j % 2 == 1 || $j == 0 || $j == $pnf} {
            via via1 $x $tail
        } elseif {[string index $pattern [expr {($j - 2) / 2}]] eq "A"} {
            via via1 $x $x1
            lappend x1_x $x
        } else {
            via via1 $x $x2
            lappend x2_x $x
        }
    }

    # Join the pads of neighbouring gates of one device, then run a stub up
    # to its gate track
    set inn_x {}
    set inp_x {}
    set first 1
    set last [expr {$pnf - 2}]
    for {set k 1} {$k <= $last} {incr k} {
        set device [string index $pattern [expr {($k - 1) / 2}]]
        if {$k < $last && [string index $pattern [expr {$k / 2}]] eq $device} {
            continue
        }
        set xa [gate_x $px $pnf $ppitch $first]
        set xb [gate_x $px $pnf $ppitch $k]
        pads $pad [expr {$xa - [pad_half 1]}] [expr {$xb + [pad_half 1]}]
        set xc [expr {($xa + $xb) / 2.0}]
        if {$device eq "A"} {
            gate_stub $xc $pad $inn
            lappend inn_x $xc
        } else {
            gate_stub $xc $pad $inp
            lappend inp_x $xc
        }
        set first [expr {$k + 1}]
    }

    # Run the tracks out to the metal3 columns
    hwire metal2 $tail [expr {$px - $p_ring - 0.4}] [expr {$col_tail + 0.4}]
    via via1 [expr {$px - $p_ring}] $tail
    via via1 [expr {$px + $p_ring}] $tail
    via via2 $col_tail $tail
    hwire metal2 $x1 [expr {min([lindex $x1_x 0], $col_x1) - 0.4}] [expr {max([lindex $x1_x end], $col_x1) + 0.4}]
    via via2 $col_x1 $x1
    hwire metal2 $x2 [expr {[lindex $x2_x 0] - 0.4}] [expr {$col_x2 + 0.4}]
    via via2 $col_x2 $x2
    hwire metal2 $inn [expr {$col_inn - 0.4}] [expr {[lindex $inn_x end] + 0.4}] 0.6
    via via2 $col_inn $inn
    hwire metal2 $inp [expr {$col_inp - 0.4}] [expr {[lindex $inp_x end] + 0.4}] 0.6
    via via2 $col_inp $inp
}

# Draw the nulling resistor, x2 at the bottom and cz at the top
# Its terminal contacts are centred l/2 + 1 um from the middle of the bar.
puts "opamp_sk: compensation"
set rx 40.0
set ry 25.0
place res_high_po_0p35 $rx $ry {l 40}
set rz_x2 [expr {$ry - 21.0}]
set rz_cz [expr {$ry + 21.0}]
via via1 $rx $rz_x2
hwire metal2 $rz_x2 [expr {$col_x2 - 0.4}] [expr {$rx + 0.3}]
via via2 $col_x2 $rz_x2

# Tie the guard ring's left side to the vss track
# The ring's contacts lie 0.74 um from the middle of the bar.
stack [expr {$rx - 0.74}] $n_vss {mcon via1}

# Draw the Miller capacitor, cz on the metal4 top plate and out on metal3
# The top plate is centred 0.73 um left of the unit.
set cx 53.0
set cy 38.5
place cap_mim_m3_1 $cx $cy {w 15 l 15}
stack $rx $rz_cz {via1 via2 via3}
rect metal4 [expr {$rx - 0.4}] [expr {$rz_cz - 0.5}] [expr {$cx - 6.0}] [expr {$rz_cz + 0.5}]
rect metal4 [expr {$cx - 8.0}] [expr {$cy + 5.0}] [expr {$cx - 6.0}] [expr {$rz_cz + 0.5}]
rect metal3 [expr {$cx + 8.0}] [expr {$cy - 0.5}] [expr {$col_out + 0.4}] [expr {$cy + 0.5}]

# Draw the bias row, XMPB, XMP5 and XMP7 side by side at l = 12
# The three widths have no common finger, so each device has fingers of its
# own width, all centred on one line with their tracks where all overlap.
# XMP7's fingers are 17.38 um, because 17.375 puts the gate pads off the grid.
puts "opamp_sk: bias row"
set by 60.0
set bpitch 12.29
set b_vdd [expr {$by + 0.9}]
set b_drain [expr {$by - 0.9}]
set b_ib 70.5
set bias {
    XMPB 13.5 2 3.0
    XMP5 40.22 2 10.15
    XMP7 79.2 4 17.38
}
foreach {name x nf width} $bias {
    place pfet_01v8 $x $by [list w $width l 12 nf $nf viagl 100 viagr 100]
    set pad [expr {$by + $width / 2.0 + 0.32}]
    set ring [ring_half $nf $bpitch 12]
    pads $pad [expr {[gate_x $x $nf $bpitch 0] - [pad_half 12]}] \
        [expr {[gate_x $x $nf $bpitch [expr {$nf - 1}]] + [pad_half 12]}]
    gate_stub $x $pad $b_ib
    via via1 [expr {$x - $ring}] $b_vdd
    via via1 [expr {$x + $ring}] $b_vdd
    for {set j 0} {$j <= $nf} {incr j} {
        set strip [region_x $x $nf $bpitch $j]
        if {$j % 2 == 0} {
            via via1 $strip $b_vdd
        } elseif {$name eq "XMPB"} {
            rect metal1 [expr {$strip - 0.115}] [expr {$by + $width / 2.0 - 0.1}] \
                [expr {$strip + 0.115}] $pad
        } else {
            via via1 $strip $b_drain
            lappend drains($name) $strip
        }
    }
    set bias_x($name) $x
    set bias_ring($name) $ring
}

# Merge the three wells, whose gaps are under the n-well spacing
rect nwell [expr {$bias_x(XMPB) - $bias_ring(XMPB)}] [expr {$by - 2.6}] \
    [expr {$bias_x(XMP7) + $bias_ring(XMP7)}] [expr {$by + 2.6}]
rect nwell [expr {$bias_x(XMP5) - $bias_ring(XMP5)}] [expr {$by - 9.8}] \
    [expr {$bias_x(XMP7) + $bias_ring(XMP7)}] [expr {$by + 9.8}]
hwire metal2 $b_vdd [expr {$bias_x(XMPB) - $bias_ring(XMPB) - 0.4}] \
    [expr {$bias_x(XMP7) + $bias_ring(XMP7) + 0.4}]
hwire metal2 $b_drain [expr {$col_tail - 0.4}] [expr {[lindex $drains(XMP5) end] + 0.4}]
via via2 $col_tail $b_drain
hwire metal2 $b_drain [expr {$col_out - 0.4}] [expr {[lindex $drains(XMP7) end] + 0.4}]
via via2 $col_out $b_drain
hwire metal2 $b_ib [expr {$bias_x(XMPB) - 0.4}] [expr {$col_ib + 0.4}]
via via2 $col_ib $b_ib
via via2 $col_vdd $b_vdd

puts "opamp_sk: columns and pins"

# Draw the metal3 columns
vwire metal3 $col_inn [expr {$row_lower + $p_inn - 0.4}] $pin_y
vwire metal3 $col_inp [expr {$row_lower + $p_inp - 0.4}] $pin_y
vwire metal3 $col_x1 [expr {$n_pad - 0.4}] [expr {$row_upper + 0.4}]
vwire metal3 $col_x2 [expr {$rz_x2 - 0.4}] [expr {$row_upper + $p_x2 + 0.4}]
vwire metal3 $col_tail [expr {$row_lower + $p_tail - 0.4}] [expr {$b_drain + 0.4}]
vwire metal3 $col_out [expr {$f_out - 0.4}] $pin_y
vwire metal3 $col_vdd [expr {$b_vdd - 0.4}] $pin_y
vwire metal3 $col_ib [expr {$b_ib - 0.4}] $pin_y
vwire metal3 $col_vss [expr {$n_vss - 0.4}] $pin_y

# Label the pins in schematic order, 1 um metal3 squares on the top edge
foreach {name x} [list vdd $col_vdd vss $col_vss inp $col_inp inn $col_inn out $col_out ib $col_ib] {
    rect metal3 [expr {$x - 0.4}] [expr {$pin_y - 1.0}] [expr {$x + 0.4}] $pin_y
    label $name c metal3
    port make
}

# Report the extent, then save the cell
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "opamp_sk: extent %.2f x %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
select clear
save opamp_sk
quit -noprompt
