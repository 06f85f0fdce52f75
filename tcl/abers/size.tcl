# size.tcl: abers size rect
#
# Thesis "Ultra low power CMOS rectifier design for RF energy harvesting
# systems using self-body-biasing techniques": eq. 2.21 (C_in of one cell, two
# devices on and two off), eq. 2.22 (on = 2/3 Cox W L, off = Cox W L_diff),
# section 2.6 (Cc above the node's parasitic capacitance) and section 4.2.1,
# Table 4.1 (the starting sizes).
#
# Figure names of build/size/report (a corner prefixes the per-corner ones):
#   cin_cell_ff       eq. 2.21, each Cgs = cgs + cgsol of the op, because the
#                     PSP op's cgs holds no overlap
#   cin_cell_hand_ff  eq. 2.21 with eq. 2.22 as written (drawn L, Cox from
#                     the model's t_ox, L_diff = the model's LOV)
#   cin_input_ff      between RFP and RFN, each cell through its own two Cc
#                     in series: N / (1 / cin_cell + 2 / Cc)
#   cx_ff             node X, the larger of the two half cycles
#   k_drawn           drawn Cc over C_X with that corner's MIM

namespace eval ::abers::size {
    # Thesis, section 4.2.1, Table 4.1.
    variable thesis {cc_ff 600.0 cs_ff 3200.0 wn_um 25.0 wp_um 40.0 ng 5 l_um 0.13}
    # Sizes of the run: cells/sizes.txt, which make size-sweep writes, or the options
    variable sizes {wn_um 25.0 wp_um 40.0 ng 5 l_um 0.13}
    variable sizes_from "the thesis's"
    variable sizes_file cells/sizes.txt
    # Cc at least k_cc times C_X
    variable k_cc 5.0
    # Bias of the devop bench's on and off devices (V); see benches/devop.sp.
    variable v_on_v 0.8
    # MIM squares: the kit's 0.005 um grid; Cs as 4 equal squares (2 x 2).
    variable mim_grid_um 0.005
    variable cs_units 4
    # Vacuum permittivity in fF/um.
    variable eps0_ff_per_um 8.8541878128e-3
    variable corners {tt ss ff}
    variable bench devop
    variable devices {nmos pmos}
    variable states {on off}
    variable caps {cgs cgsol cgd cgdol cgb cjd cjs}
    # Tolerance of eq. 2.22 against the op fit: a factor of 2 falls far outside.
    variable eq222_tol 0.25
}

# main: `abers size BLOCK ...`.
proc ::abers::size::main {args} {
    set rest [::abers::block size $args {rect por}]
    if {[lindex $args 0] eq "por"} {
        ::abers::por::size {*}$rest
    } else {
        rect {*}$rest
    }
    return
}

# Parse the options of abers size rect
# Returns {tokens parsed}; the tokens keep -f -rl -stages -bias and the sizes
# as typed, for the cell headers.
proc ::abers::size::options {argv} {
    set o [::abers::options "abers size rect" [dict create -f 953e6 -rl 10k -stages 3 \
        -bias ldcf -name rect -out [::abers::path cells] -wn "" -wp "" -fingers "" -l ""] $argv \
        {-blocks -v -noproof -sweep -recheck}]
    set tokens [dict filter $o key -f -rl -stages -bias]
    foreach key {-wn -wp -fingers -l} {
        if {[dict get $o $key] ne ""} {
            dict set tokens $key [dict get $o $key]
        }
    }
    if {[dict get $o -out] eq ""} {
        ::abers::fail "abers size rect: -out needs a folder"
    }
    set out [file normalize [dict get $o -out]]
    set name [dict get $o -name]
    set bias [dict get $tokens -bias]
    if {$bias ni {ldcf sb}} {
        ::abers::fail "bias '$bias' is neither ldcf nor sb"
    }

    # One mode at a time
    set modes {}
    foreach flag {-blocks -noproof -sweep -recheck} {
        if {[dict get $o $flag]} {
            lappend modes $flag
        }
    }
    if {[llength $modes] > 1} {
        ::abers::fail "abers size rect: [join $modes { and }] do not go together"
    }
    set parsed [dict create \
        f_hz   [::abers::units::freq [dict get $tokens -f]] \
        rl_ohm [::abers::units::ohm [dict get $tokens -rl]] \
        stages [::abers::units::stages [dict get $tokens -stages]] \
        bias   $bias out $out name $name \
        verbose [dict get $o -v] blocks [dict get $o -blocks] \
        proof [expr {![dict get $o -noproof]}] \
        sweep [dict get $o -sweep] recheck [dict get $o -recheck] \
        sizes [size_options $tokens]]
    block_name $name $bias
    return [list $tokens $parsed]
}

# Check the size options; returns a dict of those given (wn_um wp_um ng l_um)
proc ::abers::size::size_options {tokens} {
    set given [dict create]
    if {[dict exists $tokens -l]} {
        set text [dict get $tokens -l]
        set l [::abers::units::parse $text "length -l"]
        ::abers::units::range "length -l" $text $l 0.13e-6 10e-6 1 m
        dict set given l_um [expr {$l * 1e6}]
    }
    foreach {key name} {-wn wn_um -wp wp_um} {
        if {![dict exists $tokens $key]} {
            continue
        }
        set text [dict get $tokens $key]
        set w [::abers::units::parse $text "width $key"]
        ::abers::units::range "width $key" $text $w 0.15e-6 1e-3 1 m
        dict set given $name [expr {$w * 1e6}]
    }
    if {[dict exists $tokens -fingers]} {
        set text [dict get $tokens -fingers]
        if {![regexp {^[0-9]+$} $text]} {
            ::abers::fail "fingers '$text' is not a whole number (1 to 64)"
        }
        scan $text %d ng
        ::abers::units::range fingers $text $ng 1 64 1
        dict set given ng $ng
    }
    return $given
}

