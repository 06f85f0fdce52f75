# sim.tcl: abers sim

namespace eval ::abers::sim {
    # Benches that abers sim runs
    # A bench with spec 1 takes its rows from the [[spec]] rows of the
    # configuration's limits whose figure is DECK.NAME; borrow judges a figure
    # by another row's bound; rule holds a bench's own tolerances, which are
    # the time-step rule of doc/rect.md and no row of the specification.
    # The twin tolerance is 10 % because both figures come from the same
    # operating point and differ only by the output's 0.3 mV fall over the
    # window and the solver's error, each far under 1 %, while a factor of 2
    # or a wrong sign lands at a ratio of 0.5, 2 or -1.
    variable benches {
        leak {
            deck leak.sp
            spec 1
            about "output held at 1.0 V, RF off"
            twin {
                deck leak_slope.sp
                corner tt
                figure leak_slope_na
                fine leak_slope_fine_na
                figures {leak_slope_na leak_slope_fine_na c_vdd_pf slope_open_v_per_s slope_cal_v_per_s}
                tol 0.10
                step_tol 0.01
            }
        }
        latch {
            deck leak_latched.sp
            borrow {latched_na discharge_1v0}
            figures {latched_na latched_swing_v}
            about "output held at 1.0 V, RF off, every stage cell started latched (a study bench)"
            require {latched_swing_v 0.08}
        }
        pce953 {
            deck pce953.sp
            spec 1
            about "953 MHz, R_L = 10 kOhm"
            wall_s 3600
        }
        pce2g {
            deck pce2g.sp
            spec 1
            about "2 GHz, R_L = 2 kOhm"
            wall_s 3600
        }
        sens50k {
            deck sens50k.sp
            spec 1
            about "P_rcv for VDC = 0.6 V, 953 MHz, R_L = 50 kOhm"
            wall_s 7200
        }
        stress {
            deck stress.sp
            spec 1
            figures {max_pair_v max_fwd_v pair_953m_v pair_2g_v}
            about "largest voltage between two terminals of a transistor, P_rcv up to +10 dBm at 953 MHz into 10 kOhm and the two highest drives of pce2g at 2 GHz into 2 kOhm"
            stress {tol 0.001}
            wall_s 3600
        }
        selflimit {
            deck selflimit.sp
            spec 1
            figures {vdc_5dbm_v vdc_10dbm_v vdc_rise_v}
            about "rise of VDC from P_rcv = +5 dBm to +10 dBm, 953 MHz, 10 kOhm"
            wall_s 3600
        }
        sbgain {
            deck sbgain.sp
            spec 1
            figures {pce_ldcf_pct pce_sb_pct ldcf_minus_sb_pts}
            blocks {rect rect_sb}
            about "peak PCE of rect minus peak PCE of rect_sb, 953 MHz, 10 kOhm"
            wall_s 3600
        }
        settle50k {
            deck settle50k.sp
            figures {vdc_above_v ref_above_v left_above_pct periods_above vdc_below_v ref_below_v left_below_pct periods_below}
            about "VDC that the settling rule accepts at va 0.30 V into 50 kOhm, from above and from below, against the same point run on for 6,000 periods (a study bench)"
            wall_s 7200
        }
        timestep {
            deck timestep.sp
            rule {
                pce953_step_pts {max 0.1 unit points}
                vdc953_step_pct {max 0.1 unit %}
                pce2g_step_pts {max 0.1 unit points}
                vdc50k_step_pct {max 0.1 unit %}
                pce953sb_step_pts {max 0.1 unit points}
                vdc10dbm_step_pct {max 0.1 unit %}
                stress_step_pct {max 0.1 unit %}
                stress2g_step_pct {max 0.1 unit %}
            }
            figures {pce953_step_pts vdc953_step_pct pce2g_step_pts prcv50k_step_pct vdc50k_step_pct
                pce953sb_step_pts vdc10dbm_step_pct stress_step_pct stress2g_step_pct}
            blocks {rect rect_sb}
            about "move of each figure when the maximum step of its deck is halved (T/150 at 953 MHz into 10 kOhm for rect and rect_sb, T/100 elsewhere, the stress at 953 MHz and 2 GHz)"
            wall_s 3600
        }
        cold {
            deck cold.sp
            cold 1
            about "a plain transient from zero against points that continue, 953 MHz, 10 kOhm, PCE within 0.5 point"
            wall_s 3600
        }
        pce {
            deck study.sp
            study 1
            about "PCE and VDC against P_rcv, 953 MHz and 2 GHz, 2, 10 and 50 kOhm"
            wall_s 14400
        }
        vacheck {
            deck vacheck.sp
            figures {prcv_p953_dbm vdc_deck_p953_v prcv_p2g_dbm vdc_deck_p2g_v}
            model 1
            about "VDC of the Verilog-A load-line model against this deck at 953 MHz into 20 kOhm and 2 GHz into 5 kOhm, within 5 %"
            wall_s 3600
        }
        pnp {
            deck stress.sp
            pnp {
                stress.sp {max_pair_v max_fwd_v pair_953m_v pair_2g_v}
                selflimit.sp {vdc_5dbm_v vdc_10dbm_v vdc_rise_v}
                pce2g.sp {pce_peak_pct}
            }
            about "the stress, selflimit and pce2g decks with one pnpMPA on each PMOS p+ region, substrate current beside the forward bias (a study bench)"
            wall_s 3600
        }
        prcv_probe {
            deck prcv_probe.sp
            probe {
                prcv_953m_50k_w {file wave_curve0 freq 953e6}
                prcv_953m_10k_w {file wave_curve1 freq 953e6}
                prcv_2g_2k_w {file wave_curve2 freq 2e9}
            }
            tol 0.02
            about "P_rcv of the deck against the power at the fundamental of the written waveforms, 1/2 Re(V I*) summed over both sources"
            wall_s 3600
        }
        zin {
            deck zin.sp
            zin {
                0v6_953m_50k {file wave_curve0 freq 953e6}
                m5dbm_953m_10k {file wave_curve1 freq 953e6}
                peak_953m_10k {file wave_curve2 freq 953e6}
                peak_2g_2k {file wave_curve3 freq 2e9}
                m5dbm_2g_2k {file wave_curve4 freq 2e9}
            }
            tol 0.02
            about "differential input as R_p parallel C_p at the row points, from the fundamental of the written waveforms (a study bench)"
            wall_s 7200
        }
        lmatch {
            deck lmatch.sp
            lmatch 1
            figures {pav_q10_uw pav_q30_uw va_q10_v va_q30_v vdc_q10_v vdc_q30_v}
            about "available power of a 50 Ohm source behind an L-match of inductor Q 10 and 30 for VDC = 0.6 V into 50 kOhm at 953 MHz (a study bench)"
            wall_s 7200
        }
    }


