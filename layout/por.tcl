# Power-on reset layout (Magic Tcl)
#
# Circuit and sizes: doc/por.md and cells/por.spice, which `abers size por`
# writes; this file reads its devices from there.  The block is drawn in
# five rows, each with a routing channel below it:
#
#   P   PMOS mirror units (common centroid)
#   N1  beta-multiplier NMOS xmn1:xmn2 = 4:16 units (common centroid)
#   N2  NMOS sinks xmsn, xmd, xmh (interleaved units), the logic and the
#       fall reset's pulldowns of y and RSTN, then in NWells the
#       inverters' PMOS and xmsw, so that the detector's nanoamp node y
#       and the output stay in one channel with no spine
#   N3  the fall reset's diode stack and NMOS, then xmfp in an NWell of
#       its own on st; drawn in R's band, right of the resistor
#   R   rhigh in series segments, the pnpMPA, the two MIM capacitors and
#       the fall reset's gate capacitor xcst
#
# Every pin rises to Metal3 and runs down as a stub to its net's Metal4
# track in the channel; a net in more than one channel, or a port, has a
# Metal5 spine right of the rows that joins its tracks.  Ports VDD VSS RSTN
# are labelled on their spines.  A ring of substrate ties (VSS) closes
# the block.  Rule names are those of the SG13G2 layout rules
# ($PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_layout_rules.pdf).

namespace eval por {
    # Unit order of the matched arrays: a letter a device, "-" a dummy
    variable arrays {
        P  {{- q q q q 1 2 e f s 2 1 q q q q -} {q xmq 1 xmp1 2 xmp2 e xme f xmfs s xmsp}}
        N1 {{- b b b a b b b b a b b a b b b b a b b b -} {a xmn1 b xmn2}}
        N2 {{- h s h h s d h s h h s h -} {s xmsn d xmd h xmh}}
    }

    # Lone devices of each row, left to right in groups: a group shares one
    # body bar, and each group after the first starts a new well.  N2's
    # first group follows its array, and R's follows the special items,
    # which procs of their own draw.
    variable lone {
        N2 {{xms xmhs xmrst xmrst2 xi1n xi2n xmfy xmfr} {xi1p xi2p} {xmsw}}
        N3 {{xmfc4 xmfc3 xmfc2 xmfc1 xmfi xmfn xmfb xmfk xmfg} {xmfp}}
        R  {{xcst}}
    }
    variable special {xr xq xce xcsu}

    # Rows drawn inside the band of another row, right of its first item
    # and above the rest: the resistor makes R far taller than its pnpMPA
    # and capacitors, and N3 with its channel fits in the room above them.
    variable nested {N3 R}
}

# Default parameters, each spacing traced to its rule
proc por::_defaults {} {
    return [dict create \
        spice       cells/por.spice \
        segments    40 \
        res_pitch   2.0 \
        gap         1.5 \
        well_gap    3.0 \
        pin_zone    3.5 \
        track_w     0.4 \
        track_pitch 0.9 \
        stub_w      0.2 \
        stub_space  0.45 \
        spine_w     0.5 \
        spine_pitch 1.0 \
        spine_gap   2.0 \
        ring_margin 2.5 \
        ring_diff   0.6 \
        ring_cont   0.3 \
        via5_w      0.62 \
        pad6_w      1.64 \
        cap_drop    2.0 \
    ]
    # segments 40: 1820 um of rhigh as 40 straight bodies of 45.5 um in
    #   series; LVS merges them, and no bend is drawn.
    # res_pitch 2.0 um: body to body 1.1 um, over the 0.9 um wide PCell
    #   (EXTBlock and SalBlock 0.2 um beyond the 0.5 um body).
    # gap 1.5 um: between lone devices; room for a body stub (0.3 um) with
    #   M3.b (0.21 um) on both sides, and 0.62 um of NWell (NW.b).
    # well_gap 3.0 um: NWells of different nets, over NW.b1 (1.80 um) with
    #   room for a body stub.
    # pin_zone 3.5 um: row bottom to the first track; holds the MIM pins,
    #   which sit cap_drop below their plate.
    # track_pitch 0.9 um: 0.4 um tracks with 0.5 um via pads keep 0.4 um
    #   (M4.b 0.21 um).
    # stub_w 0.2 um: Metal3 stubs at M3.a, as wide as their via pads.
    # stub_space 0.45 um: centre to centre of two stubs, M3.b (0.21 um)
    #   plus margin; the gate and drain of a 0.6 um HV device are 0.49 um
    #   apart.
    # spine_pitch 1.0 um: 0.5 um Metal5 spines 0.5 um apart (M5.b 0.21 um).
    # ring_margin 2.5 um: the substrate ring to any NWell, over the 0.31 um
    #   of NW.e and the pSD-to-NWell spacing of the HV wells.
    # via5_w 0.62 um: Magic's TopVia1 region, TV1.a (0.42 um) plus 2 TV1.c.
    # pad6_w 1.64 um: TopMetal1 over TopVia1, TM1.a.
    # cap_drop 2.0 um: a MIM pin below its Metal5 plate; 2.6 um from the MIM
    #   for the via stack (MIM.i 0.81 um), 1.6 um from the plate (M5.f).
}

