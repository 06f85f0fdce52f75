# proof.tcl: hand figures of abers size against ngspice, and the size sweep

namespace eval ::abers::proof {
    # Tolerance of eq. 2.21 against the transient and AC figures
    # A first-order sum of gate capacitances should land within a quarter,
    # while a factor of 2 falls far outside.
    variable cin_tol 0.25
    # Tolerance of the hand VDC of each stage count against the transient
    variable vdc_tol 0.20
    variable stage_counts {2 3 4}

    # Cc at half and twice the drawn value; the drawn one is the 3-stage run
    # The rule holds while doubling Cc moves peak PCE by under 1 point and
    # VDC at -5 dBm by under 2 %, the thesis's "not considerable" (4.2.1).
    variable cc_factors {half 0.5 double 2.0}
    variable cc_pce_pts 1.0
    variable cc_vdc_frac 0.02

    # The row that judges a candidate, at its corner, and the rows that guard it
    # A wider device leaks more, so every candidate runs the leak bench at ff.
    # A larger Cc settles more slowly, and at NMOS 50 um the aimed search of
    # sens50k at ff overshot into a point that took over 3,900 periods, so the
    # best candidates run that deck at ff too, in order, until one passes.
    variable row vdc_953m_10k_m5dbm
    variable corner ss
    variable guards {
        discharge_1v0 {corner ff deck leak.sp bench sweep_leak lazy 0}
        prcv_0v6_953m_50k {corner ff deck sens50k.sp bench sweep_sens lazy 1}
    }
    # P_rcv and load of the row: pce953 bisects to -5 dBm into 10 kOhm.
    variable row_dbm -5.0
    variable row_ohm 10e3

    # A study run may take up to 2,000 periods a point, because twice the Cc
    # and four stages settle more slowly than the 600 of the spec deck allow.
    variable study_cap 2000
    # Tolerance of the re-check against the figure that the sweep recorded,
    # the settling rule's 0.5 %
    variable recheck_tol 0.005

    # The candidates: total widths in um and one finger count for both pairs,
    # because the layout draws the two pairs in columns of equal fingers
    variable grid {wn_um {15 25 35 50} wp_um {24 40 56 80} ng {5 10}}
    variable grid_max 32

    variable wave_names {time v(rfp) i(vrfp) v(rfn) i(vrfn)}
    variable wall_s 3600
}

# --- waveforms --------------------------------------------------------------

# Take the complex amplitude at freq of one column over the rows' whole span
# The span must hold a whole number of periods within a hundredth of one.
# Returns {re im}, the phasor X with x(t) = Re(X e^jwt) = re cos(wt) - im sin(wt).
proc ::abers::proof::phasor {rows column freq source} {
    set t0 [lindex $rows 0 0]
    set t1 [lindex $rows end 0]
    set periods [expr {($t1 - $t0) * $freq}]
    set whole [expr {round($periods)}]
    if {$whole < 1 || abs($periods - $whole) > 0.01} {
        ::abers::fail "$source: the window holds [format %.4f $periods] periods, not a whole number"
    }
    set w [expr {2.0 * acos(-1) * $freq}]
    set re 0.0
    set im 0.0
    foreach row $rows {
        set t [lindex $row 0]
        set x [lindex $row $column]
        set c [expr {$x * cos($w * $t)}]
        set s [expr {$x * sin($w * $t)}]
        if {[info exists t_last]} {
            set dt [expr {$t - $t_last}]
            set re [expr {$re + 0.5 * ($c + $c_last) * $dt}]
            set im [expr {$im + 0.5 * ($s + $s_last) * $dt}]
        }
        set t_last $t
        set c_last $c
        set s_last $s
    }
    set span [expr {$t1 - $t0}]
    return [list [expr {2.0 * $re / $span}] [expr {-2.0 * $im / $span}]]
}

# Differential input admittance at freq from the source waveforms of a window
# Vd = v(rfp) - v(rfn); Id = (i(vrfn) - i(vrfp)) / 2, because ngspice's
# source current flows into the + terminal. Returns dict c_ff g_us periods.
proc ::abers::proof::admittance {path freq} {
    variable wave_names
    set wave [::abers::spice::wrdata $path]
    set source [dict get $wave file]
    if {[dict get $wave names] ne $wave_names} {
        ::abers::fail "$source: header '[join [dict get $wave names]]' is not '[join $wave_names]'"
    }
    set rows [lmap row [dict get $wave rows] {
        lassign $row t v1 i1 v2 i2
        list $t [expr {$v1 - $v2}] [expr {($i2 - $i1) / 2.0}]
    }]
    lassign [phasor $rows 1 $freq $source] vr vi
    lassign [phasor $rows 2 $freq $source] ir ii
    set mag [expr {$vr * $vr + $vi * $vi}]
    if {$mag == 0} {
        ::abers::fail "$source: no voltage at $freq Hz"
    }
    set g [expr {($ir * $vr + $ii * $vi) / $mag}]
    set b [expr {($ii * $vr - $ir * $vi) / $mag}]
    set w [expr {2.0 * acos(-1) * $freq}]
    return [dict create c_ff [expr {1e15 * $b / $w}] g_us [expr {1e6 * $g}] \
        periods [expr {round(([lindex $rows end 0] - [lindex $rows 0 0]) * $freq)}]]
}

