# por.tcl: abers size por and abers sim por

namespace eval ::abers::por {
    # Rails that the POR can watch
    variable rails {vdc}

    # Trips and budgets that abers size por takes
    # These bound the options only. What a trip PMOS of 2 to 200 um reaches
    # depends on the budget and on the corners, so choose refuses a trip or a
    # budget that it cannot size, with the width that it would need.
    variable trip_range {0.8 1.4}
    variable iq_range {20e-9 1e-6}
    variable trip_w_range {2e-6 200e-6}

    # Unit counts of the circuit (doc/por.md, Circuit)
    # The core pair is 4 to 16 units, so its resistor takes UT ln 4. The trip
    # PMOS passes md + mh sink units before the trip and md after, a ratio
    # of 8 that sets the hysteresis.
    variable units {
        mn1 4 mn2 16 mp1 2 mp2 2 msp 1 msn 4 me 1 mq 8 md 1 mh 7 mfs 1
    }

    # Fixed sizes
    # The mirror PMOS are wide (W/L 2 a unit) so that on a rail too low for
    # the core the sink, which mirrors them, outpulls the trip PMOS of W/L 20
    # (doc/por.md, Slow rails).
    variable fixed {
        p_w 8e-6
        p_l 4e-6
        r_w 0.5e-6
        r_step 10e-6
        sw_l 1e-6
        sw_ref_w 20e-6
        q_a 20e-12
        q_p 24e-6
    }

    # The largest hand Iq, just under the trip, is 5 I0; it takes a third of
    # the budget, which leaves the rest for ff and for mismatch.
    variable iq_share 3.0

    # Tolerances of each hand figure against the simulated one
    variable tolerance {
        i0_na          {rel 0.10 "10 %"}
        iq_top_na      {rel 0.10 "10 %"}
        trip_dc_rise_v {abs 0.03 "30 mV"}
        trip_dc_fall_v {abs 0.03 "30 mV"}
        hyst_dc_mv     {abs 20 "20 mV"}
    }

    # Currents of the reference devices in benches/refs.sp
    # abers size por checks the deck's .param lines against these.
    variable reference {p_i_q 3.33e-9 p_i_sw 13.3e-9 p_i_fall 1.67e-9}

    # rhigh of the kit: width lost at the edges and head resistance of each end
    variable rhigh_dw 0.04e-6
    variable rhigh_rz 80e-6

    variable kelvin 273.15
    variable boltzmann_over_q 8.617333262e-5
}

# --- abers size por -----------------------------------------------------------

# Parse the options of abers size por
proc ::abers::por::size_options {argv} {
    variable rails
    variable trip_range
    variable iq_range
    set o [::abers::options "abers size por" [dict create -rail vdc -trip 1.0 -iq 100n \
        -name por -out [::abers::path cells]] $argv {-noproof}]

    set rail [dict get $o -rail]
    if {$rail ni $rails} {
        ::abers::fail "abers size por: unknown rail '$rail'; the POR watches [join $rails {, }]"
    }
    set trip [::abers::units::parse [dict get $o -trip] trip]
    lassign $trip_range lo hi
    if {$trip < $lo || $trip > $hi} {
        ::abers::fail "abers size por: trip [dict get $o -trip] V is out of range: needs $lo to $hi V"
    }
    set iq [::abers::units::parse [dict get $o -iq] iq]
    if {$iq <= 0} {
        ::abers::fail "abers size por: iq [dict get $o -iq] must be a positive current"
    }
    lassign $iq_range lo hi
    if {$iq < $lo || $iq > $hi} {
        ::abers::fail "abers size por: iq [dict get $o -iq] is out of range: needs [::abers::units::fmt $lo] to [::abers::units::fmt $hi] A"
    }
    set name [dict get $o -name]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        ::abers::fail "abers size por: name '$name' is not a cell name (a-z, 0-9, _)"
    }
    if {[dict get $o -out] eq ""} {
        ::abers::fail "abers size por: -out needs a folder"
    }
    set tokens [list -rail $rail -trip [dict get $o -trip] -iq [dict get $o -iq]]
    return [dict create rail $rail trip $trip iq $iq name $name tokens $tokens \
        out [file normalize [dict get $o -out]] proof [expr {![dict get $o -noproof]}]]
}

# Size the POR, write its netlist, and compare the hand figures with ngspice
proc ::abers::por::size {args} {
    set options [size_options $args]
    set kit [::abers::spice::kit]
    set corners [::abers::corners::por_names]
    foreach corner $corners {
        ::abers::corners::por_check [dict get $kit models] $corner
    }
    set commit [::abers::spice::commit]

    # Measure the reference devices
    puts "abers size por: reference devices at [join $corners {, }]"
    set facts [facts $kit $corners $commit]

    # Size and write the cell
    set sizes [choose $options $facts [dict get $kit models]]
    set path [file join [dict get $options out] [dict get $options name].spice]
    ::abers::spit $path [netlist $options $sizes]
    puts "wrote [::abers::relative $path]"

    # Print the hand figures, and the simulated ones beside them
    set hand [dict create]
    foreach corner $corners {
        dict set hand $corner [hand [dict get $facts $corner] $sizes \
            [sheet [dict get $kit models] $corner] [::abers::corners::por_get $corner]]
    }
    if {![dict get $options proof]} {
        puts -nonewline [report $options $sizes $hand {}]
        return
    }
    puts "abers size por: proof runs at [join $corners {, }]"
    set simulated [proof $kit $corners $commit $path]
    set text [report $options $sizes $hand $simulated]
    puts -nonewline $text
    ::abers::spit [::abers::build size por.txt] $text
    return
}

# Run the reference deck at each corner; returns corner -> figures
# The cell is not written yet, so its lines are left out of the deck.
proc ::abers::por::facts {kit corners commit} {
    set without_cell {
        "XDUT vdd 0 rstn por" "* XDUT left out: abers size por runs this deck before it writes the cell"
        "let por_veb_v = v(xdut.e)\nprint por_veb_v" "* por_veb_v left out with XDUT"
    }
    reference_check [::abers::slurp [::abers::path benches refs.sp]]
    set dirs [dict create]
    foreach corner $corners {
        set folder [::abers::spice::run_name por sizerefs sch $corner 0 $commit]
        set dir [::abers::spice::fresh [::abers::build runs $folder]]
        ::abers::spice::prepare $dir [deck refs.sp $corner {} $without_cell] $kit
        dict set dirs $corner $dir
    }
    ::abers::spice::run [dict values $dirs] $kit
    set facts [dict create]
    dict for {corner dir} $dirs {
        dict set facts $corner [::abers::spice::read_run $dir \
            {pnp_veb_v pnp_veb_tenth_v sw_vsg_v sw_vsg_fall_v}]
    }
    return $facts
}