    # Rows of the specification that no bench of abers sim judges
    variable elsewhere {
        rect.area_um2 "the layout's area, which signoff measures"
    }

    variable leaves {stage_ldcf stage_sb ccap scap}
    variable netlists {sch schematic ext extracted}
}

# Dispatch on the block
proc ::abers::sim::main {args} {
    set rest [::abers::block sim $args {rect por} "(rect_sb is -bias sb)"]
    if {[lindex $args 0] eq "por"} {
        ::abers::por::sim {*}$rest
    } else {
        rect {*}$rest
    }
    return
}

# Parse the options of abers sim rect
proc ::abers::sim::options {argv} {
    set tokens [::abers::options "abers sim rect" [dict create -bench "" \
        -corners [::abers::corners::names] -netlist both -bias ldcf \
        -cells [::abers::path cells] -config signoff/rect.toml] $argv -short]

    set bench [dict get $tokens -bench]
    set config [dict get $tokens -config]
    if {$config eq ""} {
        ::abers::fail "abers sim rect: -config needs a signoff configuration"
    }
    set spec [bench $bench $config]
    set short [dict get $tokens -short]
    if {$short && ![dict exists $spec study]} {
        ::abers::fail "abers sim rect: -short belongs to the study (-bench pce), not to -bench $bench"
    }

    set corners [dict get $tokens -corners]
    if {![llength $corners]} {
        ::abers::fail "abers sim rect: -corners needs at least one corner"
    }
    foreach corner $corners {
        ::abers::corners::get $corner
        if {[llength [lsearch -all -exact $corners $corner]] > 1} {
            ::abers::fail "abers sim rect: corner '$corner' is listed twice"
        }
    }

    set netlist [dict get $tokens -netlist]
    switch -- $netlist {
        sch     { set kinds sch }
        ext     { set kinds ext }
        both    { set kinds {sch ext} }
        default { ::abers::fail "netlist '$netlist' is none of sch, ext, both" }
    }

    set bias [dict get $tokens -bias]
    if {$bias ni {ldcf sb}} {
        ::abers::fail "bias '$bias' is neither ldcf nor sb"
    }

    set cells [dict get $tokens -cells]
    if {$cells eq ""} {
        ::abers::fail "abers sim rect: -cells needs a folder"
    }
    return [dict create bench $bench corners $corners netlist $netlist kinds $kinds \
        bias $bias cell [expr {$bias eq "ldcf" ? "rect" : "rect_sb"}] \
        cells [file normalize $cells] config $config short $short]
}

