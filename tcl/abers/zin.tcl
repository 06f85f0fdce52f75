# zin.tcl: input impedance and the L-match study

namespace eval ::abers::zin {
    variable wave_names {time v(rfp) i(vrfp) v(rfn) i(vrfn)}
    variable source_ohm 50.0
    variable inductor_q {10 30}
}

# Take the differential input admittance at freq from a window of source waveforms
# V = v(rfp) - v(rfn) and I = (i(vrfn) - i(vrfp)) / 2, because ngspice's
# branch current flows into a source's + terminal. Returns a dict of R_p,
# C_p, Q and the power 1/2 |V|^2 / R_p at the fundamental.
proc ::abers::zin::admittance {path freq} {
    variable wave_names
    if {![string is double -strict $freq] || !($freq > 0)} {
        ::abers::fail "zin: frequency '$freq' is not a positive number"
    }
    set wave [::abers::spice::wrdata $path]
    set source [dict get $wave file]
    if {[dict get $wave names] ne $wave_names} {
        ::abers::fail "$source: header '[join [dict get $wave names]]' is not '[join $wave_names]'"
    }

    # Form the differential columns
    set rows [lmap row [dict get $wave rows] {
        lassign $row t v1 i1 v2 i2
        list $t [expr {$v1 - $v2}] [expr {($i2 - $i1) / 2.0}]
    }]

    # Divide the phasors
    lassign [::abers::proof::phasor $rows 1 $freq $source] v_re v_im
    lassign [::abers::proof::phasor $rows 2 $freq $source] i_re i_im
    set v_sq [expr {$v_re * $v_re + $v_im * $v_im}]
    if {$v_sq == 0} {
        ::abers::fail "$source: no voltage at [format %g $freq] Hz"
    }
    set g [expr {($i_re * $v_re + $i_im * $v_im) / $v_sq}]
    set b [expr {($i_im * $v_re - $i_re * $v_im) / $v_sq}]

    # Refuse an input that gives power back or reads inductive
    # Either comes from a current of the wrong sign or a phase turned round,
    # since the block's input is its coupling capacitors in front of the diodes.
    if {!($g > 0)} {
        ::abers::fail "$source: input conductance [format %.4g $g] S is not above 0, so the current's sign is wrong"
    }
    if {!($b > 0)} {
        ::abers::fail "$source: input susceptance [format %.4g $b] S is not above 0 (inductive), so the current's phase is wrong"
    }
    set omega [expr {2.0 * acos(-1) * $freq}]
    return [dict create rp_ohm [expr {1.0 / $g}] cp_ff [expr {1e15 * $b / $omega}] q [expr {$b / $g}] \
        power_w [expr {0.5 * $v_sq * $g}] vd_v [expr {sqrt($v_sq)}] \
        periods [expr {round(([lindex $rows end 0] - [lindex $rows 0 0]) * $freq)}]]
}

# Take the last point of each curve from a run's output
proc ::abers::zin::last_points {text source} {
    set data [::abers::study::points $text $source]
    set last [dict create]
    foreach point [dict get $data points] {
        dict set last [dict get $point curve] $point
    }
    return [dict create curves [dict get $data curves] last $last]
}

# Work out the figures of one run folder
# Returns a dict of point name to a dict of figures, or of {error WHY}.
proc ::abers::zin::run {dir spec figures} {
    set source [file tail $dir]/stdout.log
    set data [last_points [::abers::slurp [file join $dir stdout.log]] $source]
    set tol [dict get $spec tol]
    set found [dict create]
    dict for {name point} [dict get $spec zin] {
        if {![regexp {^wave_curve([0-9]+)$} [dict get $point file] -> curve]} {
            ::abers::fail "zin: point $name reads [dict get $point file], which is no wave_curveN"
        }
        if {![dict exists $data last $curve]} {
            ::abers::fail "$source: curve $curve ($name) has no point"
        }
        set record [dict get $data curves $curve]
        set last [dict get $data last $curve]
        set freq [dict get $point freq]
        if {abs([dict get $record freq] / $freq - 1) > 1e-9} {
            ::abers::fail "$source: curve $curve runs at [dict get $record freq] Hz, not the [format %g $freq] Hz of point $name"
        }
        set figure prcv_${name}_w
        set entry [dict create va_v [dict get $last va] vdc_v [dict get $last vdc] r_load_ohm [dict get $record r_load]]
        if {![dict exists $figures $figure]} {
            dict set entry error "the deck printed no $figure, so the point did not settle"
        } elseif {[catch {admittance [file join $dir [dict get $point file]] $freq} y]} {
            dict set entry error $y
        } else {
            set deck [dict get $figures $figure]
            set ratio [::abers::sim::ratio $deck [dict get $y power_w]]
            set entry [dict merge $entry $y [dict create prcv_w $deck \
                prcv_dbm [::abers::units::w2dbm $deck] ratio $ratio]]
            if {abs($ratio - 1) > $tol} {
                dict set entry error "P_rcv from R_p is [format %.4f $ratio] of the deck's, past [format %g [expr {100 * $tol}]] %"
            }
        }
        dict set found $name $entry
    }
    return $found
}

