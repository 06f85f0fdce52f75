# make_trip_cases.tcl: waveforms of the POR trip rule
#
#   tclsh tests/cases/por/make_trip_cases.tcl ?FOLDER?
#
# Writes trip_*.txt into FOLDER (by default the folder of this script).

set folder [expr {$argc ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]

# Build the clean ramp as {rail rstn} pairs, 0.1 V a row
# RSTN rises between 1.0 and 1.1 V (trip 1.04 V) and falls between 0.9 and
# 0.8 V (trip 0.84 V).
proc clean {} {
    set rows {}
    for {set k 0} {$k <= 30} {incr k} {
        set rail [expr {0.1 * $k}]
        if {$k <= 9} {
            set rstn 0.0
        } elseif {$k == 10} {
            set rstn 0.14
        } else {
            set rstn [expr {$rail - 0.01}]
        }
        lappend rows [list $rail $rstn]
    }
    for {set k 29} {$k >= 0} {incr k -1} {
        set rail [expr {0.1 * $k}]
        if {$k >= 10} {
            set rstn [expr {$rail - 0.01}]
        } elseif {$k == 9} {
            set rstn 0.87
        } elseif {$k == 8} {
            set rstn 0.12
        } else {
            set rstn 0.0
        }
        lappend rows [list $rail $rstn]
    }
    return $rows
}

# Find the row of a rail on the rising (0) or falling (1) half
proc row {rows half rail} {
    set peak 30
    set from [expr {$half ? $peak + 1 : 0}]
    set to [expr {$half ? [llength $rows] - 1 : $peak}]
    for {set k $from} {$k <= $to} {incr k} {
        if {abs([lindex $rows $k 0] - $rail) < 1e-9} {
            return $k
        }
    }
    error "no row at $rail V on half $half"
}

# Set RSTN at one rail of a half
proc rstn {rows half rail value} {
    lset rows [row $rows $half $rail] 1 $value
    return $rows
}

# Replace the rows of a half from one rail to another by new rows
proc splice {rows half from to new} {
    return [lreplace $rows [row $rows $half $from] [row $rows $half $to] {*}$new]
}

# Write one case in the format of wrdata, behind a line naming this script
proc write {name rows {garble ""}} {
    global folder
    set lines [list "# written by tests/cases/por/make_trip_cases.tcl"]
    set header " time              v(vdd)            v(rstn)          "
    if {$name eq "nocolumn"} {
        set header " time              v(vdd)            v(out)           "
    }
    lappend lines $header
    set k 0
    foreach pair $rows {
        lassign $pair rail value
        set line [format " %.10e  %.10e  %.10e " [expr {$k * 1e-6}] $rail $value]
        if {$garble ne "" && $k == $garble} {
            set line [regsub {(\S+) $} $line {1.99x0000000e+00 }]
        }
        lappend lines $line
        incr k
    }
    set fd [open [file join $folder trip_$name.txt] w]
    fconfigure $fd -translation lf
    puts $fd [join $lines \n]
    close $fd
    puts "wrote trip_$name.txt ([llength $rows] rows)"
}

set base [clean]
write clean $base

# Second edges
write second_rise [rstn $base 0 1.5 0.0]
write rebound [rstn $base 1 0.5 0.3]
write flat [lmap pair $base {list [lindex $pair 0] 0.0}]

# RSTN under the trip
write low_rise_021 [rstn $base 0 0.7 0.21]
write low_rise_019 [rstn $base 0 0.7 0.19]
write low_fall_021 [rstn $base 1 0.6 0.21]
write low_fall_019 [rstn $base 1 0.6 0.19]
write low_rise_0201 [rstn $base 0 0.7 0.201]
write low_rise_0199 [rstn $base 0 0.7 0.199]

# RSTN above the trip
write margin_rise_060 [rstn $base 0 2.0 1.94]
write margin_rise_040 [rstn $base 0 2.0 1.96]
write margin_fall_060 [rstn $base 1 2.0 1.94]
write margin_fall_040 [rstn $base 1 2.0 1.96]
write margin_rise_051 [rstn $base 0 2.0 1.949]
write margin_rise_049 [rstn $base 0 2.0 1.951]

# Edge allowance, 9.5 mV and 10.5 mV past the rising trip of 1.002 V
write edge_rise_inside [splice $base 0 1.0 1.0 {{1.0 0.1} {1.004 0.902} {1.0115 0.9515}}]
write edge_rise_past [splice $base 0 1.0 1.0 {{1.0 0.1} {1.004 0.902} {1.0115 0.9515} {1.0125 0.9525}}]

# Edge allowance, 7 mV and 11 mV above the falling trip of 0.842 V
write edge_fall_inside [splice $base 1 0.9 0.8 {{0.9 0.89} {0.849 0.789} {0.844 0.722} {0.840 0.12} {0.8 0.12}}]
write edge_fall_past [splice $base 1 0.9 0.8 {{0.9 0.89} {0.853 0.793} {0.849 0.789} {0.844 0.722} {0.840 0.12} {0.8 0.12}}]

# Edge allowance under the trip, 9.5 mV and 10.5 mV short of the rising trip
# of 1.002 V and past the falling trip of 0.842 V, with RSTN at 0.3 V
write low_edge_rise_inside [splice $base 0 0.9 1.0 {{0.9 0.0} {0.9925 0.3} {1.0 0.1} {1.004 0.902} {1.0115 0.9515}}]
write low_edge_rise_past [splice $base 0 0.9 1.0 {{0.9 0.0} {0.9915 0.3} {1.0 0.1} {1.004 0.902} {1.0115 0.9515}}]
write low_edge_fall_inside [splice $base 1 0.9 0.8 {{0.9 0.89} {0.849 0.789} {0.844 0.722} {0.840 0.12} {0.8325 0.3} {0.8 0.12}}]
write low_edge_fall_past [splice $base 1 0.9 0.8 {{0.9 0.89} {0.849 0.789} {0.844 0.722} {0.840 0.12} {0.8315 0.3} {0.8 0.12}}]

# Whole waveform
set top [row $base 0 3.0]
write top_low [lreplace $base $top $top {2.965 2.955}]
write top_inside [lreplace $base $top $top {2.975 2.965}]
write start_high [lreplace $base 0 0 {0.051 0.0}]
write start_inside [lreplace $base 0 0 {0.049 0.0}]
write end_high [lreplace $base end end {0.051 0.0}]
write end_inside [lreplace $base end end {0.049 0.0}]
write cut [lrange $base 0 [row $base 1 1.5]]

# Falls beside the top, with the two top rails in both orders and equal
set falls [lmap pair [lrange $base $top+1 end] {list [lindex $pair 0] 0.0}]
write peak_first [concat [lrange $base 0 $top] [list {2.99 0.0}] $falls]
write peak_second [concat [lrange $base 0 $top-1] [list {2.99 2.98} {3.0 0.0}] $falls]
write peak_tie [concat [lrange $base 0 $top] [list {3.0 0.0}] $falls]

# Faulty files
write garbled $base 20
write nocolumn $base
