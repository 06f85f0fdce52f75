# dip.tcl: the POR rule on fast falls and dips of the rail

namespace eval ::abers::dip {
    # Fast falls of benches/dip.sp, each to a floor, held, and back
    variable cases {f03h10m_r1m f03h10m_r10u f0h100u_r1m f0h100u_r10u f0h1m_r1m f0h1m_r10u}

    # Holds of the response at 0.7 V: label and hold in us
    variable holds {
        2u 2 5u 5 10u 10 20u 20 50u 50 100u 100 200u 200 500u 500
        1m 1000 2m 2000 5m 5000 10m 10000
    }

    # RSTN must stay under low_v until the returning rail reaches edge_v,
    # the lower edge of the trip window
    variable low_v 0.2
    variable edge_v 0.9

    # Rail before the event and at the floor
    variable top_fraction 0.99
    variable floor_tolerance_v 0.01

    # Take the return's first sample up to 10 ns before the written time,
    # because ngspice echoes the event times with six digits.
    variable time_tolerance_s 1e-8

    # Top of the trip window, over which RSTN must be within 50 mV of the rail (doc/por.md)
    variable trip_top_v 1.1
    # Floor of the fall over the window, 0.1 V clear of its top
    variable high_floor_v 1.2
}

# Read the time, rail and RSTN of one wrdata file
proc ::abers::dip::wave {path} {
    return [::abers::trip::wave $path]
}

# Read the events that the deck wrote: label -> {floor fall return stop}
proc ::abers::dip::events {path} {
    set source [::abers::relative $path]
    if {![file isfile $path] || ![file readable $path]} {
        ::abers::fail "no file $source"
    }
    set lines [split [string trimright [::abers::slurp $path] \n] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne {label floor_v fall_s return_s stop_s}} {
        ::abers::fail "$source line 1: header is '[join $header]', not 'label floor_v fall_s return_s stop_s'"
    }

    # Check each line
    set events [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            ::abers::fail "$source line $n: [llength $fields] fields, not 5"
        }
        set numbers [lassign $fields label]
        foreach value $numbers {
            if {![regexp $::abers::units::number_re $value]} {
                ::abers::fail "$source line $n: '$value' is not a number"
            }
        }
        if {[dict exists $events $label]} {
            ::abers::fail "$source line $n: case $label is written twice"
        }
        lassign [lmap value $numbers {expr {double($value)}}] floor fall return stop
        if {$return <= $fall} {
            ::abers::fail "$source line $n: the return at $return s does not follow the fall at $fall s"
        }
        if {$stop <= $return} {
            ::abers::fail "$source line $n: the end of the run at $stop s does not follow the return at $return s"
        }
        dict set events $label [list $floor $fall $return $stop]
    }
    return $events
}

# Check the rail before the fall and at the return of one waveform
# The rail must reach top_fraction of the top before the fall and stand no
# more than floor_tolerance_v over its floor at the return. Returns the index
# of the return's first sample.
proc ::abers::dip::opening {wave event top} {
    variable top_fraction
    variable floor_tolerance_v
    variable time_tolerance_s
    lassign $event floor fall return stop
    set source [dict get $wave file]
    set time [dict get $wave time]
    set rail [dict get $wave rail]
    set count [llength $time]
    set high_v [expr {$top_fraction * $top}]
    set percent [expr {100.0 * $top_fraction}]

    # Check the rail before the fall
    set highest ""
    for {set k 0} {$k < $count && [lindex $time $k] < $fall} {incr k} {
        if {$highest eq "" || [lindex $rail $k] > $highest} {
            set highest [lindex $rail $k]
        }
    }
    if {$highest eq ""} {
        ::abers::fail "$source: no sample before the fall at $fall s"
    }
    if {$highest < $high_v} {
        ::abers::fail [format "%s: the rail reaches %.6g V before the fall at %g s, under %g %% of %g V" \
            $source $highest $fall $percent $top]
    }

    # Find the start of the return and check the floor there
    set start ""
    for {} {$k < $count} {incr k} {
        if {[lindex $time $k] >= $return - $time_tolerance_s} {
            set start $k
            break
        }
    }
    if {$start eq ""} {
        ::abers::fail [format "%s: cut short at %g s, before the return at %g s" \
            $source [lindex $time end] $return]
    }
    # A rail under its floor is read: the POR's current through the source's
    # 5 kOhm takes it there (11 mV at a 0.7 V floor and 85 C).
    set level [lindex $rail $start]
    if {$level - $floor > $floor_tolerance_v} {
        ::abers::fail [format "%s: the rail is %.6g V at the return at %g s, more than %g mV over the floor of %g V" \
            $source $level $return [expr {1000.0 * $floor_tolerance_v}] $floor]
    }
    return $start
}