# Format the figures of every run and write zin.txt into each folder
# Returns the text and whether any point failed.
proc ::abers::zin::report {options spec dirs figures} {
    set fmt ::abers::units::fmt
    set text "abers sim rect -bench zin -corners {[dict get $options corners]}\
-netlist [dict get $options netlist] -bias [dict get $options bias]\n"
    append text "[dict get $options cell] [dict get $spec about]\n\n"
    set line "%-9s %-7s %-15s %8s %8s %9s %10s %9s %7s %8s\n"
    append text [format $line netlist corner point "va (V)" "VDC (V)" "P (dBm)" "R_p (Ohm)" "C_p (fF)" Q "P ratio"]
    set failed 0
    set notes {}
    dict for {run dir} $dirs {
        lassign $run kind corner
        set found [run $dir $spec [dict get $figures $run]]
        set lines [list "# generated by abers sim rect -bench zin from [file tail $dir]"]
        dict for {name entry} $found {
            if {[dict exists $entry error]} {
                set failed 1
                lappend notes "[file tail $dir] $name: [dict get $entry error]"
                append text [format $line $kind $corner $name [$fmt [dict get $entry va_v]] \
                    [$fmt [dict get $entry vdc_v]] - - - - none]
                continue
            }
            foreach {key figure} [list rp_${name}_ohm rp_ohm cp_${name}_ff cp_ff q_$name q prcv_${name}_dbm prcv_dbm] {
                lappend lines "$key = [format %.6g [dict get $entry $figure]]"
            }
            append text [format $line $kind $corner $name [$fmt [dict get $entry va_v]] [$fmt [dict get $entry vdc_v]] \
                [format %.3f [dict get $entry prcv_dbm]] [format %.1f [dict get $entry rp_ohm]] \
                [format %.1f [dict get $entry cp_ff]] [format %.2f [dict get $entry q]] [format %.4f [dict get $entry ratio]]]
        }
        ::abers::spit [file join $dir zin.txt] [join $lines \n]\n
    }

    # Name the failures and the runs
    foreach note $notes {
        append text "FAIL $note\n"
    }
    append text "P ratio: 1/2 |V|^2 / R_p over the deck's P_rcv of the written point, within [format %g [expr {100 * [dict get $spec tol]}]] %\n"
    append text "figures in zin.txt of each run (in [::abers::relative [::abers::build runs]]):\n"
    dict for {run dir} $dirs {
        append text "  [file tail $dir]\n"
    }
    return [list $text $failed]
}

# --- L-match -----------------------------------------------------------------

# Design an L-match from a source of rs to R_p parallel C_p, the inductor of quality q
# The inductor's loss is a series resistance omega L / q. Two forms are tried:
# series  - the inductor in series with the load, a capacitor across the source
# shunt   - the inductor across the load, a capacitor in series with the source
# Each is solved for a match with the loss included, and the one that sends the
# larger share of the source's power into R_p is returned.
proc ::abers::zin::lmatch_design {rp cp freq q {rs 50.0}} {
    foreach {what value} [list R_p $rp C_p $cp frequency $freq Q $q "source resistance" $rs] {
        if {![string is double -strict $value] || !($value > 0)} {
            ::abers::fail "lmatch: $what '$value' is not above 0"
        }
    }
    set omega [expr {2.0 * acos(-1) * $freq}]
    set designs {}

    # Solve the series form: R_t + jX_t from the load, the inductor and its loss
    # The load in series form is a - jb; a capacitor across rs then matches
    # while R_t < rs, which fixes the reactance x of the inductor.
    set qp [expr {$omega * $rp * $cp}]
    set a [expr {$rp / (1 + $qp * $qp)}]
    set b [expr {-$rp * $qp / (1 + $qp * $qp)}]
    set qa [expr {1 + 1.0 / ($q * $q)}]
    set qb [expr {2 * $b + (2 * $a - $rs) / $q}]
    set qc [expr {$a * $a + $b * $b - $a * $rs}]
    set disc [expr {$qb * $qb - 4 * $qa * $qc}]
    if {$disc >= 0} {
        set x [expr {(-$qb + sqrt($disc)) / (2 * $qa)}]
        set r_t [expr {$a + $x / $q}]
        set x_t [expr {$b + $x}]
        if {$x > 0 && $x_t > 0 && $r_t < $rs} {
            lappend designs [dict create form series l_h [expr {$x / $omega}] r_loss_ohm [expr {$x / $q}] \
                c_f [expr {$x_t / ($rs * $r_t) / $omega}] share [expr {$a / $r_t}]]
        }
    }

    # Solve the shunt form: G + jB across the load, then a series capacitor
    # With u = 1 / (x (q^2 + 1)) the inductor adds q u to G and -q^2 u to B;
    # G / (G^2 + B^2) = rs is a quadratic in u, and B must end below 0.
    set g0 [expr {1.0 / $rp}]
    set b0 [expr {$omega * $cp}]
    set ua [expr {$q * $q + $q ** 4}]
    set ub [expr {2 * $g0 * $q - 2 * $b0 * $q * $q - $q / $rs}]
    set uc [expr {$g0 * $g0 + $b0 * $b0 - $g0 / $rs}]
    set disc [expr {$ub * $ub - 4 * $ua * $uc}]
    if {$disc >= 0} {
        foreach u [list [expr {(-$ub - sqrt($disc)) / (2 * $ua)}] [expr {(-$ub + sqrt($disc)) / (2 * $ua)}]] {
            set g [expr {$g0 + $q * $u}]
            set bt [expr {$b0 - $q * $q * $u}]
            if {!($u > 0) || !($bt < 0)} {
                continue
            }
            set x [expr {1.0 / ($u * ($q * $q + 1))}]
            set x_z [expr {-$bt / ($g * $g + $bt * $bt)}]
            lappend designs [dict create form shunt l_h [expr {$x / $omega}] r_loss_ohm [expr {$x / $q}] \
                c_f [expr {1.0 / ($omega * $x_z)}] share [expr {$g0 / $g}]]
            break
        }
    }
    if {![llength $designs]} {
        ::abers::fail "lmatch: no L-match of Q $q reaches $rs Ohm from [format %g $rp] Ohm parallel [format %g $cp] F"
    }
    set best [lindex $designs 0]
    foreach design $designs {
        if {[dict get $design share] > [dict get $best share]} {
            set best $design
        }
    }
    return $best
}