# Read the chosen sizes, a file of `name = value` lines
proc ::abers::size::read_sizes {path} {
    set source [::abers::relative $path]
    set values [::abers::spice::figures [::abers::slurp $path] {wn_um wp_um fingers} $source]
    foreach key {wn_um wp_um fingers} {
        if {!([dict get $values $key] > 0)} {
            ::abers::fail "$source: $key is [dict get $values $key], not above 0"
        }
    }
    set ng [dict get $values fingers]
    if {$ng != int($ng)} {
        ::abers::fail "$source: fingers is $ng, not a whole number"
    }
    return [dict create wn_um [dict get $values wn_um] wp_um [dict get $values wp_um] \
        ng [expr {int($ng)}] l_um 0.13 values $values]
}

# Set the sizes of this run from cells/sizes.txt and the options
proc ::abers::size::set_sizes {given} {
    variable sizes
    variable sizes_from
    variable sizes_file
    set chosen [read_sizes [::abers::path $sizes_file]]
    set sizes [dict remove $chosen values]
    set sizes_from $sizes_file
    if {[dict size $given]} {
        set sizes [dict merge $sizes $given]
        set sizes_from "the options [join [lmap {key value} $given {format %s=%g $key $value}]]"
    }
    foreach d {wn_um wp_um} {
        if {[dict get $sizes $d] / [dict get $sizes ng] < 0.15} {
            ::abers::fail "$d [dict get $sizes $d] um in [dict get $sizes ng] fingers is under the 0.15 um of a finger (Act.a)"
        }
    }
    return $sizes
}

# The command line of one bias variant, from the tokens as typed
proc ::abers::size::command {tokens bias {name rect}} {
    set text "abers size rect -f [dict get $tokens -f] -rl [dict get $tokens -rl]\
-stages [dict get $tokens -stages] -bias $bias"
    if {$name ne "rect"} {
        append text " -name $name"
    }
    foreach key {-wn -wp -fingers -l} {
        if {[dict exists $tokens $key]} {
            append text " $key [dict get $tokens $key]"
        }
    }
    return $text
}

# expected: the figures that the devop bench must print.
proc ::abers::size::expected {} {
    variable devices
    variable states
    variable caps
    set names {}
    foreach d $devices {
        foreach s $states {
            foreach q $caps {
                lappend names ${d}_${s}_${q}_ff
            }
        }
        foreach q {tox_nm toxov_nm lov_nm epsrox lin_cgg_ff off_vth_v} {
            lappend names ${d}_$q
        }
    }
    lappend names mim10_ff mim20_ff
    return $names
}

# deck: the devop deck of one corner.
proc ::abers::size::deck {corner} {
    variable sizes
    variable sizes_from
    variable v_on_v
    variable bench
    set text [::abers::slurp [::abers::path benches $bench.sp]]
    return [join [list \
        "* rect $bench, corner $corner: written by abers size from benches/$bench.sp" \
        [::abers::corners::lines $corner] \
        "* sizes: $sizes_from; bias: see below" \
        [format ".param p_wn=%gu p_wp=%gu p_l=%gu p_ng=%d p_von=%g" \
            [dict get $sizes wn_um] [dict get $sizes wp_um] \
            [dict get $sizes l_um] [dict get $sizes ng] $v_on_v] \
        "" $text] \n]
}

# --- eq. 2.22 (thesis, section 2.6) -------------------------------------------

# cox: eps_ox / t_ox in fF/um2, from the model's epsroxo and t_ox in nm.
proc ::abers::size::cox {epsrox tox_nm} {
    variable eps0_ff_per_um
    return [expr {$epsrox * $eps0_ff_per_um / ($tox_nm * 1e-3)}]
}

# on_term: Cgs(on) = 2/3 Cox W L (fF; Cox fF/um2, W and L um).
proc ::abers::size::on_term {cox w_um l_um} {
    return [expr {2.0 / 3.0 * $cox * $w_um * $l_um}]
}

# on_fit: the Cox that makes the on-term equal a measured Cgs(on).
proc ::abers::size::on_fit {cgs_ff w_um l_um} {
    return [expr {$cgs_ff / (2.0 / 3.0 * $w_um * $l_um)}]
}

# off_term: Cgs(off) = Cox W L_diff (fF).
proc ::abers::size::off_term {cox w_um ldiff_um} {
    return [expr {$cox * $w_um * $ldiff_um}]
}

# ldiff_fit: the L_diff that makes the off-term equal a measured overlap.
proc ::abers::size::ldiff_fit {cgsol_ff cox w_um} {
    return [expr {$cgsol_ff / ($cox * $w_um)}]
}

# --- eq. 2.21 and node X ----------------------------------------------------

# cin_cell: eq. 2.21, C_in = Cgs(P on) + Cgs(N on) + Cgs(P off) + Cgs(N off).
proc ::abers::size::cin_cell {p_on n_on p_off n_off} {
    return [expr {$p_on + $n_on + $p_off + $n_off}]
}