# Look up a bench, with its rows from the configuration's limits
proc ::abers::sim::bench {name {config signoff/rect.toml}} {
    variable benches
    set built [join [dict keys $benches] {, }]
    if {$name eq ""} {
        ::abers::fail "abers sim rect needs -bench ($built)"
    }
    if {![dict exists $benches $name]} {
        ::abers::fail "unknown bench '$name'; abers sim runs $built"
    }
    set spec [dict get $benches $name]
    set rows [rows $spec [::abers::limits::config_rows $config] $config]
    if {[dict size $rows]} {
        dict set spec rows $rows
    }
    return $spec
}

# Gather the rows that judge a bench's figures: figure -> {min|max unit row [stretch]}
proc ::abers::sim::rows {spec limits config} {
    set rows [dict create]
    set deck [file rootname [dict get $spec deck]]

    # Take the rows of the specification that read this deck
    if {[dict exists $spec spec]} {
        dict for {name row} $limits {
            if {[place $name $row] ne [list bench $deck]} {
                continue
            }
            set figure [lindex [split [dict get $row figure] .] 1]
            if {[dict exists $rows $figure]} {
                ::abers::fail "$config: rows [dict get $rows $figure row] and $name both judge $deck.$figure"
            }
            dict set rows $figure [bound $name $row $config]
        }
        if {![dict size $rows]} {
            ::abers::fail "$config: no row of the specification reads the figures of $deck"
        }
    }

    # Judge a study figure by another row's bound
    if {[dict exists $spec borrow]} {
        dict for {figure name} [dict get $spec borrow] {
            if {![dict exists $limits $name]} {
                ::abers::fail "$config: no spec row $name, whose bound $figure takes"
            }
            dict set rows $figure [bound $name [dict get $limits $name] $config]
        }
    }

    # Keep the bench's own tolerances
    if {[dict exists $spec rule]} {
        dict for {figure row} [dict get $spec rule] {
            dict set rows $figure [dict merge $row {row rule}]
        }
    }
    return $rows
}

# Say where a row of the specification is judged: {bench DECK} or {elsewhere WHY}
# A row that samples mismatch is abers mc's; a row at its own conditions
# (at = {...}) is signoff's alone, since abers sim's corners are at 27 C.
proc ::abers::sim::place {name row} {
    variable benches
    variable elsewhere
    set figure [dict get $row figure]
    if {[dict exists $elsewhere $figure]} {
        return [list elsewhere [dict get $elsewhere $figure]]
    }
    if {[dict exists $row samples]} {
        return [list elsewhere "abers mc rect, over [format %g [dict get $row samples]] samples"]
    }
    if {[dict exists $row at]} {
        return [list elsewhere "signoff alone, at [dict get $row at]"]
    }
    if {![regexp {^([a-z0-9_]+)\.([A-Za-z0-9_]+)$} $figure -> deck -]} {
        ::abers::fail "row $name: figure '$figure' is not DECK.NAME"
    }
    dict for {bench spec} $benches {
        if {[dict exists $spec spec] && [file rootname [dict get $spec deck]] eq $deck} {
            return [list bench $deck]
        }
    }
    ::abers::fail "row $name reads deck $deck, which no bench of abers sim runs"
}

# Take a row's bound, unit and kind
proc ::abers::sim::bound {name row config} {
    set bound [dict create row $name]
    foreach key {min max} {
        if {[dict exists $row $key]} {
            dict set bound $key [dict get $row $key]
        }
    }
    if {[dict exists $bound min] == [dict exists $bound max]} {
        ::abers::fail "$config: row $name needs exactly one of min and max"
    }
    if {![dict exists $row unit]} {
        ::abers::fail "$config: row $name has no unit"
    }
    dict set bound unit [dict get $row unit]
    if {[dict exists $row stretch] && [dict get $row stretch]} {
        dict set bound stretch 1
    }
    return $bound
}

# Judge a figure against its limit
proc ::abers::sim::verdict {value limit} {
    return [::abers::limits::judge $limit $value]
}

