# trip.tcl: the POR trip rule

namespace eval ::abers::trip {
    variable ramps {1ms 100ms}

    # RSTN under the trip and above it, in V
    variable low_v 0.2
    variable margin_v 0.05

    # Exempt the edge, the samples within 10 mV of rail of a crossing, from
    # both levels. RSTN must thus be under 0.2 V until the rail is 10 mV short
    # of the rising trip and again once it is 10 mV under the falling trip,
    # and within 50 mV of the rail from 10 mV past the rising trip until 10 mV
    # above the falling one. A switching output passes through the band between
    # the levels, and on a 1 ms ramp 10 mV of rail is 3.3 us of edge.
    variable edge_v 0.01

    # Rail at the ends and at the top
    variable end_v 0.05
    variable top_fraction 0.99
}

# Read the time, rail and RSTN of one wrdata file
proc ::abers::trip::wave {path} {
    set data [::abers::spice::wrdata $path]
    set names [dict get $data names]
    set source [dict get $data file]
    foreach column {v(vdd) v(rstn)} {
        if {$column ni $names} {
            ::abers::fail "$source line 1: no column $column"
        }
    }
    set rail_at [lsearch -exact $names v(vdd)]
    set rstn_at [lsearch -exact $names v(rstn)]
    set time {}
    set rail {}
    set rstn {}
    foreach row [dict get $data rows] {
        lappend time [lindex $row 0]
        lappend rail [lindex $row $rail_at]
        lappend rstn [lindex $row $rstn_at]
    }
    return [dict create file $source time $time rail $rail rstn $rstn]
}

# Interpolate the rail where RSTN crosses half of it between samples i and i+1
proc ::abers::trip::crossing {rail rstn i} {
    set rail0 [lindex $rail $i]
    set rail1 [lindex $rail $i+1]
    set gap0 [expr {[lindex $rstn $i] - $rail0 / 2.0}]
    set gap1 [expr {[lindex $rstn $i+1] - $rail1 / 2.0}]
    set fraction [expr {$gap0 / ($gap0 - $gap1)}]
    return [expr {$rail0 + $fraction * ($rail1 - $rail0)}]
}

# Judge one ramp, giving its trips and hysteresis or the reason it fails
proc ::abers::trip::judge {wave top} {
    variable low_v
    variable margin_v
    variable edge_v
    variable end_v
    variable top_fraction
    set rail [dict get $wave rail]
    set rstn [dict get $wave rstn]
    set count [llength $rail]

    # Check that the waveform is whole
    set first [lindex $rail 0]
    set last [lindex $rail end]
    set peak 0
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $rail $k] > [lindex $rail $peak]} {
            set peak $k
        }
    }
    set highest [lindex $rail $peak]
    if {$first >= $end_v} {
        return [list ok 0 reason [format "cut short: the rail starts at %.6g V, not under %g V" $first $end_v]]
    }
    if {$highest < $top_fraction * $top} {
        return [list ok 0 reason [format "cut short: the rail reaches %.6g V, under %g %% of %g V" \
            $highest [expr {100.0 * $top_fraction}] $top]]
    }
    if {$last >= $end_v} {
        return [list ok 0 reason [format "cut short: the rail ends at %.6g V, not under %g V" $last $end_v]]
    }

    # Count crossings of half the rail on each half
    # A sample is high when RSTN is above half the rail, so a tie stays low.
    set crossings {}
    set tally [dict create rising,up 0 rising,down 0 falling,up 0 falling,down 0]
    set high_before [expr {[lindex $rstn 0] > $first / 2.0}]
    for {set k 1} {$k < $count} {incr k} {
        set high [expr {[lindex $rstn $k] > [lindex $rail $k] / 2.0}]
        if {$high != $high_before} {
            set half [expr {$k <= $peak ? "rising" : "falling"}]
            set way [expr {$high ? "up" : "down"}]
            dict incr tally $half,$way
            lappend crossings [expr {$k - 1}]
        }
        set high_before $high
    }
    if {[dict get $tally rising,up] != 1 || [dict get $tally rising,down] != 0
        || [dict get $tally falling,up] != 0 || [dict get $tally falling,down] != 1} {
        return [list ok 0 reason [format \
            "RSTN crosses half the rail %d up and %d down on the rising half, %d up and %d down on the falling half, not once each way" \
            [dict get $tally rising,up] [dict get $tally rising,down] \
            [dict get $tally falling,up] [dict get $tally falling,down]]]
    }
    lassign $crossings up down
    set rise_v [crossing $rail $rstn $up]
    set fall_v [crossing $rail $rstn $down]

    # Check RSTN under the trip, leaving out the edges
    set spans [list 0 $up "the rising trip" $rise_v [expr {$down + 1}] [expr {$count - 1}] "the falling trip" $fall_v]
    foreach {from to side trip} $spans {
        for {set k $from} {$k <= $to} {incr k} {
            if {$trip - [lindex $rail $k] < $edge_v} {
                continue
            }
            set value [lindex $rstn $k]
            if {$value >= $low_v} {
                return [list ok 0 reason [format "RSTN is %.6g V, not under %g V, at a rail of %.6g V under %s" \
                    $value $low_v [lindex $rail $k] $side]]
            }
        }
    }

    # Check RSTN above the trip, leaving out the edges
    for {set k [expr {$up + 1}]} {$k <= $down} {incr k} {
        set level [lindex $rail $k]
        set trip [expr {$k <= $peak ? $rise_v : $fall_v}]
        if {$level - $trip < $edge_v} {
            continue
        }
        set value [lindex $rstn $k]
        if {$value <= $level - $margin_v} {
            return [list ok 0 reason [format "RSTN is %.6g V, %.6g mV under the rail of %.6g V, above the trip" \
                $value [expr {1000.0 * ($level - $value)}] $level]]
        }
    }

    return [list ok 1 trip_rise_v $rise_v trip_fall_v $fall_v \
        hyst_mv [expr {1000.0 * ($rise_v - $fall_v)}]]
}

# Judge the wrdata file of one ramp
proc ::abers::trip::ramp {path top} {
    return [judge [wave $path] $top]
}

# Give the lines to print for the ramps of a run folder
# Every passing ramp prints its figures under its own label. The spec's names
# follow, one set a ramp, only when every ramp passes: signoff judges the values
# that are printed and would pass a row on the other ramp alone, so a failing
# ramp must leave them unprinted.
proc ::abers::trip::lines {dir top} {
    variable ramps
    if {![regexp $::abers::units::number_re $top] || $top <= 0} {
        ::abers::fail "top rail '$top' is not a positive number"
    }
    set results [lmap label $ramps {ramp [file join $dir trip_$label.txt] $top}]

    # Report each ramp
    set out {}
    set passed 1
    foreach label $ramps result $results {
        if {![dict get $result ok]} {
            lappend out "ramp $label fails: [dict get $result reason]"
            set passed 0
            continue
        }
        lappend out "ramp $label: RSTN switches once each way"
        lappend out [format "trip_rise_%s_v = %.6f" $label [dict get $result trip_rise_v]]
        lappend out [format "trip_fall_%s_v = %.6f" $label [dict get $result trip_fall_v]]
        lappend out [format "hyst_%s_mv = %.3f" $label [dict get $result hyst_mv]]
    }

    # Give the spec figures
    if {$passed} {
        foreach result $results {
            lappend out [format "trip_rise_v = %.6f" [dict get $result trip_rise_v]]
            lappend out [format "trip_fall_v = %.6f" [dict get $result trip_fall_v]]
            lappend out [format "hyst_mv = %.3f" [dict get $result hyst_mv]]
        }
    }
    return $out
}
