# study.tcl: the PCE study and the P_rcv twin

namespace eval ::abers::study {
    # Keys of a point line of benches/pce.inc, in order
    variable point_keys {curve phase va vdc vmid prcv dbm pce periods settled}
    variable peak_keys {peak_ok peak_pct peak_dbm bis_ok bis_vdc bis_dbm}
    variable wave_names {time v(rfp) i(vrfp) v(rfn) i(vrfn)}
}

# Check that every word is a number
proc ::abers::study::numbers {values source} {
    foreach value $values {
        if {![regexp $::abers::units::number_re $value]} {
            ::abers::fail "$source: '$value' is not a number"
        }
    }
    return
}

# Read the curves and points that a run of pce.inc printed
# A line that starts like a curve or point line but does not parse is an error.
proc ::abers::study::points {text source} {
    variable point_keys
    variable peak_keys
    set curves [dict create]
    set points {}
    set windows {}
    set window_periods 0
    set n 0
    foreach line [split $text \n] {
        incr n
        set where "$source line $n"
        if {[regexp {^curve (\S+): freq } $line]} {
            if {![regexp {^curve ([0-9]+): freq (\S+) Hz, r_load (\S+) Ohm, window (\S+) periods, cap (\S+) periods, step T/(\S+)$} \
                    $line -> curve freq r_load window cap step]} {
                ::abers::fail "$where: curve line does not parse: '$line'"
            }
            numbers [list $freq $r_load $window $cap $step] $where
            if {[dict exists $curves $curve]} {
                ::abers::fail "$where: curve $curve printed twice"
            }
            dict set curves $curve [dict create freq [expr {double($freq)}] r_load [expr {double($r_load)}] \
                window $window cap $cap step $step]
            continue
        }
        if {[regexp {^curve ([0-9]+): peak_ok } $line -> curve]} {
            set words [regexp -all -inline {\S+} [string range $line [string first : $line]+1 end]]
            if {[llength $words] != 2 * [llength $peak_keys] || [lmap {key value} $words {set key}] ne $peak_keys} {
                ::abers::fail "$where: peak line does not parse: '$line'"
            }
            numbers [lmap {key value} $words {set value}] $where
            if {![dict exists $curves $curve]} {
                ::abers::fail "$where: peak of curve $curve before its curve line"
            }
            dict set curves $curve peak [dict create {*}$words]
            continue
        }
        if {[regexp {^window } $line]} {
            if {![regexp {^window ([0-9]+) vdc (\S+) prcv (\S+) periods ([0-9]+)$} $line -> k vdc prcv length]} {
                ::abers::fail "$where: window line does not parse: '$line'"
            }
            numbers [list $vdc $prcv] $where
            lappend windows [list $vdc $prcv]
            incr window_periods $length
            continue
        }
        if {[regexp {^point } $line]} {
            set words [regexp -all -inline {\S+} $line]
            set words [lassign $words word index]
            if {[llength $words] != 2 * [llength $point_keys] || [lmap {key value} $words {set key}] ne $point_keys} {
                ::abers::fail "$where: point line does not parse: '$line'"
            }
            numbers [list $index {*}[lmap {key value} $words {set value}]] $where
            set point [dict create {*}$words]
            if {![dict exists $curves [dict get $point curve]]} {
                ::abers::fail "$where: point of curve [dict get $point curve] before its curve line"
            }
            if {$window_periods != [dict get $point periods]} {
                ::abers::fail "$where: point $index has [llength $windows] windows of $window_periods periods for [dict get $point periods] periods"
            }
            dict set point windows $windows
            set windows {}
            set window_periods 0
            if {$index != [llength $points]} {
                ::abers::fail "$where: point $index out of order"
            }
            lappend points $point
        }
    }
    if {![dict size $curves]} {
        ::abers::fail "$source: no curve line"
    }
    dict for {curve record} $curves {
        if {![dict exists $record peak]} {
            ::abers::fail "$source: curve $curve has no peak line, so the run did not finish"
        }
        if {![llength [lsearch -all -exact [lmap p $points {dict get $p curve}] $curve]]} {
            ::abers::fail "$source: curve $curve has no point"
        }
    }
    return [dict create curves $curves points $points]
}