# Run the proof deck on the written cell; returns corner -> figures
proc ::abers::por::proof {kit corners commit cell} {
    set dirs [dict create]
    foreach corner $corners {
        set folder [::abers::spice::run_name por sizeproof sch $corner 0 $commit]
        set dir [::abers::spice::fresh [::abers::build runs $folder]]
        ::abers::spice::prepare $dir [deck por_proof.sp $corner [list $cell]] $kit
        file copy $cell [file join $dir [file tail $cell]]
        dict set dirs $corner $dir
    }
    ::abers::spice::run [dict values $dirs] $kit
    set simulated [dict create]
    dict for {corner dir} $dirs {
        dict set simulated $corner [::abers::spice::read_run $dir \
            {i0_na iq_top_na trip_dc_rise_v trip_dc_fall_v hyst_dc_mv}]
    }
    return $simulated
}

# Write a deck of benches/ at a POR corner, with the top rail of the locked corners
proc ::abers::por::deck {bench corner includes {edits {}}} {
    set lines [list \
        "* por [file rootname $bench], corner $corner: written by abers from benches/$bench" \
        [::abers::corners::por_lines $corner] \
        ".param vdd=3.0"]
    foreach path $includes {
        lappend lines ".include [file tail $path]"
    }
    set text [::abers::slurp [::abers::path benches $bench]]
    dict for {from to} $edits {
        if {[string first $from $text] < 0} {
            ::abers::fail "benches/$bench holds no line '$from' to set"
        }
        set text [string map [list $from $to] $text]
    }
    set body [join [lrange [split $text \n] 1 end] \n]
    lappend lines "" [::abers::sim::inline $body benches/$bench]
    return [join $lines \n]
}

# Read the rhigh sheet resistance of a corner from the kit's cornerRES.lib
proc ::abers::por::sheet {models corner} {
    set section [dict get [::abers::corners::por_get $corner] res]
    set path [file join $models cornerRES.lib]
    set text [::abers::slurp $path]
    if {![regexp -indices -nocase -line "^\\s*\\.lib\\s+$section\\s*\$" $text where]} {
        ::abers::fail "corner $corner: no section $section in $path"
    }
    set rest [string range $text [lindex $where 1]+1 end]
    if {![regexp -indices -nocase -line {^\s*\.endl} $rest end]} {
        ::abers::fail "corner $corner: section $section of $path has no .endl"
    }
    set body [string range $rest 0 [lindex $end 0]-1]
    if {![regexp -line {rsh_rhigh\s*=\s*([0-9.eE+-]+)} $body -> rsh]} {
        ::abers::fail "corner $corner: section $section of $path sets no rsh_rhigh"
    }
    return [expr {double($rsh)}]
}

# Compute the thermal voltage at a temperature in C
proc ::abers::por::ut {temp_c} {
    variable kelvin
    variable boltzmann_over_q
    return [expr {$boltzmann_over_q * ($temp_c + $kelvin)}]
}

# Compute the resistance of one rhigh bar
proc ::abers::por::rhigh {rsh w l} {
    variable rhigh_dw
    variable rhigh_rz
    return [expr {$rsh * $l / ($w - $rhigh_dw) + 2.0 * $rhigh_rz / $w}]
}

# Compute the hand figures of one corner
# The core's pair shares its gate and body, so in weak inversion its source
# resistor holds UT ln(K) whatever the slope factor (doc/por.md).
proc ::abers::por::hand {facts sizes rsh corner_spec} {
    variable units
    variable fixed
    variable reference
    set ut [ut [dict get $corner_spec temp_c]]
    set k [expr {double([dict get $units mn2]) / [dict get $units mn1]}]
    set r [rhigh $rsh [dict get $fixed r_w] [dict get $sizes r_l]]
    set i0 [expr {$ut * log($k) / $r}]

    # Branch currents
    set i_e [expr {$i0 * [dict get $units me] / [dict get $units mp1]}]
    set i_unit [expr {$i0 / [dict get $units mn1]}]
    set i_rise [expr {$i_unit * ([dict get $units md] + [dict get $units mh])}]
    set i_fall [expr {$i_unit * [dict get $units md]}]
    set i_qmax [expr {$i0 * [dict get $units mq] / [dict get $units mp1]}]

    # Junction and trip PMOS, scaled from the reference devices
    set veb_slope [expr {([dict get $facts pnp_veb_v] - [dict get $facts pnp_veb_tenth_v]) / log(10.0)}]
    dict with reference {}
    set vsg_slope [slope $facts]
    set veb [expr {[dict get $facts pnp_veb_v] + $veb_slope * log($i_e / $p_i_q)}]
    set density [expr {[dict get $fixed sw_ref_w] / [dict get $sizes sw_w]}]
    set vsg_rise [expr {[dict get $facts sw_vsg_v] + $vsg_slope * log($i_rise / $p_i_sw * $density)}]
    set vsg_fall [expr {[dict get $facts sw_vsg_v] + $vsg_slope * log($i_fall / $p_i_sw * $density)}]

    # Drop of the up path's current source, in weak inversion
    set drop_rise [expr {$ut * log(1.0 / (1.0 - $i_rise / $i_qmax))}]
    set drop_fall [expr {$ut * log(1.0 / (1.0 - $i_fall / $i_qmax))}]

    set rise [expr {$veb + $vsg_rise + $drop_rise}]
    set fall [expr {$veb + $vsg_fall + $drop_fall}]

    # Supply current: core, start-up branch, junction, and the sink through the trip PMOS
    # The fall reset's store draws I0/2 at the top rail only; near the trip
    # its five diodes are off.
    set core [expr {$i0 * ([dict get $units mp1] + [dict get $units mp2] + [dict get $units msp]) / [dict get $units mp1]}]
    set store [expr {$i0 * [dict get $units mfs] / [dict get $units mp1]}]
    set iq_top [expr {$core + $i_e + $store + $i_fall}]
    set iq_max [expr {$core + $i_e + $i_rise}]
    return [dict create r_ohm $r i0_na [expr {$i0 * 1e9}] iq_top_na [expr {$iq_top * 1e9}] \
        iq_max_na [expr {$iq_max * 1e9}] veb_v $veb vsg_rise_v $vsg_rise vsg_fall_v $vsg_fall \
        trip_dc_rise_v $rise trip_dc_fall_v $fall hyst_dc_mv [expr {1000 * ($rise - $fall)}]]
}