# Read the devices of the POR's netlist: a dict name -> {nets model params}
proc por::devices {file} {
    set f [open $file r]
    set text [read $f]
    close $f
    set counts {sg13_hv_nmos 4 sg13_hv_pmos 4 rhigh 3 pnpMPA 3 cap_cmim 2}
    set found [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} continue
        set name [string tolower [lindex $words 0]]
        set model ""
        foreach {m n} $counts {
            if {[lindex $words [expr {$n + 1}]] eq $m} {set model $m; break}
        }
        if {$model eq ""} {error "por: device $name in $file has a model that the layout does not draw"}
        set n [dict get $counts $model]
        set params [dict create m 1]
        foreach token [lrange $words [expr {$n + 2}] end] {
            if {![regexp {^([a-z]+)=([0-9.eE+-]+)([upf]?)$} $token -> key value unit]} {
                error "por: $name in $file has an unread parameter '$token'"
            }
            set scale [dict get {"" 1 u 1 p 1 f 1e-3} $unit]
            if {$unit eq "" && $key in {w l p}} {set scale 1e6}
            if {$unit eq "" && $key eq "a"} {set scale 1e12}
            dict set params $key [expr {double($value) * $scale}]
        }
        dict set found $name [dict create nets [lrange $words 1 $n] model $model params $params]
    }
    if {![dict size $found]} {error "por: no device in $file"}
    return $found
}

# Check the parameters and the netlist; returns the completed dict
proc por::_check {params} {
    variable arrays
    set p [dict merge [por::_defaults] $params]
    set devices [por::devices [dict get $p spice]]
    dict set p devices $devices

    # every unit of the arrays comes from its device's m
    dict for {row spec} $arrays {
        lassign $spec order legend
        foreach {letter name} $legend {
            if {![dict exists $devices $name]} {error "por: row $row draws $name, which the netlist lacks"}
            set m [dict get $devices $name params m]
            set drawn [llength [lsearch -all -exact $order $letter]]
            if {$drawn != $m} {error "por: row $row draws $drawn units of $name, the netlist has m=$m"}
        }
    }

    # every device of the netlist in exactly one row
    variable lone
    variable special
    set drawn $special
    dict for {row spec} $arrays {
        foreach {letter name} [lindex $spec 1] {lappend drawn $name}
    }
    dict for {row groups} $lone {
        lappend drawn {*}[concat {*}$groups]
    }
    por::cover $devices $drawn

    # the resistor in equal straight segments
    set res [dict get $devices xr params]
    set seg [expr {[dict get $res l] / [dict get $p segments]}]
    if {abs($seg - [lay::grid $seg]) > 1e-6} {error "por: rhigh segment $seg um is off the 0.005 um grid"}
    dict set p res_w [dict get $res w]
    dict set p res_l $seg

    # emitter sides from the area and perimeter
    set q [dict get $devices xq params]
    set half [expr {[dict get $q p] / 4.0}]
    set root [expr {$half * $half - [dict get $q a]}]
    if {$root < 0} {error "por: pnpMPA a=[dict get $q a] p=[dict get $q p] is no rectangle"}
    dict set p pnp_w [lay::grid [expr {$half - sqrt($root)}]]
    dict set p pnp_l [lay::grid [expr {$half + sqrt($root)}]]
    return $p
}