# Pick the worst corner of a row
# The worst is the least figure under a min bound and the greatest under a max
# bound; of equal figures the first corner in the list is kept.
proc ::abers::sim::worst {corners values limit} {
    if {![llength $corners]} {
        ::abers::fail "worst: no corners"
    }
    if {[dict exists $limit min] == [dict exists $limit max]} {
        ::abers::fail "worst: limit '$limit' needs exactly one of min and max"
    }
    set sense [expr {[dict exists $limit min] ? -1 : 1}]
    set pick ""
    foreach corner $corners {
        if {![dict exists $values $corner]} {
            ::abers::fail "worst: no figure at corner $corner"
        }
        set value [dict get $values $corner]
        if {![string is double -strict $value]} {
            ::abers::fail "worst: figure '$value' at corner $corner is not a number"
        }
        if {$pick eq "" || $sense * ($value - [lindex $pick 1]) > 0} {
            set pick [list $corner $value]
        }
    }
    return $pick
}

# Check that a run held the state that its bench measures
proc ::abers::sim::held {spec values source} {
    if {![dict exists $spec require]} {
        return
    }
    lassign [dict get $spec require] name least
    if {![dict exists $values $name]} {
        ::abers::fail "$source: no figure $name"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value] || $value < $least} {
        ::abers::fail "$source: $name = $value, under $least, so the run did not hold the state that its bench measures"
    }
    return
}

# Ratio of the twin figure to the figure it checks
proc ::abers::sim::ratio {op twin} {
    foreach {what value} [list figure $op twin $twin] {
        if {![string is double -strict $value]} {
            ::abers::fail "twin: $what '$value' is not a number"
        }
    }
    if {$op == 0} {
        ::abers::fail "twin: the figure is 0, so no ratio can be formed"
    }
    return [expr {double($twin) / $op}]
}

# Compare a figure with its twin
proc ::abers::sim::twin {op slope tol} {
    if {![string is double -strict $tol] || $tol <= 0 || $tol >= 1} {
        ::abers::fail "twin: tolerance '$tol' is not a fraction between 0 and 1"
    }
    set ratio [ratio $op $slope]
    return [expr {abs($ratio - 1.0) <= $tol ? "met" : "miss"}]
}

# Drop a deck's title line and point its instances of rect at the cell
proc ::abers::sim::body {text cell source} {
    set count 0
    set lines {}
    foreach line [lrange [split $text \n] 1 end] {
        if {[regexp -nocase {^(\s*X\S*\s.*\s)rect\s*$} $line -> head]} {
            set line $head$cell
            incr count
        }
        lappend lines $line
    }
    if {!$count} {
        ::abers::fail "$source instantiates no rect"
    }
    return [join $lines \n]
}