# Compute the weak-inversion slope of the trip PMOS, V per e-fold of current
proc ::abers::por::slope {facts} {
    variable reference
    set ratio [expr {[dict get $reference p_i_sw] / [dict get $reference p_i_fall]}]
    return [expr {([dict get $facts sw_vsg_v] - [dict get $facts sw_vsg_fall_v]) / log($ratio)}]
}

# Check that the reference deck sets the currents that the hand figures assume
proc ::abers::por::reference_check {text} {
    variable reference
    dict for {name value} $reference {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $text -> set]} {
            ::abers::fail "benches/refs.sp sets no .param $name"
        }
        set got [::abers::units::parse $set $name]
        if {abs($got / $value - 1.0) > 1e-9} {
            ::abers::fail "benches/refs.sp sets $name=$set, where abers size por assumes [::abers::units::fmt $value]"
        }
    }
    return
}

# Choose the resistor and the trip PMOS
# I0 comes from the budget at tt. The trip PMOS centres the rising trip
# between ss and ff, where it spreads most.
proc ::abers::por::choose {options facts models} {
    variable units
    variable fixed
    variable rhigh_dw
    variable iq_share
    variable trip_w_range
    set tt [::abers::corners::por_get tt]
    set ut [ut [dict get $tt temp_c]]

    # Resistor from the budget
    set per_i0 [expr {([dict get $units mp1] + [dict get $units mp2] + [dict get $units msp] \
        + [dict get $units me]) / double([dict get $units mp1]) \
        + ([dict get $units md] + [dict get $units mh]) / double([dict get $units mn1])}]
    set i0 [expr {[dict get $options iq] / ($iq_share * $per_i0)}]
    set k [expr {double([dict get $units mn2]) / [dict get $units mn1]}]
    set r [expr {$ut * log($k) / $i0}]
    set rsh [sheet $models tt]
    set w [dict get $fixed r_w]
    set step [dict get $fixed r_step]
    set l [expr {$step * round(($r - [rhigh $rsh $w 0]) * ($w - $rhigh_dw) / $rsh / $step)}]
    if {$l < $step} {
        ::abers::fail "abers size por: iq [dict get $options iq] A needs a resistor under one step of [::abers::units::fmt $step] m"
    }

    # Trip PMOS width from the mean of ss and ff
    set sizes [dict create r_l $l sw_w [dict get $fixed sw_ref_w]]
    set sum 0.0
    set slope 0.0
    foreach corner {ss ff} {
        set figures [hand [dict get $facts $corner] $sizes [sheet $models $corner] \
            [::abers::corners::por_get $corner]]
        set sum [expr {$sum + [dict get $figures trip_dc_rise_v]}]
        set slope [expr {$slope + [slope [dict get $facts $corner]]}]
    }
    set sw_w [expr {[dict get $fixed sw_ref_w] * exp(($sum / 2.0 - [dict get $options trip]) / ($slope / 2.0))}]
    set sw_w [expr {1e-6 * round($sw_w / 1e-6)}]
    lassign $trip_w_range lo hi
    if {$sw_w < $lo || $sw_w > $hi} {
        ::abers::fail "abers size por: trip [dict get $options trip] V needs a trip PMOS of [::abers::units::fmt $sw_w] m, outside [::abers::units::fmt $lo] to [::abers::units::fmt $hi] m"
    }
    dict set sizes sw_w $sw_w
    return $sizes
}

