# ccap.tcl: one coupling capacitor Cc of the Abers rectifier (Magic Tcl).
#
# A single cap_cmim from the kit's generator.  Architecture 1.2: the bottom
# plate (Metal5, MINUS) goes to the RF feed, the top plate (TopMetal1 over
# TopVia1, PLUS) to the stage's X or Y node, so that the larger plate
# parasitic loads the driven side.  Size from cells/ccap.spice (thesis
# 4.2.1, Table 4.1: Cc = 600 fF).  Ports: PLUS MINUS.

namespace eval ccap {}

proc ccap::_defaults {} {
    return [dict create spice cells/ccap.spice inst XC1]
}

proc ccap::_check {params} {
    set p [dict merge [ccap::_defaults] $params]
    set d [lay::spice_device [dict get $p spice] [dict get $p inst]]
    foreach k {w_um l_um} {
        # Mim.a: minimum MIM width 1.14 um; Mim.g: largest MIM 5625 um2.
        if {[dict get $d $k] < 1.14} {error "ccap: $k [dict get $d $k] below Mim.a 1.14 um"}
    }
    if {[dict get $d w_um] * [dict get $d l_um] > 5625} {error "ccap: MIM over Mim.g 5625 um2"}
    return [dict merge $p $d]
}

# One unit cap cell from the generator; returns its name.
proc ccap::unit {w l} {
    set d [sg13g2::cap_cmim_defaults]
    dict set d w $w
    dict set d l $l
    return [magic::gencell_makecell sg13g2::cap_cmim {*}$d]
}

proc ccap::_draw {name params} {
    set p [ccap::_check $params]
    set cell [ccap::unit [dict get $p w_um] [dict get $p l_um]]
    lay::place $cell c1 0 0
    lassign [lay::cell_bbox $cell] x0 y0 x1 y1
    # The generator's top plate: the MIM less its 0.6 um Metal5 margin
    # (Mim.c) and the 0.2 um ring of MIM outside TopVia1 (TV1.d).
    set h [expr {[dict get $p w_um] / 2.0 - 0.2}]
    lay::rect metal6 [expr {-$h}] [expr {-$h}] $h $h
    lay::pin PLUS metal6 -1 -1 1 1 1
    lay::pin MINUS metal5 $x0 -1 [expr {$x0 + 0.5}] 1 2
    return [list $x0 $y0 $x1 $y1]
}
