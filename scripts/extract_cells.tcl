# Standard-cell extraction for the circuit runs

# Read the cell list and the kit's layout folder
set cells $::env(EXTRACT_CELLS)
set library $::env(EXTRACT_LIBRARY)
if {[llength $cells] == 0} {
    puts stderr "extract_cells: no cells named"
    quit -noprompt
}

# Extract each cell from a local copy, because Magic writes its .ext file beside the layout
foreach cell $cells {
    file copy -force [file join $library $cell.mag] $cell.mag
    load $cell
    extract do local
    extract do capacitance
    extract all
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice scale off
    ext2spice subcircuit top on
    ext2spice -o $cell.spice
    puts "extract_cells: $cell.spice written"
}
quit -noprompt