# --- hand figures ------------------------------------------------------------

# Take the capacitance of one cell from that of the whole input
# The inverse of ::abers::size::cin_input: cells branches of C_cell in series
# with Cc/2.
proc ::abers::proof::cell_c {c_input cc cells} {
    foreach {what value} [list "input capacitance" $c_input Cc $cc] {
        if {![string is double -strict $value] || !($value > 0)} {
            ::abers::fail "cell_c: $what '$value' is not above 0"
        }
    }
    set rest [expr {$cells / double($c_input) - 2.0 / $cc}]
    if {!($rest > 0)} {
        ::abers::fail "cell_c: $c_input fF over $cells cells is more than their Cc in series allow ($cc fF)"
    }
    return [expr {1.0 / $rest}]
}

# Compare a hand figure with a simulated one: {hand/sim met|MISS}
proc ::abers::proof::compare {hand sim tol} {
    foreach {what value} [list hand $hand simulated $sim tolerance $tol] {
        if {![string is double -strict $value]} {
            ::abers::fail "compare: $what figure '$value' is not a number"
        }
    }
    if {$sim == 0} {
        ::abers::fail "compare: the simulated figure is 0, so no ratio can be formed"
    }
    set ratio [expr {double($hand) / $sim}]
    return [list $ratio [expr {abs($ratio - 1.0) <= $tol ? "met" : "MISS"}]]
}

# Hand VDC of a chain of cells at a received power
# Thesis eq. 2.12 per cell: a cell of amplitude V_m at X gives 2 (V_m - V_th)
# and draws 2 V_m I_L, so P = I_L (VDC + 2 N V_th) with I_L = VDC / R_L.
proc ::abers::proof::vdc_hand {p_w r_load cells vth} {
    foreach {what value} [list power $p_w load $r_load cells $cells threshold $vth] {
        if {![string is double -strict $value] || !($value > 0)} {
            ::abers::fail "vdc_hand: $what '$value' is not above 0"
        }
    }
    set a [expr {$cells * $vth}]
    return [expr {-$a + sqrt($a * $a + $p_w * $r_load)}]
}

# The drop a device of the same equation takes to give a simulated VDC
proc ::abers::proof::drop_implied {p_w r_load cells vdc} {
    if {![string is double -strict $vdc] || !($vdc > 0)} {
        ::abers::fail "drop_implied: VDC '$vdc' is not above 0"
    }
    return [expr {($p_w * $r_load - $vdc * $vdc) / (2.0 * $cells * $vdc)}]
}

# Check the Cc rule: doubling Cc moves peak PCE and VDC by no more than their limits
proc ::abers::proof::cc_holds {dpce_pts dvdc_frac} {
    variable cc_pce_pts
    variable cc_vdc_frac
    foreach {what value} [list "PCE move" $dpce_pts "VDC move" $dvdc_frac] {
        if {![string is double -strict $value]} {
            ::abers::fail "cc_holds: $what '$value' is not a number"
        }
    }
    return [expr {abs($dpce_pts) <= $cc_pce_pts && abs($dvdc_frac) <= $cc_vdc_frac}]
}

# Smallest count whose figure meets a row; "" when none does
proc ::abers::proof::smallest {values row} {
    set best ""
    dict for {count value} $values {
        if {$value eq ""} {
            continue
        }
        if {[::abers::limits::judge $row $value] eq "met" && ($best eq "" || $count < $best)} {
            set best $count
        }
    }
    return $best
}

# Pick the candidate with the greatest figure among those that pass; on a tie the first
proc ::abers::proof::pick {candidates} {
    set best ""
    dict for {index record} $candidates {
        if {![dict get $record ok]} {
            continue
        }
        set value [dict get $record figure]
        if {$best eq "" || $value > [dict get $candidates $best figure]} {
            set best $index
        }
    }
    return $best
}

# --- runs --------------------------------------------------------------------

# The stage counts of the proof, the block's own among them
proc ::abers::proof::counts {stages} {
    variable stage_counts
    return [lsort -integer -unique [list {*}$stage_counts $stages]]
}

# Write the deck of one proof run into its folder, with its netlists
# netlists: file name -> text, copied into the folder; the block is the last.
proc ::abers::proof::prepare {dir cell deck corner netlists edits kit} {
    set includes [lmap name [dict keys $netlists] {file join $dir $name}]
    ::abers::spice::prepare $dir [::abers::sim::deck $cell $deck $corner sch $includes $edits] $kit
    dict for {name text} $netlists {
        ::abers::spit [file join $dir $name] $text
    }
    return $dir
}

