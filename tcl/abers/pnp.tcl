# pnp.tcl: substrate PNP overlay

namespace eval ::abers::pnp {
    # PMOS models whose p+ regions get a substrate PNP
    variable models {sg13_lv_pmos}

    # Node that collects the substrate current inside the cell
    variable sub_node pnp_sub

    # Junction models of the study
    # kit: pnpMPA as the kit gives it. pmos: pnpMPA with its saturation current
    # scaled so that its emitter current, collector and base together, equals
    # the ideal junction current of the PMOS model over the same p+ regions.
    variable overlays {plain kit pmos}
}

# Join continuation lines
proc ::abers::pnp::joined {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string trim $rest]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Read the key=value parameters of an instance line
proc ::abers::pnp::params {tokens where} {
    set params [dict create]
    foreach token $tokens {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $token -> key value]} {
            ::abers::fail "$where: '$token' is not a parameter key=value"
        }
        dict set params [string tolower $key] $value
    }
    return $params
}

# Add one pnpMPA per PMOS p+ region of a cell
# Returns a dict: text (the netlist with the overlay), added (one entry per
# pnp: name emitter base area_um2 perimeter_um), skipped (regions on the
# well's own node), area_um2 and perimeter_um (totals).
proc ::abers::pnp::overlay {text cell source {substrate VSS}} {
    variable models
    variable sub_node
    set lines [joined $text]
    set out {}
    set added {}
    set skipped {}
    set inside 0
    set found 0
    set area_total 0.0
    set perimeter_total 0.0
    set n 0
    foreach line $lines {
        incr n
        set where "$source line $n"
        set tokens [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $tokens 0]]

        # Track the cell's subcircuit
        if {$head eq ".subckt"} {
            if {$inside} {
                ::abers::fail "$where: .subckt inside .subckt $cell"
            }
            if {[string equal -nocase [lindex $tokens 1] $cell]} {
                set inside 1
                incr found
                set ports [lrange $tokens 2 end]
                set index [lsearch -exact -nocase $ports $substrate]
                if {$index < 0} {
                    ::abers::fail "$where: .subckt $cell has no port $substrate for the collectors"
                }
                set substrate [lindex $ports $index]
            }
            lappend out $line
            continue
        }
        if {$head eq ".ends" && $inside} {
            if {![llength $added]} {
                ::abers::fail "$source: .subckt $cell holds no PMOS with a p+ region off its well node"
            }
            lappend out "* Substrate PNP of each PMOS p+ region, collectors summed in Vpnp_sub" \
                {*}[lmap pnp $added {dict get $pnp line}] "Vpnp_sub $sub_node $substrate 0" $line
            set inside 0
            continue
        }

        # Refuse a netlist that already uses the collector node
        if {$inside && [lsearch -exact -nocase [lrange $tokens 1 end] $sub_node] >= 0} {
            ::abers::fail "$where: node $sub_node is in use, so the overlay cannot take it"
        }

        # Take the p+ regions of each PMOS
        set model [string tolower [lindex $tokens 5]]
        if {[string index $head 0] ne "x"} {
            lappend out $line
            continue
        }
        if {$model eq "sg13_hv_pmos"} {
            ::abers::fail "$where: [lindex $tokens 0] is an sg13_hv_pmos, whose junction this study does not model"
        }
        if {$model ni $models} {
            foreach known [list {*}$models sg13_hv_pmos] {
                if {[lsearch -exact -nocase $tokens $known] >= 0} {
                    ::abers::fail "$where: $known is not the sixth field of '[string trim $line]'"
                }
            }
            lappend out $line
            continue
        }
        if {!$inside} {
            ::abers::fail "$where: [lindex $tokens 0] lies outside .subckt $cell"
        }
        lassign $tokens name drain gate source_node body
        set params [params [lrange $tokens 6 end] $where]
        set mult 1.0
        if {[dict exists $params m]} {
            set mult [::abers::units::parse [dict get $params m] "$where: m"]
        }
        if {$mult <= 0} {
            ::abers::fail "$where: m of $name is not positive"
        }
        foreach {side node area_key perimeter_key} [list d $drain ad pd s $source_node as ps] {
            if {![dict exists $params $area_key]} {
                ::abers::fail "$where: $name has no $area_key, so its p+ area is unknown"
            }
            set area [::abers::units::parse [dict get $params $area_key] "$where: $area_key"]
            if {$area <= 0} {
                ::abers::fail "$where: $area_key of $name is not positive"
            }
            set perimeter 0.0
            if {[dict exists $params $perimeter_key]} {
                set perimeter [::abers::units::parse [dict get $params $perimeter_key] "$where: $perimeter_key"]
            }

            # Leave out a region on the well's own node, whose junction sees no bias
            if {[string equal -nocase $node $body]} {
                lappend skipped [list $name $side $node]
                continue
            }
            set area_um2 [expr {$area * $mult * 1e12}]
            set perimeter_um [expr {$perimeter * $mult * 1e6}]
            set area_total [expr {$area_total + $area_um2}]
            set perimeter_total [expr {$perimeter_total + $perimeter_um}]
            set pnp Xpnp_[string range $name 1 end]_$side
            set card "$pnp $sub_node $body $node pnpMPA a=[format %.6g $area_um2]p"
            if {$perimeter_um > 0} {
                append card " p=[format %.6g $perimeter_um]u"
            }
            lappend added [dict create name $pnp emitter $node base $body area_um2 $area_um2 \
                perimeter_um $perimeter_um line $card]
        }
        lappend out $line
    }
    if {$inside} {
        ::abers::fail "$source: .subckt $cell has no .ends"
    }
    if {$found != 1} {
        ::abers::fail "$source: [expr {$found ? "$found definitions" : "no definition"}] of .subckt $cell"
    }
    set header "* substrate PNP overlay of $source, written by abers sim rect -bench pnp"
    return [dict create text [join [list $header {*}$out] \n] added [lmap pnp $added {dict remove $pnp line}] \
        skipped $skipped area_um2 $area_total perimeter_um $perimeter_total]
}

