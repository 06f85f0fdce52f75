# common.tcl: drawing helpers shared by the Abers leaf cells (Magic Tcl).
# Every coordinate is in microns; Magic's internal grid is 0.005 um
# (the kit's "grid" of 0.005 um in sg13g2_tech_default.json).
# Rule names (NW.b1, V2.c1 ...) are those of the SG13G2 layout rules,
# $PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_layout_rules.pdf.

namespace eval lay {
    # Via cut regions: Magic cuts a 0.19 um square (Vn.a) out of a 0.20 um
    # region (cifout "squares-grid 5 190 220"); Cont is 0.16 um (Cnt.a).
    variable via_um 0.20
    # Wire width for straps and trunks on Metal3/Metal4.
    variable wire_um 0.50
    # The cell being drawn: helpers that look into another cell load it
    # and come back here.
    variable top ""
}

# Start drawing a new, empty cell.
proc lay::begin {name} {
    variable top
    load $name -silent
    set top $name
}

# Set Magic's box in microns.
proc lay::box {x0 y0 x1 y1} {
    magic::box values ${x0}um ${y0}um ${x1}um ${y1}um
}

# Paint one layer over a rectangle.
proc lay::rect {layer x0 y0 x1 y1} {
    lay::box $x0 $y0 $x1 $y1
    paint $layer
}

# A wire of width w from (x0,y0) to (x1,y1); horizontal or vertical only.
proc lay::wire {layer w x0 y0 x1 y1} {
    set h [expr {$w / 2.0}]
    if {$x0 == $x1} {
        lay::rect $layer [expr {$x0 - $h}] [expr {min($y0,$y1) - $h}] \
                         [expr {$x0 + $h}] [expr {max($y0,$y1) + $h}]
    } elseif {$y0 == $y1} {
        lay::rect $layer [expr {min($x0,$x1) - $h}] [expr {$y0 - $h}] \
                         [expr {max($x0,$x1) + $h}] [expr {$y0 + $h}]
    } else {
        error "lay::wire: only horizontal or vertical wires ($x0,$y0 $x1,$y1)"
    }
}

# A stack of vias centred on (x,y) from metal level `from` up to `to`
# (1 = Metal1 ... 5 = Metal5), with a metal pad on every level it touches.
# The pad is 0.30 um wide and 0.50 um tall: 0.05 um beyond the via on the
# narrow sides (Vn.c1), 0.15 um on the long ones, and 0.15 um2 of metal,
# above the 0.144 um2 of M2.d to M5.d.
proc lay::stack {x y from to} {
    variable via_um
    set v [expr {$via_um / 2.0}]
    for {set m $from} {$m <= $to} {incr m} {
        lay::rect metal$m [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    for {set m $from} {$m < $to} {incr m} {
        lay::rect via$m [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    }
}

# Place a cell with its origin at (x,y); the instance gets the name `inst`.
proc lay::place {cell inst x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $inst
}

# Bounding box of a cell in microns, about its own origin.
proc lay::cell_bbox {cell} {
    load $cell
    select top cell
    set bb [magic::box values]
    load $lay::top
    return $bb
}

# A port label on metal over a rectangle; ports are numbered in call order.
proc lay::pin {name layer x0 y0 x1 y1 index} {
    lay::box $x0 $y0 $x1 $y1
    magic::label $name FreeSans 0.5 0 0 0 c $layer
    magic::port $name make $index
}

# Read the parameters of one device line (XNAME ... w= l= ng=) from a
# cells/*.spice file, so that the layout draws the sizes that the
# schematic holds.  Returns a dict with w_um, l_um, ng (w is the total).
proc lay::spice_device {file inst} {
    set f [open $file r]
    set text [read $f]
    close $f
    # Split on blanks, not as a Tcl list, because a comment may hold one quote
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [lindex $words 0]] ne [string toupper $inst]} continue
        set d [dict create ng 1]
        foreach tok [lrange $words 1 end] {
            if {[regexp {^(w|l|ng)=([0-9.eE+-]+)(u?)$} $tok -> k v u]} {
                if {$u eq "u"} {set v [expr {$v * 1.0}]} elseif {$k ne "ng"} {set v [expr {$v * 1e6}]}
                dict set d [expr {$k eq "ng" ? "ng" : "${k}_um"}] $v
            }
        }
        foreach k {w_um l_um} {
            if {![dict exists $d $k]} {error "lay::spice_device: $inst in $file has no $k"}
        }
        return $d
    }
    error "lay::spice_device: no device $inst in $file"
}

# Round to Magic's 0.005 um grid.
proc lay::grid {x} {
    return [expr {round($x / 0.005) * 0.005}]
}

# Find a label of a cell: its box about the cell's origin, or {} when the
# cell has none. "goto" leaves the box alone for a missing label, so the box
# is parked far away first.
proc lay::find {cell name} {
    load $cell
    lay::box 9999 9999 9999 9999
    goto $name
    set b [magic::box values]
    load $lay::top
    if {[lindex $b 0] == 9999} {
        return {}
    }
    return $b
}

# Positions of a generated device's pin labels (D0, S1, G, B ...) about its
# own origin, in microns: a dict name -> list of {x y}.  Read with "goto",
# so that the layout follows the generator instead of copying its numbers.
proc lay::device_pins {cell} {
    set pins [dict create]
    # The generator labels the diffusions of finger k as D<k> and S<k>
    set names {G B}
    for {set k 0} {$k <= 64} {incr k} {
        lappend names D$k S$k
    }
    foreach name $names {
        set b [lay::find $cell $name]
        if {![llength $b]} continue
        lassign $b x0 y0 x1 y1
        dict lappend pins $name [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
    }
    return $pins
}
