# stage.tcl: one DDCCB stage cell of the Abers rectifier (Magic Tcl).
#
#   MN1 d=X g=Y s=LO b=LO     MP1 d=X g=Y s=HI b=BODY
#   MN2 d=Y g=X s=LO b=LO     MP2 d=Y g=X s=HI b=BODY
#   ldcf: BODY = LO           sb: BODY = HI
#
# Architecture 1.1 and 1.2; thesis "Ultra low power CMOS rectifier design
# for RF energy harvesting systems using self-body-biasing techniques",
# section 3.4 (LDCF and SB).  The PMOS pair sits in one NWell (its body);
# the NMOS pair sits in an isolated PWell on nBuLay whose NWell ring is
# tied to HI.  The body strap is the one parameter: everything else is
# drawn the same for both variants.
#
# Floor plan (y up): LO rail (Metal3) | isolated NMOS pair | X and Y links |
# PMOS pair | HI rail (Metal3).  Inside a device the source/drain fingers
# are Metal2 (the generator's), bars across them are Metal3, trunks between
# the pairs are Metal4.  Column 1 holds MN1 and MP1, column 2 MN2 and MP2.
# Ports: X Y (Metal4 trunks), LO HI (Metal3 rails), in that order.

namespace eval stage {}

# Default parameters.  Device sizes come from the schematic that
# `abers size` writes (cells/stage_<bias>.spice); the numbers below are
# the layout's own spacings, each traced to the rule that sets it.
proc stage::_defaults {} {
    return [dict create \
        body       ldcf \
        spice      cells/stage_ldcf.spice \
        well_gap   4.5 \
        iso_space  0.51 \
        ring_w     1.5 \
        ring_diff  0.6 \
        ring_cont  0.3 \
        trunk_dx   0.8 \
        rail_h     1.0 \
    ]
    # well_gap 4.5 um: NBL.c (3.20 um PWell between nBuLay of different
    #   nets) plus the 1.0 um of nBuLay that the process adds around an
    #   NWell of 3.0 um or more (layout rules 4.2, derived nBuLay) = 4.2 um;
    #   also covers NW.b1 (1.80 um) and NBL.d (2.20 um).
    # iso_space 0.51 um: nmosi.c (0.39 um NWell to Iso-PWell-Activ).
    # ring_w 1.5 um: nmosi.d (0.62 um NWell-nBuLay ring); holds a 0.6 um
    #   NWell tie at NW.e (0.24 um enclosure) with margin.
    # ring_cont 0.3 um: one column of 0.16 um contacts (Cnt.a), Activ
    #   enclosure (0.6 - 0.16) / 2 = 0.22 um >= Cnt.c 0.07 um.
    # trunk_dx 0.8 um: Metal4 trunks at +/- 0.8 um about a column's centre
    #   keep 0.48 um (> M4.b 0.21 um) from the 0.5 um body strap between
    #   the columns.
}

# Check the parameters before drawing; returns the completed dict.
proc stage::_check {params} {
    set p [dict merge [stage::_defaults] $params]
    if {[dict get $p body] ni {ldcf sb}} {
        error "stage: body must be ldcf or sb, not '[dict get $p body]'"
    }
    set mn [lay::spice_device [dict get $p spice] XMN1]
    set mp [lay::spice_device [dict get $p spice] XMP1]
    foreach {k d} [list n $mn p $mp] {
        dict set p w$k  [dict get $d w_um]
        dict set p ng$k [dict get $d ng]
        dict set p l$k  [dict get $d l_um]
    }
    if {[dict get $p ngn] != [dict get $p ngp]} {
        error "stage: the two pairs are drawn in columns and need equal finger counts"
    }
    foreach k {n p} {
        set wf [expr {[dict get $p w$k] / [dict get $p ng$k]}]
        if {$wf < 0.15} {error "stage: finger width $wf um below Act.a 0.15 um"}
        dict set p wf$k [lay::grid $wf]
    }
    return $p
}