# Check that a list of drawn names holds every device exactly once
proc por::cover {devices drawn} {
    foreach name [lsort -unique $drawn] {
        if {[llength [lsearch -all -exact $drawn $name]] > 1} {
            error "por: the layout draws $name in two places"
        }
        if {![dict exists $devices $name]} {
            error "por: the layout draws $name, which the netlist lacks"
        }
    }
    foreach name [dict keys $devices] {
        if {$name ni $drawn} {error "por: $name of the netlist is in no row of the layout"}
    }
}

# Generate one MOS cell with its guard ring (the body tie)
proc por::mos {model w l} {
    set d [sg13g2::${model}_defaults]
    dict set d w $w
    dict set d l $l
    dict set d nf 1
    dict set d guard 1
    return [magic::gencell_makecell sg13g2::$model {*}$d]
}

# Build a MOS item: bbox, pins D S G (the lower gate contact), body ring
proc por::mos_item {cell name nets w l} {
    lassign $nets d g s b
    lassign [lay::cell_bbox $cell] x0 y0 x1 y1
    set pins {}
    set sd {}
    foreach {label net} [list D $d S $s] {
        set box [lay::find $cell $label]
        if {![llength $box]} {error "por: $cell has no label $label"}
        lappend pins [list $net [lindex $box 0] [lindex $box 1] 2]
        lappend sd [lindex $box 0]
    }
    set gate [lay::find $cell G]
    set body [lay::find $cell B]
    if {![llength $gate] || ![llength $body]} {error "por: $cell lacks G or B"}
    set gy [lindex $gate 1]
    lappend pins [list $g [lindex $gate 0] [expr {-$gy}] 2]
    return [dict create name $name cell $cell x0 $x0 y0 $y0 x1 $x1 y1 $y1 pins $pins \
        body [list $b [expr {[lindex $body 1] - $y0}]] gate [list $gy $l] sd [list $sd $w]]
}

# Build the items of one array row, units and dummies in their order
proc por::array_items {p row} {
    variable arrays
    lassign [dict get $arrays $row] order legend
    set devices [dict get $p devices]
    set first [dict get $legend [lindex $order 1]]
    set model [dict get $devices $first model]
    set w [dict get $devices $first params w]
    set l [dict get $devices $first params l]
    set cell [por::mos $model $w $l]
    set supply [expr {$model eq "sg13_hv_pmos" ? "vdd" : "vss"}]
    set items {}
    set k 0
    foreach letter $order {
        if {$letter eq "-"} {
            set item [por::mos_item $cell dummy$row$k [list $supply $supply $supply $supply] $w $l]
        } else {
            set name [dict get $legend $letter]
            set dev [dict get $devices $name]
            if {[dict get $dev params w] != $w || [dict get $dev params l] != $l} {
                error "por: $name is not the unit of row $row"
            }
            set item [por::mos_item $cell $name$k [dict get $dev nets] $w $l]
        }
        dict set item gap 0
        lappend items $item
        incr k
    }
    return $items
}

# Build the items of lone MOS devices
proc por::lone_items {p names} {
    set items {}
    foreach name $names {
        set dev [dict get $p devices $name]
        set cell [por::mos [dict get $dev model] [dict get $dev params w] [dict get $dev params l]]
        if {[dict get $dev params m] != 1} {error "por: lone device $name has m > 1"}
        set item [por::mos_item $cell $name [dict get $dev nets] [dict get $dev params w] [dict get $dev params l]]
        dict set item gap [dict get $p gap]
        lappend items $item
    }
    return $items
}

# Place a row of items left to right, bottoms at y; returns items with x
proc por::place_row {items x y} {
    set placed {}
    foreach item $items {
        set x [expr {$x + [dict get $item gap]}]
        set cx [lay::grid [expr {$x - [dict get $item x0]}]]
        set cy [lay::grid [expr {$y - [dict get $item y0]}]]
        if {[dict exists $item cell]} {
            lay::place [dict get $item cell] [dict get $item name] $cx $cy
        }
        dict set item cx $cx
        dict set item cy $cy
        lappend placed $item
        set x [expr {$cx + [dict get $item x1]}]
    }
    return $placed
}

