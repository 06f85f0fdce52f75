# abers tile rect

namespace eval ::abers::tile {
    variable magicrc_path {libs.tech magic ihp-sg13g2.magicrc}
}

# Dispatch on the block, inside Magic or by launching it
proc ::abers::tile::main {args} {
    set rest [::abers::block tile $args {rect por}]
    if {[lindex $args 0] eq "por"} {
        set o [por_options $rest]
    } else {
        set o [options $rest]
    }
    if {[llength [info commands ::magic::load]]} {
        if {[dict get $o block] eq "por"} {
            draw_por $o
        } else {
            draw $o
        }
    } else {
        launch $args $o
    }
    return
}

# Parse the options of abers tile por
proc ::abers::tile::por_options {argv} {
    set o [::abers::options "abers tile por" [dict create -out [::abers::path layout] \
        -spice [::abers::path cells por.spice]] $argv]
    if {[dict get $o -out] eq ""} {
        ::abers::fail "abers tile por: -out needs a folder"
    }
    if {![file readable [dict get $o -spice]]} {
        ::abers::fail "abers tile por: no netlist [dict get $o -spice] (abers size por writes it)"
    }
    return [dict create block por cell por out [file normalize [dict get $o -out]] \
        spice [file normalize [dict get $o -spice]]]
}

# options: -stages N -bias ldcf|sb -name NAME -out DIR -cells DIR; returns
# a dict. The leaf cells are read from -cells, by default the -out folder.
proc ::abers::tile::options {argv} {
    set o [::abers::options "abers tile rect" [dict create -stages 3 -bias ldcf \
        -name rect -out [::abers::path layout] -cells ""] $argv]
    set bias [dict get $o -bias]
    if {$bias ni {ldcf sb}} {
        ::abers::fail "bias '$bias' is neither ldcf nor sb"
    }
    set out [dict get $o -out]
    if {$out eq ""} {
        ::abers::fail "abers tile rect: -out needs a folder"
    }
    set name [::abers::size::block_name [dict get $o -name] $bias]
    set cells [dict get $o -cells]
    if {$cells eq ""} {
        set cells $out
    }
    return [dict create block rect \
        stages [::abers::units::stages [dict get $o -stages]] \
        bias $bias cell $name out [file normalize $out] cells [file normalize $cells]]
}

# Find the kit's magicrc, with magic on PATH
proc ::abers::tile::rcfile {} {
    variable magicrc_path
    set kit [::abers::spice::kit]
    set rc [file join [dict get $kit pdk_root] [dict get $kit kit] {*}$magicrc_path]
    if {![file readable $rc]} {
        ::abers::fail "no Magic rc file at $rc"
    }
    if {[auto_execok magic] eq ""} {
        ::abers::fail "magic is not on PATH"
    }
    return $rc
}

# Run the same command in headless Magic with the kit's magicrc
proc ::abers::tile::launch {args o} {
    global env
    set rc [rcfile]
    set dir [::abers::build tile]
    file mkdir $dir
    set script [::abers::spit [file join $dir [dict get $o cell].tcl] [join [list \
        [list lappend auto_path [::abers::path tcl]] \
        {package require abers} \
        "if {\[catch {[list abers tile {*}$args]} msg\]} {puts stderr \"abers: \$msg\"; exit 1}" \
        {quit -noprompt}] \n]]
    set log [file join $dir [dict get $o cell].log]
    set code 0
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null >$log 2>@1} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} {
            ::abers::fail "running magic: $msg"
        }
        set code [lindex $ec 2]
    }
    set text [::abers::slurp $log]
    set errors [regexp -all -inline -line {^abers: .*$} $text]
    if {$code != 0 || [llength $errors]} {
        set why [expr {[llength $errors] ? [string range [lindex $errors 0] 7 end] : "see $log"}]
        ::abers::fail "magic exited $code: $why"
    }
    set mag [file join [dict get $o out] [dict get $o cell].mag]
    if {![file exists $mag]} {
        ::abers::fail "magic wrote no $mag (see $log)"
    }
    puts [string trim [lindex [regexp -all -inline -line {^tile .*$} $text] end]]
    return
}

