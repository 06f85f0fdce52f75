# sim.tcl: abers sim

namespace eval ::abers::sim {
    # Benches that abers sim runs
    # The twin tolerance is 10 % because both figures come from the same
    # operating point and differ only by the output's 0.3 mV fall over the
    # window and the solver's error, each far under 1 %, while a factor of 2
    # or a wrong sign lands at a ratio of 0.5, 2 or -1.
    variable benches {
        leak {
            deck leak.sp
            figure discharge_na
            unit nA
            limit {max 200}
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
            figure latched_na
            figures {latched_na latched_swing_v}
            unit nA
            limit {max 200}
            about "output held at 1.0 V, RF off, every stage cell started latched (a study bench)"
            require {latched_swing_v 0.08}
        }
    }

    # Benches of the specification not built yet
    variable planned {pce pce953 pce2g sens50k stress selflimit sbgain}

    variable leaves {stage_ldcf stage_sb ccap scap}
    variable netlists {sch schematic ext extracted}
}

# Dispatch on the block
proc ::abers::sim::main {args} {
    rect {*}[::abers::block sim $args rect "(rect_sb is -bias sb)"]
    return
}

# Parse the options of abers sim rect
proc ::abers::sim::options {argv} {
    set tokens [::abers::options "abers sim rect" [dict create -bench "" \
        -corners [::abers::corners::names] -netlist both -bias ldcf \
        -cells [::abers::path cells] -config signoff/rect.toml] $argv]

    set bench [dict get $tokens -bench]
    bench $bench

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
    set config [dict get $tokens -config]
    if {$config eq ""} {
        ::abers::fail "abers sim rect: -config needs a signoff configuration"
    }

    return [dict create bench $bench corners $corners netlist $netlist kinds $kinds \
        bias $bias cell [expr {$bias eq "ldcf" ? "rect" : "rect_sb"}] \
        cells [file normalize $cells] config $config]
}

# Look up a bench
proc ::abers::sim::bench {name} {
    variable benches
    variable planned
    set built [join [dict keys $benches] {, }]
    if {$name eq ""} {
        ::abers::fail "abers sim rect needs -bench ($built)"
    }
    if {[dict exists $benches $name]} {
        return [dict get $benches $name]
    }
    if {$name in $planned} {
        ::abers::fail "bench '$name' is not built yet; abers sim runs $built"
    }
    ::abers::fail "unknown bench '$name'; abers sim runs $built"
}

# Judge a figure against its limit
# A negative figure never meets a bound, as in signoff.
proc ::abers::sim::verdict {value limit} {
    if {![string is double -strict $value]} {
        ::abers::fail "verdict: figure '$value' is not a number"
    }
    if {$value < 0} {
        return MISS
    }
    if {[dict exists $limit min] && $value < [dict get $limit min]} {
        return MISS
    }
    if {[dict exists $limit max] && $value > [dict get $limit max]} {
        return MISS
    }
    return met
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

# Write the deck of one run
proc ::abers::sim::deck {cell deck corner kind includes} {
    variable netlists
    set lines [list \
        "* $cell [file rootname $deck], corner $corner, [dict get $netlists $kind] netlist: written by abers sim from benches/$deck" \
        [::abers::corners::lines $corner] \
        "* netlists, copied into this folder"]
    foreach path $includes {
        lappend lines ".include [file tail $path]"
    }
    set text [::abers::slurp [::abers::path benches $deck]]
    lappend lines "" [body $text $cell benches/$deck]
    return [join $lines \n]
}

# Name the figures that a deck of the bench must print
proc ::abers::sim::expected {spec deck} {
    if {$deck eq [dict get $spec deck]} {
        if {[dict exists $spec figures]} {
            return [dict get $spec figures]
        }
        return [list [dict get $spec figure]]
    }
    if {[dict exists $spec twin] && $deck eq [dict get $spec twin deck]} {
        return [dict get $spec twin figures]
    }
    ::abers::fail "deck $deck belongs to no part of the bench"
}

# Gather the schematic netlists
proc ::abers::sim::schematic {cell dir} {
    variable leaves
    set paths {}
    foreach name [list {*}$leaves $cell] {
        set path [file join $dir $name.spice]
        if {![file isfile $path]} {
            ::abers::fail "no schematic netlist $path (abers size writes it)"
        }
        lappend paths $path
    }
    return $paths
}

# Extract the layout through signoff
proc ::abers::sim::extract {cell config} {
    if {[auto_execok signoff] eq ""} {
        ::abers::fail "signoff is not on PATH; abers sim needs signoff extract for -netlist ext"
    }
    set path [file join [::abers::path] $config]
    if {![file isfile $path]} {
        ::abers::fail "no signoff configuration $config; abers sim needs it for -netlist ext"
    }
    set to [::abers::build extracted]
    set netlist [file join $to $cell.spice]
    set logs [::abers::build extract $cell]

    # Remove the old netlist so that a failed extraction cannot leave it for the runs
    file delete $netlist
    file mkdir $to

    # Keep the logs out of build/signoff, which signoff run empties and owns
    set here [pwd]
    cd [::abers::path]
    set failed [catch {exec signoff extract $path $cell --out $logs --to $to 2>@1} out]
    cd $here
    if {$failed} {
        ::abers::fail "signoff extract of $cell failed: [reason $out] (configuration $config, logs in [::abers::relative $logs])"
    }
    if {![file isfile $netlist]} {
        ::abers::fail "signoff extract of $cell wrote no [::abers::relative $netlist]"
    }
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\M" [::abers::slurp $netlist]]} {
        ::abers::fail "[::abers::relative $netlist] holds no .subckt $cell"
    }
    return $netlist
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
    set spec [bench [dict get $options bench]]
    set corners [dict get $options corners]
    set kinds [dict get $options kinds]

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
    set commit [::abers::spice::commit]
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
    set dirs [dict create]
    foreach run $runs {
        lassign $run kind corner deck
        set folder [::abers::spice::run_name $cell [file rootname $deck] $kind $corner 0 $commit]
        dict set dirs $run [::abers::spice::fresh [::abers::build runs $folder]]
    }

    # Gather the netlists
    set sources [dict create]
    foreach kind $kinds {
        if {$kind eq "sch"} {
            dict set sources sch [schematic $cell [dict get $options cells]]
        } else {
            puts "extracting $cell with signoff extract [dict get $options config]"
            dict set sources ext [list [extract $cell [dict get $options config]]]
        }
    }

    # Prepare and run
    dict for {run dir} $dirs {
        lassign $run kind corner deck
        set includes [dict get $sources $kind]
        ::abers::spice::prepare $dir [deck $cell $deck $corner $kind $includes] $kit
        foreach path $includes {
            file copy $path [file join $dir [file tail $path]]
        }
    }
    puts "running [dict size $dirs] ngspice runs"
    ::abers::spice::run [dict values $dirs] $kit

    # Read the figures
    set figures [dict create]
    dict for {run dir} $dirs {
        lassign $run kind corner deck
        dict set figures $run [::abers::spice::read_run $dir [expected $spec $deck]]
        if {$deck eq [dict get $spec deck]} {
            held $spec [dict get $figures $run] [file tail $dir]
        }
    }

    puts -nonewline [report $options $spec $dirs $figures]
    return
}