# Join the body rings of consecutive items of one net with a Metal1 bar
# along their lower sides; returns the bar's pin {net x y 1}
proc por::body_bar {items p} {
    lassign [dict get [lindex $items 0] body] net dy
    set bottom [expr {[dict get [lindex $items 0] cy] + [dict get [lindex $items 0] y0]}]
    foreach item $items {
        lassign [dict get $item body] other ody
        if {$other ne $net || abs($ody - $dy) > 0.001} {
            error "por: body rings of [dict get $item name] and [dict get [lindex $items 0] name] differ"
        }
    }
    set y [expr {$bottom + $dy}]
    set last [lindex $items end]
    set x0 [expr {[dict get [lindex $items 0] cx] + [dict get [lindex $items 0] x0]}]
    set x1 [expr {[dict get $last cx] + [dict get $last x1] + [dict get $p gap] / 2.0}]
    # The ring's lower side is 0.16 um of Metal1 (M1.a); the bar matches it
    lay::rect metal1 $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
    return [list $net $x1 $y 1]
}

# Widen the generator's Metal2 of placed MOS items outwards, to M2.d
# (0.144 um2).  A gate contact's strip is l - 0.22 um wide and 0.29 um
# tall, short for a 0.6 um gate, so it grows to 0.5 um tall.  Under 0.6 um
# of width a source or drain strip is 0.2 um wide and too short, so it
# grows 0.3 um away from the gate; under 0.4 um its Metal1 grows as well.
proc por::m2_patches {items} {
    foreach item $items {
        if {![dict exists $item gate]} continue
        lassign [dict get $item gate] gy l
        set cx [dict get $item cx]
        set cy [dict get $item cy]
        set h [expr {$l / 2.0 - 0.11}]
        lay::rect metal2 [expr {$cx - $h}] [expr {$cy + $gy - 0.145}] [expr {$cx + $h}] [expr {$cy + $gy + 0.355}]
        lay::rect metal2 [expr {$cx - $h}] [expr {$cy - $gy - 0.355}] [expr {$cx + $h}] [expr {$cy - $gy + 0.145}]
        lassign [dict get $item sd] xs w
        if {$w >= 0.6} continue
        foreach x $xs {
            set side [expr {$x < 0 ? -1 : 1}]
            set inner [expr {$cx + $x - 0.1 * $side}]
            set outer [expr {$cx + $x + 0.4 * $side}]
            lay::rect metal2 [expr {min($inner, $outer)}] [expr {$cy - 0.145}] [expr {max($inner, $outer)}] [expr {$cy + 0.145}]
            if {$w >= 0.4} continue
            # Metal1 too (M1.d 0.09 um2), 0.18 um from the gate's Metal1 (M1.b)
            set inner [expr {$cx + $x - 0.07 * $side}]
            set outer [expr {$cx + $x + 0.25 * $side}]
            lay::rect metal1 [expr {min($inner, $outer)}] [expr {$cy - 0.2}] [expr {max($inner, $outer)}] [expr {$cy + 0.2}]
        }
    }
}

# Collect the absolute pins of placed items
proc por::pins_of {items} {
    set pins {}
    foreach item $items {
        foreach pin [dict get $item pins] {
            lassign $pin net dx dy level
            lappend pins [list $net [expr {[dict get $item cx] + $dx}] [expr {[dict get $item cy] + $dy}] $level]
        }
    }
    return $pins
}