# Take the leading number of a model parameter
proc ::abers::pnp::number {text name source} {
    if {![regexp -nocase -line "^\\+?\\s*$name\\s*=\\s*'?(\[-+0-9.eE\]+)" $text -> value]
        && ![regexp -nocase "\\s$name\\s*=\\s*'?(\[-+0-9.eE\]+)" $text -> value]} {
        ::abers::fail "$source: no parameter $name"
    }
    if {![string is double -strict $value]} {
        ::abers::fail "$source: $name = '$value' is not a number"
    }
    return [expr {double($value)}]
}

# Cut one block out of a model file
proc ::abers::pnp::block {text start stop source} {
    set from [string first $start $text]
    if {$from < 0} {
        ::abers::fail "$source: no '$start'"
    }
    set to [string first $stop $text [expr {$from + [string length $start]}]]
    if {$to < 0} {
        ::abers::fail "$source: '$start' has no '$stop' after it"
    }
    return [string range $text $from $to]
}

# Read the junction figures of both models from the kit
# pnpMPA: is (A per um2 of its area parameter), bf, nf, vaf, var, ikf (per
# um2). PMOS (PSP JUNCAP2 of sg13_lv_pmos): idsatrbot (A/m2), idsatrsti (A/m).
proc ::abers::pnp::facts {models} {
    set path [file join $models sg13g2_hbt_mod.lib]
    if {![file readable $path]} {
        ::abers::fail "no sg13g2_hbt_mod.lib at $path"
    }
    set pnp [block [::abers::slurp $path] ".subckt pnpMPA" ".ends pnpMPA" $path]
    set facts [dict create]
    foreach name {is bf nf vaf var ikf} {
        dict set facts $name [number $pnp $name "$path, pnpMPA"]
    }
    set path [file join $models sg13g2_moslv_parm.lib]
    if {![file readable $path]} {
        ::abers::fail "no sg13g2_moslv_parm.lib at $path"
    }
    set pmos [block [::abers::slurp $path] ".model sg13g2_lv_pmos_psp " "\n.model" $path]
    foreach name {idsatrbot idsatrsti} {
        dict set facts $name [number $pmos $name "$path, sg13g2_lv_pmos_psp"]
    }
    return $facts
}

# Read the bf multiplier of a bipolar corner
proc ::abers::pnp::bf_factor {models section} {
    set path [file join $models cornerHBT.lib]
    if {![file readable $path]} {
        ::abers::fail "no cornerHBT.lib at $path"
    }
    set text [::abers::slurp $path]
    if {![regexp -nocase -line "^\\.lib\\s+$section\\s*\$" $text]} {
        ::abers::fail "$path: no section .LIB $section"
    }
    set body [block $text ".LIB $section\n" ".ENDL $section" $path]
    return [number $body sgp_mpa_bf "$path, $section"]
}