# Write the netlist of the POR
proc ::abers::por::netlist {options sizes} {
    variable units
    variable fixed
    set name [dict get $options name]
    set um [list apply {{value} {format %gu [expr {$value * 1e6}]}}]
    set lines [list \
        "* $name: power-on reset and brown-out monitor on the rail [dict get $options rail]" \
        "* generated by: abers size por [dict get $options tokens]" \
        "* do not edit: abers size writes this file. Circuit and hand figures: doc/por.md" \
        ".subckt $name vdd vss rstn" \
        "* core: weak-inversion beta multiplier" \
        "xmn1 nb nb vss vss sg13_hv_nmos w=1u l=4u m=[dict get $units mn1]" \
        "xmn2 pb nb ns vss sg13_hv_nmos w=1u l=4u m=[dict get $units mn2]" \
        "xr ns vss vss rhigh w=[{*}$um [dict get $fixed r_w]] l=[{*}$um [dict get $sizes r_l]]" \
        "xmp1 pb pb vdd vdd sg13_hv_pmos w=[{*}$um [dict get $fixed p_w]] l=[{*}$um [dict get $fixed p_l]] m=[dict get $units mp1]" \
        "xmp2 nb pb vdd vdd sg13_hv_pmos w=[{*}$um [dict get $fixed p_w]] l=[{*}$um [dict get $fixed p_l]] m=[dict get $units mp2]" \
        "* start-up, and the core-off flag su" \
        "xms pb su vss vss sg13_hv_nmos w=0.5u l=1u" \
        "xmsp su pb vdd vdd sg13_hv_pmos w=[{*}$um [dict get $fixed p_w]] l=[{*}$um [dict get $fixed p_l]] m=[dict get $units msp]" \
        "xmsn su nb vss vss sg13_hv_nmos w=1u l=4u m=[dict get $units msn]" \
        "xcsu vdd su cap_cmim w=10u l=10u" \
        "* junction reference" \
        "xme e pb vdd vdd sg13_hv_pmos w=[{*}$um [dict get $fixed p_w]] l=[{*}$um [dict get $fixed p_l]] m=[dict get $units me]" \
        "xq vss vss e pnpMPA a=[format %gp [expr {[dict get $fixed q_a] * 1e12}]] p=[{*}$um [dict get $fixed q_p]]" \
        "xce vdd e cap_cmim w=5u l=5u" \
        "* detector: up path" \
        "xmq t pb vdd vdd sg13_hv_pmos w=[{*}$um [dict get $fixed p_w]] l=[{*}$um [dict get $fixed p_l]] m=[dict get $units mq]" \
        "xmsw y e t t sg13_hv_pmos w=[{*}$um [dict get $sizes sw_w]] l=[{*}$um [dict get $fixed sw_l]]" \
        "* detector: sink and switched leg" \
        "xmd y nb vss vss sg13_hv_nmos w=1u l=4u m=[dict get $units md]" \
        "xmh h nb vss vss sg13_hv_nmos w=1u l=4u m=[dict get $units mh]" \
        "xmhs y x h vss sg13_hv_nmos w=1u l=1u" \
        "* core-off reset" \
        "xmrst y su vss vss sg13_hv_nmos w=4u l=0.6u" \
        "xmrst2 rstn su vss vss sg13_hv_nmos w=2u l=0.6u" \
        "* fall reset: a charge stored on st holds y and RSTN low after a fast fall" \
        "* under the trip; xmfk and xmfg hold fr low while RSTN is high" \
        "xmfs sf pb vdd vdd sg13_hv_pmos w=[{*}$um [dict get $fixed p_w]] l=[{*}$um [dict get $fixed p_l]] m=[dict get $units mfs]" \
        "xmfc1 sf sf sc1 vss sg13_hv_nmos w=1u l=4u" \
        "xmfc2 sc1 sc1 sc2 vss sg13_hv_nmos w=1u l=4u" \
        "xmfc3 sc2 sc2 sc3 vss sg13_hv_nmos w=1u l=4u" \
        "xmfc4 sc3 sc3 vss vss sg13_hv_nmos w=1u l=4u" \
        "xmfi sf sf st vss sg13_hv_nmos w=1u l=4u" \
        "xcst vss st vss vss sg13_hv_nmos w=16u l=16u" \
        "xmfp fr vdd st st sg13_hv_pmos w=2u l=1u" \
        "xmfn fr vdd vss vss sg13_hv_nmos w=0.5u l=16u" \
        "xmfy y fr vss vss sg13_hv_nmos w=1u l=1u" \
        "xmfr rstn fr vss vss sg13_hv_nmos w=1u l=1u" \
        "xmfb pb fr vss vss sg13_hv_nmos w=0.5u l=1u" \
        "xmfk fr vdd fk vss sg13_hv_nmos w=1u l=1u" \
        "xmfg fk rstn vss vss sg13_hv_nmos w=1u l=1u" \
        "* output" \
        "xi1p x y vdd vdd sg13_hv_pmos w=2u l=1u" \
        "xi1n x y vss vss sg13_hv_nmos w=0.3u l=4u" \
        "xi2p rstn x vdd vdd sg13_hv_pmos w=0.3u l=2u" \
        "xi2n rstn x vss vss sg13_hv_nmos w=2u l=0.6u" \
        ".ends"]
    return "[join $lines \n]\n"
}

# Judge one hand figure against the simulated one: met or MISS
proc ::abers::por::within {figure hand simulated} {
    variable tolerance
    if {![dict exists $tolerance $figure]} {
        ::abers::fail "no tolerance for $figure"
    }
    lassign [dict get $tolerance $figure] kind limit
    foreach value [list $hand $simulated] {
        if {![string is double -strict $value]} {
            ::abers::fail "$figure: '$value' is not a number"
        }
    }
    if {$kind eq "rel"} {
        if {$simulated == 0} {
            return MISS
        }
        set off [expr {abs($hand / $simulated - 1.0)}]
    } else {
        set off [expr {abs($hand - $simulated)}]
    }
    return [expr {$off <= $limit ? "met" : "MISS"}]
}

# Write the report of abers size por
proc ::abers::por::report {options sizes hand simulated} {
    variable tolerance
    set fmt ::abers::units::fmt
    set text "abers size por [dict get $options tokens]\n"
    append text "resistor: rhigh [format %g [expr {[dict get $sizes r_l] * 1e6}]] um long; trip PMOS: [format %g [expr {[dict get $sizes sw_w] * 1e6}]] um wide\n\n"
    set line "%-16s %-7s %12s %12s %-12s %s\n"
    append text [format $line figure corner hand simulated tolerance verdict]
    set misses {}
    dict for {figure spec} $tolerance {
        lassign $spec kind limit stated
        dict for {corner figures} $hand {
            set value [dict get $figures $figure]
            if {![dict size $simulated]} {
                append text [format $line $figure $corner [$fmt $value] - $stated "not run (-noproof)"]
                continue
            }
            set sim [dict get $simulated $corner $figure]
            set verdict [within $figure $value $sim]
            append text [format $line $figure $corner [$fmt $value] [$fmt $sim] $stated $verdict]
            if {$verdict ne "met"} {
                lappend misses "$figure at $corner: hand [$fmt $value], simulated [$fmt $sim], tolerance $stated"
            }
        }
    }
    append text "\n"
    dict for {corner figures} $hand {
        append text [format "hand at %s: R %.4g MOhm, I0 %.4g nA, largest Iq %.4g nA (under the trip), VEB %.4f V, VSG %.4f V rising and %.4f V falling\n" \
            $corner [expr {[dict get $figures r_ohm] * 1e-6}] [dict get $figures i0_na] \
            [dict get $figures iq_max_na] [dict get $figures veb_v] [dict get $figures vsg_rise_v] [dict get $figures vsg_fall_v]]
    }
    if {[dict size $simulated]} {
        append text "misses beyond tolerance: [llength $misses]\n"
        foreach miss $misses {
            append text "  miss: $miss\n"
        }
    }
    return $text
}

# --- abers sim por ------------------------------------------------------------