# Name a curve by its frequency and load
proc ::abers::study::curve_name {record} {
    set freq [dict get $record freq]
    set r_load [dict get $record r_load]
    set f [expr {$freq >= 1e9 ? "[format %g [expr {$freq / 1e9}]]g" : "[format %g [expr {$freq / 1e6}]]m"}]
    return "${f}_[format %g [expr {$r_load / 1e3}]]k"
}

# Write results.csv, the plots and the table of the study
proc ::abers::study::report {options dirs summary} {
    variable point_keys
    set fmt ::abers::units::fmt
    set kinds [dict get $options kinds]
    set corners [dict get $options corners]
    file mkdir $summary

    # Gather the points of every run
    set rows [list "netlist,corner,freq_hz,r_load_ohm,va_v,prcv_dbm,prcv_w,vdc_v,vmid_v,pce_pct,periods,settled"]
    set runs [dict create]
    dict for {run dir} $dirs {
        lassign $run kind corner
        set data [points [::abers::slurp [file join $dir stdout.log]] "[file tail $dir]/stdout.log"]
        dict set runs $kind $corner $data
        set curves [dict get $data curves]
        foreach point [dict get $data points] {
            set curve [dict get $curves [dict get $point curve]]
            lappend rows [join [list $kind $corner [dict get $curve freq] [dict get $curve r_load] \
                {*}[lmap key {va dbm prcv vdc vmid pce periods settled} {dict get $point $key}]] ,]
        }
    }
    ::abers::spit [file join $summary results.csv] [join $rows \n]\n

    # Tabulate the peak of each curve
    set first [dict get $runs [lindex $kinds 0] [lindex $corners 0] curves]
    set text "abers sim rect -bench pce[expr {[dict get $options short] ? " -short" : ""}] -corners {$corners}\
-netlist [dict get $options netlist] -bias [dict get $options bias]\n"
    append text "[dict get $options cell] peak PCE of each curve (parabola through the best grid point), points settled\n\n"
    set line "%-10s %-7s %14s %14s %12s %12s\n"
    append text [format $line curve corner "schematic (%)" "extracted (%)" "sch settled" "ext settled"]
    set plots {}
    dict for {curve record} $first {
        set name [curve_name $record]
        foreach corner $corners {
            set cols {}
            set counts {}
            foreach kind {sch ext} {
                if {$kind ni $kinds} {
                    lappend cols -
                    lappend counts -
                    continue
                }
                set data [dict get $runs $kind $corner]
                set peak [dict get $data curves $curve peak]
                lappend cols [expr {[dict get $peak peak_ok] == 1 ? [$fmt [dict get $peak peak_pct]] : "none"}]
                set mine [lsearch -all -inline -regexp [lmap p [dict get $data points] {
                    list [dict get $p curve] [dict get $p settled]}] "^$curve "]
                set settled [llength [lsearch -all -exact [lmap p $mine {lindex $p 1}] 1]]
                lappend counts "$settled/[llength $mine]"
            }
            append text [format $line $name $corner {*}$cols {*}$counts]
        }
        lappend plots [plot $summary $name $record $kinds $corners]
    }

    # List the files and the runs
    append text "\nresults and plots (in [::abers::relative $summary]):\n  results.csv\n"
    foreach png $plots {
        append text "  [file tail $png]\n"
    }
    append text "runs (in [::abers::relative [::abers::build runs]]):\n"
    dict for {run dir} $dirs {
        append text "  [file tail $dir]\n"
    }
    return $text
}