# cgs_total: the op's Cgs of one device, intrinsic plus overlap (the PSP
# op's cgs alone holds no overlap).
proc ::abers::size::cgs_total {F d s} {
    return [expr {[dict get $F ${d}_${s}_cgs_ff] + [dict get $F ${d}_${s}_cgsol_ff]}]
}

# gate_c: all capacitance at a device's gate: intrinsic gate-source,
# gate-drain, gate-bulk, and both overlaps.
proc ::abers::size::gate_c {F d s} {
    set sum 0.0
    foreach q {cgs cgsol cgd cgdol cgb} {
        set sum [expr {$sum + [dict get $F ${d}_${s}_${q}_ff]}]
    }
    return $sum
}

# drain_c: all capacitance at a device's drain: gate-drain intrinsic and
# overlap, and the drain junction.
proc ::abers::size::drain_c {F d s} {
    set sum 0.0
    foreach q {cgd cgdol cjd} {
        set sum [expr {$sum + [dict get $F ${d}_${s}_${q}_ff]}]
    }
    return $sum
}

# cx: C_X of node X (drain of MN1 and MP1, gate of MN2 and MP2) in both half
# cycles of section 2.5: positive, P1 and N2 on, N1 and P2 off; negative,
# the reverse. Returns {pos neg}. C_Y is the same by symmetry.
proc ::abers::size::cx {F} {
    set pos [expr {[drain_c $F nmos off] + [drain_c $F pmos on]
                 + [gate_c $F nmos on] + [gate_c $F pmos off]}]
    set neg [expr {[drain_c $F nmos on] + [drain_c $F pmos off]
                 + [gate_c $F nmos off] + [gate_c $F pmos on]}]
    return [list $pos $neg]
}

# worst: the key with the greatest value of a dict; on a tie, the first.
proc ::abers::size::worst {values} {
    set best ""
    dict for {key value} $values {
        if {$best eq "" || $value > [dict get $values $best]} {
            set best $key
        }
    }
    if {$best eq ""} {
        ::abers::fail "worst: no values"
    }
    return $best
}

# least: the key with the least value of a dict; on a tie, the first.
proc ::abers::size::least {values} {
    set best ""
    dict for {key value} $values {
        if {$best eq "" || $value < [dict get $values $best]} {
            set best $key
        }
    }
    if {$best eq ""} {
        ::abers::fail "least: no values"
    }
    return $best
}

# cin_input: the input capacitance between RFP and RFN. Each of `cells`
# cells sits between RFP and RFN through two Cc in series (X to RFP, Y to
# RFN), so one branch is C_in(cell) in series with Cc/2, and the branches are
# in parallel (architecture 1.1).
proc ::abers::size::cin_input {cin_cell cc cells} {
    return [expr {$cells / (1.0 / $cin_cell + 2.0 / $cc)}]
}

# --- MIM (kit's cap_cmim) ---------------------------------------------------
# capacitors_mod.lib: cap_cmim is C1 ... cmim_core l=l/sf w=w/sf scale=1 with
# CJ = cap_carea and CJSW = 40e-18, so with w and l in um as plain numbers
# C = carea w l + cedge 2 (w + l). The two coefficients are read back from
# ngspice at each corner (10 um and 20 um squares of the devop bench).

# mim_coeffs: {carea_ff_per_um2 cedge_ff_per_um} from the two squares.
proc ::abers::size::mim_coeffs {c10_ff c20_ff} {
    # c10 = 100 a + 40 e;  c20 = 400 a + 80 e
    set a [expr {($c20_ff - 2.0 * $c10_ff) / 200.0}]
    set e [expr {($c10_ff - 100.0 * $a) / 40.0}]
    if {!($a > 0) || $e < 0} {
        ::abers::fail "MIM squares give area term $a fF/um2 and edge term $e fF/um; expected a > 0, e >= 0"
    }
    return [list $a $e]
}

# mim_c: C of a square of side s um (fF).
proc ::abers::size::mim_c {side_um a e} {
    return [expr {$a * $side_um * $side_um + 4.0 * $e * $side_um}]
}

# mim_steps: the smallest square on the grid with C >= c_ff, as a count of
# grid steps (an integer, so the cell files print it exactly).
proc ::abers::size::mim_steps {c_ff a e grid_um} {
    set s [expr {(-4.0 * $e + sqrt(16.0 * $e * $e + 4.0 * $a * $c_ff)) / (2.0 * $a)}]
    set n [expr {int(ceil($s / $grid_um - 1e-9))}]
    while {[mim_c [expr {$n * $grid_um}] $a $e] < $c_ff} {
        incr n
    }
    return $n
}

# um: a grid length for a netlist, e.g. 19.95u (no trailing zeros).
proc ::abers::size::um {steps grid_um} {
    set text [format %.3f [expr {$steps * $grid_um}]]
    set text [string trimright [string trimright $text 0] .]
    return ${text}u
}

# --- the command ------------------------------------------------------------