# The netlists of a block from a folder of cells, with some replaced
proc ::abers::proof::netlists {cells block {replace {}}} {
    set texts [dict create]
    foreach name [list stage_ldcf stage_sb ccap scap $block] {
        dict set texts $name.spice [::abers::slurp [file join $cells $name.spice]]
    }
    return [dict merge $texts $replace]
}

# Edits of pce953 for a study run: the block's start state, the cap and the grid
proc ::abers::proof::pce_edits {stages grid} {
    variable study_cap
    set edits [dict create \
        {.include $ROOT/benches/start_s3.inc} [::abers::size::start_text $stages] \
        "compose plan_cap values 600" "compose plan_cap values $study_cap"]
    if {!$grid} {
        dict set edits "compose plan_grid_n values 6" "compose plan_grid_n values 0"
    }
    return $edits
}

# Read the last point of each curve of a pce.inc run whose bisection found its target
proc ::abers::proof::last_points {dir} {
    set source "[file tail $dir]/stdout.log"
    set parsed [::abers::study::points [::abers::slurp [file join $dir stdout.log]] $source]
    set last [dict create]
    foreach point [dict get $parsed points] {
        dict set last [dict get $point curve] $point
    }
    dict for {curve record} [dict get $parsed curves] {
        if {![dict exists $record peak] || [dict get $record peak bis_ok] != 1} {
            ::abers::fail "$source: the bisection of curve $curve found no point at its target"
        }
        if {![dict exists $last $curve] || [dict get $last $curve settled] != 1} {
            ::abers::fail "$source: the last point of curve $curve did not settle"
        }
    }
    return $last
}

# Run the sizing proof of abers size rect on the cells just written
# Returns {figures text misses}.
proc ::abers::proof::rect {tokens parsed F report kit commit} {
    variable cc_factors
    variable corner
    variable wall_s
    set corners $::abers::size::corners
    set stages [dict get $parsed stages]
    set stage_counts [counts $stages]
    set base [dict get $parsed name]
    set bias [dict get $parsed bias]
    set cell [::abers::size::block_name $base $bias]
    set cells [dict get $parsed out]
    set get [list dict get $report]

    # Name every run and refuse them all before writing any
    set runs [dict create]
    foreach c $corners {
        dict set runs cinac.$c [list $cell cinac $c 0]
        dict set runs cintran.$c [list $cell cintran $c 0]
    }
    foreach n $stage_counts {
        set name [expr {$n == $stages ? $cell : [::abers::size::block_name ${base}_s$n $bias]}]
        dict set runs stages.$n [list $name stages $corner 0]
    }
    foreach {label factor} $cc_factors {
        dict set runs cc.$label [list $cell cc_$label $corner 0]
    }
    set dirs [dict create]
    dict for {key run} $runs {
        lassign $run name bench c index
        set folder [::abers::spice::run_name $name $bench sch $c $index $commit]
        dict set dirs $key [::abers::spice::fresh [::abers::build runs $folder]]
    }

    # Write the decks
    set plain [netlists $cells $cell]
    foreach c $corners {
        prepare [dict get $dirs cinac.$c] $cell cinac.sp $c $plain {} $kit
        prepare [dict get $dirs cintran.$c] $cell cintran.sp $c $plain \
            [dict create {.include $ROOT/benches/start_s3.inc} [::abers::size::start_text $stages]] $kit
    }
    foreach n $stage_counts {
        set name [lindex [dict get $runs stages.$n] 0]
        set texts [dict remove $plain $cell.spice]
        if {$n == $stages} {
            dict set texts $cell.spice [dict get $plain $cell.spice]
        } else {
            dict set texts $name.spice [::abers::size::block_text [dict replace $tokens -stages $n] $bias ${base}_s$n]
        }
        prepare [dict get $dirs stages.$n] $name pce953.sp $corner $texts [pce_edits $n [expr {$n == $stages}]] $kit
    }
    set coeffs [::abers::size::mim_coeffs [dict get $F tt mim10_ff] [dict get $F tt mim20_ff]]
    set cc_ff [{*}$get cc_ff]
    foreach {label factor} $cc_factors {
        set steps [::abers::size::mim_steps [expr {$factor * $cc_ff}] {*}$coeffs $::abers::size::mim_grid_um]
        set side [string trimright [::abers::size::um $steps $::abers::size::mim_grid_um] u]
        set text [::abers::size::ccap_text "abers size rect (the sizing proof, Cc times $factor)" $side \
            [list "Cc = $factor times the drawn [format %g $cc_ff] fF, for the sizing proof only"]]
        prepare [dict get $dirs cc.$label] $cell pce953.sp $corner \
            [dict replace $plain ccap.spice $text] [pce_edits $stages 1] $kit
    }

    # Run them side by side
    puts "abers size: [dict size $dirs] runs of the sizing proof"
    ::abers::spice::run [dict values $dirs] $kit $wall_s

    # Read the figures
    set results [dict create]
    foreach c $corners {
        dict set results cinac.$c [::abers::spice::read_run [dict get $dirs cinac.$c] \
            {cin_ac_953m_ff gin_ac_953m_us cin_ac_2g_ff gin_ac_2g_us}]
        set dir [dict get $dirs cintran.$c]
        set last [last_points $dir]
        foreach {curve freq} {0 953e6 1 2e9} {
            set y [admittance [file join $dir wave_curve$curve] $freq]
            dict set results cintran.$c $curve [dict merge $y [dict create dbm [dict get $last $curve dbm]]]
        }
    }
    foreach n $stage_counts {
        set need [expr {$n == $stages ? {vdc_m5dbm_v pce_peak_pct} : {vdc_m5dbm_v}}]
        dict set results stages.$n [::abers::spice::read_run [dict get $dirs stages.$n] $need]
    }
    foreach {label factor} $cc_factors {
        dict set results cc.$label [::abers::spice::read_run [dict get $dirs cc.$label] {vdc_m5dbm_v pce_peak_pct}]
    }
    return [judge $parsed $F $report $results $dirs]
}