# Copy the files that a deck includes from the project into its text
# signoff reads `.include $ROOT/...` the same way, so the deck runs alike in both.
proc ::abers::sim::inline {text source} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+\$ROOT/(\S+)\s*$} $line -> rel]} {
            lappend lines "* $rel, copied in by abers sim" \
                [string trimright [::abers::slurp [::abers::path $rel]] \n]
            continue
        }
        if {[regexp {\$ROOT} $line]} {
            ::abers::fail "$source: \$ROOT only in `.include \$ROOT/FILE`: '[string trim $line]'"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Write the deck of one run
proc ::abers::sim::deck {cell deck corner kind includes {edits {}}} {
    variable netlists
    set lines [list \
        "* $cell [file rootname $deck], corner $corner, [dict get $netlists $kind] netlist: written by abers sim from benches/$deck" \
        [::abers::corners::lines $corner] \
        "* netlists, copied into this folder"]
    foreach path $includes {
        lappend lines ".include [file tail $path]"
    }
    set text [::abers::slurp [::abers::path benches $deck]]
    dict for {from to} $edits {
        if {[string first $from $text] < 0} {
            ::abers::fail "benches/$deck holds no line '$from' to set"
        }
        set text [string map [list $from $to] $text]
    }
    lappend lines "" [inline [body $text $cell benches/$deck] benches/$deck]
    return [join $lines \n]
}

# Name the figures that a deck of the bench must print
proc ::abers::sim::expected {spec deck} {
    if {$deck eq [dict get $spec deck]} {
        if {[dict exists $spec figures]} {
            return [dict get $spec figures]
        }
        if {[dict exists $spec probe]} {
            return [dict keys [dict get $spec probe]]
        }
        if {[dict exists $spec rows]} {
            return [dict keys [dict get $spec rows]]
        }
        return {}
    }
    if {[dict exists $spec twin] && $deck eq [dict get $spec twin deck]} {
        return [dict get $spec twin figures]
    }
    ::abers::fail "deck $deck belongs to no part of the bench"
}

# Gather the schematic netlists
proc ::abers::sim::schematic {blocks dir} {
    variable leaves
    set paths {}
    foreach name [list {*}$leaves {*}$blocks] {
        set path [file join $dir $name.spice]
        if {![file isfile $path]} {
            ::abers::fail "no schematic netlist $path (abers size writes it)"
        }
        lappend paths $path
    }
    return $paths
}

# Extract the layout through signoff and merge its fingers
# Magic writes each finger as a device, which makes a transient five times
# slower than the schematic; the merged netlist is the one that signoff judges
# (extracted in signoff/rect.toml) and abers sim simulates.
proc ::abers::sim::extract {cell config} {
    if {[auto_execok signoff] eq ""} {
        ::abers::fail "signoff is not on PATH; abers needs signoff extract for the extracted netlist"
    }
    set path [file join [::abers::path] $config]
    if {![file isfile $path]} {
        ::abers::fail "no signoff configuration $config; abers needs it for the extracted netlist"
    }
    set to [::abers::build extracted]
    set netlist [file join $to $cell.spice]
    set merged [::abers::build merged $cell.spice]
    set logs [::abers::build extract $cell]

    # Remove the old netlists so that a failed extraction cannot leave them for the runs
    file delete $netlist $merged
    file mkdir $to

    # Keep the logs out of build/signoff, which signoff run empties and owns
    # Where the configuration names the merged netlist as the cell's
    # extracted one, ${cell}_extracted is set empty to have Magic extract it.
    set vars {}
    if {[regexp "\\m${cell}_extracted\\s*=" [::abers::slurp $path]]} {
        set vars [list -D ${cell}_extracted=]
    }
    set here [pwd]
    cd [::abers::path]
    set failed [catch {exec signoff extract {*}$vars $path $cell --out $logs --to $to 2>@1} out]
    cd $here
    if {$failed} {
        ::abers::fail "signoff extract of $cell failed: [reason $out] (configuration $config, logs in [::abers::relative $logs])"
    }
    if {![file isfile $netlist]} {
        ::abers::fail "signoff extract of $cell wrote no [::abers::relative $netlist]"
    }
    set text [::abers::slurp $netlist]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\M" $text]} {
        ::abers::fail "[::abers::relative $netlist] holds no .subckt $cell"
    }
    set text [::abers::spice::merge $text [::abers::relative $netlist]]
    set lines [split [::abers::spice::chain $text [::abers::relative $netlist]] \n]
    set lines [linsert $lines 1 "* fingers and resistor bodies merged by abers extract from [::abers::relative $netlist]"]
    ::abers::spit $merged [join $lines \n]
    return $merged
}

# Run abers extract rect or por
proc ::abers::sim::extract_main {args} {
    set argv [::abers::block extract $args {rect por} "(rect_sb is -bias sb)"]
    if {[lindex $args 0] eq "por"} {
        set tokens [::abers::options "abers extract por" [dict create -config signoff/por.toml] $argv]
        set cell por
    } else {
        set tokens [::abers::options "abers extract rect" [dict create -bias ldcf -config signoff/rect.toml] $argv]
        set bias [dict get $tokens -bias]
        if {$bias ni {ldcf sb}} {
            ::abers::fail "bias '$bias' is neither ldcf nor sb"
        }
        set cell [expr {$bias eq "ldcf" ? "rect" : "rect_sb"}]
    }
    puts "extracting $cell with signoff extract [dict get $tokens -config]"
    set merged [extract $cell [dict get $tokens -config]]
    puts "wrote [::abers::relative $merged]"
    return
}

# Pick the reason out of signoff's output
proc ::abers::sim::reason {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne "" && $line ne "child process exited abnormally"} {
            lappend lines $line
        }
    }
    foreach line $lines {
        if {[regexp {^FAIL\s+(\S+:\s*)?(.*)$} $line -> who what]} {
            return $what
        }
        if {[regexp {^SIGNOFF ERROR:\s*(.*)$} $line -> what]} {
            return $what
        }
    }
    if {[llength $lines]} {
        return [lindex $lines end]
    }
    return "no output"
}