# Run abers size rect
proc ::abers::size::rect {args} {
    lassign [options $args] tokens parsed
    set bias [dict get $parsed bias]
    set cell [block_name [dict get $parsed name] $bias]

    # Write only the block netlists, which need no operating point
    if {[dict get $parsed blocks]} {
        foreach path [write_blocks [dict get $parsed out] $tokens $parsed] {
            puts "wrote [::abers::relative $path]"
        }
        return
    }

    # Sweep the candidates, or judge the committed sizes as one of them
    if {[dict get $parsed sweep]} {
        ::abers::proof::sweep $tokens $parsed
        return
    }
    if {[dict get $parsed recheck]} {
        ::abers::proof::recheck $parsed
        return
    }

    # Take the operating point at each corner
    set_sizes [dict get $parsed sizes]
    set kit [::abers::spice::kit]
    set commit [::abers::spice::commit]
    set dirs [op_dirs $cell 0 $commit $kit]
    op_prepare $dirs $kit
    ::abers::spice::run [dict values $dirs] $kit
    set F [op_read $dirs]

    # Size and write the cells, then simulate them against the hand figures
    set report [figures $F $dirs $tokens $parsed]
    set written [write_cells [dict get $parsed out] $tokens $parsed $report]
    set lines [misses [checks $F [design $F]]]
    set proof ""
    if {[dict get $parsed proof]} {
        lassign [::abers::proof::rect $tokens $parsed $F $report $kit $commit] extra proof more
        lappend report {*}$extra
        lappend lines {*}$more
    }
    set i 0
    foreach line $lines {
        lappend report miss_[incr i] $line
    }
    lappend report misses $i
    write_report $report
    if {[dict get $parsed verbose]} {
        foreach {name value} $report {
            puts "$name = $value"
        }
    } else {
        puts -nonewline [summary $report $written $proof]
    }
    return
}

# Name the devop run folders of one candidate, one a corner, refusing any that exists
proc ::abers::size::op_dirs {cell index commit kit} {
    variable corners
    variable bench
    set dirs [dict create]
    foreach c $corners {
        ::abers::corners::check [dict get $kit models] $c
        set name [::abers::spice::run_name $cell $bench sch $c $index $commit]
        dict set dirs $c [::abers::spice::fresh [::abers::build runs $name]]
    }
    return $dirs
}

# Write the devop decks of the sizes set now
proc ::abers::size::op_prepare {dirs kit} {
    dict for {c dir} $dirs {
        ::abers::spice::prepare $dir [deck $c] $kit
    }
    return
}

# Read the devop figures of each corner
proc ::abers::size::op_read {dirs} {
    set F [dict create]
    dict for {c dir} $dirs {
        dict set F $c [::abers::spice::read_run $dir [expected]]
    }
    return $F
}

# figures: every figure of the report, as an ordered name value list.
proc ::abers::size::figures {F dirs tokens parsed} {
    variable corners
    variable devices
    set D [design $F]
    set r [header $tokens $parsed]
    foreach c $corners {
        set dir [dict get $dirs $c]
        set f [dict get $F $c]
        lappend r $c.run [file tail $dir]
        foreach d $devices {
            lappend r {*}[device_figures $c $f $d]
        }
        lappend r {*}[corner_figures $c $f $D $parsed]
    }
    lappend r {*}[design_figures $D]
    return $r
}

# checks: the figures that a miss is judged on, per corner: the eq. 2.22
# on-term fitted to the op over the hand figure with the drawn L (nmos,
# pmos) and the k that the drawn Cc gives (k).
proc ::abers::size::checks {F D} {
    variable corners
    variable devices
    set checks [dict create]
    foreach c $corners {
        set f [dict get $F $c]
        foreach d $devices {
            set t [terms $f $d]
            dict set checks $c $d [expr {[dict get $t on] / [dict get $t on_hand]}]
        }
        dict set checks $c k [dict get $D k_drawn $c]
    }
    return $checks
}

# misses: one line for each corner whose eq. 2.22 on-term lies outside the
# tolerance, and one for each corner whose drawn k is under k_cc.
proc ::abers::size::misses {checks} {
    variable eq222_tol
    variable k_cc
    variable devices
    set lines {}
    dict for {c values} $checks {
        foreach name [list {*}$devices k] {
            if {![dict exists $values $name]} {
                ::abers::fail "misses: corner $c has no figure $name"
            }
            if {![string is double -strict [dict get $values $name]]} {
                ::abers::fail "misses: corner $c, $name '[dict get $values $name]' is not a number"
            }
        }
        set out {}
        foreach d $devices {
            set ratio [dict get $values $d]
            if {abs($ratio - 1.0) > $eq222_tol} {
                lappend out "[format %.4g $ratio] ([string toupper $d])"
            }
        }
        if {[llength $out]} {
            lappend lines "$c: eq. 2.22 on-term with the drawn L, op fit over hand\
[join $out {, }], outside [format %g [expr {100 * $eq222_tol}]] %"
        }
        set k [dict get $values k]
        if {$k < $k_cc} {
            lappend lines "$c: k of the drawn Cc is [format %.4g $k], under [format %g $k_cc]"
        }
    }
    return $lines
}

# header: the command and the inputs.
proc ::abers::size::header {tokens parsed} {
    variable sizes
    variable sizes_from
    variable k_cc
    variable v_on_v
    set fmt ::abers::units::fmt
    set bias [dict get $parsed bias]
    return [list \
        command [command $tokens $bias] \
        design stage_$bias \
        sizes_from $sizes_from \
        f_hz [$fmt [dict get $parsed f_hz]] \
        rl_ohm [$fmt [dict get $parsed rl_ohm]] \
        stages [dict get $parsed stages] \
        cells_parallel [expr {2 * [dict get $parsed stages]}] \
        k_cc [$fmt $k_cc] \
        bias_von_v [$fmt $v_on_v] \
        wn_um [$fmt [dict get $sizes wn_um]] \
        wp_um [$fmt [dict get $sizes wp_um]] \
        l_um [$fmt [dict get $sizes l_um]] \
        fingers [dict get $sizes ng]]
}