# Format the table, the runs and the twin
proc ::abers::sim::report {options spec dirs figures} {
    variable netlists
    set fmt ::abers::units::fmt
    set cell [dict get $options cell]
    set kinds [dict get $options kinds]
    set figure [dict get $spec figure]
    set unit [dict get $spec unit]
    set limit [dict get $spec limit]
    set bound [expr {[dict exists $limit max] ? "<= [dict get $limit max]" : ">= [dict get $limit min]"}]

    set text "abers sim rect -bench [dict get $options bench] -corners {[dict get $options corners]}\
-netlist [dict get $options netlist] -bias [dict get $options bias]\n"
    append text "$cell [dict get $options bench].$figure, [dict get $spec about]\n\n"

    # Tabulate the corners
    set row "%-7s %15s %15s %11s %10s %10s\n"
    append text [format $row corner "schematic ($unit)" "extracted ($unit)" "limit ($unit)" schematic extracted]
    foreach corner [dict get $options corners] {
        set cols {}
        set verdicts {}
        foreach kind {sch ext} {
            set run [list $kind $corner [dict get $spec deck]]
            if {$kind in $kinds} {
                set value [dict get $figures $run $figure]
                lappend cols [$fmt $value]
                lappend verdicts [verdict $value $limit]
            } else {
                lappend cols -
                lappend verdicts -
            }
        }
        append text [format $row $corner {*}$cols $bound {*}$verdicts]
    }
    foreach kind {sch ext} {
        if {$kind ni $kinds} {
            append text "[dict get $netlists $kind] netlist not run (-netlist [dict get $options netlist])\n"
        }
    }

    # List the other figures of each run
    if {[dict exists $spec figures]} {
        foreach name [dict get $spec figures] {
            if {$name eq $figure} {
                continue
            }
            foreach corner [dict get $options corners] {
                set values {}
                foreach kind $kinds {
                    lappend values "$kind [$fmt [dict get $figures [list $kind $corner [dict get $spec deck]] $name]]"
                }
                append text "$name at $corner: [join $values {, }]\n"
            }
        }
    }

    # List the runs
    append text "\nruns (in [::abers::relative [::abers::build runs]]):\n"
    dict for {run dir} $dirs {
        append text "  [file tail $dir]\n"
    }

    # Compare each netlist's figure with its twin
    if {![dict exists $spec twin]} {
        return $text
    }
    set twin [dict get $spec twin]
    append text \n
    set corner [dict get $twin corner]
    set percent [format %g [expr {100 * [dict get $twin tol]}]]
    set step_percent [format %g [expr {100 * [dict get $twin step_tol]}]]
    foreach kind $kinds {
        set op [dict get $figures [list $kind $corner [dict get $spec deck]] $figure]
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