namespace eval ::abers::por {
    # Benches that abers sim por runs
    # A bench with spec 1 takes its rows from the [[spec]] rows of
    # signoff/por.toml's limits whose figure is DECK.NAME; post runs after the
    # deck in its folder, as signoff runs it. prints names the repeated prints
    # of each figure, in the order that the deck prints them.
    variable benches {
        trip {
            deck trip.sp
            post benches/trip_post.tcl
            spec 1
            prints {1ms 100ms}
            about "rail 0 to 3.0 V and back at a 1 ms and then a 100 ms ramp, figures printed only under the one-transition rule"
        }
        iq {
            deck iq.sp
            spec 1
            about "largest DC current from the rail, DC sweeps 0 to 3.0 V and back"
            twin iq_ramp.sp
        }
        por_stress {
            deck por_stress.sp
            post benches/por_stress_post.tcl
            spec 1
            about "largest voltage across each terminal pair over the 100 ms ramp, against the kit's model files and the process specification"
        }
        lowrail {
            deck lowrail.sp
            post benches/lowrail_post.tcl
            spec 1
            about "RSTN under the trip on DC sweeps up from 0 V and down from 3.0 V and on rises of 0 to 1.5 V in 1 s, 10 s and 60 s"
        }
        dip {
            deck dip.sp
            post benches/dip_post.tcl
            spec 1
            prints {worst}
            about "largest RSTN while the rail returns under 0.9 V after a 1 us fall from 3.0 V to 0.3 V or 0 V, the shortest dip to 0.7 V that RSTN flags, and the largest rail minus RSTN over a 1 us fall to 1.2 V held 1 ms"
        }
        floor {
            deck lowrail.sp
            post benches/lowrail_post.tcl
            about "the low-rail figures with the step halved, and with gmin and abstol ten times lower, against the deck as it stands (a study bench)"
            variants {
                step {"let sweep_step = 2e-3" "let sweep_step = 1e-3" "let step = $ramp / 2000" "let step = $ramp / 4000"}
                gmin {"gmin=1e-18 abstol=1e-19" "gmin=1e-19 abstol=1e-20"}
            }
            figures {rstn_low_max_v rstn_low_ramp_max_v trip_rise_dc_v trip_fall_dc_v}
            limit_v 0.01
        }
        refs {
            deck refs.sp
            about "candidate trip references, each diode-connected at its planned current (a study bench)"
            study 1
        }
    }
    variable config signoff/por.toml
    variable netlists {sch schematic ext extracted}
}

# Parse the options of abers sim por
proc ::abers::por::sim_options {argv} {
    variable benches
    variable config
    set tokens [::abers::options "abers sim por" [dict create -bench "" \
        -corners [::abers::corners::por_names] -netlist sch \
        -cells [::abers::path cells] -config $config] $argv]
    set bench [dict get $tokens -bench]
    if {$bench eq ""} {
        ::abers::fail "abers sim por needs -bench ([join [dict keys $benches] {, }])"
    }
    if {![dict exists $benches $bench]} {
        ::abers::fail "unknown bench '$bench'; abers sim por runs [join [dict keys $benches] {, }]"
    }
    set corners [dict get $tokens -corners]
    if {![llength $corners]} {
        ::abers::fail "abers sim por: -corners needs at least one corner"
    }
    foreach corner $corners {
        ::abers::corners::por_get $corner
        if {[llength [lsearch -all -exact $corners $corner]] > 1} {
            ::abers::fail "abers sim por: corner '$corner' is listed twice"
        }
    }
    set netlist [dict get $tokens -netlist]
    switch -- $netlist {
        sch     { set kinds sch }
        ext     { set kinds ext }
        both    { set kinds {sch ext} }
        default { ::abers::fail "abers sim por: netlist '$netlist' is none of sch, ext, both" }
    }
    set spec [dict get $benches $bench]
    if {$kinds ne "sch" && ([dict exists $spec variants] || [dict exists $spec study])} {
        ::abers::fail "abers sim por: -bench $bench is a study of the schematic, so it takes -netlist sch only"
    }
    set config [dict get $tokens -config]
    if {![file isfile [::abers::path $config]] && ![file isfile $config]} {
        ::abers::fail "no signoff configuration $config"
    }
    set cell [file join [file normalize [dict get $tokens -cells]] por.spice]
    return [dict create bench $bench corners $corners netlist $netlist kinds $kinds cell $cell config $config]
}

# Gather the rows of the locked limits that read a deck: figure -> row
proc ::abers::por::rows {deck config} {
    set rows [dict create]
    dict for {name row} [::abers::limits::config_rows $config] {
        if {![regexp {^([a-z0-9_]+)\.([A-Za-z0-9_]+)$} [dict get $row figure] -> from figure]} {
            ::abers::fail "$config: row $name: figure '[dict get $row figure]' is not DECK.NAME"
        }
        if {$from ne $deck} {
            continue
        }
        if {![dict exists $row unit]} {
            ::abers::fail "$config: row $name has no unit"
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            ::abers::fail "$config: row $name has no bound"
        }
        dict lappend rows $figure [dict merge $row [list row $name]]
    }
    return $rows
}

# Parse `name = number` lines; a name may be printed more than once
# Returns name -> list of values, in the order printed.
proc ::abers::por::values {text source} {
    set found [dict create]
    foreach {name value n} [::abers::spice::lines $text $source] {
        dict lappend found $name $value
    }
    return $found
}

# Print the lines of a bench's post, or its error on stderr and exit 1
# The judge takes the run folder and SIGNOFF_VDD, the vdd of the deck's
# header, so that a waveform cut short cannot set its own top.
proc ::abers::por::post_main {name judge} {
    global env
    if {[catch {
        foreach variable {SIGNOFF_DIR SIGNOFF_VDD} {
            if {![info exists env($variable)] || $env($variable) eq ""} {
                ::abers::fail "$variable is not set"
            }
        }
        set lines [{*}$judge $env(SIGNOFF_DIR) $env(SIGNOFF_VDD)]
    } message]} {
        puts stderr "$name: $message"
        exit 1
    }
    puts [join $lines \n]
}

# Run a bench's post script in a run folder, as signoff does
proc ::abers::por::post {script dir corner} {
    set argv [list env SIGNOFF_DIR=$dir SIGNOFF_CORNER=$corner SIGNOFF_VDD=3.0 tclsh [::abers::path $script]]
    if {[catch {exec {*}$argv 2>@1} out]} {
        ::abers::fail "$script in [file tail $dir]: [string map {\n { }} $out]"
    }
    ::abers::spit [file join $dir post.log] "$out\n"
    return $out
}