# Compare the hand figures with the proof's runs; returns {figures text misses}
proc ::abers::proof::judge {parsed F report results dirs} {
    variable cin_tol
    variable vdc_tol
    variable cc_factors
    variable cc_pce_pts
    variable cc_vdc_frac
    variable corner
    variable row
    variable row_dbm
    variable row_ohm
    set fmt ::abers::units::fmt
    set get [list dict get $report]
    set corners $::abers::size::corners
    set stages [dict get $parsed stages]
    set stage_counts [counts $stages]
    set cells [expr {2 * $stages}]
    set figures {}
    set misses {}
    set percent [format %g [expr {100 * $cin_tol}]]

    # C_in: eq. 2.21 against the transient fundamental, the all-off sum against AC
    set text "C_in of a cell: eq. 2.21 (op, two on, two off) against the fundamental of the\
transient input current at -5 dBm,\nand the all-off sum against AC at the RF-off operating point (0 V), tolerance $percent %\n\n"
    set line "%-7s %9s %12s %7s %12s %7s %9s %9s %7s\n"
    append text [format $line corner "eq. 2.21" "953 MHz" ratio "2 GHz" ratio "all-off" "AC" ratio]
    append text [format $line "" "(fF)" "tran (fF)" "" "tran (fF)" "" "hand (fF)" "(fF)" ""]
    foreach c $corners {
        set f [dict get $F $c]
        set cc [{*}$get $c.cc_drawn_ff]
        set cin [lindex [::abers::size::cin_figures $f] 0]
        set off [::abers::size::cin_cell \
            [::abers::size::cgs_total $f pmos off] [::abers::size::cgs_total $f nmos off] \
            [::abers::size::cgs_total $f pmos off] [::abers::size::cgs_total $f nmos off]]
        set cols [list $c [$fmt $cin]]
        foreach {curve tag} {0 953m 1 2g} {
            set y [dict get $results cintran.$c $curve]
            set sim [cell_c [dict get $y c_ff] $cc $cells]
            lassign [compare $cin $sim $cin_tol] ratio verdict
            lappend figures $c.cin_tran_${tag}_input_ff [$fmt [dict get $y c_ff]] \
                $c.cin_tran_${tag}_cell_ff [$fmt $sim] $c.cin_tran_${tag}_dbm [$fmt [dict get $y dbm]] \
                $c.cin_tran_${tag}_g_us [$fmt [dict get $y g_us]] $c.cin_cell_over_tran_$tag [$fmt $ratio]
            lappend cols [$fmt $sim] [format %.3f $ratio]
            if {$verdict ne "met"} {
                lappend misses "$c: eq. 2.21 C_in of a cell over the transient at [expr {$tag eq "953m" ? "953 MHz" : "2 GHz"}]\
([format %.2f [dict get $y dbm]] dBm) is [format %.3f $ratio] ([$fmt $cin] against [$fmt $sim] fF), outside $percent %"
            }
        }
        set ac [dict get $results cinac.$c cin_ac_953m_ff]
        set ac_cell [cell_c $ac $cc $cells]
        lassign [compare $off $ac_cell $cin_tol] ratio verdict
        lappend figures $c.cin_alloff_cell_ff [$fmt $off] $c.cin_ac_input_ff [$fmt $ac] \
            $c.cin_ac_2g_input_ff [$fmt [dict get $results cinac.$c cin_ac_2g_ff]] \
            $c.cin_ac_cell_ff [$fmt $ac_cell] $c.cin_alloff_over_ac [$fmt $ratio]
        lappend cols [$fmt $off] [$fmt $ac_cell] [format %.3f $ratio]
        append text [format $line {*}$cols]
        if {$verdict ne "met"} {
            lappend misses "$c: the all-off sum of a cell over AC is [format %.3f $ratio] ([$fmt $off] against [$fmt $ac_cell] fF), outside $percent %"
        }
    }
    append text "A cell's figure is taken from the whole input through its two Cc in series ([{*}$get tt.cc_drawn_ff] fF at tt).\n\n"

    # Stage count: eq. 2.12 per cell against the transient at the row's corner
    set limit [::abers::limits::row $row]
    set f [dict get $F $corner]
    set vth [expr {(abs([dict get $f nmos_off_vth_v]) + abs([dict get $f pmos_off_vth_v])) / 2.0}]
    set p_w [::abers::units::dbm2w $row_dbm]
    set vpercent [format %g [expr {100 * $vdc_tol}]]
    append text "Stage count for $row (VDC >= [format %g [dict get $limit min]] V at [format %g $row_dbm] dBm into\
[format %g [expr {$row_ohm / 1e3}]] kOhm) at $corner: eq. 2.12 per cell with the\nenergy balance, V_th [format %.4g $vth] V\
(the mean of the off NMOS and PMOS of the op), against pce953, tolerance $vpercent %\n\n"
    set line "%-7s %10s %10s %7s %9s %11s\n"
    append text [format $line stages "hand (V)" "tran (V)" ratio "drop (V)" "pce953 peak"]
    set hand_values [dict create]
    set tran_values [dict create]
    foreach n $stage_counts {
        set hand [vdc_hand $p_w $row_ohm [expr {2 * $n}] $vth]
        set sim [dict get $results stages.$n vdc_m5dbm_v]
        lassign [compare $hand $sim $vdc_tol] ratio verdict
        set drop [drop_implied $p_w $row_ohm [expr {2 * $n}] $sim]
        dict set hand_values $n $hand
        dict set tran_values $n $sim
        set peak [expr {[dict exists $results stages.$n pce_peak_pct] ? "[$fmt [dict get $results stages.$n pce_peak_pct]] %" : "-"}]
        append text [format $line $n [$fmt $hand] [$fmt $sim] [format %.3f $ratio] [$fmt $drop] $peak]
        lappend figures stages_$n.vdc_hand_v [$fmt $hand] stages_$n.vdc_tran_v [$fmt $sim] \
            stages_$n.vdc_hand_over_tran [$fmt $ratio] stages_$n.drop_v [$fmt $drop]
        if {$verdict ne "met"} {
            lappend misses "$corner: hand VDC of $n stages over the transient is [format %.3f $ratio]\
([$fmt $hand] against [$fmt $sim] V), outside $vpercent %"
        }
    }
    set count_hand [smallest $hand_values $limit]
    set count_tran [smallest $tran_values $limit]
    set shown_hand [expr {$count_hand eq "" ? "none" : $count_hand}]
    set shown_tran [expr {$count_tran eq "" ? "none" : $count_tran}]
    lappend figures stage_count_hand $shown_hand stage_count_tran $shown_tran
    append text "drop: the V_th a device would need in the same equation to give the transient VDC\n"
    append text "smallest stage count that meets the row: hand $shown_hand, transient $shown_tran (of [join $stage_counts {, }])\n\n"
    if {$count_hand ne $count_tran} {
        lappend misses "$corner: the smallest stage count for $row is $shown_hand by hand and $shown_tran in transient"
    }

    # Cc rule: peak PCE and VDC at half, once and twice the drawn Cc
    set one [dict get $results stages.$stages]
    append text "Cc rule at $corner: Cc >= [{*}$get k_cc] C_X, against pce953 with Cc halved and doubled\n\n"
    set line "%-7s %9s %12s %12s\n"
    append text [format $line Cc "(fF)" "peak PCE (%)" "VDC -5 dBm (V)"]
    set cc_ff [{*}$get cc_ff]
    set rows [list 0.5 [dict get $results cc.half] 1 $one 2.0 [dict get $results cc.double]]
    foreach {factor values} $rows {
        append text [format $line ${factor}x [$fmt [expr {$factor * $cc_ff}]] \
            [$fmt [dict get $values pce_peak_pct]] [$fmt [dict get $values vdc_m5dbm_v]]]
        set tag [dict get {0.5 half 1 drawn 2.0 double} $factor]
        lappend figures cc_$tag.cc_ff [$fmt [expr {$factor * $cc_ff}]] \
            cc_$tag.pce_peak_pct [$fmt [dict get $values pce_peak_pct]] \
            cc_$tag.vdc_m5dbm_v [$fmt [dict get $values vdc_m5dbm_v]]
    }
    set double [dict get $results cc.double]
    set dpce [expr {[dict get $double pce_peak_pct] - [dict get $one pce_peak_pct]}]
    set dvdc [expr {[dict get $double vdc_m5dbm_v] / [dict get $one vdc_m5dbm_v] - 1.0}]
    lappend figures cc_double_pce_pts [$fmt $dpce] cc_double_vdc_frac [$fmt $dvdc]
    append text "doubling Cc moves peak PCE by [format %+.3f $dpce] points and VDC by [format %+.2f [expr {100 * $dvdc}]] %\
(limits [format %g $cc_pce_pts] point, [format %g [expr {100 * $cc_vdc_frac}]] %)\n\n"
    if {![cc_holds $dpce $dvdc]} {
        lappend misses "$corner: doubling Cc moves peak PCE by [format %+.3f $dpce] points and VDC at -5 dBm by\
[format %+.2f [expr {100 * $dvdc}]] %, so k = [{*}$get k_cc] leaves Cc short"
    }

    # List the runs
    append text "proof runs (in [::abers::relative [::abers::build runs]]):\n"
    foreach dir [dict values $dirs] {
        append text "  [file tail $dir]\n"
    }
    append text \n
    return [list $figures $text $misses]
}