# width: a device's total width (um).
proc ::abers::size::width {d} {
    variable sizes
    return [dict get $sizes [expr {$d eq "nmos" ? "wn_um" : "wp_um"}]]
}

# terms: the two terms of eq. 2.22 for one device at one corner, fitted to
# the op and by hand. Cox of the hand figure: eps_ox / t_ox of the kit's model
# (toxo, epsroxo); the overlap uses the overlap oxide (toxovo) and, by hand,
# the model's overlap length LOV as L_diff. L_cv is the length that the
# linear-region cgg gives (cgg = Cox W L_cv); on_hand_lcv is eq. 2.22's
# on-term with L_cv in place of the drawn L.
proc ::abers::size::terms {f d} {
    variable sizes
    set w [width $d]
    set l [dict get $sizes l_um]
    set cox_hand [cox [dict get $f ${d}_epsrox] [dict get $f ${d}_tox_nm]]
    set coxov [cox [dict get $f ${d}_epsrox] [dict get $f ${d}_toxov_nm]]
    set cox_fit [on_fit [dict get $f ${d}_on_cgs_ff] $w $l]
    set lov_um [expr {[dict get $f ${d}_lov_nm] * 1e-3}]
    set ldiff [ldiff_fit [dict get $f ${d}_off_cgsol_ff] $coxov $w]
    set cgg_lin [dict get $f ${d}_lin_cgg_ff]
    set lcv [expr {$cgg_lin / ($cox_hand * $w)}]
    return [dict create \
        cox_hand $cox_hand cox_fit $cox_fit \
        lcv $lcv on_hand_lcv [on_term $cox_hand $w $lcv] \
        on [on_term $cox_fit $w $l] on_hand [on_term $cox_hand $w $l] \
        ldiff $ldiff lov $lov_um \
        off [off_term $coxov $w $ldiff] off_hand [off_term $coxov $w $lov_um]]
}

# device_figures: one device at one corner: op capacitances, eq. 2.22 terms.
proc ::abers::size::device_figures {c f d} {
    variable states
    variable caps
    set fmt ::abers::units::fmt
    set r {}
    foreach s $states {
        foreach q $caps {
            lappend r $c.${d}_${s}_${q}_ff [$fmt [dict get $f ${d}_${s}_${q}_ff]]
        }
    }
    set t [terms $f $d]
    lappend r \
        $c.${d}_tox_nm [$fmt [dict get $f ${d}_tox_nm]] \
        $c.${d}_cox_hand_ff_per_um2 [$fmt [dict get $t cox_hand]] \
        $c.${d}_cox_fit_ff_per_um2 [$fmt [dict get $t cox_fit]] \
        $c.${d}_cox_fit_over_hand [$fmt [expr {[dict get $t cox_fit] / [dict get $t cox_hand]}]] \
        $c.${d}_on_term_ff [$fmt [dict get $t on]] \
        $c.${d}_on_term_hand_ff [$fmt [dict get $t on_hand]] \
        $c.${d}_lin_cgg_ff [$fmt [dict get $f ${d}_lin_cgg_ff]] \
        $c.${d}_lcv_um [$fmt [dict get $t lcv]] \
        $c.${d}_on_term_hand_lcv_ff [$fmt [dict get $t on_hand_lcv]] \
        $c.${d}_ldiff_um [$fmt [dict get $t ldiff]] \
        $c.${d}_lov_um [$fmt [dict get $t lov]] \
        $c.${d}_off_term_ff [$fmt [dict get $t off]] \
        $c.${d}_off_term_hand_ff [$fmt [dict get $t off_hand]]
    return $r
}

# cin_figures: eq. 2.21 at one corner, {op hand}. The op figure takes
# cgs + cgsol of each device; the hand figure is eq. 2.22 as written (drawn
# L, the kit's t_ox, L_diff = LOV).
proc ::abers::size::cin_figures {f} {
    set op [cin_cell [cgs_total $f pmos on] [cgs_total $f nmos on] \
                     [cgs_total $f pmos off] [cgs_total $f nmos off]]
    set tp [terms $f pmos]
    set tn [terms $f nmos]
    set hand [cin_cell [dict get $tp on_hand] [dict get $tn on_hand] \
                       [dict get $tp off_hand] [dict get $tn off_hand]]
    return [list $op $hand]
}

