# lowrail.tcl: the POR low-rail rule, on the DC sweeps and slow rises of benches/lowrail.sp

namespace eval ::abers::lowrail {
    variable sweeps {up down}
    variable rises {1 10 60}

    # The top of the rises, in V; the sweeps run to the corner's vdd
    variable rise_top_v 1.5

    # Largest DC step, with room for the rounding of wrdata
    variable step_v 0.002

    # RSTN above the trip must be within 50 mV of the rail. The samples within
    # 10 mV of rail of the crossing are its edge, which neither the level
    # above the trip nor the figure under it reads: RSTN is judged from 10 mV
    # past the trip on, and its largest value under the trip is taken up to
    # 10 mV short of it.
    variable margin_v 0.05
    variable edge_v 0.01

    # Rail at the low end and at the top
    variable end_v 0.05
    variable top_fraction 0.99
}

# Read the rail and RSTN of one DC sweep's wrdata file
# The sweep's scale falls on the way down, which the reader of transients
# refuses, so the sweeps are read as tables of v-sweep. Returns the dict of
# ::abers::trip::wave with the line of the first row.
proc ::abers::lowrail::sweep_wave {path} {
    set table [::abers::iq::table $path v-sweep {v(vdd) v(rstn)}]
    set rail {}
    set rstn {}
    foreach row [dict get $table rows] {
        lappend rail [lindex $row 0]
        lappend rstn [lindex $row 1]
    }
    return [dict create file [dict get $table file] rail $rail rstn $rstn \
        line [expr {[dict get $table header] + 1}]]
}

# Read the rail and RSTN of one rise's wrdata file
# The header is line 1, so the first row is line 2.
proc ::abers::lowrail::rise_wave {path} {
    set wave [::abers::trip::wave $path]
    dict set wave line 2
    return $wave
}

# Judge one waveform, giving its trip and the largest RSTN under it or the reason it fails
# The kind is up or down for a sweep and rise for a transient; the top is
# the rail the waveform must reach.
proc ::abers::lowrail::judge {wave kind top} {
    variable step_v
    variable margin_v
    variable edge_v
    variable end_v
    variable top_fraction
    if {$kind ni {up down rise}} {
        ::abers::fail "lowrail: kind '$kind' is neither up, down nor rise"
    }
    set rail [dict get $wave rail]
    set rstn [dict get $wave rstn]
    set count [llength $rail]
    set first [lindex $rail 0]
    set last [lindex $rail end]
    set high_v [expr {$top_fraction * $top}]
    set percent [expr {100.0 * $top_fraction}]

    # Check that the waveform starts and ends where it must
    if {$kind eq "down"} {
        if {$first < $high_v} {
            return [list ok 0 reason [format "cut short: the rail starts at %.6g V, under %g %% of %g V" \
                $first $percent $top]]
        }
        if {$last >= $end_v} {
            return [list ok 0 reason [format "cut short: the rail ends at %.6g V, not under %g V" $last $end_v]]
        }
    } else {
        if {$first >= $end_v} {
            return [list ok 0 reason [format "cut short: the rail starts at %.6g V, not under %g V" $first $end_v]]
        }
        if {$last < $high_v} {
            return [list ok 0 reason [format "cut short: the rail ends at %.6g V, under %g %% of %g V" \
                $last $percent $top]]
        }
    }

    # Check the steps
    # A sweep moves its own way by more than 0 and at most step_v; a rise
    # never moves back.
    set sign [expr {$kind eq "down" ? -1 : 1}]
    for {set k 1} {$k < $count} {incr k} {
        set step [expr {$sign * ([lindex $rail $k] - [lindex $rail $k-1])}]
        set line [expr {[dict get $wave line] + $k}]
        if {$kind eq "rise"} {
            if {$step < 0} {
                return [list ok 0 reason [format "not whole: a step of %.3f mV at line %d, back down" \
                    [expr {1000.0 * $step}] $line]]
            }
        } elseif {$step <= 0 || $step > $step_v * (1 + 1e-6)} {
            return [list ok 0 reason [format "not whole: a step of %.3f mV %s at line %d, not over 0 and at most %g mV" \
                [expr {1000.0 * $step}] $kind $line [expr {1000.0 * $step_v}]]]
        }
    }

    # Count the crossings of half the rail
    # A sample is high when RSTN is above half the rail, so a tie stays low.
    set ups 0
    set downs 0
    set crossings {}
    set high_before [expr {[lindex $rstn 0] > $first / 2.0}]
    for {set k 1} {$k < $count} {incr k} {
        set high [expr {[lindex $rstn $k] > [lindex $rail $k] / 2.0}]
        if {$high != $high_before} {
            if {$high} {
                incr ups
            } else {
                incr downs
            }
            lappend crossings [expr {$k - 1}]
        }
        set high_before $high
    }
    set way [expr {$kind eq "down" ? "down" : "up"}]
    if {$way eq "up" ? ($ups != 1 || $downs != 0) : ($ups != 0 || $downs != 1)} {
        return [list ok 0 reason [format "RSTN crosses half the rail %d up and %d down, not once %s" \
            $ups $downs $way]]
    }
    set trip [::abers::trip::crossing $rail $rstn [lindex $crossings 0]]

    # Check RSTN above the trip and take its largest value under the trip,
    # leaving out the edge
    set above 0
    set low_max ""
    for {set k 0} {$k < $count} {incr k} {
        set level [lindex $rail $k]
        set value [lindex $rstn $k]
        if {$level - $trip >= $edge_v} {
            incr above
            if {$value <= $level - $margin_v} {
                return [list ok 0 reason [format "RSTN is %.6g V, %.6g mV under the rail of %.6g V, above the trip" \
                    $value [expr {1000.0 * ($level - $value)}] $level]]
            }
        } elseif {$trip - $level >= $edge_v} {
            if {$low_max eq "" || $value > $low_max} {
                set low_max $value
            }
        }
    }
    if {!$above} {
        return [list ok 0 reason [format "no sample %g mV or more above the trip of %.6g V" \
            [expr {1000.0 * $edge_v}] $trip]]
    }
    if {$low_max eq ""} {
        return [list ok 0 reason [format "no sample %g mV or more under the trip of %.6g V" \
            [expr {1000.0 * $edge_v}] $trip]]
    }
    return [list ok 1 trip_v $trip low_max_v $low_max]
}