# Run abers sim por
proc ::abers::por::sim {args} {
    variable benches
    variable netlists
    set options [sim_options $args]
    set name [dict get $options bench]
    set spec [dict get $benches $name]
    set corners [dict get $options corners]
    set kinds [dict get $options kinds]
    set kit [::abers::spice::kit]
    foreach corner $corners {
        ::abers::corners::por_check [dict get $kit models] $corner
    }
    set cell [dict get $options cell]
    if {![file isfile $cell]} {
        ::abers::fail "no schematic netlist $cell (abers size por writes it)"
    }

    # Name every run and refuse them all before writing any
    set commit [::abers::spice::commit]
    set decks [list [dict get $spec deck]]
    if {[dict exists $spec twin]} {
        lappend decks [dict get $spec twin]
    }
    set variants {}
    if {[dict exists $spec variants]} {
        set variants [dict get $spec variants]
    }
    foreach variant [dict keys $variants] {
        lappend decks ${name}_$variant
    }
    set dirs [dict create]
    foreach kind $kinds {
        foreach deck $decks {
            set label [expr {$deck eq [dict get $spec deck] ? $name : [file rootname $deck]}]
            foreach corner $corners {
                set folder [::abers::spice::run_name por $label $kind $corner 0 $commit]
                dict set dirs [list $kind $deck $corner] [::abers::spice::fresh [::abers::build runs $folder]]
            }
        }
    }

    # Gather the netlists
    set sources [dict create sch $cell]
    if {"ext" in $kinds} {
        puts "extracting por with signoff extract [dict get $options config]"
        set merged [::abers::sim::extract por [dict get $options config]]
        ports_alike [::abers::slurp $cell] [::abers::slurp $merged] \
            [::abers::relative $cell] [::abers::relative $merged]
        dict set sources ext $merged
    }

    # Prepare and run
    # A variant is the bench's own deck with the edits of its list.
    dict for {run dir} $dirs {
        lassign $run kind deck corner
        set edits {}
        foreach {variant list} $variants {
            if {$deck eq "${name}_$variant"} {
                set edits $list
                set deck [dict get $spec deck]
            }
        }
        ::abers::spice::prepare $dir [deck $deck $corner [list cells.spice] $edits] $kit
        file copy [dict get $sources $kind] [file join $dir cells.spice]
    }
    puts "running [dict size $dirs] ngspice runs"
    ::abers::spice::run [dict values $dirs] $kit

    # Read the figures, the post's after the deck's
    set figures [dict create]
    set words [dict create]
    dict for {run dir} $dirs {
        lassign $run kind deck corner
        set text [::abers::slurp [file join $dir stdout.log]]
        set twin [expr {[dict exists $spec twin] && $deck eq [dict get $spec twin]}]
        if {!$twin && [dict exists $spec post]} {
            set out [post [dict get $spec post] $dir $corner]
            append text \n $out
            dict set words $run [lsearch -all -inline -not -regexp [split $out \n] {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=}]
        }
        dict set figures $run [values $text [file tail $dir]]
    }
    set floor ""
    if {[llength $variants]} {
        set floor [floor_table $options $spec [of_kind $figures sch]]
        puts -nonewline $floor
    } elseif {[dict exists $spec study]} {
        puts -nonewline [study $options $spec [of_kind $figures sch]]
    } elseif {[llength $kinds] > 1} {
        puts -nonewline [side $options $spec $figures]
    } else {
        puts -nonewline [table $options $spec [of_kind $figures $kinds]]
    }

    # Print what the post said in words
    dict for {run lines} $words {
        lassign $run kind deck corner
        set label [expr {$deck eq [dict get $spec deck] ? "" : ", [file rootname $deck]"}]
        set netlist [expr {$kinds eq "sch" ? "" : ", [dict get $netlists $kind]"}]
        puts "[dict get $spec post] at $corner$label$netlist:"
        foreach line $lines {
            puts "  $line"
        }
        puts ""
    }
    puts "runs (in [::abers::relative [::abers::build runs]]):"
    dict for {run dir} $dirs {
        puts "  [file tail $dir]"
    }
    if {[dict exists $spec twin]} {
        foreach kind $kinds {
            twin $options $spec [of_kind $dirs $kind]
        }
    }
    if {![llength $variants] && ![dict exists $spec study]} {
        set lost [unprinted $options $spec $figures]
        if {[llength $lost]} {
            ::abers::fail "abers sim por -bench $name: no [join $lost {, no }]"
        }
    }
    if {[regexp {MISS} $floor]} {
        ::abers::fail "abers sim por -bench [dict get $options bench]: a figure moves by [format %g [expr {1000 * [dict get $spec limit_v]}]] mV or more, or a run printed none"
    }
    return
}

# Keep the entries of one netlist, keyed by deck and corner
proc ::abers::por::of_kind {by_run kind} {
    set kept [dict create]
    dict for {run value} $by_run {
        if {[lindex $run 0] eq $kind} {
            dict set kept [lrange $run 1 end] $value
        }
    }
    return $kept
}

# Give the ports of the first .subckt of a cell, in lower case
proc ::abers::por::ports {text cell source} {
    set lines [split [string map {"\n+" " "} $text] \n]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [string tolower [lindex $words 1]] eq $cell} {
            set found {}
            foreach port [lrange $words 2 end] {
                if {[string match *=* $port]} {
                    break
                }
                lappend found [string tolower $port]
            }
            return $found
        }
    }
    ::abers::fail "$source holds no .subckt $cell"
}

# Check that the extracted cell has the schematic's ports in its order
# The decks wire the cell by position, so a port order of Magic's own would
# swap the rail and the output without a word from ngspice.
proc ::abers::por::ports_alike {schematic extracted schematic_source extracted_source} {
    set want [ports $schematic por $schematic_source]
    set got [ports $extracted por $extracted_source]
    if {$want ne $got} {
        ::abers::fail "$extracted_source: ports of por are '[join $got]', the schematic's '[join $want]'"
    }
    return
}