# design: C_X at each corner and the worst; Cc = max(thesis, k C_X); MIM
# squares sized with the cap_typ coefficients (the tt run); the k that the
# drawn Cc gives at each corner with that corner's MIM.
proc ::abers::size::design {F} {
    variable corners
    variable thesis
    variable k_cc
    variable mim_grid_um
    variable cs_units
    set cxs [dict create]
    foreach c $corners {
        dict set cxs $c [tcl::mathfunc::max {*}[cx [dict get $F $c]]]
    }
    set cx_corner [worst $cxs]
    set cx_ff [dict get $cxs $cx_corner]
    set cc_floor [expr {$k_cc * $cx_ff}]
    set cc_ff [expr {max([dict get $thesis cc_ff], $cc_floor)}]
    set rule [expr {$cc_ff > [dict get $thesis cc_ff] ? "k_times_cx" : "thesis"}]
    set Ftt [dict get $F tt]
    lassign [mim_coeffs [dict get $Ftt mim10_ff] [dict get $Ftt mim20_ff]] a e
    set cc_steps [mim_steps $cc_ff $a $e $mim_grid_um]
    set cs_unit_ff [expr {[dict get $thesis cs_ff] / $cs_units}]
    set cs_steps [mim_steps $cs_unit_ff $a $e $mim_grid_um]
    set D [dict create cxs $cxs cx_corner $cx_corner cx_ff $cx_ff \
        cc_floor $cc_floor cc_ff $cc_ff rule $rule a_tt $a e_tt $e \
        cc_steps $cc_steps cs_steps $cs_steps \
        cc_side [expr {$cc_steps * $mim_grid_um}] \
        cs_side [expr {$cs_steps * $mim_grid_um}]]
    set k_drawn [dict create]
    foreach c $corners {
        set f [dict get $F $c]
        lassign [mim_coeffs [dict get $f mim10_ff] [dict get $f mim20_ff]] a e
        dict set k_drawn $c [expr {[mim_c [dict get $D cc_side] $a $e] / [dict get $cxs $c]}]
    }
    dict set D k_drawn $k_drawn
    return $D
}

# corner_figures: C_in, C_X and the drawn capacitors at one corner.
proc ::abers::size::corner_figures {c f D parsed} {
    variable cs_units
    set fmt ::abers::units::fmt
    set cells [expr {2 * [dict get $parsed stages]}]
    lassign [cin_figures $f] cin cin_hand
    lassign [cx $f] cx_pos cx_neg
    lassign [mim_coeffs [dict get $f mim10_ff] [dict get $f mim20_ff]] a e
    set cc_c [mim_c [dict get $D cc_side] $a $e]
    set cs_c [expr {$cs_units * [mim_c [dict get $D cs_side] $a $e]}]
    set cin_in [cin_input $cin $cc_c $cells]
    set xin [expr {1.0 / (2.0 * acos(-1) * [dict get $parsed f_hz] * $cin_in * 1e-15)}]
    return [list \
        $c.cin_cell_ff [$fmt $cin] \
        $c.cin_cell_hand_ff [$fmt $cin_hand] \
        $c.cin_cells_sum_ff [$fmt [expr {$cells * $cin}]] \
        $c.cin_input_ff [$fmt $cin_in] \
        $c.xin_ohm [$fmt $xin] \
        $c.cx_pos_ff [$fmt $cx_pos] \
        $c.cx_neg_ff [$fmt $cx_neg] \
        $c.cx_ff [$fmt [dict get $D cxs $c]] \
        $c.mim_carea_ff_per_um2 [$fmt $a] \
        $c.mim_cedge_ff_per_um [$fmt $e] \
        $c.cc_drawn_ff [$fmt $cc_c] \
        $c.k_drawn [$fmt [dict get $D k_drawn $c]] \
        $c.cs_drawn_ff [$fmt $cs_c]]
}

# design_figures: the corner-free figures.
proc ::abers::size::design_figures {D} {
    variable thesis
    variable mim_grid_um
    variable cs_units
    set fmt ::abers::units::fmt
    set a [dict get $D a_tt]
    set e [dict get $D e_tt]
    set least [least [dict get $D k_drawn]]
    return [list \
        cx_ff [$fmt [dict get $D cx_ff]] \
        cx_corner [dict get $D cx_corner] \
        cc_floor_ff [$fmt [dict get $D cc_floor]] \
        cc_thesis_ff [$fmt [dict get $thesis cc_ff]] \
        cc_ff [$fmt [dict get $D cc_ff]] \
        cc_rule [dict get $D rule] \
        cc_side_um [string trimright [um [dict get $D cc_steps] $mim_grid_um] u] \
        cc_typ_ff [$fmt [mim_c [dict get $D cc_side] $a $e]] \
        k_drawn_least [$fmt [dict get $D k_drawn $least]] \
        k_drawn_least_corner $least \
        cs_ff [$fmt [dict get $thesis cs_ff]] \
        cs_units $cs_units \
        cs_unit_side_um [string trimright [um [dict get $D cs_steps] $mim_grid_um] u] \
        cs_typ_ff [$fmt [expr {$cs_units * [mim_c [dict get $D cs_side] $a $e]}]]]
}

# --- outputs ----------------------------------------------------------------

# summary: the designer's table of a report; every figure stays in the report.
proc ::abers::size::summary {report written {proof ""}} {
    variable corners
    set get [list dict get $report]
    set text "[{*}$get command]\n"
    append text "[{*}$get design], [{*}$get stages] stages a rail ([{*}$get cells_parallel] cells),\
NMOS [{*}$get wn_um] um, PMOS [{*}$get wp_um] um, [{*}$get fingers] fingers, L [{*}$get l_um] um\n\n"
    set row "%-7s %10s %11s %11s %9s %9s %8s\n"
    append text [format $row corner "C_in cell" "eq. 2.22" "C_in input" C_X "Cc" "k"]
    append text [format $row "" "(fF)" "hand (fF)" "(fF)" "(fF)" "(fF)" drawn]
    foreach c $corners {
        append text [format $row $c [{*}$get $c.cin_cell_ff] [{*}$get $c.cin_cell_hand_ff] \
            [{*}$get $c.cin_input_ff] [{*}$get $c.cx_ff] [{*}$get $c.cc_drawn_ff] [{*}$get $c.k_drawn]]
    }
    if {[{*}$get cc_rule] eq "thesis"} {
        set why "the thesis value, above k C_X = [{*}$get cc_floor_ff] fF ([{*}$get cx_corner])"
    } else {
        set why "k C_X at [{*}$get cx_corner], above the thesis [{*}$get cc_thesis_ff] fF"
    }
    append text "\nCc [{*}$get cc_ff] fF, $why, a [{*}$get cc_side_um] um square\n"
    append text "Cs [{*}$get cs_ff] fF, [{*}$get cs_units] squares of [{*}$get cs_unit_side_um] um\n\n"
    append text $proof
    for {set i 1} {$i <= [{*}$get misses]} {incr i} {
        append text "miss [{*}$get miss_$i]\n"
    }
    append text "[{*}$get misses] misses\n\n"
    set runs [lmap c $corners {{*}$get $c.run}]
    append text "runs:    [join $runs {, }] (in [::abers::relative [::abers::build runs]])\n"
    append text "cells:   [join [lmap f $written {::abers::relative $f}] {, }]\n"
    append text "figures: [::abers::relative [::abers::build size report]] (abers size rect -v prints them)\n"
    return $text
}