# Judge the wrdata file of one sweep (up or down) against the corner's rail
proc ::abers::lowrail::sweep {path direction top} {
    if {$direction ni {up down}} {
        ::abers::fail "lowrail: sweep direction '$direction' is neither up nor down"
    }
    return [judge [sweep_wave $path] $direction $top]
}

# Judge the wrdata file of one rise
proc ::abers::lowrail::rise {path} {
    variable rise_top_v
    return [judge [rise_wave $path] rise $rise_top_v]
}

# Give the lines to print for the sweeps and rises of a run folder
# Each waveform prints a word line. The DC figures print only when both
# sweeps pass and the falling trip lies at or under the rising one: a fall
# above the rise is a sweep that lost its way, and its figures would judge a
# state the circuit does not hold. Each passing rise prints its own figures,
# and the largest RSTN over the rises only when all three pass.
proc ::abers::lowrail::lines {dir top} {
    variable sweeps
    variable rises
    if {![regexp $::abers::units::number_re $top] || $top <= 0} {
        ::abers::fail "top rail '$top' is not a positive number"
    }
    set swept [lmap direction $sweeps {sweep [file join $dir lowrail_$direction.txt] $direction $top}]
    set risen [lmap label $rises {rise [file join $dir lowrail_rise_$label.txt]}]

    # Report the sweeps
    set out {}
    set passed 1
    foreach direction $sweeps result $swept {
        if {![dict get $result ok]} {
            lappend out "sweep $direction fails: [dict get $result reason]"
            set passed 0
            continue
        }
        set verb [expr {$direction eq "up" ? "rises" : "falls"}]
        lappend out [format "sweep %s: RSTN %s once, trip %.4f V" $direction $verb [dict get $result trip_v]]
    }
    if {$passed} {
        lassign $swept up down
        set rise_v [dict get $up trip_v]
        set fall_v [dict get $down trip_v]
        if {$fall_v > $rise_v} {
            lappend out [format "sweeps fail: the falling trip %.6f V lies above the rising trip %.6f V, so a sweep lost its way" \
                $fall_v $rise_v]
        } else {
            lappend out [format "trip_rise_dc_v = %.6f" $rise_v]
            lappend out [format "trip_fall_dc_v = %.6f" $fall_v]
            lappend out [format "rstn_low_max_v = %.6f" \
                [expr {max([dict get $up low_max_v], [dict get $down low_max_v])}]]
        }
    }

    # Report the rises
    set all 1
    set lows {}
    foreach label $rises result $risen {
        if {![dict get $result ok]} {
            lappend out "rise $label s fails: [dict get $result reason]"
            set all 0
            continue
        }
        lappend out [format "rise %s s: RSTN rises once, trip %.4f V" $label [dict get $result trip_v]]
        lappend out [format "trip_rise_ramp_%ss_v = %.6f" $label [dict get $result trip_v]]
        lappend out [format "rstn_low_max_%ss_v = %.6f" $label [dict get $result low_max_v]]
        lappend lows [dict get $result low_max_v]
    }
    if {$all} {
        lappend out [format "rstn_low_ramp_max_v = %.6f" [tcl::mathfunc::max {*}$lows]]
    }
    return $out
}