# --- the sweep ---------------------------------------------------------------

# List the candidates of a grid in order, numbered from 1; at most `most`
proc ::abers::proof::candidates {grid most} {
    foreach key {wn_um wp_um ng} {
        if {![dict exists $grid $key] || ![llength [dict get $grid $key]]} {
            ::abers::fail "sweep grid has no values of $key"
        }
    }
    set count [expr {[llength [dict get $grid wn_um]] * [llength [dict get $grid wp_um]] * [llength [dict get $grid ng]]}]
    if {$count > $most} {
        ::abers::fail "sweep grid holds $count candidates, over the $most allowed"
    }
    set list [dict create]
    set index 0
    foreach ng [dict get $grid ng] {
        foreach wn [dict get $grid wn_um] {
            foreach wp [dict get $grid wp_um] {
                dict set list [incr index] [dict create wn_um $wn wp_um $wp ng $ng l_um 0.13]
            }
        }
    }
    return $list
}

# Set the sizes of abers size to one candidate; returns its tokens
proc ::abers::proof::use {tokens index sizes count} {
    set ::abers::size::sizes $sizes
    set ::abers::size::sizes_from "candidate $index of $count of make size-sweep"
    return [dict merge $tokens [dict create -wn [format %gu [dict get $sizes wn_um]] \
        -wp [format %gu [dict get $sizes wp_um]] -fingers [dict get $sizes ng]]]
}