# Plot PCE and VDC against P_rcv for one curve, schematic beside extracted
proc ::abers::study::plot {summary name record kinds corners} {
    if {[auto_execok gnuplot] eq ""} {
        ::abers::fail "gnuplot is not on PATH; abers sim -bench pce plots with it (make deps installs it)"
    }
    set freq [dict get $record freq]
    set r_load [dict get $record r_load]
    set png pce_$name.png
    set lines [list \
        "set terminal pngcairo size 1200,900" \
        "set output '$png'" \
        "set datafile separator ','" \
        "set multiplot layout 2,[llength $kinds]" \
        "set grid" \
        "set key bottom right" \
        "set xlabel 'P_{rcv} (dBm)'"]
    foreach {figure column label} {pce 10 {PCE (%)} vdc 8 {VDC (V)}} {
        foreach kind $kinds {
            set title [expr {$kind eq "sch" ? "schematic" : "extracted"}]
            lappend lines "set ylabel '$label'" \
                "set title '[format %g [expr {$freq / 1e6}]] MHz, [format %g [expr {$r_load / 1e3}]] kOhm, $title'"
            set series {}
            foreach corner $corners {
                # Unsettled points are left out of the curve
                lappend series "'results.csv' skip 1 using (strcol(1) eq '$kind' && strcol(2) eq '$corner'\
&& \$3 == $freq && \$4 == $r_load && \$12 == 1 ? \$6 : NaN):$column with linespoints title '$corner'"
            }
            lappend lines "plot [join $series {, }]"
        }
    }
    lappend lines "unset multiplot"
    return [gnuplot $summary pce_$name.gp $lines $png]
}

# Run a gnuplot script in its folder; returns the plot it must write
proc ::abers::study::gnuplot {dir name lines png} {
    set script [::abers::spit [file join $dir $name] [join $lines \n]\n]
    set here [pwd]
    cd $dir
    set failed [catch {exec gnuplot [file tail $script] 2>@1} out]
    cd $here
    set path [file join $dir $png]
    if {$failed || ![file isfile $path]} {
        ::abers::fail "gnuplot did not write [::abers::relative $path]: $out"
    }
    return $path
}

# Power that the two sources deliver at the fundamental, from a wrdata file
# P = -1/2 Re(V1 I1*) summed over both sources, since a source's current flows
# into its + terminal. The sources are pure sines, so this is the mean of -v*i
# over whole periods, found without the deck's integral of v*i; the phasors
# refuse a span that is not a whole number of periods.
proc ::abers::study::fundamental_power {path freq} {
    variable wave_names
    set wave [::abers::spice::wrdata $path]
    set source [dict get $wave file]
    set names [dict get $wave names]
    if {$names ne $wave_names} {
        ::abers::fail "$source: header '[join $names]' is not '[join $wave_names]'"
    }
    if {![string is double -strict $freq] || $freq <= 0} {
        ::abers::fail "$source: frequency '$freq' is not a positive number"
    }

    # Sum -1/2 Re(V I*) over the sources
    set rows [dict get $wave rows]
    set power 0.0
    foreach {v i} {1 2 3 4} {
        lassign [::abers::proof::phasor $rows $v $freq $source] v_re v_im
        lassign [::abers::proof::phasor $rows $i $freq $source] i_re i_im
        set power [expr {$power - 0.5 * ($v_re * $i_re + $v_im * $i_im)}]
    }
    return $power
}

