# cells.tcl: draws the Abers leaf cells and writes their .mag files into
# layout/, or into $ABERS_MAG_DIR where that is set (run by `make cells`):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cells.tcl
# Sizes come from cells/*.spice, which `abers size` writes.  Magic stamps
# each .mag with the time; `make cells` sets the stamps to 0 afterwards so
# that a rebuild of unchanged sources gives the same files.

set here [file dirname [file normalize [info script]]]
foreach f {common stage ccap scap} {source [file join $here $f.tcl]}
cd [file dirname $here]
set out $here
if {[info exists env(ABERS_MAG_DIR)]} {set out [file normalize $env(ABERS_MAG_DIR)]}
# The schematics that set the sizes: cells/, or $ABERS_CELLS_DIR (tests).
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
