# make_dip_cases.tcl: waveforms and event files of the POR fast-fall rule
#
#   tclsh tests/cases/dip/make_dip_cases.tcl ?FOLDER?
#
# Writes dip_*.txt and events_*.txt into FOLDER (by default the folder of
# this script).

set folder [expr {$argc ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]
set mark "# written by tests/cases/dip/make_dip_cases.tcl"

# Event times of every case, as the deck writes them
set fall 0.01
set return 0.0101
set stop 0.012

# Build a case as {time rail rstn} rows
# The rail rises to top, falls at 10 ms to the floor and returns from
# 10.1 ms in steps of 10 us through the rails of back, to hold there until
# 12 ms. RSTN is 0.01 V on the return under 0.9 V and 10 mV under the rail
# above it; marks sets RSTN at the listed rails of the return, as
# {rail value ...}. level, where given, replaces the floor in the rows.
proc shape {floor {marks {}} {top 3.0} {back {0.5 0.8 0.95 1.5 2.5 3.0}} {level ""}} {
    global fall return stop
    if {$level eq ""} {
        set level $floor
    }
    set high [expr {$top - 0.01}]
    set rows [list {0 0 0} [list 1e-5 $top $high] [list 0.005 $top $high] [list $fall $top $high] \
        [list [expr {$fall + 1e-6}] $level 0.0] [list $return $level 0.01]]
    set time $return
    foreach rail $back {
        if {$rail <= $floor} {
            continue
        }
        set time [expr {$time + 1e-5}]
        set value [expr {$rail < 0.9 ? 0.01 : $rail - 0.01}]
        if {[dict exists $marks $rail]} {
            set value [dict get $marks $rail]
        }
        lappend rows [list $time $rail $value]
    }
    lappend rows [list $stop [lindex $rows end 1] [lindex $rows end 2]]
    return $rows
}

# Build a fall to a level over the trip window as {time rail rstn} rows
# The rail falls from top at 10 ms through 2.1 V to level at 10.001 ms,
# holds there until the return at 10.1 ms and is back at 3.0 V 10 us later,
# to hold until 12 ms. RSTN is 10 mV under the rail; extra adds rows
# {time rail rstn}, each at a time of its own.
proc high_shape {{extra {}} {top 3.0} {level 1.2}} {
    global fall return stop
    set rows [list {0 0 0} [list 1e-5 $top [expr {$top - 0.01}]] [list 0.005 $top [expr {$top - 0.01}]]]
    foreach {time rail} [list $fall $top [expr {$fall + 5e-7}] 2.1 [expr {$fall + 1e-6}] $level \
            0.01002 $level $return $level [expr {$return + 5e-6}] 2.1 [expr {$return + 1e-5}] 3.0 $stop 3.0] {
        lappend rows [list $time $rail [expr {$rail - 0.01}]]
    }
    lsort -real -index 0 [concat $rows $extra]
}

# Keep the rows up to a time
proc cut {rows time} {
    lmap row $rows {expr {[lindex $row 0] <= $time ? $row : [break]}}
}

# Write one waveform in the format of wrdata, behind a line naming this script
proc write {name rows {header {time v(vdd) v(rstn)}} {garble ""}} {
    global folder mark
    set lines [list $mark [join [lmap column $header {format " %-17s" $column}] ""]]
    set k 0
    foreach row $rows {
        set line [join [lmap value $row {format " %.10e " $value}] ""]
        if {$k eq $garble} {
            set line [regsub {(\S+) $} $line {2.9x00000000e+00 }]
        }
        lappend lines $line
        incr k
    }
    set fd [open [file join $folder dip_$name.txt] w]
    fconfigure $fd -translation lf
    puts $fd [join $lines \n]
    close $fd
}

# Write an event file of the given lines
proc events {name rows} {
    global folder mark
    set lines [list $mark "label floor_v fall_s return_s stop_s" {*}$rows]
    set fd [open [file join $folder events_$name.txt] w]
    fconfigure $fd -translation lf
    puts $fd [join $lines \n]
    close $fd
}

# Clean cases at each floor
write clean_0 [shape 0]
write clean_03 [shape 0.3]
write clean_07 [shape 0.7]

# RSTN on the return, each side of 0.2 V, and the unequal pair
write low_0201 [shape 0 {0.5 0.201}]
write low_0199 [shape 0 {0.5 0.199}]
write peak_03_015 [shape 0.3 {0.5 0.15}]
write peak_03_025 [shape 0.3 {0.5 0.25}]
write peak_0_015 [shape 0 {0.8 0.15}]
write peak_0_025 [shape 0 {0.8 0.25}]

# A sample of 0.5 V at each side of the 0.9 V edge
write edge_089 [shape 0 {0.89 0.5} 3.0 {0.5 0.8 0.89 0.95 1.5 2.5 3.0}]
write edge_091 [shape 0 {0.91 0.5} 3.0 {0.5 0.8 0.91 0.95 1.5 2.5 3.0}]

# Responses at 0.7 V: flagged, not, and each side of 0.2 V
write resp_flagged [shape 0.7]
write resp_unflagged [shape 0.7 {0.8 0.5}]
write resp_0201 [shape 0.7 {0.8 0.201}]
write resp_0199 [shape 0.7 {0.8 0.199}]

# The top before the fall, each side of 99 % of 3.0 V
write top_low [shape 0 {} 2.965]
write top_inside [shape 0 {} 2.975]

# The rail at the return, each side of 10 mV off the floor
write floor_high [shape 0 {} 3.0 {0.5 0.8 0.95 1.5 2.5 3.0} 0.011]
write floor_inside [shape 0 {} 3.0 {0.5 0.8 0.95 1.5 2.5 3.0} 0.009]
write floor_sag [shape 0.3 {} 3.0 {0.5 0.8 0.95 1.5 2.5 3.0} 0.289]

# Cut short in the hold, on the return under 0.9 V, under 99 % of 3.0 V,
# and back at 3.0 V but before the end of the run
write cut_hold [cut [shape 0] 0.01005]
write cut_return [cut [shape 0] 0.010125]
write cut_top [cut [shape 0] 0.010155]
write cut_end [cut [shape 0] 0.010165]

# A garbled RSTN value and a file without v(rstn)
write garbled [shape 0] {time v(vdd) v(rstn)} 6
write nocolumn [shape 0] {time v(vdd) v(out)}

# Falls to 1.2 V: clean, a drop each side of 50 mV, and two unequal drops in both orders
write high_clean [high_shape]
write high_0049 [high_shape {{0.01005 1.2 1.151}}]
write high_0051 [high_shape {{0.01005 1.2 1.149}}]
write high_order_a [high_shape {{0.01003 1.2 1.17} {0.01007 1.2 1.18}}]
write high_order_b [high_shape {{0.01003 1.2 1.18} {0.01007 1.2 1.17}}]

# RSTN at 0 V on a rail each side of 1.1 V in the hold, after the return and before the fall
write high_edge_109 [high_shape {{0.01005 1.09 0}}]
write high_edge_111 [high_shape {{0.01005 1.11 0}}]
write high_after [high_shape {{0.010102 1.56 0}}]
write high_before [high_shape {{0.0099 3.0 2.0}}]

# No sample over 1.1 V from the fall to the return
write high_none [lmap row [high_shape {} 3.0 1.05] {
    lassign $row time rail
    expr {$time >= $fall && $time < $return && $rail > 1.1 ? [continue] : $row}
}]

# The top before the fall, the rail at the return, and runs cut short
write high_top_low [high_shape {} 2.965]
write high_floor_high [high_shape {} 3.0 1.211]
write high_floor_inside [high_shape {} 3.0 1.209]
write high_cut_hold [cut [high_shape] 0.01005]
write high_cut_top [cut [high_shape] 0.010105]
write high_cut_end [cut [high_shape] 0.01011]
write high_garbled [high_shape] {time v(vdd) v(rstn)} 6

# Event files: the deck's labels, then faulty copies
set cases {f03h10m_r1m 0.3 f03h10m_r10u 0.3 f0h100u_r1m 0 f0h100u_r10u 0 f0h1m_r1m 0 f0h1m_r10u 0}
set clean {}
foreach {label floor} $cases {
    lappend clean "$label $floor $fall $return $stop"
}
foreach label {2u 5u 10u 20u 50u 100u 200u 500u 1m 2m 5m 10m} {
    lappend clean "resp_$label 0.7 $fall $return $stop"
}
lappend clean "high 1.2 $fall $return $stop"
events clean $clean
events garbled [lreplace $clean 2 2 "f0h100u_r1m 0 0.01 0.01x01 $stop"]
events short [lreplace $clean 3 3 "f0h100u_r10u 0 0.01 $return"]
events missing [lreplace $clean 17 17]
events twice [linsert $clean 5 [lindex $clean 4]]
events backward [lreplace $clean 0 0 "f03h10m_r1m 0.3 0.01 0.01 $stop"]
events early [lreplace $clean 1 1 "f03h10m_r10u 0.3 0.01 $return $return"]
events nohigh [lrange $clean 0 end-1]