# Find the row's P_rcv at a corner: the zin run of the cell, netlist and corner
# A run of the same commit is taken first, else the newest.
proc ::abers::zin::row_prcv {cell kind corner commit} {
    set runs [::abers::build runs]
    set same [file join $runs $cell-zin-$kind-$corner-0-$commit zin.txt]
    set paths [expr {[file isfile $same] ? [list $same] : {}}]
    if {![llength $paths]} {
        set found [glob -nocomplain -directory $runs -- $cell-zin-$kind-$corner-0-*]
        set found [lmap dir $found {expr {[file isfile [file join $dir zin.txt]] ? [file join $dir zin.txt] : [continue]}}]
        set paths [lsort -command {apply {{x y} {expr {[file mtime $y] - [file mtime $x]}}}} $found]
    }
    if {![llength $paths]} {
        ::abers::fail "lmatch: no zin run of $cell, $kind, $corner in [::abers::relative $runs] (abers sim rect -bench zin writes it)"
    }
    set path [lindex $paths 0]
    set found [::abers::spice::figures [::abers::slurp $path] prcv_0v6_953m_50k_dbm [::abers::relative $path]]
    return [list [::abers::units::dbm2w [dict get $found prcv_0v6_953m_50k_dbm]] [file tail [file dirname $path]]]
}

# Format the available power of each inductor Q beside the row's P_rcv
proc ::abers::zin::lmatch_report {options spec dirs figures} {
    variable inductor_q
    set cell [dict get $options cell]
    set text "abers sim rect -bench lmatch -corners {[dict get $options corners]}\
-netlist [dict get $options netlist] -bias [dict get $options bias]\n"
    append text "$cell [dict get $spec about]\n\n"
    set line "%-9s %-7s %4s %9s %10s %12s %10s %9s  %s\n"
    append text [format $line netlist corner Q "va (V)" "P_av (uW)" "P_rcv (uW)" "loss (dB)" "VDC (V)" "P_rcv from"]
    dict for {run dir} $dirs {
        lassign $run kind corner
        set got [dict get $figures $run]
        regexp {^(?:[^-]+-){5}(.+)$} [file tail $dir] -> run_commit
        lassign [row_prcv $cell $kind $corner $run_commit] prcv from
        set lines [list "# generated by abers sim rect -bench lmatch from [file tail $dir]"]
        foreach q $inductor_q {
            foreach name [list pav_q${q}_uw va_q${q}_v vdc_q${q}_v] {
                if {![dict exists $got $name] || !([dict get $got $name] > 0)} {
                    ::abers::fail "lmatch: [file tail $dir] has no figure $name above 0"
                }
            }
            set pav [expr {1e-6 * [dict get $got pav_q${q}_uw]}]
            set loss [expr {10 * log10($pav / $prcv)}]
            lappend lines "pav_q${q}_uw = [format %.6g [expr {1e6 * $pav}]]" "loss_q${q}_db = [format %.4f $loss]"
            append text [format $line $kind $corner $q [format %.4f [dict get $got va_q${q}_v]] \
                [format %.3f [expr {1e6 * $pav}]] [format %.3f [expr {1e6 * $prcv}]] [format %.2f $loss] \
                [format %.4f [dict get $got vdc_q${q}_v]] $from]
        }
        lappend lines "prcv_0v6_953m_50k_uw = [format %.6g [expr {1e6 * $prcv}]]"
        ::abers::spit [file join $dir lmatch.txt] [join $lines \n]\n
    }
    append text "loss: 10 log10(P_av / P_rcv), P_rcv of the row point from the zin run named\n"
    append text "runs (in [::abers::relative [::abers::build runs]]):\n"
    dict for {run dir} $dirs {
        append text "  [file tail $dir]\n"
    }
    return $text
}