# Run abers size rect -sweep
proc ::abers::proof::sweep {tokens parsed} {
    variable grid
    variable grid_max
    variable row
    variable corner
    variable guards
    variable wall_s
    set candidates [candidates $grid $grid_max]
    set count [dict size $candidates]
    set kit [::abers::spice::kit]
    set commit [::abers::spice::commit]
    set cell [::abers::size::block_name [dict get $parsed name] [dict get $parsed bias]]
    set limit [::abers::limits::row $row]
    set judge_figure [lindex [split [dict get $limit figure] .] 1]
    set limits [dict create]
    dict for {name guard} $guards {
        dict set limits $name [::abers::limits::row $name]
    }

    # Name every run of every candidate and refuse them all before writing any
    set ops [dict create]
    set runs [dict create]
    dict for {index sizes} $candidates {
        dict set ops $index [::abers::size::op_dirs $cell $index $commit $kit]
        set folder [::abers::spice::run_name $cell sweep sch $corner $index $commit]
        dict set runs $index judge [::abers::spice::fresh [::abers::build runs $folder]]
        dict for {name guard} $guards {
            set folder [::abers::spice::run_name $cell [dict get $guard bench] sch [dict get $guard corner] $index $commit]
            dict set runs $index $name [::abers::spice::fresh [::abers::build runs $folder]]
        }
    }
    set out [::abers::build size sweep]
    file delete -force $out

    # Take each candidate's operating point
    set op_dirs {}
    dict for {index sizes} $candidates {
        use $tokens $index $sizes $count
        ::abers::size::op_prepare [dict get $ops $index] $kit
        lappend op_dirs {*}[dict values [dict get $ops $index]]
    }
    puts "abers size: the operating points of $count candidates"
    set done [::abers::spice::run_each $op_dirs $kit]

    # Size and write each candidate's cells, then judge it and run its eager guards
    set records [dict create]
    set dirs {}
    dict for {index sizes} $candidates {
        set record [dict create sizes $sizes ok 0 figure "" pce "" cc "" why "" guards {}]
        set failed [lsearch -all -inline -not -exact [lmap dir [dict values [dict get $ops $index]] {dict get $done $dir}] ""]
        if {[llength $failed]} {
            dict set record why [lindex $failed 0]
            dict set records $index $record
            continue
        }
        set candidate_tokens [use $tokens $index $sizes $count]
        set op [dict get $ops $index]
        set F [::abers::size::op_read $op]
        set report [::abers::size::figures $F $op $candidate_tokens $parsed]
        set folder [file join $out $index]
        ::abers::size::write_cells $folder $candidate_tokens [dict replace $parsed out $folder] $report
        dict set record cc [dict get $report cc_ff]
        set texts [netlists $folder $cell]
        prepare [dict get $runs $index judge] $cell pce953.sp $corner $texts {} $kit
        lappend dirs [dict get $runs $index judge]
        dict for {name guard} $guards {
            if {![dict get $guard lazy]} {
                prepare [dict get $runs $index $name] $cell [dict get $guard deck] [dict get $guard corner] $texts {} $kit
                lappend dirs [dict get $runs $index $name]
            }
        }
        dict set records $index $record
    }
    puts "abers size: [llength $dirs] runs judge the candidates"
    set done [::abers::spice::run_each $dirs $kit $wall_s]

    # Read the judge and the eager guards; a run that failed or printed nothing fails its candidate
    dict for {index record} $records {
        if {[dict get $record why] ne ""} {
            continue
        }
        set dir [dict get $runs $index judge]
        lassign [read_figure $dir $judge_figure $done] value why
        dict set record figure $value
        dict set record why $why
        if {$why eq ""} {
            set values [::abers::spice::read_run $dir {}]
            if {[dict exists $values pce_peak_pct]} {
                dict set record pce [dict get $values pce_peak_pct]
            }
            if {[::abers::limits::judge $limit $value] ne "met"} {
                dict set record why "$row MISS"
            }
        }
        dict for {name guard} $guards {
            if {![dict get $guard lazy]} {
                set record [guard_record $record $name [dict get $limits $name] [dict get $runs $index $name] $done]
            }
        }
        dict set records $index $record
    }

    # Run the lazy guards on the best candidates, a pool's width at a time, until one passes
    set ranked [rank $records]
    set width [::abers::pool::jobs]
    set best ""
    while {$best eq "" && [llength $ranked]} {
        set batch [lrange $ranked 0 $width-1]
        set ranked [lrange $ranked $width end]
        set dirs {}
        foreach index $batch {
            set texts [netlists [file join $out $index] $cell]
            dict for {name guard} $guards {
                if {[dict get $guard lazy]} {
                    prepare [dict get $runs $index $name] $cell [dict get $guard deck] [dict get $guard corner] $texts {} $kit
                    lappend dirs [dict get $runs $index $name]
                }
            }
        }
        puts "abers size: [llength $dirs] runs guard candidates [join $batch {, }]"
        set done [::abers::spice::run_each $dirs $kit $wall_s]
        foreach index $batch {
            set record [dict get $records $index]
            dict for {name guard} $guards {
                if {[dict get $guard lazy]} {
                    set record [guard_record $record $name [dict get $limits $name] [dict get $runs $index $name] $done]
                }
            }
            if {[dict get $record why] eq ""} {
                dict set record ok 1
            }
            dict set records $index $record
        }
        set best [pick $records]
    }

    # Tabulate and write the choice
    set text [sweep_table $records $best $row $corner $guards]
    ::abers::spit [file join $out table.csv] [sweep_csv $records $guards]
    puts -nonewline $text
    if {$best eq ""} {
        ::abers::fail "sweep: no candidate meets $row at $corner and its guards"
    }
    set path [write_sizes $best $count [dict get $records $best] [file tail [dict get $runs $best judge]]]
    puts "chosen: candidate $best, written to [::abers::relative $path]; run make size cells to redraw the views"
    return
}