# Generate one device of the pair with the kit's generator, with its guard
# ring (the ring is the body tie: ptap for the NMOS in the isolated PWell,
# ntap for the PMOS) and its gates joined.  Returns the cell's name.
proc stage::device {kind p} {
    set gen [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set d [sg13g2::${gen}_defaults]
    dict set d w  [dict get $p wf$kind]
    dict set d l  [dict get $p l$kind]
    dict set d nf [dict get $p ng$kind]
    dict set d guard 1
    dict set d conn_gates 1
    return [magic::gencell_makecell sg13g2::$gen {*}$d]
}

# Metal3 bar across the fingers listed in `xs` at height y, with a Via2
# on each of them (the fingers are the generator's Metal2 stripes).
proc stage::bar {xs y h} {
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    lay::rect metal3 $x0 [expr {$y - $h / 2.0}] $x1 [expr {$y + $h / 2.0}]
    foreach x $xs {
        lay::rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Finger positions of a placed device: drains, sources (x) and gates (x).
proc stage::fingers {pins xc} {
    set d {}; set s {}
    dict for {name xy} $pins {
        set x [expr {$xc + [lindex $xy 0 0]}]
        if {[string match D* $name]} {lappend d $x}
        if {[string match S* $name]} {lappend s $x}
    }
    return [list [lsort -real $d] [lsort -real $s]]
}

# The isolated PWell of the NMOS pair: nBuLay, PWell, the NWell ring and
# its NWell tie (a ring of ntap with contacts).
proc stage::iso {p x0 y0 x1 y1} {
    set r [dict get $p ring_w]
    lay::rect pwell $x0 $y0 $x1 $y1
    lay::rect dnwell [expr {$x0 - $r}] [expr {$y0 - $r}] [expr {$x1 + $r}] [expr {$y1 + $r}]
    foreach {a0 b0 a1 b1} [list \
        [expr {$x0 - $r}] [expr {$y0 - $r}] [expr {$x1 + $r}] $y0 \
        [expr {$x0 - $r}] $y1 [expr {$x1 + $r}] [expr {$y1 + $r}] \
        [expr {$x0 - $r}] $y0 $x0 $y1 \
        $x1 $y0 [expr {$x1 + $r}] $y1] {
        lay::rect nwell $a0 $b0 $a1 $b1
    }
    stage::tie_ring nsubdiff nsubdiffcont [expr {$x0 - $r / 2.0}] [expr {$y0 - $r / 2.0}] \
        [expr {$x1 + $r / 2.0}] [expr {$y1 + $r / 2.0}] $p
}

# A ring of tie diffusion with a contact strip, centred on the given
# rectangle's outline.
proc stage::tie_ring {diff cont x0 y0 x1 y1 p} {
    foreach {w type} [list [dict get $p ring_diff] $diff [dict get $p ring_cont] $cont] {
        set h [expr {$w / 2.0}]
        lay::rect $type [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y0 + $h}]
        lay::rect $type [expr {$x0 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
        lay::rect $type [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x0 + $h}] [expr {$y1 + $h}]
        lay::rect $type [expr {$x1 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
    }
}

# Draw the stage cell `name` in the current (empty) edit cell.
proc stage::_draw {name params} {
    set p [stage::_check $params]
    set wire $lay::wire_um
    set dx [dict get $p trunk_dx]

    # --- NMOS pair in column 1 (x = 0) and column 2 (x = pitch)
    set ncell [stage::device n $p]
    set pcell [stage::device p $p]
    lassign [lay::cell_bbox $ncell] -> -> nbx nby
    # The generator's guard ring lies 0.31 um inside its well (NW.c) and
    # is 0.30 um wide.  The columns share one ring side: the second device
    # sits so that its left ring side falls on the first one's right side,
    # contact on contact (two rings side by side would leave 0.14 um
    # between their contacts, under Cnt.b 0.18 um).
    set rx [expr {$nbx - 0.31}]
    set ry [expr {$nby - 0.31}]
    set pitch [lay::grid [expr {2 * $rx - 0.30}]]
    lay::place $ncell mn1 0 0
    lay::place $ncell mn2 $pitch 0
    set npins [lay::device_pins $ncell]
    set gy_n [lindex [dict get $npins G] 0 1]
    if {abs(abs([lindex [dict get $npins B] 0 1]) - ($ry - 0.15)) > 0.001} {
        error "stage: NMOS guard ring not where the layout expects it"
    }

    # --- isolated PWell around both NMOS (nmosi.b, nmosi.c, nmosi.d)
    set s [dict get $p iso_space]
    set ix0 [expr {-$rx - $s}];        set ix1 [expr {$pitch + $rx + $s}]
    set iy0 [expr {-$ry - $s}];        set iy1 [expr {$ry + $s}]
    stage::iso $p $ix0 $iy0 $ix1 $iy1
    set ring_top [expr {$iy1 + [dict get $p ring_w]}]
    set ring_bot [expr {$iy0 - [dict get $p ring_w]}]

    # --- PMOS pair above, one NWell for both (its body)
    set gap [dict get $p well_gap]
    lassign [lay::cell_bbox $pcell] -> -> pbx pby
    set yp [lay::grid [expr {$ring_top + $gap + $pby}]]
    lay::place $pcell mp1 0 $yp
    lay::place $pcell mp2 $pitch $yp
    lay::rect nwell [expr {-$pbx}] [expr {$yp - $pby}] [expr {$pitch + $pbx}] [expr {$yp + $pby}]
    set ppins [lay::device_pins $pcell]
    set gy_p [expr {$yp - [lindex [dict get $ppins G] 0 1]}]

    # --- bars: NMOS drains high, sources low; PMOS drains low, sources high
    set by_n [lay::grid [expr {[dict get $p wfn] / 4.0}]]
    set by_p [lay::grid [expr {[dict get $p wfp] / 4.0}]]
    set gxs {}
    set ng [dict get $p ngn]
    for {set k 0} {$k < $ng} {incr k} {
        lappend gxs [expr {($k - ($ng - 1) / 2.0) * 0.51}]
    }
    set nsrc {}; set psrc {}
    foreach {col xc} [list 1 0 2 $pitch] {
        lassign [stage::fingers $npins $xc] nd ns
        lassign [stage::fingers $ppins $xc] pd ps
        lappend nsrc {*}$ns
        lappend psrc {*}$ps
        stage::bar $nd $by_n $wire
        stage::bar $pd [expr {$yp - $by_p}] $wire
        set gx {}
        foreach g $gxs {lappend gx [expr {$xc + $g}]}
        stage::bar $gx $gy_n 0.2
        stage::bar $gx $gy_p 0.2
        # Trunks: drains at xc - dx, gates at xc + dx (Metal4)
        lay::wire metal4 $wire [expr {$xc - $dx}] $by_n [expr {$xc - $dx}] [expr {$yp - $by_p}]
        lay::wire metal4 $wire [expr {$xc + $dx}] $gy_n [expr {$xc + $dx}] $gy_p
        foreach y [list $by_n [expr {$yp - $by_p}]] {lay::stack [expr {$xc - $dx}] $y 3 4}
        foreach y [list $gy_n $gy_p] {
            lay::rect via3 [expr {$xc + $dx - 0.1}] [expr {$y - 0.1}] [expr {$xc + $dx + 0.1}] [expr {$y + 0.1}]
        }
    }
    stage::bar $nsrc [expr {-$by_n}] $wire
    stage::bar $psrc [expr {$yp + $by_p}] $wire

    # --- X and Y links between the columns (Metal3, in the well gap)
    set ylx [expr {$ring_top + $gap / 3.0}]
    set yly [expr {$ring_top + 2.0 * $gap / 3.0}]
    lay::wire metal3 $wire [expr {-$dx}] $ylx [expr {$pitch + $dx}] $ylx
    lay::wire metal3 $wire $dx $yly [expr {$pitch - $dx}] $yly
    foreach {x y} [list [expr {-$dx}] $ylx [expr {$pitch + $dx}] $ylx $dx $yly [expr {$pitch - $dx}] $yly] {
        lay::stack $x $y 3 4
    }

    # --- cell outline: half the well gap beyond the wells on every side
    set m [expr {$gap / 2.0}]
    set cx0 [expr {$ix0 - [dict get $p ring_w] - $m}]
    set cx1 [expr {$ix1 + [dict get $p ring_w] + $m}]
    set cy0 [expr {$ring_bot - $m}]
    set cy1 [expr {$yp + $pby + $m}]
    set rh [dict get $p rail_h]

    # --- rails and their straps: LO below, HI above (Metal3)
    lay::rect metal3 $cx0 $cy0 $cx1 [expr {$cy0 + $rh}]
    lay::rect metal3 $cx0 [expr {$cy1 - $rh}] $cx1 $cy1
    set ylo [expr {$cy0 + $rh / 2.0}]
    set yhi [expr {$cy1 - $rh / 2.0}]
    foreach x [list [expr {-$dx}] [expr {$pitch + $dx}]] {
        lay::wire metal4 $wire $x [expr {-$by_n}] $x $ylo
        lay::stack $x [expr {-$by_n}] 3 4
        lay::stack $x $ylo 3 4
        lay::wire metal4 $wire $x [expr {$yp + $by_p}] $x $yhi
        lay::stack $x [expr {$yp + $by_p}] 3 4
        lay::stack $x $yhi 3 4
    }

    # --- body ties: isolated PWell (the NMOS rings) to LO at the shared
    # ring between the columns; the isolation ring to HI on the left.
    set xm [expr {$pitch / 2.0}]
    lay::stack $xm [expr {-$by_n}] 1 4
    set xr [expr {$ix0 - [dict get $p ring_w] / 2.0}]
    lay::stack $xr 0 1 4
    lay::wire metal4 $wire $xr 0 $xr $yhi
    lay::stack $xr $yhi 3 4

    # --- the PMOS body strap, the one difference between the variants
    if {[dict get $p body] eq "ldcf"} {
        lay::stack $xm $yp 1 4
        lay::wire metal4 $wire $xm $yp $xm [expr {-$by_n}]
    } else {
        lay::stack $xm [expr {$yp + $by_p}] 1 3
    }

    # --- ports on metal: X Y LO HI
    set yl [expr {($ylx + $yly) / 2.0}]
    lay::pin X metal4 [expr {-$dx - 0.2}] [expr {$yl - 0.2}] [expr {-$dx + 0.2}] [expr {$yl + 0.2}] 1
    lay::pin Y metal4 [expr {$pitch - $dx - 0.2}] [expr {$yl - 0.2}] [expr {$pitch - $dx + 0.2}] [expr {$yl + 0.2}] 2
    lay::pin LO metal3 $cx0 $cy0 $cx1 [expr {$cy0 + $rh}] 3
    lay::pin HI metal3 $cx0 [expr {$cy1 - $rh}] $cx1 $cy1 4

    # The outline as a boundary for tiling (prBoundary).
    lay::box $cx0 $cy0 $cx1 $cy1
    property FIXED_BBOX [magic::box values]
    return [list $cx0 $cy0 $cx1 $cy1]
}