# Scale of pnpMPA's saturation current that matches the PMOS junction
# The emitter current of pnpMPA is is (1 + 1/bf) per um2; the PMOS junction's
# ideal current is idsatrbot per area plus idsatrsti per perimeter.
proc ::abers::pnp::scale {facts area_um2 perimeter_um bf_factor} {
    if {$area_um2 <= 0} {
        ::abers::fail "scale: p+ area $area_um2 um2 is not positive"
    }
    set pmos [expr {[dict get $facts idsatrbot] * $area_um2 * 1e-12 + [dict get $facts idsatrsti] * $perimeter_um * 1e-6}]
    set bf [expr {[dict get $facts bf] * $bf_factor}]
    set pnp [expr {[dict get $facts is] * $area_um2 * (1.0 + 1.0 / $bf)}]
    return [expr {$pmos / $pnp}]
}

# Write the deck lines that load pnpMPA for one corner and overlay
# The junction capacitances are zeroed because the PMOS model already counts
# the p+ to well and the well holds no substrate junction of its own here.
proc ::abers::pnp::model_lines {corner overlay {scale 1.0}} {
    set hbt [dict get [::abers::corners::por_get $corner] hbt]
    set lines [list "* substrate PNP overlay $overlay: bipolars $hbt, junction capacitances zeroed" \
        ".lib cornerHBT.lib $hbt" ".param sgp_mpa_cje=0 sgp_mpa_cjc=0"]
    switch -- $overlay {
        kit {}
        pmos {
            lappend lines ".param sgp_mpa_is=[format %.6g $scale]"
        }
        default {
            ::abers::fail "overlay '$overlay' is neither kit nor pmos"
        }
    }
    lappend lines ".meas tran pnp_isub avg i(v.xdut.vpnp_sub)"
    return [join $lines \n]
}

# End a deck before the run that batch mode adds after its control blocks
# That run is no transient, so the substrate measure would fail in it with an
# error line; a last control block quits first.
proc ::abers::pnp::finish {text source} {
    if {![regsub {\n\.end\s*$} $text "\n.control\nquit\n.endc\n.end\n" text]} {
        ::abers::fail "$source does not end with .end"
    }
    return $text
}

# Read a run of a deck, with the overlay or without
# Returns a dict: figures (the deck's own), points (index curve dbm vdc isub
# of each point's last window), stresses (index pair fwd isub over the
# stress period) and measures (every substrate current, in order). Every
# meas line must parse. With measured 1 every point and stress line needs a
# substrate current measured before it; with measured 0 none may be printed.
proc ::abers::pnp::parse {text expected source {measured 1}} {
    set re $::abers::units::number_re
    set kept {}
    set points {}
    set stresses {}
    set measures {}
    set last ""
    set since ""
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*pnp_isub\s*=(.*)$} $line -> rest]} {
            if {!$measured} {
                ::abers::fail "$source line $n: a substrate current in a run without the overlay"
            }
            if {![regexp {^\s*(\S+)\s+from=\s*\S+\s+to=\s*\S+\s*$} $rest -> value] || ![regexp $re $value]} {
                ::abers::fail "$source line $n: substrate current does not parse: '[string trim $line]'"
            }
            set last [expr {double($value)}]
            set since $last
            lappend measures $last
            continue
        }

        # Drop the line of ngspice's resource summary that reads like a figure
        # ngspice prints the summary on stdout once a deck holds a .meas.
        if {[regexp {^Stack = [0-9]+ bytes\.$} $line]} {
            continue
        }
        lappend kept $line
        if {[regexp {^point\s+(\d+)\s+curve\s+(\d+)\s} $line -> index curve]} {
            if {$measured && $last eq ""} {
                ::abers::fail "$source line $n: point $index has no substrate current before it"
            }
            set point [dict create index $index curve $curve isub $last]
            foreach key {dbm vdc} {
                if {![regexp "\\s$key\\s+(\\S+)" $line -> value] || ![regexp $re $value]} {
                    ::abers::fail "$source line $n: point $index has no $key"
                }
                dict set point $key [expr {double($value)}]
            }
            lappend points $point
            set since ""
            continue
        }
        if {[regexp {^stress\s+(\d+)\s+pair\s+(\S+)\s+at\s.*\sfwd\s+(\S+)\s+at\s} $line -> index pair fwd]} {
            if {$measured && $since eq ""} {
                ::abers::fail "$source line $n: stress point $index has no substrate current of its own period"
            }
            foreach value [list $pair $fwd] {
                if {![regexp $re $value]} {
                    ::abers::fail "$source line $n: '$value' is not a number"
                }
            }
            lappend stresses [dict create index $index pair [expr {double($pair)}] fwd [expr {double($fwd)}] isub $since]
            set since ""
        }
    }
    set figures [::abers::spice::figures [join $kept \n] $expected $source]
    return [dict create figures $figures points $points stresses $stresses measures $measures]
}