# Read one figure of a run that the pool ran: {value ""} or {"" reason}
proc ::abers::proof::read_figure {dir figure done} {
    if {[dict get $done $dir] ne ""} {
        return [list "" [dict get $done $dir]]
    }
    if {[catch {dict get [::abers::spice::read_run $dir [list $figure]] $figure} value]} {
        return [list "" $value]
    }
    return [list $value ""]
}

# Add one guard's figure and verdict to a candidate's record
proc ::abers::proof::guard_record {record name limit dir done} {
    set figure [lindex [split [dict get $limit figure] .] 1]
    lassign [read_figure $dir $figure $done] value why
    dict set record guards $name $value
    if {$why eq "" && [::abers::limits::judge $limit $value] ne "met"} {
        set why "$name MISS"
    }
    if {$why ne "" && [dict get $record why] eq ""} {
        dict set record why $why
    }
    return $record
}

# Order the candidates that have passed so far by their figure, greatest first
# lsort is a merge sort, so equal figures keep their order.
proc ::abers::proof::rank {records} {
    set list {}
    dict for {index record} $records {
        if {[dict get $record why] eq ""} {
            lappend list [list $index [dict get $record figure]]
        }
    }
    return [lmap pair [lsort -real -decreasing -index 1 $list] {lindex $pair 0}]
}

# Format the sweep's table
proc ::abers::proof::sweep_table {records best row corner guards} {
    set fmt ::abers::units::fmt
    set names [dict keys $guards]
    set text "abers size rect -sweep: [dict size $records] candidates, judged on $row at $corner, guarded by\
[join [lmap name $names {format "%s at %s" $name [dict get $guards $name corner]}] { and }] (schematic)\n\n"
    set line "%-5s %8s %8s %7s %8s %9s %9s [join [lrepeat [llength $names] %12s]]  %s\n"
    append text [format $line cand "Wn (um)" "Wp (um)" fingers "Cc (fF)" "VDC (V)" "PCE (%)" {*}[lmap name $names {lindex [split $name _] 0}] verdict]
    dict for {index record} $records {
        set sizes [dict get $record sizes]
        set cols [list $index [$fmt [dict get $sizes wn_um]] [$fmt [dict get $sizes wp_um]] [dict get $sizes ng]]
        foreach key {cc figure pce} {
            set value [dict get $record $key]
            lappend cols [expr {$value eq "" ? "-" : [$fmt $value]}]
        }
        foreach name $names {
            set value [expr {[dict exists $record guards $name] ? [dict get $record guards $name] : ""}]
            lappend cols [expr {$value eq "" ? "-" : [$fmt $value]}]
        }
        if {$index eq $best} {
            set verdict "met, chosen"
        } elseif {[dict get $record ok]} {
            set verdict met
        } elseif {[dict get $record why] eq ""} {
            set verdict "not guarded, a better candidate passed"
        } else {
            set verdict "FAIL: [dict get $record why]"
        }
        append text [format $line {*}$cols $verdict]
    }
    return $text\n
}

