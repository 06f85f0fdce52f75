# Rectifier block

namespace eval rect {}

# Default parameters, each spacing traced to its rule
proc rect::_defaults {} {
    return [dict create \
        stages     3 \
        body       ldcf \
        cap_gap    3.0 \
        trunk_w    1.5 \
        trunk_gap  1.0 \
        feed_w     4.0 \
        tm_w       2.0 \
        via5_w     0.62 \
        pad6_w     1.64 \
        cs_gap     5.0 \
        x_dy       -2.5 \
        y_dy       2.5 \
    ]
    # cap_gap 3.0 um: the Metal3 VSS trunk (trunk_gap + trunk_w) fits between
    #   a stage and the Metal5 plates of its Cc column, which are over 10 um
    #   wide and so keep 0.6 um from other Metal5 (M5.f).
    # trunk_gap 1.0 um: Metal3 trunk to the stage rails, above M3.b (0.21 um)
    #   and the wide-metal spacing of M3.e (0.24 um).
    # feed_w 4.0 um: RFP and RFN spines on Metal5, about 44 squares over a
    #   three-stage column.
    # tm_w 2.0 um: TopMetal1 links from X and Y to the Cc top plates (TM1.a
    #   1.64 um).
    # via5_w 0.62 um: Magic's TopVia1 region, TV1.a (0.42 um) plus 2 TV1.c.
    # pad6_w 1.64 um: TopMetal1 over TopVia1, TM1.a; it covers the via by
    #   0.51 um (TV1.d - TV1.c is 0.32 um).
    # cs_gap 5.0 um: column top to the Cs array; the VDD and VSS stacks in it
    #   keep 0.81 um from the MIM (MIM.i) and 0.6 um from the Cs plate (M5.f).
    # x_dy, y_dy: the X and Y taps sit 2.5 um below and above the stage's
    #   port labels, 5 um apart, so that their TopMetal1 pads keep TM1.b.
}

# Check the parameters; returns the completed dict
proc rect::_check {params} {
    set p [dict merge [rect::_defaults] $params]
    set stages [dict get $p stages]
    if {![string is integer -strict $stages] || $stages < 1 || $stages > 8} {
        error "rect: stages '$stages' is not a whole number from 1 to 8"
    }
    if {[dict get $p body] ni {ldcf sb}} {
        error "rect: body must be ldcf or sb, not '[dict get $p body]'"
    }
    dict set p stage stage_[dict get $p body]
    return $p
}

# Find a label of a cell, about the cell's origin
proc rect::label {cell name} {
    set b [lay::find $cell $name]
    if {![llength $b]} {
        error "rect: cell $cell has no label $name"
    }
    return $b
}

# Tap a Metal4 trunk up to a TopMetal1 pad; dir -1 puts the TopVia1 left
proc rect::tap6 {p x y dir} {
    set v [expr {[dict get $p via5_w] / 2.0}]
    set h [expr {[dict get $p pad6_w] / 2.0}]
    set xv [expr {$x + $dir * 1.0}]
    lay::stack $x $y 4 5
    lay::rect metal5 [expr {min($x, $xv) - $v}] [expr {$y - $v}] [expr {max($x, $xv) + $v}] [expr {$y + $v}]
    lay::rect via5 [expr {$xv - $v}] [expr {$y - $v}] [expr {$xv + $v}] [expr {$y + $v}]
    lay::rect metal6 [expr {$xv - $h}] [expr {$y - $h}] [expr {$xv + $h}] [expr {$y + $h}]
    return $xv
}