# Check that the rail is back at the top after sample from and the run whole
# ngspice writes what it has when a run stops early.
proc ::abers::dip::closing {wave event top from} {
    variable top_fraction
    variable time_tolerance_s
    set stop [lindex $event 3]
    set source [dict get $wave file]
    set time [dict get $wave time]
    set rail [dict get $wave rail]
    set count [llength $time]
    set high_v [expr {$top_fraction * $top}]
    for {set k $from} {$k < $count && [lindex $rail $k] < $high_v} {incr k} {}
    if {$k == $count} {
        ::abers::fail [format "%s: cut short at %g s, before the rail is back at %g %% of %g V" \
            $source [lindex $time end] [expr {100.0 * $top_fraction}] $top]
    }
    if {[lindex $time end] < $stop - $time_tolerance_s} {
        ::abers::fail [format "%s: cut short at %g s, before the end of the run at %g s" \
            $source [lindex $time end] $stop]
    }
    return
}

# Give the largest RSTN over the return of one waveform, until the rail is back at edge_v
# The return opens at the end of the hold, and the first sample at or over
# edge_v closes it unread. A waveform that fails opening, or is cut short
# before it is back at edge_v, then at the top and then at the end of the
# run, is an error. Returns a dict of the largest RSTN, the rail under it and
# the time the rail is back at edge_v.
proc ::abers::dip::window {wave event top} {
    variable edge_v
    set return [lindex $event 2]
    set source [dict get $wave file]
    set time [dict get $wave time]
    set rail [dict get $wave rail]
    set rstn [dict get $wave rstn]
    set count [llength $time]
    set start [opening $wave $event $top]

    # Take the largest RSTN until the rail is back at the edge
    set largest ""
    set under ""
    set back ""
    for {set k $start} {$k < $count} {incr k} {
        if {[lindex $rail $k] >= $edge_v} {
            set back $k
            break
        }
        if {$largest eq "" || [lindex $rstn $k] > $largest} {
            set largest [lindex $rstn $k]
            set under [lindex $rail $k]
        }
    }
    if {$back eq ""} {
        ::abers::fail [format "%s: cut short at %g s, before the rail is back at %g V" \
            $source [lindex $time end] $edge_v]
    }
    if {$largest eq ""} {
        ::abers::fail [format "%s: the rail is %.6g V at the return at %g s, not under %g V" \
            $source [lindex $rail $start] $return $edge_v]
    }

    closing $wave $event $top $back
    return [dict create rstn_max_v $largest rail_v $under back_s [lindex $time $back]]
}

# Give the largest rail minus RSTN of the fall to high_floor_v, over trip_top_v
# The window runs from the start of the fall to the return's first sample,
# which it leaves out, and reads only the samples whose rail is over
# trip_top_v. The return is left out, because on its rise of 1.8 V in 10 us
# xcsu lifts the core-off flag su, which resets y and holds RSTN low for
# about 10 us, with or without the fall reset. A window with no sample over
# trip_top_v is an error. Returns a dict of the largest drop, the rail under
# it and its time.
proc ::abers::dip::high {wave event top} {
    variable trip_top_v
    variable high_floor_v
    lassign $event floor fall return stop
    set source [dict get $wave file]
    if {abs($floor - $high_floor_v) > 1e-9} {
        ::abers::fail [format "%s: the floor of the fall over the trip window is %g V, not %g V" \
            $source $floor $high_floor_v]
    }
    set time [dict get $wave time]
    set rail [dict get $wave rail]
    set rstn [dict get $wave rstn]
    set start [opening $wave $event $top]

    # Take the largest drop over the window's top
    set largest ""
    set under ""
    set at ""
    for {set k 0} {$k < $start} {incr k} {
        set level [lindex $rail $k]
        if {[lindex $time $k] < $fall || $level <= $trip_top_v} {
            continue
        }
        set drop [expr {$level - [lindex $rstn $k]}]
        if {$largest eq "" || $drop > $largest} {
            set largest $drop
            set under $level
            set at [lindex $time $k]
        }
    }
    if {$largest eq ""} {
        ::abers::fail [format "%s: no sample over %g V from the fall at %g s to the return at %g s" \
            $source $trip_top_v $fall $return]
    }

    closing $wave $event $top $start
    return [dict create drop_v $largest rail_v $under time_s $at]
}