# Write the sweep's table as CSV
proc ::abers::proof::sweep_csv {records guards} {
    set names [dict keys $guards]
    set lines [list [join [list candidate wn_um wp_um fingers cc_ff vdc_m5dbm_ss_v pce_peak_ss_pct {*}$names ok why] ,]]
    dict for {index record} $records {
        set sizes [dict get $record sizes]
        set why [string map {, ; \n { }} [dict get $record why]]
        set values [lmap name $names {expr {[dict exists $record guards $name] ? [dict get $record guards $name] : ""}}]
        lappend lines [join [list $index [dict get $sizes wn_um] [dict get $sizes wp_um] [dict get $sizes ng] \
            [dict get $record cc] [dict get $record figure] [dict get $record pce] {*}$values \
            [dict get $record ok] $why] ,]
    }
    return [join $lines \n]\n
}

# Write cells/sizes.txt with the chosen candidate and its figure
proc ::abers::proof::write_sizes {index count record run} {
    set sizes [dict get $record sizes]
    set path [::abers::path $::abers::size::sizes_file]
    ::abers::spit $path [join [list \
        "* sizes: the transistors of the stage cells stage_ldcf and stage_sb" \
        "* generated by: abers size rect -sweep (make size-sweep), candidate $index of $count, judged by run $run" \
        "* do not edit: the sweep writes this file, and make size cells redraws the views from it" \
        "wn_um = [format %g [dict get $sizes wn_um]]" \
        "wp_um = [format %g [dict get $sizes wp_um]]" \
        "fingers = [dict get $sizes ng]" \
        "vdc_m5dbm_ss_v = [format %.6g [dict get $record figure]]" ""] \n]
    return $path
}

# --- the re-check of CI --------------------------------------------------------

# Run abers size rect -recheck: the committed cells as one candidate
proc ::abers::proof::recheck {parsed} {
    variable row
    variable corner
    variable recheck_tol
    variable wall_s
    set fmt ::abers::units::fmt
    set path [::abers::path $::abers::size::sizes_file]
    set recorded [dict get [::abers::size::read_sizes $path] values]
    if {![dict exists $recorded vdc_m5dbm_ss_v]} {
        ::abers::fail "[::abers::relative $path] records no vdc_m5dbm_ss_v; run make size-sweep"
    }
    set limit [::abers::limits::row $row]
    set figure [lindex [split [dict get $limit figure] .] 1]
    set kit [::abers::spice::kit]
    set cell [::abers::size::block_name [dict get $parsed name] [dict get $parsed bias]]
    set folder [::abers::spice::run_name $cell recheck sch $corner 0 [::abers::spice::commit]]
    set dir [::abers::spice::fresh [::abers::build runs $folder]]
    prepare $dir $cell pce953.sp $corner [netlists [::abers::path cells] $cell] {} $kit
    puts "abers size: the committed cells as one candidate, pce953 at $corner"
    ::abers::spice::run [list $dir] $kit $wall_s
    set value [dict get [::abers::spice::read_run $dir [list $figure]] $figure]
    lassign [recheck_verdict $value [dict get $recorded vdc_m5dbm_ss_v] $limit $recheck_tol] ratio same verdict
    puts "$row at $corner: $figure = [$fmt $value] V, limit >= [format %g [dict get $limit min]] V: $verdict"
    puts "against the sweep's [$fmt [dict get $recorded vdc_m5dbm_ss_v]] V in [::abers::relative $path]:\
ratio [format %.5f $ratio], tolerance [format %g [expr {100 * $recheck_tol}]] %: $same"
    puts "run: [file tail $dir] (in [::abers::relative [::abers::build runs]])"
    if {$verdict ne "met" || $same ne "met"} {
        ::abers::fail "recheck: the committed sizes [expr {$verdict ne "met" ? "miss $row" : "no longer give the sweep's figure"}]"
    }
    return
}

# Judge a re-checked figure: {ratio to the recorded one, met|MISS, row met|MISS}
proc ::abers::proof::recheck_verdict {value recorded limit tol} {
    lassign [compare $value $recorded $tol] ratio same
    return [list $ratio $same [::abers::limits::judge $limit $value]]
}