# Run abers sim rect
proc ::abers::sim::rect {args} {
    set options [options $args]
    set cell [dict get $options cell]
    set spec [bench [dict get $options bench] [dict get $options config]]

    # Hand the substrate PNP overlay to its own runner
    if {[dict exists $spec pnp]} {
        ::abers::pnp::bench $options $spec
        return
    }
    set corners [dict get $options corners]
    set kinds [dict get $options kinds]
    set wall [expr {[dict exists $spec wall_s] ? [dict get $spec wall_s] : $::abers::spice::wall_s}]

    # A bench of both blocks runs them side by side, whatever -bias says
    set blocks [list $cell]
    if {[dict exists $spec blocks]} {
        if {[dict get $options bias] ne "ldcf"} {
            ::abers::fail "abers sim rect: -bench [dict get $options bench] runs rect and rect_sb together, so it takes no -bias sb"
        }
        set blocks [dict get $spec blocks]
    }

    # Check the kit and its corners
    set kit [::abers::spice::kit]
    set needed $corners
    if {[dict exists $spec twin]} {
        set twin [dict get $spec twin]
        set needed [lsort -unique [list {*}$corners [dict get $twin corner]]]
    }
    foreach corner $needed {
        ::abers::corners::check [dict get $kit models] $corner
    }

    # Name every run and refuse them all before writing any
    # The twin needs the figure at its own corner, so that run is added when the corners leave it out.
    # The short study is index 1, so that it never takes the name of the whole one.
    set commit [::abers::spice::commit]
    set index [dict get $options short]
    set runs {}
    foreach kind $kinds {
        set ops $corners
        if {[info exists twin] && [dict get $twin corner] ni $ops} {
            lappend ops [dict get $twin corner]
        }
        foreach corner $ops {
            lappend runs [list $kind $corner [dict get $spec deck]]
        }
        if {[info exists twin]} {
            lappend runs [list $kind [dict get $twin corner] [dict get $twin deck]]
        }
    }
    set bench_name [dict get $options bench]
    set dirs [dict create]
    foreach run $runs {
        lassign $run kind corner deck
        set name [expr {$deck eq [dict get $spec deck] ? $bench_name : [file rootname $deck]}]
        set folder [::abers::spice::run_name $cell $name $kind $corner $index $commit]
        dict set dirs $run [::abers::spice::fresh [::abers::build runs $folder]]
    }
    if {[dict exists $spec study]} {
        set summary [::abers::spice::fresh [::abers::build runs "$cell-$bench_name-study-$index-$commit"]]
    }

    # Gather the netlists
    set sources [dict create]
    foreach kind $kinds {
        if {$kind eq "sch"} {
            dict set sources sch [schematic $blocks [dict get $options cells]]
        } else {
            set paths {}
            foreach block $blocks {
                puts "extracting $block with signoff extract [dict get $options config]"
                lappend paths [extract $block [dict get $options config]]
            }
            dict set sources ext $paths
        }
    }

    # Prepare and run
    set edits {}
    if {[dict get $options short]} {
        set edits [dict create ".param study_short=0" ".param study_short=1"]
    }
    dict for {run dir} $dirs {
        lassign $run kind corner deck
        set includes [dict get $sources $kind]
        ::abers::spice::prepare $dir [deck $cell $deck $corner $kind $includes $edits] $kit
        foreach path $includes {
            file copy $path [file join $dir [file tail $path]]
        }
    }
    puts "running [dict size $dirs] ngspice runs"
    ::abers::spice::run [dict values $dirs] $kit $wall

    # Tabulate the study
    if {[dict exists $spec study]} {
        puts -nonewline [::abers::study::report $options $dirs $summary]
        return
    }

    # Compare the point from zero with those that continue
    if {[dict exists $spec cold]} {
        puts -nonewline [::abers::study::cold $options $spec $dirs]
        return
    }

    # Read the figures
    set figures [dict create]
    dict for {run dir} $dirs {
        lassign $run kind corner deck
        dict set figures $run [::abers::spice::read_run $dir [expected $spec $deck]]
        if {$deck eq [dict get $spec deck]} {
            held $spec [dict get $figures $run] [file tail $dir]
        }
    }

    # Compare the deck's P_rcv with the integral of its waveforms
    if {[dict exists $spec probe]} {
        lassign [::abers::study::probe $options $spec $dirs $figures] text missed
        puts -nonewline $text
        if {$missed} {
            ::abers::fail "prcv_probe: twin MISS, the P_rcv of the deck and of the waveforms differ by more than [format %g [expr {100 * [dict get $spec tol]}]] %"
        }
        return
    }

    # Take the input impedance from the waveforms, or the matched source's power
    if {[dict exists $spec zin]} {
        lassign [::abers::zin::report $options $spec $dirs $figures] text failed
        puts -nonewline $text
        if {$failed} {
            ::abers::fail "zin: a point gave no impedance, or its power missed the deck's P_rcv by more than [format %g [expr {100 * [dict get $spec tol]}]] %"
        }
        return
    }
    if {[dict exists $spec lmatch]} {
        puts -nonewline [::abers::zin::lmatch_report $options $spec $dirs $figures]
        return
    }

    puts -nonewline [report $options $spec $dirs $figures]

    # Judge the load-line model at the deck's points
    if {[dict exists $spec model]} {
        model_check $options $dirs $figures
    }

    # Take the largest pair voltage again in Tcl from the written waveforms
    if {[dict exists $spec stress]} {
        lassign [stress_twin $options $spec $dirs $figures $sources] text missed
        puts -nonewline $text
        if {$missed} {
            ::abers::fail "stress: twin MISS, the largest pair voltage of the deck and of the waveforms differ by more than [format %g [expr {100 * [dict get $spec stress tol]}]] %"
        }
    }
    return
}