# Read the event of a label, which the deck must have written
proc ::abers::dip::event {events label path} {
    if {![dict exists $events $label]} {
        ::abers::fail "[::abers::relative $path]: no line for case $label"
    }
    return [dict get $events $label]
}

# Pick the shortest hold from which on every longer hold is flagged
# flags is a list of {hold_us flagged} in rising order of the hold. Returns
# a dict of the least hold of that tail ("" when the longest hold is not
# flagged), whether the flagged holds are exactly that tail, and the flagged
# holds.
proc ::abers::dip::tail {flags} {
    set least ""
    foreach pair [lreverse $flags] {
        lassign $pair hold flagged
        if {!$flagged} {
            break
        }
        set least $hold
    }
    set flagged_holds [lmap pair $flags {expr {[lindex $pair 1] ? [lindex $pair 0] : [continue]}}]
    set tail_holds [lmap pair $flags {
        expr {$least ne "" && [lindex $pair 0] >= $least ? [lindex $pair 0] : [continue]}
    }]
    return [dict create least_us $least whole [expr {$flagged_holds eq $tail_holds}] flagged $flagged_holds]
}

# Give the lines to print for a run folder of benches/dip.sp
proc ::abers::dip::lines {dir top} {
    variable cases
    variable holds
    variable low_v
    variable edge_v
    if {![regexp $::abers::units::number_re $top] || $top <= 0} {
        ::abers::fail "top rail '$top' is not a positive number"
    }
    set events_path [file join $dir dip_events.txt]
    set events [events $events_path]

    # Read every waveform before printing
    set falls {}
    foreach label $cases {
        set path [file join $dir dip_$label.txt]
        lappend falls [window [wave $path] [event $events $label $events_path] $top]
    }
    set responses {}
    foreach {label hold} $holds {
        set path [file join $dir dip_resp_$label.txt]
        lappend responses [window [wave $path] [event $events resp_$label $events_path] $top]
    }
    set path [file join $dir dip_high.txt]
    set over [high [wave $path] [event $events high $events_path] $top]

    # Report the falls
    set out {}
    set values {}
    foreach label $cases result $falls {
        lappend out [format "case %s: largest RSTN at a rail of %.4f V, rail back at %g V at %.4f ms" \
            $label [dict get $result rail_v] $edge_v [expr {1000.0 * [dict get $result back_s]}]]
        lappend out [format "dip_%s_v = %.6f" $label [dict get $result rstn_max_v]]
        lappend values [dict get $result rstn_max_v]
    }
    lappend out [format "rstn_dip_max_v = %.6f" [tcl::mathfunc::max {*}$values]]

    # Report the fall over the trip window
    lappend out [format "case high: largest rail minus RSTN at a rail of %.4f V at %.4f ms" \
        [dict get $over rail_v] [expr {1000.0 * [dict get $over time_s]}]]
    lappend out [format "rstn_high_drop_v = %.6f" [dict get $over drop_v]]

    # Report the responses and the hold that flags
    set flags {}
    foreach {label hold} $holds result $responses {
        set value [dict get $result rstn_max_v]
        lappend out [format "dip_resp_%s_v = %.6f" $label $value]
        lappend flags [list $hold [expr {$value < $low_v}]]
    }
    set picked [tail $flags]
    set least [dict get $picked least_us]
    if {![llength [dict get $picked flagged]]} {
        lappend out [format "no hold at 0.7 V is flagged: RSTN reaches %g V or more on every return under %g V" \
            $low_v $edge_v]
    } elseif {$least eq ""} {
        lappend out [format "the longest hold at 0.7 V is not flagged, only the holds of %s us, so no hold flags every longer one" \
            [join [dict get $picked flagged] {, }]]
    } else {
        if {![dict get $picked whole]} {
            lappend out [format "flagged holds at 0.7 V, %s us, are not one tail; the tail starts at %g us" \
                [join [dict get $picked flagged] {, }] $least]
        }
        lappend out [format "flag_hold_us = %g" $least]
    }
    return $out
}
