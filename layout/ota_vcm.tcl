# ota_vcm layout

source [file join [file dirname [info script]] draw.tcl]

# Start the cell
set cell ota_vcm
load $cell
drc off

# Describe a generated MOS row
# Every row is drawn with gate contacts on top only (botc 0), which moves the
# diffusion down by 0.18 um (PMOS) or 0.155 um (NMOS) from the given centre and
# leaves the bottom free, so the contact strips can run straight down in
# metal1, across the guard ring, to the metal2 buses below the row.
proc row {kind x y w l nf} {
    if {$kind eq "p"} {
        set top [expr {$y + $w / 2.0 - 0.18}]
        set pad [expr {$top + 0.32}]
        set ring [expr {$top + 0.92 - $y}]
    } else {
        set top [expr {$y + $w / 2.0 - 0.155}]
        set pad [expr {$top + 0.275}]
        set ring [expr {$top + 0.87 - $y}]
    }
    set pitch [expr {$l + 0.29}]
    return [dict create x $x y $y w $w l $l nf $nf pitch $pitch top $top \
        bottom [expr {$top - $w}] pad $pad ring_y $ring \
        ring_x [ring_half $nf $pitch $l]]
}

proc row_gate_x {row k} {
    dict with row {
        return [gate_x $x $nf $pitch $k]
    }
}

proc strip_x {row j} {
    dict with row {
        return [region_x $x $nf $pitch $j]
    }
}

# Run a contact strip down to its bus
proc drop {row j bus} {
    set x [strip_x $row $j]
    rect m1 [expr {$x - 0.115}] [expr {$bus - 0.25}] [expr {$x + 0.115}] \
        [expr {[dict get $row bottom] + 0.1}]
    rect m1 [expr {$x - 0.13}] [expr {$bus - 0.25}] [expr {$x + 0.13}] [expr {$bus + 0.25}]
    rect_at via1 $x $bus 0.26 0.4
}

# Run both sides of the guard ring down to a bus
proc drop_ring {row bus} {
    foreach side {-1 1} {
        set x [expr {[dict get $row x] + $side * [dict get $row ring_x]}]
        set ring_bottom [expr {[dict get $row y] - [dict get $row ring_y] + 0.11}]
        rect m1 [expr {$x - 0.115}] [expr {$bus - 0.25}] [expr {$x + 0.115}] \
            [expr {$ring_bottom + 0.1}]
        rect m1 [expr {$x - 0.13}] [expr {$bus - 0.25}] [expr {$x + 0.13}] [expr {$bus + 0.25}]
        rect_at via1 $x $bus 0.26 0.4
    }
}

# Join the gate pads of fingers first to last in metal1
proc gates {row first last} {
    set half [pad_half [dict get $row l]]
    set pad [dict get $row pad]
    rect m1 [expr {[row_gate_x $row $first] - $half}] [expr {$pad - 0.115}] \
        [expr {[row_gate_x $row $last] + $half}] [expr {$pad + 0.115}]
}

# Tie a strip to the gate bar above it (diode)
# The bar is widened over the strip, for a strip beside a single gate.
proc diode {row j} {
    set x [strip_x $row $j]
    set pad [dict get $row pad]
    rect m1 [expr {$x - 0.115}] [expr {[dict get $row top] - 0.1}] [expr {$x + 0.115}] $pad
    rect m1 [expr {$x - 0.5}] [expr {$pad - 0.115}] [expr {$x + 0.115}] [expr {$pad + 0.115}]
}

# Tie an end dummy's gate pad to the outer strip beside it
proc tie_row_dummy {row j k} {
    tie_dummy [strip_x $row $j] [row_gate_x $row $k] [dict get $row top] [dict get $row pad]
}

# Set the metal3 column of each net
# The columns stand right of the devices. Ports leave at the bottom edge
# (vss, inp, out) or the top edge (vdd, ib, inn, out).
set col [dict create vss 76.0 fold_p 77.5 fold_n 79.0 fold_a 80.5 casc_low 82.0 \
    casc 83.5 tail 85.0 out 86.5 vdd 88.0 ib 89.5 inp 91.0 inn 92.5]
set cell_top 36.0

# Run a bus from x1 to its column
proc bus {net y x1} {
    set x [dict get $::col $net]
    hwire m2 $y [expr {$x1 - 0.2}] [expr {$x + 0.4}] 0.4
    rect_at via2 $x $y
    lappend ::reach($net) $y
}

# Draw the mirror sinks and the triode stack
# XMn1 and XMn2 share their source strip, side by side. XMbb1 and XMbb2 are
# two fingers in series on one diffusion, casc_mid being the shared strip.
puts "ota_vcm: sinks and bias stack"
set sink [row n 20.0 6.0 2 16 2]
place nfet_01v8 20.0 6.0 {w 2 l 16 nf 2 botc 0 viagl 100 viagr 100}
set stack [row n 56.0 6.0 0.5 14 2]
place nfet_01v8 56.0 6.0 {w 0.5 l 14 nf 2 botc 0 viagl 100 viagr 100}

gates $sink 0 1
gates $stack 0 1
drop $sink 1 3.6
drop_ring $sink 3.6
drop $stack 2 3.6
drop_ring $stack 3.6
drop $sink 0 2.8
drop $sink 2 2.0
drop $stack 0 1.2
bus vss 3.6 [expr {20.0 - [dict get $sink ring_x]}]
bus fold_p 2.8 [strip_x $sink 0]
bus fold_n 2.0 [strip_x $sink 2]
bus casc_low 1.2 [strip_x $stack 0]

bar_via 20.0 [dict get $sink pad]
bus fold_a [dict get $sink pad] 20.0
bar_via 56.0 [dict get $stack pad]
bus casc [dict get $stack pad] 56.0