# Compare the P_rcv of each probe point with the fundamental of its waveforms
# Returns the text and whether any pair missed the tolerance.
proc ::abers::study::probe {options spec dirs figures} {
    set fmt ::abers::units::fmt
    set tol [dict get $spec tol]
    set percent [format %g [expr {100 * $tol}]]
    set text "abers sim rect -bench prcv_probe -corners {[dict get $options corners]}\
-netlist [dict get $options netlist] -bias [dict get $options bias]\n"
    append text "[dict get $options cell] [dict get $spec about]\n\n"
    set line "%-9s %-7s %-16s %14s %17s %10s %7s\n"
    append text [format $line netlist corner point "deck (uW)" "fundamental (uW)" ratio twin]
    set missed 0
    dict for {run dir} $dirs {
        lassign $run kind corner
        dict for {figure point} [dict get $spec probe] {
            set deck [dict get $figures $run $figure]
            set wave [fundamental_power [file join $dir [dict get $point file]] [dict get $point freq]]
            set result [::abers::sim::twin $deck $wave $tol]
            if {$result ne "met"} {
                set missed 1
            }
            append text [format $line $kind $corner [regsub {_w$} [regsub {^prcv_} $figure ""] ""] \
                [$fmt [expr {1e6 * $deck}]] [$fmt [expr {1e6 * $wave}]] \
                [format %.6f [::abers::sim::ratio $deck $wave]] [expr {$result eq "met" ? "met" : "MISS"}]]
        }
    }
    append text "tolerance $percent %\nruns (in [::abers::relative [::abers::build runs]]):\n"
    dict for {run dir} $dirs {
        append text "  [file tail $dir]\n"
    }
    return [list $text $missed]
}

# Compare the point from zero with the points that continue
# The cold point's PCE after each window is set against its settled PCE; the
# transient from zero is as good as a settled point once every later window
# lies within 0.5 point. CPU seconds are shared out by periods.
proc ::abers::study::cold {options spec dirs} {
    set fmt ::abers::units::fmt
    set text "abers sim rect -bench cold -corners {[dict get $options corners]}\
-netlist [dict get $options netlist] -bias [dict get $options bias]\n"
    append text "[dict get $options cell] [dict get $spec about]\n\n"
    set line "%-9s %-7s %13s %13s %12s %14s %14s\n"
    append text [format $line netlist corner "cold periods" "warm periods" "CPU s/period" "cold CPU s" "warm CPU s"]
    dict for {run dir} $dirs {
        lassign $run kind corner
        set data [points [::abers::slurp [file join $dir stdout.log]] "[file tail $dir]/stdout.log"]
        set cpu [::abers::pool::cpu $dir]
        set all [dict get $data points]
        set total 0
        foreach p $all {
            incr total [dict get $p periods]
        }
        set per [expr {$cpu / $total}]
        set first [lindex $all 0]
        set warm [lrange $all 1 end]
        foreach p $all {
            if {[dict get $p settled] != 1} {
                ::abers::fail "cold: point at va [dict get $p va] V did not settle in [file tail $dir]"
            }
        }
        lassign [cold_periods $first [dict get $data curves 0 r_load] [dict get $data curves 0 window] 0.5] periods
        set mean [expr {double([::tcl::mathop::+ {*}[lmap p $warm {dict get $p periods}]]) / [llength $warm]}]
        append text [format $line $kind $corner $periods [format %.1f $mean] [$fmt $per] \
            [$fmt [expr {$per * $periods}]] [$fmt [expr {$per * $mean}]]]
    }
    append text "warm: the mean of the [expr {[llength [dict get $data points]] - 1}] grid points of pce953, each from the one before\n"
    append text "runs (in [::abers::relative [::abers::build runs]]):\n"
    dict for {run dir} $dirs {
        append text "  [file tail $dir]\n"
    }
    return $text
}

# Periods after which every window of a point lies within `points` of its PCE
proc ::abers::study::cold_periods {point r_load window points} {
    set final [dict get $point pce]
    set k 0
    set last 0
    foreach w [dict get $point windows] {
        incr k
        lassign $w vdc prcv
        if {$prcv <= 0} {
            set last $k
            continue
        }
        set pce [expr {100.0 * $vdc * $vdc / $r_load / $prcv}]
        if {abs($pce - $final) > $points} {
            set last $k
        }
    }
    if {$last >= [llength [dict get $point windows]]} {
        ::abers::fail "cold: the last window lies more than $points point from the settled PCE"
    }
    return [list [expr {($last + 1) * $window}] $final]
}
