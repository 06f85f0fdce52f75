# scap.tcl: the smoothing capacitor Cs of the Abers rectifier (Magic Tcl).
#
# An array of equal cap_cmim units from the kit's generator (thesis 4.2.1,
# Table 4.1: Cs = 3.2 pF; cells/scap.spice holds the units).  The units sit
# on a pitch equal to their Metal5 plate, so the bottom plates (MINUS, on
# VSS) merge; TopMetal1 bars through the unit centres join the top plates
# (PLUS, on VDD).  Ports: PLUS MINUS.

namespace eval scap {}

proc scap::_defaults {} {
    return [dict create spice cells/scap.spice cols 2 bar_w 2.0 gap 0.1]
    # bar_w 2.0 um: TM1.a, TopMetal1 width 1.64 um, with margin.
    # gap 0.1 um between units: the generator leaves 0.8 um of TopMetal1
    #   clearance inside each unit's Metal5, so abutted units would sit
    #   1.6 um apart, under TM1.b (1.64 um); 0.1 um more gives 1.7 um.
}

proc scap::_check {params} {
    set p [dict merge [scap::_defaults] $params]
    set n 0
    while {![catch {lay::spice_device [dict get $p spice] XC[expr {$n + 1}]} d]} {
        if {$n == 0} {set unit $d} elseif {$d ne $unit} {
            error "scap: unit XC[expr {$n + 1}] differs from XC1"
        }
        incr n
    }
    if {$n == 0} {error "scap: no units XC1.. in [dict get $p spice]"}
    set cols [dict get $p cols]
    if {$n % $cols != 0} {error "scap: $n units do not fill $cols columns"}
    dict set p n $n
    dict set p rows [expr {$n / $cols}]
    return [dict merge $p $unit]
}

proc scap::_draw {name params} {
    set p [scap::_check $params]
    set w [dict get $p w_um]
    set cell [ccap::unit $w [dict get $p l_um]]
    lassign [lay::cell_bbox $cell] ux0 uy0 ux1 uy1
    set px [expr {$ux1 - $ux0 + [dict get $p gap]}]
    set py [expr {$uy1 - $uy0 + [dict get $p gap]}]
    set cols [dict get $p cols]
    set rows [dict get $p rows]
    set k 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            lay::place $cell c[incr k] [expr {$c * $px}] [expr {$r * $py}]
        }
    }
    # Bottom plates: one Metal5 plate under the whole array.
    lay::rect metal5 $ux0 $uy0 [expr {($cols - 1) * $px + $ux1}] [expr {($rows - 1) * $py + $uy1}]
    # Top plates: one TopMetal1 bar along each row, one down the first column.
    set b [expr {[dict get $p bar_w] / 2.0}]
    set xe [expr {($cols - 1) * $px}]
    set ye [expr {($rows - 1) * $py}]
    for {set r 0} {$r < $rows} {incr r} {
        lay::wire metal6 [dict get $p bar_w] 0 [expr {$r * $py}] $xe [expr {$r * $py}]
    }
    lay::wire metal6 [dict get $p bar_w] 0 0 0 $ye
    lay::pin PLUS metal6 [expr {-$b}] [expr {-$b}] $b $b 1
    lay::pin MINUS metal5 $ux0 [expr {-1}] [expr {$ux0 + 0.5}] 1 2
    return [list $ux0 $uy0 [expr {$xe + $ux1}] [expr {$ye + $uy1}]]
}