# Draw the folding cascodes and the cascode bias diode
# Sources are on the left strip, drains on the right.
puts "ota_vcm: cascodes"
set y2 14.6
foreach {name x source drain} {c1 24.0 fold_p fold_a bt 32.0 casc_low casc c2 40.0 fold_n out} {
    set device($name) [row n $x $y2 2 1 1]
    place nfet_01v8 $x $y2 {w 2 l 1 nf 1 botc 0 viagl 100 viagr 100}
    gates $device($name) 0 0
    bar_via $x [dict get $device($name) pad]
    drop_ring $device($name) 8.0
    set source_bus [dict get {fold_p 8.8 casc_low 10.4 fold_n 11.2} $source]
    drop $device($name) 0 $source_bus
    if {$drain eq "casc"} {
        diode $device($name) 1
    } else {
        drop $device($name) 1 [dict get {fold_a 9.6 out 12.0} $drain]
    }
}
set row2_pad [dict get $device(c1) pad]
bus vss 8.0 [expr {24.0 - [dict get $device(c1) ring_x]}]
bus fold_p 8.8 [strip_x $device(c1) 0]
bus fold_a 9.6 [strip_x $device(c1) 1]
bus casc_low 10.4 [strip_x $device(bt) 0]
bus fold_n 11.2 [strip_x $device(c2) 0]
bus out 12.0 [strip_x $device(c2) 1]
bus casc $row2_pad 24.0

# Draw the input pair in its own n-well on tail
# One row of 4 um fingers, l = 1, in two-finger units ABBA, so both devices
# share one centroid. A is XMi1 (inp, fold_p), B is XMi2 (inn, fold_n). An end
# dummy on tail closes each side.
puts "ota_vcm: input pair"
set pair [row p 30.0 22.3 4 1 10]
place pfet_01v8_lvt 30.0 22.3 {w 4 l 1 nf 10 botc 0 viagl 100 viagr 100}
tie_row_dummy $pair 0 0
tie_row_dummy $pair 10 9
gates $pair 1 2
gates $pair 3 6
gates $pair 7 8
foreach j {0 1 3 5 7 9 10} {
    drop $pair $j 17.2
}
drop_ring $pair 17.2
drop $pair 2 18.0
drop $pair 8 18.0
drop $pair 4 18.8
drop $pair 6 18.8
bus tail 17.2 [expr {30.0 - [dict get $pair ring_x]}]
bus fold_p 18.0 [strip_x $pair 2]
bus fold_n 18.8 [strip_x $pair 4]

# Lift the inn bar above the inp line
set pair_pad [dict get $pair pad]
set inn_y [expr {$pair_pad + 0.9}]
set a1 [expr {([row_gate_x $pair 1] + [row_gate_x $pair 2]) / 2.0}]
set a2 [expr {([row_gate_x $pair 7] + [row_gate_x $pair 8]) / 2.0}]
bar_via $a1 $pair_pad
bar_via $a2 $pair_pad
bus inp $pair_pad $a1
rect m1 29.85 [expr {$pair_pad - 0.115}] 30.15 [expr {$inn_y + 0.25}]
rect_at via1 30.0 $inn_y 0.3 0.4
bus inn $inn_y 30.0

# Draw the PMOS mirror row and the cascode bias source
# Six 1 um fingers, l = 4: XMs1, XMd, XMd, XMt, XMt, XMs2, all gates on ib.
# XMd's drain strip joins the gate bar. XMb stands apart, because a single
# finger cannot share a drain strip.
puts "ota_vcm: PMOS mirror"
set y4 31.4
set mirror [row p 30.0 $y4 1 4 6]
place pfet_01v8_lvt 30.0 $y4 {w 1 l 4 nf 6 botc 0 viagl 100 viagr 100}
set source [row p 50.0 $y4 1 4 1]
place pfet_01v8_lvt 50.0 $y4 {w 1 l 4 nf 1 botc 0 viagl 100 viagr 100}
gates $mirror 0 5
gates $source 0 0
diode $mirror 2
foreach j {1 3 5} {
    drop $mirror $j 26.2
}
drop_ring $mirror 26.2
drop $source 0 26.2
drop_ring $source 26.2
drop $mirror 0 27.0
drop $mirror 4 27.8
drop $mirror 6 28.6
drop $source 1 29.4
bus vdd 26.2 [expr {30.0 - [dict get $mirror ring_x]}]
bus fold_a 27.0 [strip_x $mirror 0]
bus tail 27.8 [strip_x $mirror 4]
bus out 28.6 [strip_x $mirror 6]
bus casc 29.4 [strip_x $source 1]
set mirror_pad [dict get $mirror pad]
bar_via [row_gate_x $mirror 2] $mirror_pad
bar_via 50.0 $mirror_pad
bus ib $mirror_pad [row_gate_x $mirror 2]

# Draw the metal3 columns
puts "ota_vcm: columns and pins"
set bottom_pins {vss inp out}
set top_pins {vdd ib inn out}
dict for {net x} $col {
    set low [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.4}]
    set high [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.4}]
    if {$net in $bottom_pins} {
        set low 0.0
    }
    if {$net in $top_pins} {
        set high $cell_top
    }
    vwire m3 $x $low $high
}

# Label the pins in schematic order on the column ends
set index 1
foreach net {vdd vss inp inn out ib} {
    set x [dict get $col $net]
    if {$net in $bottom_pins} {
        port_label $net $index metal3 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] 0.8
    } else {
        port_label $net $index metal3 [expr {$x - 0.4}] [expr {$cell_top - 0.8}] \
            [expr {$x + 0.4}] $cell_top
    }
    incr index
}

# Save the cell and its GDS
write_cell $cell 0
quit -noprompt