# Tabulate each figure of the deck against its variants
# A variant that moves a figure by more than limit_v, or a figure that any run
# left unprinted, is a MISS.
proc ::abers::por::floor_table {options spec figures} {
    set name [dict get $options bench]
    set deck [dict get $spec deck]
    set limit [dict get $spec limit_v]
    set variants [dict keys [dict get $spec variants]]
    set text "abers sim por -bench $name -corners {[dict get $options corners]}: [dict get $spec about]\n"
    set header [list figure corner deck]
    foreach variant $variants {
        lappend header $variant "change (mV)"
    }
    lappend header verdict
    set line "%-22s %-7s[string repeat " %12s" [expr {[llength $header] - 3}]] %s\n"
    append text [format $line {*}$header]
    foreach figure [dict get $spec figures] {
        foreach corner [dict get $options corners] {
            set base [one $figures [list $deck $corner] $figure]
            set row [list $figure $corner [expr {$base eq "" ? "none" : [format %.6f $base]}]]
            set verdict met
            foreach variant $variants {
                set value [one $figures [list ${name}_$variant $corner] $figure]
                if {$base eq "" || $value eq ""} {
                    lappend row [expr {$value eq "" ? "none" : [format %.6f $value]}] -
                    set verdict MISS
                    continue
                }
                set change [expr {$value - $base}]
                lappend row [format %.6f $value] [format %.3f [expr {1000 * $change}]]
                if {abs($change) >= $limit} {
                    set verdict MISS
                }
            }
            append text [format $line {*}$row $verdict]
        }
    }
    append text "limit: each change under [format %g [expr {1000 * $limit}]] mV\n"
    return $text
}

# Give the one value of a figure in a run, or nothing
proc ::abers::por::one {figures run figure} {
    if {![dict exists $figures $run $figure]} {
        return ""
    }
    set values [dict get $figures $run $figure]
    if {[llength $values] != 1} {
        ::abers::fail "[lindex $run 0] at [lindex $run 1]: figure $figure printed [llength $values] times"
    }
    return [lindex $values 0]
}

# Say why a row gets no verdict from abers sim por, or nothing
proc ::abers::por::aside {row deck figure corners} {
    if {[dict exists $row samples]} {
        return "row [dict get $row row] ($deck.$figure over [format %g [dict get $row samples]] samples): judged by signoff run\n\n"
    }
    if {[dict exists $row at]} {
        return "row [dict get $row row] ($deck.$figure at [dict get $row at]): judged by signoff run, at its own conditions\n\n"
    }
    if {![llength [judged $row $corners]]} {
        return "row [dict get $row row] ($deck.$figure): only at [join [dict get $row corners] {, }], none of which ran\n\n"
    }
    return ""
}

# Keep the corners that a row is judged at
proc ::abers::por::judged {row corners} {
    if {![dict exists $row corners]} {
        return $corners
    }
    return [lmap corner $corners {expr {$corner in [dict get $row corners] ? $corner : [continue]}}]
}

# Write a row's bounds as ">= 0.9 and <= 1.1"
proc ::abers::por::bounds {row} {
    set bound {}
    foreach {key op} {min >= max <=} {
        if {[dict exists $row $key]} {
            lappend bound "$op [format %g [dict get $row $key]]"
        }
    }
    return [join $bound " and "]
}

# Name the least margin of a row over {corner values} pairs
# A corner with no value is the least margin, and of those the first.
proc ::abers::por::least {row pairs unit} {
    set worst ""
    foreach {corner values} $pairs {
        if {![llength $values]} {
            if {$worst eq "" || [lindex $worst 2] ne "-inf"} {
                set worst [list $corner none -inf]
            }
            continue
        }
        foreach value $values {
            set margin [::abers::limits::margin $row $value]
            if {$worst eq "" || ([lindex $worst 2] ne "-inf" && $margin < [lindex $worst 2])} {
                set worst [list $corner $value $margin]
            }
        }
    }
    lassign $worst corner value
    return "$corner [expr {$value eq "none" ? "none printed" : [format %.4g $value]}] $unit"
}

# Tabulate each row of a bench over the corners
# A figure printed twice (the trip of both ramps) is judged at each print.
proc ::abers::por::table {options spec figures} {
    set deck [file rootname [dict get $spec deck]]
    set rows [rows $deck [dict get $options config]]
    if {![dict size $rows]} {
        ::abers::fail "[dict get $options config]: no row of the specification reads $deck"
    }
    set netlist [expr {[dict exists $options netlist] && [dict get $options netlist] ne "sch" ? " -netlist [dict get $options netlist]" : ""}]
    set text "abers sim por -bench [dict get $options bench] -corners {[dict get $options corners]}$netlist\n"
    dict for {figure list} $rows {
        foreach row $list {
            set note [aside $row $deck $figure [dict get $options corners]]
            if {$note ne ""} {
                append text $note
                continue
            }
            set unit [dict get $row unit]
            set bound [bounds $row]
            set kind [expr {[dict exists $row stretch] && [dict get $row stretch] ? ", a stretch row" : ""}]
            append text "por $deck.$figure, [dict get $spec about]$kind; row [dict get $row row]\n"
            set line "%-7s %-24s %12s %10s\n"
            append text [format $line corner "values ($unit)" "limit" verdict]
            set pairs {}
            foreach corner [judged $row [dict get $options corners]] {
                set values {}
                if {[dict exists $figures [list [dict get $spec deck] $corner] $figure]} {
                    set values [dict get $figures [list [dict get $spec deck] $corner] $figure]
                }
                lappend pairs $corner $values
                if {![llength $values]} {
                    append text [format $line $corner "none printed" $bound MISS]
                    continue
                }
                set verdict met
                foreach value $values {
                    if {[::abers::limits::judge $row $value] ne "met"} {
                        set verdict MISS
                    }
                }
                append text [format $line $corner [join [lmap value $values {format %.4g $value}] ", "] $bound $verdict]
            }
            append text "least margin: [least $row $pairs $unit]\n\n"
        }
    }
    return $text
}

# Give the difference of two figures in the unit of the side table
# Volts go to millivolts; every other unit stays its own.
proc ::abers::por::change {unit} {
    return [expr {$unit eq "V" ? {1000.0 mV} : [list 1.0 $unit]}]
}