# Read the loads of a deck's curves
proc ::abers::pnp::loads {text source} {
    if {![regexp -line {^compose plan_r_load values\s+(.+)$} $text -> values]} {
        ::abers::fail "$source: no plan_r_load"
    }
    return [lmap value [regexp -all -inline {\S+} $values] {::abers::units::parse $value "$source: plan_r_load"}]
}

# Run abers sim rect -bench pnp
proc ::abers::pnp::bench {options spec} {
    variable overlays
    set cell [dict get $options cell]
    set corners [dict get $options corners]
    if {[dict get $options kinds] ne "ext"} {
        ::abers::fail "abers sim rect: -bench pnp overlays the extracted netlist only (-netlist ext)"
    }
    set decks [dict get $spec pnp]
    set wall [dict get $spec wall_s]

    # Check the kit and its corners
    set kit [::abers::spice::kit]
    set models [dict get $kit models]
    foreach corner $corners {
        ::abers::corners::check $models $corner
        ::abers::corners::section $models $corner cornerHBT.lib [dict get [::abers::corners::por_get $corner] hbt]
    }
    set facts [facts $models]

    # Name every run and refuse them all before writing any
    set commit [::abers::spice::commit]
    set dirs [dict create]
    foreach corner $corners {
        dict for {deck expected} $decks {
            foreach overlay $overlays {
                set name pnp_[file rootname $deck]_$overlay
                set folder [::abers::spice::run_name $cell $name ext $corner 0 $commit]
                dict set dirs [list $corner $deck $overlay] [::abers::spice::fresh [::abers::build runs $folder]]
            }
        }
    }

    # Extract and overlay
    puts "extracting $cell with signoff extract [dict get $options config]"
    set merged [::abers::sim::extract $cell [dict get $options config]]
    set source [::abers::relative $merged]
    set result [overlay [::abers::slurp $merged] $cell $source]
    set added [dict get $result added]
    puts "overlay of $source: [llength $added] pnpMPA, p+ area [format %.4g [dict get $result area_um2]] um2"
    foreach pnp $added {
        puts [format "  %-16s emitter %-6s base %-6s a %8.4g um2  p %8.4g um" [dict get $pnp name] \
            [dict get $pnp emitter] [dict get $pnp base] [dict get $pnp area_um2] [dict get $pnp perimeter_um]]
    }
    foreach region [dict get $result skipped] {
        puts "  left out: [lindex $region 0] [lindex $region 1] on its well node [lindex $region 2]"
    }

    # Prepare and run
    set scales [dict create]
    dict for {run dir} $dirs {
        lassign $run corner deck overlay
        set text [::abers::sim::deck $cell $deck $corner ext [list $merged]]
        ::abers::spice::prepare $dir {} $kit
        if {$overlay eq "plain"} {
            file copy $merged [file join $dir [file tail $merged]]
        } else {
            set hbt [dict get [::abers::corners::por_get $corner] hbt]
            set scale [scale $facts [dict get $result area_um2] [dict get $result perimeter_um] [bf_factor $models $hbt]]
            dict set scales $corner $scale
            set marker "* netlists, copied into this folder"
            if {[string first $marker $text] < 0} {
                ::abers::fail "deck of $deck has no line '$marker'"
            }
            set text [string map [list $marker "[model_lines $corner $overlay $scale]\n$marker"] $text]
            set text [finish $text "deck of $deck"]
            ::abers::spit [file join $dir [file tail $merged]] [dict get $result text]\n
        }
        ::abers::spit [file join $dir deck.sp] $text
    }
    puts "running [dict size $dirs] ngspice runs"
    set outcome [::abers::spice::run_each [dict values $dirs] $kit $wall]

    # Read every run, keeping the reason of each that failed
    set reads [dict create]
    set failed {}
    dict for {run dir} $dirs {
        lassign $run corner deck overlay
        set reason [dict get $outcome $dir]
        if {$reason eq ""} {
            set log [file join $dir stdout.log]
            set reason [catch {parse [::abers::slurp $log] [dict get $decks $deck] [file tail $dir]/stdout.log \
                [expr {$overlay ne "plain"}]} read]
            if {!$reason} {
                dict set reads $run $read
                continue
            }
            set reason $read
        }
        lappend failed "[file tail $dir]: $reason"
    }

    puts -nonewline [report $options $decks $dirs $reads $scales $facts]
    if {[llength $failed]} {
        ::abers::fail "pnp: [llength $failed] runs gave no figures: [join $failed {; }]"
    }
    return
}