# stage_text: the netlist of one stage cell (architecture 1.1).
proc ::abers::size::stage_text {tokens bias} {
    variable sizes
    variable sizes_from
    set wn [format %gu [dict get $sizes wn_um]]
    set wp [format %gu [dict get $sizes wp_um]]
    set l [format %gu [dict get $sizes l_um]]
    set ng [dict get $sizes ng]
    if {$bias eq "ldcf"} {
        set title "LDCF PMOS body bias (BODY = LO)"
        set body LO
    } else {
        set title "SB PMOS body bias (BODY = HI)"
        set body HI
    }
    set name stage_$bias
    return [join [list \
        "* $name: one DDCCB stage cell, $title" \
        "* generated by: [command $tokens $bias]" \
        "* do not edit: abers size writes this file. Sizes from $sizes_from, starting from Table 4.1 (section 4.2.1)" \
        "* of the thesis \"Ultra low power CMOS rectifier design for RF energy harvesting systems using self-body-biasing techniques\"" \
        ".subckt $name X Y LO HI" \
        "XMN1 X Y LO LO sg13_lv_nmos w=$wn l=$l ng=$ng" \
        "XMN2 Y X LO LO sg13_lv_nmos w=$wn l=$l ng=$ng" \
        "XMP1 X Y HI $body sg13_lv_pmos w=$wp l=$l ng=$ng" \
        "XMP2 Y X HI $body sg13_lv_pmos w=$wp l=$l ng=$ng" \
        ".ends $name" ""] \n]
}

# chain: the DC nodes of a chain of 2 x stages cells from VSS to VDD, VMID
# after the first rail: VSS N<stages-1> .. N1 VMID P1 .. P<stages-1> VDD.
proc ::abers::size::chain {stages} {
    set nodes VSS
    for {set i [expr {$stages - 1}]} {$i >= 1} {incr i -1} {
        lappend nodes N$i
    }
    lappend nodes VMID
    for {set i 1} {$i < $stages} {incr i} {
        lappend nodes P$i
    }
    lappend nodes VDD
    return $nodes
}

# Write the start state of a block of `stages` stages a rail for the PCE decks
# The text matches benches/start_s3.inc for three stages. Each DC node starts
# at its place in the chain as a share of VDC, each RF node halfway between
# the DC nodes of its cell.
proc ::abers::size::start_text {stages} {
    set cells [expr {2 * $stages}]
    set nodes [lmap node [chain $stages] {string tolower $node}]
    set dc [lreverse [lrange $nodes 1 end-1]]
    set dc [lsearch -all -inline -not -exact $dc vmid]
    set rf {}
    for {set i 1} {$i <= $cells} {incr i} {
        lappend rf x$i y$i
    }
    set state [list {*}$dc {*}$rf]

    # Netlist part: a parameter and an .ic for every node
    set params [list ic_vdd=0 ic_vmid=0 {*}[lmap node $state {set _ ic_$node=0}]]
    set ics [list "v(vdd)=\{ic_vdd\}" "v(vmid)=\{ic_vmid\}"]
    foreach node $state {
        lappend ics "v(xdut.$node)=\{ic_$node\}"
    }
    set lines [list "* start_s$stages.inc: start state of a $stages-stage block, the XDUT of the PCE decks" \
        "* written by ::abers::size::start_text $stages (tcl/abers/size.tcl)" "" \
        "* Node voltages at the start of a window" \
        "* Each window ends on a whole period, where both sources are 0 V, so the node" \
        "* voltages at its end are the start state of the next window."]
    lappend lines {*}[continued .param $params 6] {*}[continued .ic $ics 4]

    # Control part: the node lists and each node's share of VDC
    lappend lines "" .control "setplot const" "" \
        "* Nodes of the start state, with their share of VDC in the hand estimate" \
        "* An RF node starts halfway between the two DC nodes of its cell." \
        "set state_top = ( vdd vmid )" "set state_dut = ( $state )" \
        "let share_vdd = 1" "let share_vmid = $stages/$cells"
    foreach node $dc {
        lappend lines "let share_$node = [lsearch -exact $nodes $node]/$cells"
    }
    for {set i 1} {$i <= $cells} {incr i} {
        foreach side {x y} {
            lappend lines "let share_$side$i = [expr {$i - 0.5}]/$cells"
        }
    }
    lappend lines .endc ""
    return [join $lines \n]
}