# Draw the rectifier from the leaf cells inside Magic, and save it
proc ::abers::tile::draw {o} {
    set out [dict get $o out]
    set cell [dict get $o cell]
    foreach leaf [list stage_[dict get $o bias] ccap scap] {
        if {![file readable [file join [dict get $o cells] $leaf.mag]]} {
            ::abers::fail "no leaf cell [file join [dict get $o cells] $leaf.mag]; draw the leaf cells first"
        }
    }
    file mkdir $out
    foreach file {common.tcl rect.tcl} {
        uplevel #0 [list source [::abers::path layout $file]]
    }
    drc off
    magic::units microns
    snap internal
    addpath [dict get $o cells]

    # draw into a new cell of a scratch name, so that no file on the path is read
    set scratch abers_tile_[pid]
    lay::begin $scratch
    set bbox [rect::_draw $cell [dict create stages [dict get $o stages] body [dict get $o bias]]]
    cellname rename $scratch $cell
    set mag [file join $out $cell.mag]
    save $mag
    zero_stamps $mag
    lassign $bbox x0 y0 x1 y1
    puts [format "tile %s: %d stages a rail, %.2f x %.2f um, %.0f um2, %s" $cell \
        [dict get $o stages] [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
        [expr {($x1 - $x0) * ($y1 - $y0)}] [::abers::relative $mag]]
    return
}

# zero_stamps: set every timestamp of a .mag to 0, so that a rebuild of the
# same sources gives the same bytes
proc ::abers::tile::zero_stamps {mag} {
    set text [::abers::slurp $mag]
    ::abers::spit $mag [regsub -all -line {^timestamp [0-9]+$} $text {timestamp 0}]
    return
}

# Draw the POR inside Magic, and save it with every cell it holds
# The rhigh and pnpMPA come from the kit's KLayout PCells through
# layout/por_devices.py, read with "gds readonly true" so that Magic writes
# their layers back unchanged; the GDS is read from the output folder, so
# that the cells' GDS_FILE is relative to their .mag.
proc ::abers::tile::draw_por {o} {
    global env
    set out [dict get $o out]
    file mkdir $out
    foreach file {common.tcl por.tcl} {
        uplevel #0 [list source [::abers::path layout $file]]
    }
    set p [por::_check [dict create spice [dict get $o spice]]]

    # write the kit's PCells
    set python python3
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
        set python $env(PYTHON_EXE)
    }
    set gds [file join $out por_devices.gds]
    if {[catch {exec $python [::abers::path layout por_devices.py] $gds \
            [dict get $p res_w] [dict get $p res_l] [dict get $p pnp_w] [dict get $p pnp_l] 2>@1} msg]} {
        ::abers::fail "layout/por_devices.py failed: $msg"
    }
    puts $msg

    drc off
    magic::units microns
    snap internal
    set here [pwd]
    cd $out
    gds readonly true
    gds rescale false
    gds read por_devices.gds
    foreach cell {por_rhigh por_pnp} {
        if {[cellname list exists $cell] in {0 ""}} {
            cd $here
            ::abers::fail "reading por_devices.gds gave no cell $cell"
        }
    }

    # draw into a scratch name, so that no file on the path is read
    set scratch abers_tile_[pid]
    lay::begin $scratch
    lassign [por::_draw por [dict create spice [dict get $o spice]]] bbox res_area
    cellname rename $scratch por
    save por.mag
    foreach child [cellname list children por] {
        load $child
        save $child.mag
    }
    cd $here
    foreach mag [glob -directory $out *.mag] {
        zero_stamps $mag
    }
    lassign $bbox x0 y0 x1 y1
    set area [expr {($x1 - $x0) * ($y1 - $y0)}]
    puts [format "tile por: %.2f x %.2f um, %.0f um2, resistor %.0f um2 (%.1f %%), %s" \
        [expr {$x1 - $x0}] [expr {$y1 - $y0}] $area $res_area [expr {100.0 * $res_area / $area}] \
        [::abers::relative [file join $out por.mag]]]
    return
}