# Format the stress points and the figures with and without the overlay
proc ::abers::pnp::report {options decks dirs reads scales facts} {
    variable overlays
    set fmt ::abers::units::fmt
    set corners [dict get $options corners]
    set text "abers sim rect -bench pnp -corners {$corners} -netlist ext -bias [dict get $options bias]\n"
    append text "overlays: plain (none); kit (pnpMPA as the kit gives it, is [format %.4g [dict get $facts is]] A/um2, bf [format %g [dict get $facts bf]]);\
pmos (is scaled to the ideal junction current of sg13_lv_pmos, idsatrbot [format %.4g [dict get $facts idsatrbot]] A/m2, idsatrsti [format %.4g [dict get $facts idsatrsti]] A/m)\n"
    dict for {corner scale} $scales {
        append text "  $corner: pmos scale [format %.4g $scale], so the kit's junction carries [format %.3g [expr {1.0 / $scale}]] times the PMOS model's current\n"
    }

    # List the stress points of each overlay
    set stress_deck [lindex [dict keys $decks] 0]
    set loads [loads [::abers::slurp [::abers::path benches $stress_deck]] benches/$stress_deck]
    set line "%-7s %-7s %5s %5s %9s %8s %10s %10s %10s %12s\n"
    foreach corner $corners {
        append text "\nstress points at $corner, the substrate current over the stress period beside the forward bias\n"
        append text [format $line corner overlay point curve "P (dBm)" "VDC (V)" "I_load (A)" "pair (V)" "fwd (V)" "I_sub (A)"]
        foreach overlay $overlays {
            set run [list $corner $stress_deck $overlay]
            if {![dict exists $reads $run]} {
                append text [format $line $corner $overlay - - - - - - - -]
                continue
            }
            set read [dict get $reads $run]
            set points [dict create]
            foreach point [dict get $read points] {
                dict set points [dict get $point index] $point
            }
            foreach stress [dict get $read stresses] {
                set point [dict get $points [dict get $stress index]]
                set curve [dict get $point curve]
                set load [expr {[dict get $point vdc] / [lindex $loads $curve]}]
                set isub [expr {$overlay eq "plain" ? "-" : [$fmt [dict get $stress isub]]}]
                append text [format $line $corner $overlay [dict get $stress index] $curve \
                    [format %.2f [dict get $point dbm]] [format %.4f [dict get $point vdc]] [$fmt $load] \
                    [format %.4f [dict get $stress pair]] [format %.4f [dict get $stress fwd]] $isub]
            }
        }
    }

    # Tabulate the figures with and without the overlay
    append text "\nfigures with and without the overlay\n"
    set line "%-7s %-26s %12s %12s %12s\n"
    append text [format $line corner figure {*}$overlays]
    foreach corner $corners {
        dict for {deck expected} $decks {
            foreach name $expected {
                set cols {}
                foreach overlay $overlays {
                    set run [list $corner $deck $overlay]
                    if {[dict exists $reads $run]} {
                        lappend cols [$fmt [dict get $reads $run figures $name]]
                    } else {
                        lappend cols -
                    }
                }
                append text [format $line $corner [file rootname $deck].$name {*}$cols]
            }
        }
    }

    # Give the substrate current at each deck's last point
    append text "\nsubstrate current of the last window of each point (selflimit and pce2g)\n"
    set line "%-7s %-10s %-7s %5s %9s %8s %12s\n"
    append text [format $line corner deck overlay point "P (dBm)" "VDC (V)" "I_sub (A)"]
    foreach corner $corners {
        foreach deck [lrange [dict keys $decks] 1 end] {
            foreach overlay [lrange $overlays 1 end] {
                set run [list $corner $deck $overlay]
                if {![dict exists $reads $run]} {
                    continue
                }
                foreach point [dict get $reads $run points] {
                    append text [format $line $corner [file rootname $deck] $overlay [dict get $point index] \
                        [format %.2f [dict get $point dbm]] [format %.4f [dict get $point vdc]] [$fmt [dict get $point isub]]]
                }
            }
        }
    }

    append text "runs (in [::abers::relative [::abers::build runs]]):\n"
    dict for {run dir} $dirs {
        append text "  [file tail $dir]\n"
    }
    return $text
}