# Draw the block in the current (empty) edit cell
proc rect::_draw {name params} {
    set p [rect::_check $params]
    set stage [dict get $p stage]
    set cells [expr {2 * [dict get $p stages]}]

    # read the leaf cells
    lassign [lay::cell_bbox $stage] sx0 sy0 sx1 sy1
    lassign [lay::cell_bbox ccap] cx0 cy0 cx1 cy1
    lassign [lay::cell_bbox scap] qx0 qy0 qx1 qy1
    lassign [rect::label $stage X] a0 b0 a1 b1
    set xx [expr {($a0 + $a1) / 2.0}]
    set xy [expr {($b0 + $b1) / 2.0}]
    lassign [rect::label $stage Y] a0 b0 a1 b1
    set yx [expr {($a0 + $a1) / 2.0}]
    set yy [expr {($b0 + $b1) / 2.0}]
    lassign [rect::label $stage LO] a0 rail_lo0 a1 rail_lo1
    lassign [rect::label $stage HI] a0 rail_hi0 a1 rail_hi1
    set sh [expr {$sy1 - $sy0}]
    set top [expr {$cells * $sh}]

    # place the stages, S1 at the bottom on VSS
    for {set i 1} {$i <= $cells} {incr i} {
        lay::place $stage S$i 0 [expr {($i - 1) * $sh - $sy0}]
    }

    # place the Cc columns: X caps left, Y caps right
    set gap [dict get $p cap_gap]
    set ccl [expr {$sx0 - $gap - $cx1}]
    set ccr [expr {$sx1 + $gap - $cx0}]
    set tm [dict get $p tm_w]
    set ylow 1e9
    set yhigh -1e9
    for {set i 1} {$i <= $cells} {incr i} {
        set base [expr {($i - 1) * $sh - $sy0}]
        set ytx [expr {$base + $xy + [dict get $p x_dy]}]
        set yty [expr {$base + $yy + [dict get $p y_dy]}]
        lay::place ccap CX$i $ccl $ytx
        lay::place ccap CY$i $ccr $yty
        set ylow [expr {min($ylow, $ytx + $cy0, $yty + $cy0)}]
        set yhigh [expr {max($yhigh, $ytx + $cy1, $yty + $cy1)}]

        # link X and Y to the top plates on TopMetal1
        set xv [rect::tap6 $p $xx $ytx -1]
        lay::wire metal6 $tm $ccl $ytx $xv $ytx
        set xv [rect::tap6 $p $yx $yty 1]
        lay::wire metal6 $tm $xv $yty $ccr $yty
    }

    # join the bottom plates into RFP and RFN on Metal5
    set fw [dict get $p feed_w]
    set fl [expr {$ccl + $cx0}]
    set fr [expr {$ccr + $cx1}]
    lay::rect metal5 [expr {$fl - $fw}] $ylow [expr {$fl + 0.5}] $yhigh
    lay::rect metal5 [expr {$fr - 0.5}] $ylow [expr {$fr + $fw}] $yhigh

    # run VSS up the left side on Metal3, joined to the S1 LO rail
    set tw [dict get $p trunk_w]
    set tx1 [expr {$sx0 - [dict get $p trunk_gap]}]
    set tx0 [expr {$tx1 - $tw}]
    set cs_bottom [expr {$top + [dict get $p cs_gap]}]
    set yv [expr {$top + [dict get $p cs_gap] / 2.0}]
    lay::rect metal3 $tx0 0 $tx1 [expr {$yv + 0.25}]
    lay::rect metal3 $tx0 [expr {$rail_lo0 - $sy0}] [expr {$sx0 + 0.5}] [expr {$rail_lo1 - $sy0}]

    # tie the substrate to VSS under the trunk
    set xt [expr {($tx0 + $tx1) / 2.0}]
    lay::rect psubdiff [expr {$xt - 0.3}] 1.5 [expr {$xt + 0.3}] [expr {$top - 1.5}]
    lay::rect psubdiffcont [expr {$xt - 0.15}] 1.65 [expr {$xt + 0.15}] [expr {$top - 1.65}]
    for {set y 3.0} {$y < $top - 2.0} {set y [expr {$y + 10.0}]} {
        lay::stack $xt $y 1 3
    }

    # place Cs above the column, centred on it
    set xs [expr {($sx0 + $sx1) / 2.0 - ($qx0 + $qx1) / 2.0}]
    set ys [expr {$cs_bottom - $qy0}]
    lay::place scap CS $xs $ys

    # join the Cs bottom plate to the VSS trunk
    lay::stack $xt $yv 3 5
    lay::rect metal5 [expr {$xt - 0.5}] [expr {$yv - 0.25}] [expr {$xt + 0.5}] [expr {$cs_bottom + 1.0}]

    # join the Cs top plate to the VDD rail of the last stage
    set xd [expr {$sx1 - 2.0}]
    set yrail [expr {$top - $sy1 + ($rail_hi0 + $rail_hi1) / 2.0}]
    lay::stack $xd $yrail 3 4
    lay::wire metal4 0.5 $xd $yrail $xd $yv
    set xv [rect::tap6 $p $xd $yv 1]
    lay::wire metal6 $tm $xv $yv $xv $ys

    # label the ports on metal: RFP RFN VDD VMID VSS
    set yl [expr {$ylow + 1.0}]
    lay::pin RFP metal5 [expr {$fl - $fw}] $ylow [expr {$fl - $fw + 1.0}] $yl 1
    lay::pin RFN metal5 [expr {$fr + $fw - 1.0}] $ylow [expr {$fr + $fw}] $yl 2
    set yh0 [expr {$top - $sy1 + $rail_hi0}]
    set yh1 [expr {$top - $sy1 + $rail_hi1}]
    lay::rect metal3 [expr {$sx1 - 1.0}] $yh0 $sx1 $yh1
    lay::pin VDD metal3 [expr {$sx1 - 1.0}] $yh0 $sx1 $yh1 3
    set ym [expr {[dict get $p stages] * $sh}]
    lay::rect metal3 [expr {$sx1 - 1.0}] [expr {$ym - 0.5}] $sx1 [expr {$ym + 0.5}]
    lay::pin VMID metal3 [expr {$sx1 - 1.0}] [expr {$ym - 0.5}] $sx1 [expr {$ym + 0.5}] 4
    lay::pin VSS metal3 $tx0 0 $tx1 1.0 5

    # set the outline
    set bx0 [expr {$fl - $fw}]
    set bx1 [expr {$fr + $fw}]
    set by0 [expr {min(0.0, $ylow)}]
    set by1 [expr {$ys + $qy1}]
    lay::box $bx0 $by0 $bx1 $by1
    property FIXED_BBOX [magic::box values]
    return [list $bx0 $by0 $bx1 $by1]
}