# Run the model check in each run folder of the vacheck deck
# A point over the tolerance fails unless signoff/pending lists it, and then
# only near the error that its row pins.
proc ::abers::sim::model_check {options dirs figures} {
    set cell [dict get $options cell]
    set va [::abers::build views $cell.va]
    if {![file readable $va]} {
        ::abers::fail "no model $va (make build writes it)"
    }
    set table_path [::abers::path views ${cell}_loadline.csv]
    set table [::abers::views::read_table [::abers::slurp $table_path] $table_path]
    set pending [::abers::path signoff pending]
    set listed [::abers::views::listed_misses [::abers::slurp $pending] $pending]
    set failed 0
    dict for {run dir} $dirs {
        lassign [::abers::views::model_check $va $table [dict get $figures $run] $dir] text miss found
        set lines [list "# vacheck of [file tail $dir]"]
        dict for {name value} $found {
            lappend lines "$name = $value"
        }
        ::abers::spit [file join $dir vacheck.txt] [join $lines \n]\n
        lassign [::abers::views::judge_listed $found $listed $cell] verdicts fail
        puts -nonewline $text$verdicts
        set failed [expr {$failed || $fail}]
    }
    if {$failed} {
        ::abers::fail "vacheck: model MISS, the load-line model and the deck differ by more than [format %g $::abers::views::check_tol_pct] % at a point that signoff/pending does not list at that figure"
    }
    return
}

# Compare the deck's largest pair voltage with the Tcl one of each run
# The Tcl figure reads the devices from the netlist that the run simulated, so
# it checks the deck's table of stage nets as well as its arithmetic.
proc ::abers::sim::stress_twin {options spec dirs figures sources} {
    variable netlists
    set fmt ::abers::units::fmt
    set tol [dict get $spec stress tol]
    set text "\nstress twin: the largest pair voltage from the stress_pt* waveforms, tolerance [format %g [expr {100 * $tol}]] %\n"
    set line "%-10s %-7s %11s %11s %8s %7s  %s\n"
    append text [format $line netlist corner "deck (V)" "Tcl (V)" ratio twin "set by (Tcl)"]
    set missed 0
    dict for {run dir} $dirs {
        lassign $run kind corner
        set paths [dict get $sources $kind]
        set texts [lmap path $paths {::abers::slurp $path}]
        set names [lmap path $paths {::abers::relative $path}]
        set tcl [::abers::stress::twin $dir $texts [dict get $options cell] $names]
        set deck [dict get $figures $run max_pair_v]
        set result [twin $deck [dict get $tcl pair] $tol]
        if {$result ne "met"} {
            set missed 1
        }
        lassign [dict get $tcl pair_at] device pair file
        append text [format $line [dict get $netlists $kind] $corner [$fmt $deck] [$fmt [dict get $tcl pair]] \
            [format %.5f [ratio $deck [dict get $tcl pair]]] [expr {$result eq "met" ? "met" : "MISS"}] \
            "$device $pair in $file, [dict get $tcl files] points"]
    }
    return [list $text $missed]
}