# Break a netlist line into continuation lines of `per` items each
proc ::abers::size::continued {head items per} {
    set lines {}
    for {set i 0} {$i < [llength $items]} {incr i $per} {
        set chunk [join [lrange $items $i [expr {$i + $per - 1}]]]
        lappend lines [expr {$i == 0 ? "$head $chunk" : "+ $chunk"}]
    }
    return $lines
}

# block_name: the cell name of a block, NAME for LDCF and NAME_sb for SB
proc ::abers::size::block_name {name bias} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        ::abers::fail "block name '$name' is not a name (a-z, 0-9, _)"
    }
    return [expr {$bias eq "ldcf" ? $name : "${name}_sb"}]
}

# block_text: the netlist of rect or rect_sb, six stage cells in series,
# each with its own Cc from X to RFP and from Y to RFN, and Cs across the
# output.
proc ::abers::size::block_text {tokens bias {base rect}} {
    set stages [::abers::units::stages [dict get $tokens -stages]]
    set name [block_name $base $bias]
    set nodes [chain $stages]
    set title [expr {$bias eq "ldcf" ? "LDCF" : "SB"}]
    set lines [list \
        "* $name: $stages-stage double-rail DDCCB rectifier, $title PMOS body bias" \
        "* generated by: [command $tokens $bias $base]" \
        "* do not edit: abers size writes this file. Cell chain: thesis section 3.2 (symmetric rectifier), 3.4 (LDCF and SB)" \
        ".subckt $name RFP RFN VDD VMID VSS"]
    for {set i 1} {$i <= 2 * $stages} {incr i} {
        lappend lines "XS$i X$i Y$i [lindex $nodes $i-1] [lindex $nodes $i] stage_$bias"
    }
    for {set i 1} {$i <= 2 * $stages} {incr i} {
        lappend lines "XCX$i X$i RFP ccap" "XCY$i Y$i RFN ccap"
    }
    lappend lines "XCS VDD VSS scap" ".ends $name" ""
    return [join $lines \n]
}

# write_blocks: the LDCF and SB block netlists into folder `out`
proc ::abers::size::write_blocks {out tokens parsed} {
    set written {}
    foreach bias {ldcf sb} {
        set block [block_name [dict get $parsed name] $bias]
        lappend written [::abers::spit [file join $out $block.spice] \
            [block_text $tokens $bias [dict get $parsed name]]]
    }
    return $written
}

# write_cells: the stage, capacitor and block netlists into folder `out`.
# Returns the paths written.
proc ::abers::size::write_cells {out tokens parsed report} {
    variable mim_grid_um
    set get [list dict get $report]
    set written {}
    foreach bias {ldcf sb} {
        lappend written [::abers::spit [file join $out stage_$bias.spice] [stage_text $tokens $bias]]
    }
    lappend written {*}[write_blocks $out $tokens $parsed]
    # The capacitors do not depend on -bias; their header says so.
    set cmd "abers size rect -f [dict get $tokens -f] -rl [dict get $tokens -rl]\
-stages [dict get $tokens -stages] (the same for -bias ldcf and -bias sb)"
    set why [list "Cc = [{*}$get cc_ff] fF = max(thesis [{*}$get cc_thesis_ff] fF, k = [{*}$get k_cc] times" \
        "C_X = [{*}$get cx_ff] fF at [{*}$get cx_corner]); side: the smallest square on the $mim_grid_um um grid at cap_typ ([{*}$get cc_typ_ff] fF)"]
    lappend written [::abers::spit [file join $out ccap.spice] [ccap_text $cmd [{*}$get cc_side_um] $why]]
    set cs_side [{*}$get cs_unit_side_um]u
    set lines [list \
        "* scap: smoothing capacitor Cs, [{*}$get cs_units] equal cap_cmim squares in parallel (PLUS on VDD, MINUS on VSS)" \
        "* generated by: $cmd" \
        "* do not edit: abers size writes this file. Cs = [{*}$get cs_ff] fF (thesis, Table 4.1); each square the smallest" \
        "* on the $mim_grid_um um grid with a quarter of Cs at cap_typ ([{*}$get cs_typ_ff] fF in all)" \
        ".subckt scap PLUS MINUS"]
    for {set i 1} {$i <= [{*}$get cs_units]} {incr i} {
        lappend lines "XC$i PLUS MINUS cap_cmim w=$cs_side l=$cs_side"
    }
    lappend lines ".ends scap" ""
    lappend written [::abers::spit [file join $out scap.spice] [join $lines \n]]
    return $written
}

# Write the netlist of Cc, one square of `side_um`
proc ::abers::size::ccap_text {cmd side_um why} {
    set side ${side_um}u
    return [join [list \
        "* ccap: coupling capacitor Cc, one cap_cmim square (PLUS = top plate on X or Y, MINUS = bottom plate on the RF feed)" \
        "* generated by: $cmd" \
        "* do not edit: abers size writes this file. [lindex $why 0]" \
        {*}[lmap line [lrange $why 1 end] {set _ "* $line"}] \
        ".subckt ccap PLUS MINUS" \
        "XC1 PLUS MINUS cap_cmim w=$side l=$side" \
        ".ends ccap" ""] \n]
}

# write_report: build/size/report, `name = value` lines.
proc ::abers::size::write_report {report} {
    set text ""
    foreach {name value} $report {
        append text "$name = $value\n"
    }
    ::abers::spit [::abers::build size report] $text
    return
}
