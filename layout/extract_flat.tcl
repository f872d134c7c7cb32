# ---------------------------------------------------------------------------
# extract_flat.tcl   flat Magic extraction of one drawn cell, devices only
# ---------------------------------------------------------------------------

# Run from the project root with the kit's magicrc, after make layout:
#   CELL=ith_dac FOLDER=DIR magic -dnull -noconsole -rcfile RC layout/extract_flat.tcl
# Reads build/layout/CELL.gds and writes DIR/CELL.spice without
# parasitics. The ports are set by layout/ith_dac_lvs.py from the labels.

crashbackups stop
drc off

set cell   $::env(CELL)
set folder [file normalize $::env(FOLDER)]

if {[catch {
    gds read [file normalize build/layout/$cell.gds]
    if {[cellname list exists $cell] eq 0} { error "no cell $cell in build/layout/$cell.gds" }
    load $cell
    select top cell
    expand
    cd $folder
    extract no all
    extract do local
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice -o $cell.spice
    if {![file exists $cell.spice]} { error "ext2spice wrote no $cell.spice" }
} problem]} {
    puts "extract_flat: $problem"
    exit 1
}
puts "extract_flat: wrote $folder/$cell.spice"
quit -noprompt