# Tabulate each row on the schematic and the extracted netlist side by side
# Each print of a figure (a ramp of the trip bench) has its line, named by the
# bench's prints; a print that one netlist lacks is a MISS of that netlist.
proc ::abers::por::side {options spec figures} {
    variable netlists
    set deck [file rootname [dict get $spec deck]]
    set rows [rows $deck [dict get $options config]]
    if {![dict size $rows]} {
        ::abers::fail "[dict get $options config]: no row of the specification reads $deck"
    }
    set names [expr {[dict exists $spec prints] ? [dict get $spec prints] : {}}]
    set text "abers sim por -bench [dict get $options bench] -corners {[dict get $options corners]} -netlist both\n"
    dict for {figure list} $rows {
        foreach row $list {
            set note [aside $row $deck $figure [dict get $options corners]]
            if {$note ne ""} {
                append text $note
                continue
            }
            set unit [dict get $row unit]
            lassign [change $unit] scale step
            set bound [bounds $row]
            set kind [expr {[dict exists $row stretch] && [dict get $row stretch] ? ", a stretch row" : ""}]
            append text "por $deck.$figure, [dict get $spec about]$kind; row [dict get $row row]\n"
            set line "%-7s %-6s %15s %15s %15s %-20s %-9s %s\n"
            append text [format $line corner print "schematic ($unit)" "extracted ($unit)" "ext - sch ($step)" limit schematic extracted]
            set pairs {sch {} ext {}}
            foreach corner [judged $row [dict get $options corners]] {
                set values [dict create]
                foreach kind {sch ext} {
                    set key [list $kind [dict get $spec deck] $corner]
                    dict set values $kind [expr {[dict exists $figures $key $figure] ? [dict get $figures $key $figure] : {}}]
                    dict lappend pairs $kind $corner [dict get $values $kind]
                }
                set count [tcl::mathfunc::max 1 [llength $names] [llength [dict get $values sch]] [llength [dict get $values ext]]]
                for {set index 0} {$index < $count} {incr index} {
                    set print [expr {$index < [llength $names] ? [lindex $names $index] : $index + 1}]
                    set cols {}
                    set verdicts {}
                    foreach kind {sch ext} {
                        set value [lindex [dict get $values $kind] $index]
                        if {$value eq ""} {
                            lappend cols none
                            lappend verdicts MISS
                        } else {
                            lappend cols [format %.4g $value]
                            lappend verdicts [::abers::limits::judge $row $value]
                        }
                    }
                    set sch [lindex [dict get $values sch] $index]
                    set ext [lindex [dict get $values ext] $index]
                    set moved -
                    if {$sch ne "" && $ext ne ""} {
                        set moved [format %+.2f [expr {$scale * ($ext - $sch)}]]
                    }
                    append text [format $line $corner $print {*}$cols $moved $bound {*}$verdicts]
                }
            }
            foreach kind {sch ext} {
                append text "least margin, [dict get $netlists $kind]: [least $row [dict get $pairs $kind] $unit]\n"
            }
            append text \n
        }
    }
    return $text
}

# List the row figures that a run left unprinted, or printed short of the bench's prints
# A comparison of the netlists needs every figure, so abers sim por fails
# where the extracted netlist or the schematic beside it printed none.
proc ::abers::por::unprinted {options spec figures} {
    variable netlists
    set deck [file rootname [dict get $spec deck]]
    set want [expr {[dict exists $spec prints] ? [llength [dict get $spec prints]] : 1}]
    set lost {}
    dict for {figure list} [rows $deck [dict get $options config]] {
        foreach row $list {
            if {[aside $row $deck $figure [dict get $options corners]] ne ""} {
                continue
            }
            foreach kind [dict get $options kinds] {
                foreach corner [judged $row [dict get $options corners]] {
                    set key [list $kind [dict get $spec deck] $corner]
                    set count [expr {[dict exists $figures $key $figure] ? [llength [dict get $figures $key $figure]] : 0}]
                    if {$count != $want} {
                        set entry "$figure on the [dict get $netlists $kind] netlist at $corner"
                        if {$entry ni $lost} {
                            lappend lost $entry
                        }
                    }
                }
            }
        }
    }
    return $lost
}

# Tabulate a study bench: each figure at each corner and its spread
proc ::abers::por::study {options spec figures} {
    set corners [dict get $options corners]
    set deck [dict get $spec deck]
    if {[dict exists $spec figures]} {
        set names [dict get $spec figures]
    } else {
        set names [dict keys [dict get $figures [list $deck [lindex $corners 0]]]]
    }
    set text "abers sim por -bench [dict get $options bench] -corners {$corners}: [dict get $spec about]\n"
    set line "%-18s[string repeat " %10s" [llength $corners]] %12s\n"
    append text [format $line figure {*}$corners "half spread"]
    foreach name $names {
        set values {}
        foreach corner $corners {
            set list {}
            if {[dict exists $figures [list $deck $corner] $name]} {
                set list [dict get $figures [list $deck $corner] $name]
            }
            if {[llength $list] != 1} {
                ::abers::fail "$deck at $corner: figure $name printed [llength $list] times"
            }
            lappend values [lindex $list 0]
        }
        set spread [spread $values]
        append text [format $line $name {*}[lmap value $values {format %.4f $value}] [format "%.2f %%" $spread]]
    }
    return $text
}

# Half the spread of a list as a per cent of its middle
proc ::abers::por::spread {values} {
    if {![llength $values]} {
        ::abers::fail "spread: no values"
    }
    set lo [tcl::mathfunc::min {*}$values]
    set hi [tcl::mathfunc::max {*}$values]
    set middle [expr {($lo + $hi) / 2.0}]
    if {$middle == 0} {
        ::abers::fail "spread: values centred on zero"
    }
    return [expr {100.0 * ($hi - $lo) / 2.0 / abs($middle)}]
}

# Compare the DC current with its ramp twin at each corner
# The ramp deck repeats the DC sweeps, so each twin reads one folder.
proc ::abers::por::twin {options spec dirs} {
    set missed {}
    foreach corner [dict get $options corners] {
        set dir [dict get $dirs [list [dict get $spec twin] $corner]]
        set result [::abers::iq::folder $dir]
        puts "\niq twin at $corner ([file tail $dir]), the 100 ms ramp over 10 mV windows against the DC sweeps, tolerance 10 %:"
        puts [::abers::iq::report $result]
        if {[dict get $result verdict] ne "met"} {
            lappend missed $corner
        }
    }
    if {[llength $missed]} {
        ::abers::fail "iq: twin MISS at [join $missed {, }], the ramp's current and the DC current differ by more than 10 %"
    }
    return
}