# Format the tables, the runs and the twin
proc ::abers::sim::report {options spec dirs figures} {
    variable netlists
    set fmt ::abers::units::fmt
    set cell [dict get $options cell]
    set kinds [dict get $options kinds]
    set corners [dict get $options corners]
    set deck [dict get $spec deck]

    set text "abers sim rect -bench [dict get $options bench] -corners {$corners}\
-netlist [dict get $options netlist] -bias [dict get $options bias]\n"

    # Tabulate each row over the corners
    set rows [expr {[dict exists $spec rows] ? [dict get $spec rows] : {}}]
    dict for {figure row} $rows {
        set unit [dict get $row unit]
        set limit [dict remove $row unit stretch row]
        set bound [expr {[dict exists $limit max] ? "<= [format %g [dict get $limit max]]" : ">= [format %g [dict get $limit min]]"}]
        set kind [expr {[dict exists $row stretch] ? ", a stretch row (printed, gates nothing)" : ""}]
        set source [expr {[dict get $row row] eq "rule" ? "the bench's own rule" : "row [dict get $row row]"}]
        append text "$cell [dict get $options bench].$figure, [dict get $spec about]$kind; $source\n\n"
        set line "%-7s %15s %15s %11s %10s %10s\n"
        append text [format $line corner "schematic ($unit)" "extracted ($unit)" "limit ($unit)" schematic extracted]
        foreach corner $corners {
            set cols {}
            set verdicts {}
            foreach kind {sch ext} {
                if {$kind in $kinds} {
                    set value [dict get $figures [list $kind $corner $deck] $figure]
                    lappend cols [$fmt $value]
                    lappend verdicts [verdict $value $limit]
                } else {
                    lappend cols -
                    lappend verdicts -
                }
            }
            append text [format $line $corner {*}$cols $bound {*}$verdicts]
        }

        # Name the worst corner of each netlist
        foreach kind $kinds {
            set values [dict create]
            foreach corner $corners {
                dict set values $corner [dict get $figures [list $kind $corner $deck] $figure]
            }
            lassign [worst $corners $values $limit] corner value
            append text "worst [dict get $netlists $kind]: $corner [$fmt $value] $unit\n"
        }
        foreach kind {sch ext} {
            if {$kind ni $kinds} {
                append text "[dict get $netlists $kind] netlist not run (-netlist [dict get $options netlist])\n"
            }
        }
        append text \n
    }

    # List the other figures of each run
    if {[dict exists $spec figures]} {
        foreach name [dict get $spec figures] {
            if {[dict exists $rows $name]} {
                continue
            }
            foreach corner $corners {
                set values {}
                foreach kind $kinds {
                    lappend values "$kind [$fmt [dict get $figures [list $kind $corner $deck] $name]]"
                }
                append text "$name at $corner: [join $values {, }]\n"
            }
        }
    }

    # List the runs
    append text "runs (in [::abers::relative [::abers::build runs]]):\n"
    dict for {run dir} $dirs {
        append text "  [file tail $dir]\n"
    }

    # Compare each netlist's figure with its twin
    if {![dict exists $spec twin]} {
        return $text
    }
    set twin [dict get $spec twin]
    set figure [lindex [dict keys [dict get $spec rows]] 0]
    set unit [dict get $spec rows $figure unit]
    append text \n
    set corner [dict get $twin corner]
    set percent [format %g [expr {100 * [dict get $twin tol]}]]
    set step_percent [format %g [expr {100 * [dict get $twin step_tol]}]]
    foreach kind $kinds {
        set op [dict get $figures [list $kind $corner $deck] $figure]
        set slope [dict get $figures [list $kind $corner [dict get $twin deck]]]
        set value [dict get $slope [dict get $twin figure]]
        set fine [dict get $slope [dict get $twin fine]]
        set result [twin $op $value [dict get $twin tol]]
        set moved [expr {100 * abs([ratio $value $fine] - 1.0)}]
        set step [twin $value $fine [dict get $twin step_tol]]
        append text "twin $corner [dict get $netlists $kind]: op [$fmt $op] $unit, slope [$fmt $value] $unit,\
ratio [format %.4f [ratio $op $value]], tolerance $percent %: twin [expr {$result eq "met" ? "met" : "MISS"}]\n"
        append text "  step halved: slope [$fmt $fine] $unit, moved [format %.2g $moved] %,\
tolerance $step_percent %: [expr {$step eq "met" ? "met" : "MISS"}]\n"
        append text "  output capacitance [$fmt [dict get $slope c_vdd_pf]] pF, slopes\
[$fmt [dict get $slope slope_open_v_per_s]] V/s open and [$fmt [dict get $slope slope_cal_v_per_s]] V/s calibrated\n"
    }
    return $text
}
