# Abers leaf cells

set here [file dirname [file normalize [info script]]]
foreach f {common stage ccap scap} {source [file join $here $f.tcl]}
cd [file dirname $here]

# pick the output and the netlists that set the sizes
set out $here
if {[info exists env(ABERS_MAG_DIR)]} {set out [file normalize $env(ABERS_MAG_DIR)]}
set spice cells
if {[info exists env(ABERS_CELLS_DIR)]} {set spice [file normalize $env(ABERS_CELLS_DIR)]}

# Any error stops Magic with a non-zero exit, so `make cells` fails.
if {[catch {
    drc off
    units microns
    snap internal

    # Draw one cell into a new, empty cell of that name.
    proc draw_cell {name draw params} {
        if {[cellname list exists $name] ne "0" && [cellname list exists $name] ne ""} {
            error "cells.tcl: cell $name exists already"
        }
        lay::begin $name
        set bb [$draw $name $params]
        puts "cell $name bbox_um = $bb"
    }

    draw_cell stage_ldcf stage::_draw [list body ldcf spice $spice/stage_ldcf.spice]
    draw_cell stage_sb   stage::_draw [list body sb   spice $spice/stage_sb.spice]
    draw_cell ccap ccap::_draw [list spice $spice/ccap.spice]
    draw_cell scap scap::_draw [list spice $spice/scap.spice]

    cd $out
    writeall force
} err]} {
    puts stderr "cells.tcl: $err"
    exit 1
}
quit -noprompt