# Bounding box of placed items
proc por::extent {items} {
    set xs {}; set ys {}
    foreach item $items {
        lappend xs [expr {[dict get $item cx] + [dict get $item x0]}] [expr {[dict get $item cx] + [dict get $item x1]}]
        lappend ys [expr {[dict get $item cy] + [dict get $item y0]}] [expr {[dict get $item cy] + [dict get $item y1]}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Build the resistor: segments in series, ends at the bottom
# The PCell's origin is the body's lower left; its Metal1 pads sit 0.28 um
# beyond each end of the body and span x 0.02 to 0.48 um (w 0.5 um).
proc por::resistor_item {p} {
    set n [dict get $p segments]
    if {$n % 2} {error "por: an odd segment count would leave one end at the top"}
    set pitch [dict get $p res_pitch]
    set l [dict get $p res_l]
    # Magic's box is the poly; the implants reach 0.18 um further
    lassign [lay::cell_bbox por_rhigh] x0 y0 x1 y1
    if {abs(($y1 - $y0) - ($l + 0.86)) > 0.01} {error "por: por_rhigh is not the PCell this layout expects ($x0 $y0 $x1 $y1)"}
    set x0 [expr {$x0 - 0.2}]; set x1 [expr {$x1 + 0.2}]
    set y0 [expr {$y0 - 0.18}]; set y1 [expr {$y1 + 0.18}]
    lassign [dict get $p devices xr nets] a b
    return [dict create name xr cell "" segment_bbox [list $x0 $y0 $x1 $y1] \
        x0 $x0 y0 $y0 x1 [expr {($n - 1) * $pitch + $x1}] y1 $y1 gap [dict get $p gap] \
        pins [list [list $a 0.25 -0.28 1] [list $b [expr {($n - 1) * $pitch + 0.25}] -0.28 1]]]
}

# Draw the segments of a placed resistor item and their Metal1 links
proc por::resistor_draw {item p} {
    set n [dict get $p segments]
    set pitch [dict get $p res_pitch]
    set l [dict get $p res_l]
    set cx [dict get $item cx]
    set cy [dict get $item cy]
    for {set k 0} {$k < $n} {incr k} {
        lay::place por_rhigh xr_$k [expr {$cx + $k * $pitch}] $cy
    }
    # link 0-1 at the top, 1-2 at the bottom, and so on
    for {set k 0} {$k < $n - 1} {incr k} {
        set y [expr {$k % 2 ? $cy - 0.28 : $cy + $l + 0.28}]
        lay::rect metal1 [expr {$cx + $k * $pitch + 0.02}] [expr {$y - 0.13}] \
            [expr {$cx + ($k + 1) * $pitch + 0.48}] [expr {$y + 0.13}]
    }
}

# Build the pnpMPA item: emitter pin, base and collector joined to VSS
# The PCell is centred; the emitter's Metal1 is its 2 x 10 um centre, the
# base ring's lower side spans y -5.63 to -5.38 um and the collector
# (substrate tie) ring's y -7.01 to -6.66 um.
proc por::pnp_item {p} {
    # Magic's box stops 0.07 um inside the tie ring's pSD
    lassign [lay::cell_bbox por_pnp] x0 y0 x1 y1
    if {abs(($x1 - $x0) - 7.76) > 0.01 || abs(($y1 - $y0) - 14.28) > 0.01} {
        error "por: por_pnp is not the PCell this layout expects ($x0 $y0 $x1 $y1)"
    }
    set x0 [expr {$x0 - 0.07}]; set x1 [expr {$x1 + 0.07}]
    set y0 [expr {$y0 - 0.07}]; set y1 [expr {$y1 + 0.07}]
    lassign [dict get $p devices xq nets] c b e
    if {$c ne $b} {error "por: the layout joins the pnp's base to its collector, the netlist does not"}
    return [dict create name xq cell por_pnp x0 $x0 y0 $y0 x1 $x1 y1 $y1 gap [dict get $p gap] \
        pins [list [list $e 0 -3.5 1] [list $c 1.85 -6.05 1]]]
}

# Join the pnp's base ring to its collector ring
proc por::pnp_draw {item} {
    set cx [dict get $item cx]
    set cy [dict get $item cy]
    lay::rect metal1 [expr {$cx + 1.5}] [expr {$cy - 6.9}] [expr {$cx + 2.2}] [expr {$cy - 5.45}]
}

# Build a MIM item: top plate (TopMetal1) and bottom plate (Metal5) pins
# below the plate
proc por::cap_item {p name} {
    set dev [dict get $p devices $name]
    set w [dict get $dev params w]
    set l [dict get $dev params l]
    set d [sg13g2::cap_cmim_defaults]
    dict set d w $w
    dict set d l $l
    set cell [magic::gencell_makecell sg13g2::cap_cmim {*}$d]
    lassign [lay::cell_bbox $cell] x0 y0 x1 y1
    lassign [dict get $dev nets] top bottom
    set y [expr {$y0 - [dict get $p cap_drop]}]
    return [dict create name $name cell $cell x0 $x0 y0 $y0 x1 $x1 y1 $y1 gap [dict get $p gap] \
        w $w l $l pins [list [list $top 0 $y 5] [list $bottom [expr {$x1 - 0.5}] $y 5]]]
}

# Draw a MIM's plate links: TopMetal1 down to a TopVia1, and a Metal5 tab
proc por::cap_draw {item p} {
    set cx [dict get $item cx]
    set cy [dict get $item cy]
    set y [expr {$cy + [dict get $item y0] - [dict get $p cap_drop]}]

    # top plate: TopMetal1 over the MIM less 0.2 um (TV1.d), then down
    set hx [expr {[dict get $item w] / 2.0 - 0.2}]
    set hy [expr {[dict get $item l] / 2.0 - 0.2}]
    lay::rect metal6 [expr {$cx - $hx}] [expr {$cy - $hy}] [expr {$cx + $hx}] [expr {$cy + $hy}]
    set t [expr {[dict get $p pad6_w] / 2.0}]
    set v [expr {[dict get $p via5_w] / 2.0}]
    lay::rect metal6 [expr {$cx - $t}] [expr {$y - $t}] [expr {$cx + $t}] $cy
    lay::rect via5 [expr {$cx - $v}] [expr {$y - $v}] [expr {$cx + $v}] [expr {$y + $v}]
    lay::rect metal5 [expr {$cx - $v - 0.1}] [expr {$y - $v - 0.1}] [expr {$cx + $v + 0.1}] [expr {$y + $v + 0.1}]

    # bottom plate: a Metal5 tab from the plate's lower edge
    set xt [expr {$cx + [dict get $item x1] - 0.5}]
    lay::wire metal5 0.5 $xt [expr {$cy + [dict get $item y0] + 0.25}] $xt $y
}

# Draw vias from one metal level to another with narrow pads
# Magic cuts a 0.19 um via out of the 0.20 um region (layout/common.tcl).
# A pad is 0.20 um wide, 0.005 um beyond the cut (V2.c, V3.c), and 0.29 um
# tall, 0.05 um beyond it (Vn.c1).  Each pad merges with a device's
# Metal2, a stub or a track, so the area rules see the larger shape.  Not
# for Via1, whose Metal1 enclosure V1.c is 0.01 um.
proc por::vias {x y from to} {
    set lo [expr {min($from, $to)}]
    set hi [expr {max($from, $to)}]
    for {set m $lo} {$m <= $hi} {incr m} {
        lay::rect metal$m [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        lay::rect via$m [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Route one row's pins to its channel; returns the tracks {net y x0 x1}
proc por::channel {row pins top p spines} {
    set tw [dict get $p track_w]
    set pitch [dict get $p track_pitch]

    # refuse two stubs of different nets too close
    set sorted [lsort -real -index 1 $pins]
    for {set k 1} {$k < [llength $sorted]} {incr k} {
        lassign [lindex $sorted [expr {$k - 1}]] n0 x0
        lassign [lindex $sorted $k] n1 x1
        if {$x1 - $x0 < [dict get $p stub_space] && !($n0 eq $n1 && $x1 == $x0)} {
            error "por: row $row: stubs of $n0 and $n1 at x $x0 and $x1 are too close"
        }
    }

    # one track a net, in the order of first appearance
    # RSTN takes the lowest track with VSS beside it: it floats at a rail
    # under the threshold, where wiring that couples it to nets that rise
    # with VDD lifted it over half the rail (doc/por.md, Layout).
    set nets {}
    foreach pin $sorted {
        set net [lindex $pin 0]
        if {$net ni $nets} {lappend nets $net}
    }
    foreach net {vss rstn} {
        set at [lsearch -exact $nets $net]
        if {$at >= 0} {set nets [linsert [lreplace $nets $at $at] end $net]}
    }
    set tracks {}
    set k 0
    foreach net $nets {
        set y [lay::grid [expr {$top - ($k + 0.5) * $pitch}]]
        set xs {}
        foreach pin $pins {
            lassign $pin n x py level
            if {$n ne $net} continue
            lappend xs $x
            switch -- $level {
                1 - 5   {lay::stack $x $py [expr {min($level, 3)}] [expr {max($level, 3)}]}
                2       {por::vias $x $py 2 3}
            }
            lay::wire metal3 [dict get $p stub_w] $x $py $x $y
            por::vias $x $y 3 4
        }
        if {[dict exists $spines $net]} {
            lappend xs [dict get $spines $net]
            lay::stack [dict get $spines $net] $y 4 5
        }
        lay::wire metal4 $tw [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
        lappend tracks [list $net $y]
        incr k
    }
    return $tracks
}

# Draw a ring of substrate ties centred on a rectangle's outline
proc por::tie_ring {x0 y0 x1 y1 p} {
    foreach {w type} [list [dict get $p ring_diff] psubdiff [dict get $p ring_cont] psubdiffcont] {
        set h [expr {$w / 2.0}]
        lay::rect $type [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y0 + $h}]
        lay::rect $type [expr {$x0 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
        lay::rect $type [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x0 + $h}] [expr {$y1 + $h}]
        lay::rect $type [expr {$x1 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
    }
}

# Draw the POR in the current (empty) edit cell; the device GDS of
# layout/por_devices.py must be read already
proc por::_draw {name params} {
    set p [por::_check $params]
    set gap [dict get $p gap]

    # build the rows, each a list of groups; a group's MOS share one body
    # bar, and a new group starts a new well (well_gap)
    variable lone
    set rows [dict create]
    dict set rows P [list [por::array_items $p P]]
    dict set rows N1 [list [por::array_items $p N1]]
    dict set rows N2 [list [por::array_items $p N2]]
    dict set rows N3 {}
    dict set rows R [list [list [por::resistor_item $p] [por::pnp_item $p] \
        [por::cap_item $p xce] [por::cap_item $p xcsu]]]

    # a row's first lone group joins its array or its special items
    dict for {row groups} $lone {
        set built [dict get $rows $row]
        set first [llength $built]
        foreach names $groups {
            set items [por::lone_items $p $names]
            if {$first} {
                lset built 0 [concat [lindex $built 0] $items]
                set first 0
            } else {
                lappend built $items
            }
        }
        dict set rows $row $built
    }
    dict for {row groups} $rows {
        for {set k 1} {$k < [llength $groups]} {incr k} {
            lset groups $k 0 [dict replace [lindex $groups $k 0] gap [dict get $p well_gap]]
        }
        dict set rows $row $groups
    }

    # count each row's nets, for the channel heights
    set nets_in [dict create]
    dict for {row groups} $rows {
        set nets {}
        foreach item [concat {*}$groups] {
            foreach pin [dict get $item pins] {lappend nets [lindex $pin 0]}
            if {[dict exists $item body]} {lappend nets [lindex [dict get $item body] 0]}
        }
        dict set nets_in $row [lsort -unique $nets]
    }

    # give a spine to every net in two channels or more, and to the ports
    set count [dict create]
    dict for {row nets} $nets_in {
        foreach net $nets {dict incr count $net}
    }
    set spined {}
    dict for {net n} $count {
        if {$n > 1 || $net in {vdd vss rstn}} {lappend spined $net}
    }
    # RSTN's spine is the last, beside that of VSS (see por::channel)
    set spined [lsort $spined]
    foreach net {vdd vss rstn} {
        set at [lsearch -exact $spined $net]
        set spined [linsert [lreplace $spined $at $at] end $net]
    }

    # stack rows upwards from the bottom channel
    variable nested
    set pitch [dict get $p track_pitch]
    set zone [dict get $p pin_zone]
    set y 0.0
    set placed [dict create]
    set channels [dict create]
    foreach row {R N3 N2 N1 P} {
        set x 0

        # start a nested row beside its host's first item, over the rest
        if {[dict exists $nested $row]} {
            set hosted [concat {*}[dict get $placed [dict get $nested $row]]]
            lassign [por::extent [lrange $hosted 0 0]] -> -> x
            lassign [por::extent [lrange $hosted 1 end]] -> -> -> low
            set y [lay::grid [expr {$low + $zone}]]
        }

        set top [expr {$y + [llength [dict get $nets_in $row]] * $pitch}]
        dict set channels $row [list $y $top]
        set y [lay::grid [expr {$top + $zone}]]
        set placed_groups {}
        foreach group [dict get $rows $row] {
            set items [por::place_row $group $x $y]
            lappend placed_groups $items
            lassign [por::extent $items] -> -> x
        }
        dict set placed $row $placed_groups
        lassign [por::extent [concat {*}[concat {*}[dict values $placed]]]] -> -> -> ytop
        set y [lay::grid [expr {$ytop + $zone}]]
    }
    set ytop [expr {$y - $zone}]

    # spines right of every row
    set xmax 0
    dict for {row groups} $placed {
        lassign [por::extent [concat {*}$groups]] -> -> x1
        set xmax [expr {max($xmax, $x1)}]
    }
    set spines [dict create]
    set k 0
    foreach net $spined {
        dict set spines $net [lay::grid [expr {$xmax + [dict get $p spine_gap] + $gap + $k * [dict get $p spine_pitch]}]]
        incr k
    }

    # draw the special items, body bars and channels
    set tracks {}
    foreach row {R N3 N2 N1 P} {
        set groups [dict get $placed $row]
        set pins [por::pins_of [concat {*}$groups]]
        foreach item [concat {*}$groups] {
            switch -- [dict get $item name] {
                xr          {por::resistor_draw $item $p}
                xq          {por::pnp_draw $item}
                xce - xcsu  {por::cap_draw $item $p}
            }
        }
        foreach group $groups {
            set mos [lmap item $group {expr {[dict exists $item body] ? $item : [continue]}}]
            if {[llength $mos]} {
                por::m2_patches $mos
                lappend pins [por::body_bar $mos $p]
            }
        }
        lassign [dict get $channels $row] -> top
        lappend tracks {*}[por::channel $row $pins $top $p $spines]
    }

    # spines from their lowest track to their highest, ports to the top
    set ring_y0 [expr {-[dict get $p ring_margin]}]
    set ring_y1 [expr {$ytop + [dict get $p ring_margin]}]
    set sw [dict get $p spine_w]
    dict for {net x} $spines {
        set ys [lmap t $tracks {expr {[lindex $t 0] eq $net ? [lindex $t 1] : [continue]}}]
        if {$net in {vdd vss rstn}} {lappend ys [expr {$ytop - 1.0}]}
        if {$net eq "vss"} {lappend ys $ring_y0}
        lay::wire metal5 $sw $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
    }

    # substrate ring around the block, tied to the VSS spine
    set ring_x1 [expr {[lindex [dict values $spines] end] + [dict get $p ring_margin]}]
    set ring_x0 [expr {-[dict get $p ring_margin]}]
    por::tie_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1 $p
    lay::stack [dict get $spines vss] $ring_y0 1 5

    # ports on the spines: VDD VSS RSTN
    set index 1
    foreach {port net} {VDD vdd VSS vss RSTN rstn} {
        set x [dict get $spines $net]
        lay::pin $port metal5 [expr {$x - $sw / 2.0}] [expr {$ytop - 2.0}] [expr {$x + $sw / 2.0}] [expr {$ytop - 1.0}] $index
        incr index
    }

    # outline: the ring's outer edge
    set h [expr {[dict get $p ring_diff] / 2.0}]
    set bbox [list [expr {$ring_x0 - $h}] [expr {$ring_y0 - $h}] [expr {$ring_x1 + $h}] [expr {$ring_y1 + $h}]]
    lay::box {*}$bbox
    property FIXED_BBOX [magic::box values]

    # resistor share of the area
    lassign [por::extent [list [lindex [dict get $placed R] 0 0]]] rx0 ry0 rx1 ry1
    dict set p res_area [expr {($rx1 - $rx0) * ($ry1 - $ry0)}]
    return [list $bbox [dict get $p res_area]]
}
