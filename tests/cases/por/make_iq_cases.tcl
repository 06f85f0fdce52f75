# make_iq_cases.tcl: synthetic sweeps and ramps of the iq twin

set here [file dirname [file normalize [info script]]]
set generator tests/cases/por/make_iq_cases.tcl

# A tent of current over a rail of 0 to 0.1 V, 20 nA at its top of 0.05 V
proc tent {rail {top 20.0}} {
    expr {$top - 200.0 * abs($rail - 0.05)}
}

# RSTN high (at the rail) between two rails, else low
proc rstn {rail low high} {
    expr {$rail >= $low - 1e-12 && $rail <= $high + 1e-12 ? $rail : 0.0}
}

# Write a file with a comment line that names the generator
# A value that is not a number is written as it stands.
proc write {name header rows} {
    global here generator
    puts "make_iq_cases: $name"
    set fd [open [file join $here $name] w]
    fconfigure $fd -translation lf
    puts $fd "* written by $generator"
    puts $fd " [join [lmap column $header {format %-15s $column}] { }]"
    foreach row $rows {
        set words [lmap value $row {
            if {[string is double -strict $value]} {
                format %.8e $value
            } else {
                set value
            }
        }]
        puts $fd " [join $words {  }]"
    }
    close $fd
}

# Build the rows of a DC sweep, in steps of 5 mV
proc sweep {direction {top 20.0}} {
    set rails {}
    for {set k 0} {$k <= 20} {incr k} {
        lappend rails [expr {$k * 0.005}]
    }
    if {$direction eq "down"} {
        set rails [lreverse $rails]
    }
    lmap rail $rails {
        list $rail $rail [expr {-[tent $rail $top] * 1e-9}] 0.0
    }
}

# Build the rows of a ramp, 0 to 0.1 V in 1 ms and back, a point every 10 us
# The current is the tent times scale; RSTN is high between low and high.
proc ramp {scale {low 1.0} {high 1.0}} {
    set rows {}
    for {set k 0} {$k <= 200} {incr k} {
        set time [expr {$k * 1e-5}]
        set rail [expr {($k <= 100 ? $k : 200 - $k) * 0.001}]
        lappend rows [list $time $rail [rstn $rail $low $high] [expr {-$scale * [tent $rail] * 1e-9}]]
    }
    return $rows
}

set dc_header {v-sweep v(vdd) i(vdd) v(rstn)}
set ramp_header {time v(vdd) v(rstn) i(vdd)}

# Sweeps with the peak of 20 nA, and of 25 nA
write iq_up_hand.txt $dc_header [sweep up]
write iq_down_hand.txt $dc_header [sweep down]
write iq_up_high.txt $dc_header [sweep up 25.0]
write iq_down_high.txt $dc_header [sweep down 25.0]

# Ramps at the DC current, just inside and just past 10 % each way, and twice
foreach {name scale} {hand 1.0 in_high 1.099 past_high 1.101 in_low 0.901 past_low 0.899 double 2.0 half 0.5} {
    write iq_ramp_$name.txt $ramp_header [ramp $scale]
}

# Ramps with RSTN high around the peak window [0.05, 0.06) V
# edge: both edges fall in window 5, so windows 4 and 6 are as near; in
# edge_below the edges fall in windows 4 and 5, so 6 is nearest, and in
# edge_above in windows 5 and 6, so 4 is nearest.
write iq_ramp_edge.txt $ramp_header [ramp 1.0 0.053 0.057]
write iq_ramp_edge_below.txt $ramp_header [ramp 1.0 0.045 0.055]
write iq_ramp_edge_above.txt $ramp_header [ramp 1.0 0.055 0.065]

# Ramps with RSTN high where the sweeps hold it low
# state: high over 0.04 to 0.07 V, so windows 3 to 7 are left out and 2 and 8
# are as near; high: high from 0.001 V on, so no window is kept.
write iq_ramp_state.txt $ramp_header [ramp 1.0 0.04 0.07]
write iq_ramp_high.txt $ramp_header [ramp 1.0 0.001 1.0]

# Faulty copies of the hand files
set rows [ramp 1.0]
write iq_ramp_garbled.txt $ramp_header [lreplace $rows 3 3 [list 3e-05 0.003 0.0 -1.06x0e-08]]
write iq_ramp_cut.txt $ramp_header [lreplace $rows end end [lrange [lindex $rows end] 0 2]]
write iq_ramp_nocolumn.txt [lrange $ramp_header 0 2] [lmap row $rows {lrange $row 0 2}]
write iq_ramp_back.txt $ramp_header [lreplace $rows 4 4 [lreplace [lindex $rows 4] 0 0 2e-05]]
write iq_ramp_single.txt $ramp_header [lrange $rows 0 0]

set rows [sweep up]
write iq_up_garbled.txt $dc_header [lreplace $rows 2 2 [list 0.01 0.01 -1.2x00e-08 0.0]]
write iq_up_step.txt $dc_header [lreplace $rows 2 2 [list 0.01001 0.01001 [expr {-[tent 0.01001] * 1e-9}] 0.0]]
write iq_up_back.txt $dc_header [lreplace $rows 2 2 [list 0.004 0.004 [expr {-[tent 0.004] * 1e-9}] 0.0]]
write iq_up_offset.txt $dc_header [lreplace $rows 0 0 [list 1.1e-06 1.1e-06 [expr {-[tent 1.1e-06] * 1e-9}] 0.0]]
write iq_down_time.txt [lreplace $dc_header 0 0 time] [sweep down]

# Down sweeps that start just inside and just past 1 % from the up sweep's end
set rows [sweep down]
foreach {name scale} {near 1.0098 apart 1.0102} {
    set first [lindex $rows 0]
    write iq_down_$name.txt $dc_header [lreplace $rows 0 0 [lreplace $first 2 2 [expr {[lindex $first 2] * $scale}]]]
}
