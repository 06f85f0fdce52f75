# iq.tcl: the POR current and its ramp twin

namespace eval ::abers::iq {
    # Width of a rail window and the agreement of ramp and DC
    variable window_v 0.01
    variable tolerance 0.10
    # Largest DC step, with room for the rounding of wrdata
    variable step_v 0.005
    # Sweeps must meet at the top of the rail within this fraction
    variable meet 0.01
    variable files {ramp iq_ramp.txt up iq_up.txt down iq_down.txt}
}

# Read named columns from a file that wrdata wrote
# Leading lines that start with * are comments. Returns a dict file (relative),
# header (its line number) and rows, each with the columns in the order asked.
proc ::abers::iq::table {path scale columns} {
    set source [::abers::relative $path]
    if {![file isfile $path] || ![file readable $path]} {
        ::abers::fail "no file $source"
    }
    set lines [split [string trimright [::abers::slurp $path]] \n]
    set n 1
    while {[llength $lines] && [string match {\**} [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
        incr n
    }
    set header $n
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne $scale} {
        ::abers::fail "$source line $n: header does not start with $scale"
    }
    set index [lmap column $columns {
        set i [lsearch -exact $names $column]
        if {$i < 0} {
            ::abers::fail "$source line $n: no column $column"
        }
        set i
    }]

    # Read the rows
    set rows {}
    foreach line [lrange $lines 1 end] {
        incr n
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            ::abers::fail "$source line $n: [llength $values] columns, not [llength $names]"
        }
        foreach value $values {
            if {![regexp $::abers::units::number_re $value]} {
                ::abers::fail "$source line $n: '$value' is not a number"
            }
        }
        lappend rows [lmap i $index {expr {double([lindex $values $i])}}]
    }
    if {[llength $rows] < 2} {
        ::abers::fail "$source: fewer than two rows"
    }
    return [dict create file $source header $header rows $rows]
}

# Read one DC sweep
# Each point is {rail na rstn}, with the current drawn from the rail in nA.
# The rail must move one way in steps of at most step_v, from 0 V (up) or to
# 0 V (down).
proc ::abers::iq::sweep {path direction} {
    variable step_v
    if {$direction ni {up down}} {
        ::abers::fail "sweep direction '$direction' is neither up nor down"
    }
    set table [table $path v-sweep {v(vdd) i(vdd) v(rstn)}]
    set source [dict get $table file]
    set sign [expr {$direction eq "up" ? 1 : -1}]

    # Check the steps
    set points {}
    set n [dict get $table header]
    foreach row [dict get $table rows] {
        incr n
        lassign $row rail current rstn
        if {[llength $points]} {
            set step [expr {$sign * ($rail - [lindex $points end 0])}]
            if {$step <= 0} {
                ::abers::fail "$source line $n: rail $rail V does not [expr {$sign > 0 ? "rise" : "fall"}]"
            }
            if {$step > $step_v * (1 + 1e-6)} {
                ::abers::fail "$source line $n: a step of [format %.3f [expr {$step * 1e3}]] mV, over [format %g [expr {$step_v * 1e3}]] mV"
            }
        }
        lappend points [list $rail [expr {-$current * 1e9}] $rstn]
    }
    set low [lindex $points [expr {$sign > 0 ? 0 : "end"}] 0]
    if {abs($low) > 1e-6} {
        ::abers::fail "$source: the $direction sweep [expr {$sign > 0 ? "starts" : "ends"}] at $low V, not 0 V"
    }
    return [dict create file $source direction $direction points $points]
}

# Find the largest current of a sweep
# A strictly larger point takes the lead, so a tie keeps the first. Returns
# {na rail}.
proc ::abers::iq::peak {sweep} {
    set lead {}
    foreach point [dict get $sweep points] {
        lassign $point rail na
        if {![llength $lead] || $na > [lindex $lead 0]} {
            set lead [list $na $rail]
        }
    }
    return $lead
}

# Find the largest current over several sweeps
# A strictly larger sweep takes the lead, so a tie keeps the first given.
# Returns {na rail direction}.
proc ::abers::iq::largest {sweeps} {
    if {![llength $sweeps]} {
        ::abers::fail "iq: no sweep to take the largest current of"
    }
    set lead {}
    foreach sweep $sweeps {
        lassign [peak $sweep] na rail
        if {![llength $lead] || $na > [lindex $lead 0]} {
            set lead [list $na $rail [dict get $sweep direction]]
        }
    }
    return $lead
}

# Read the ramp and split it at its highest rail
# Returns a dict file, up and down, each a list of points {time rail na rstn}.
# The point at the top belongs to both halves.
proc ::abers::iq::ramp {path} {
    set table [table $path time {time v(vdd) v(rstn) i(vdd)}]
    set source [dict get $table file]
    set points {}
    set top 0
    set n [dict get $table header]
    foreach row [dict get $table rows] {
        incr n
        lassign $row time rail rstn current
        if {[llength $points]} {
            if {$time <= [lindex $points end 0]} {
                ::abers::fail "$source line $n: time $time does not rise"
            }
            if {$rail > [lindex $points $top 1]} {
                set top [llength $points]
            }
        }
        lappend points [list $time $rail [expr {-$current * 1e9}] $rstn]
    }
    set up [lrange $points 0 $top]
    set down [lrange $points $top end]
    foreach half {up down} {
        if {[llength [set $half]] < 2} {
            ::abers::fail "$source: the ramp $half holds fewer than two points"
        }
    }
    return [dict create file $source up $up down $down]
}

# Give the window that holds a rail
# A rail on a boundary belongs to the window above.
proc ::abers::iq::index {rail} {
    variable window_v
    return [expr {int(floor($rail / $window_v + 1e-6))}]
}

# Average the current over each window of rail
# Points are {axis rail na rstn}. The mean is weighted by the axis, time for
# the ramp and the rail itself for a sweep, with the current linear between
# points. RSTN is high above half the rail, and a window in which it crosses
# half the rail is marked as an edge. Returns a dict index -> {mean_na span
# edge high}, with high the state of RSTN where the window starts.
proc ::abers::iq::windows {points} {
    variable window_v
    set sums [dict create]
    set edges {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a axis_a rail_a na_a rstn_a
        lassign $b axis_b rail_b na_b rstn_b

        # Mark the window of an RSTN edge
        set above_a [expr {$rstn_a - $rail_a / 2.0}]
        set above_b [expr {$rstn_b - $rail_b / 2.0}]
        if {($above_a > 0) != ($above_b > 0)} {
            set f [expr {$above_a / ($above_a - $above_b)}]
            lappend edges [index [expr {$rail_a + $f * ($rail_b - $rail_a)}]]
        }

        # Cut the segment at each window boundary it crosses
        set cuts {0.0 1.0}
        if {$rail_b != $rail_a} {
            set bottom [expr {min($rail_a, $rail_b)}]
            set top [expr {max($rail_a, $rail_b)}]
            for {set m [expr {[index $bottom] + 1}]} {$m * $window_v < $top} {incr m} {
                lappend cuts [expr {($m * $window_v - $rail_a) / ($rail_b - $rail_a)}]
            }
            set cuts [lsort -real $cuts]
        }

        # Add each piece to its window
        foreach u0 [lrange $cuts 0 end-1] u1 [lrange $cuts 1 end] {
            set span [expr {abs(($u1 - $u0) * ($axis_b - $axis_a))}]
            if {$span <= 0} {
                continue
            }
            set k [index [expr {$rail_a + ($u0 + $u1) / 2.0 * ($rail_b - $rail_a)}]]
            set na_0 [expr {$na_a + $u0 * ($na_b - $na_a)}]
            set na_1 [expr {$na_a + $u1 * ($na_b - $na_a)}]
            if {![dict exists $sums $k]} {
                dict set sums $k [list 0.0 0.0 [expr {$above_a > 0}]]
            }
            lassign [dict get $sums $k] charge total state
            dict set sums $k [list [expr {$charge + $span * ($na_0 + $na_1) / 2.0}] [expr {$total + $span}] $state]
        }
    }

    set result [dict create]
    foreach k [lsort -integer [dict keys $sums]] {
        lassign [dict get $sums $k] charge total state
        dict set result $k [dict create mean_na [expr {$charge / $total}] span $total \
            edge [expr {$k in $edges}] high $state]
    }
    return $result
}

# Judge a ramp figure against its DC figure
proc ::abers::iq::judge {ramp_na dc_na} {
    variable tolerance
    foreach {what value} [list ramp $ramp_na DC $dc_na] {
        if {![string is double -strict $value]} {
            ::abers::fail "iq twin: $what current '$value' is not a number"
        }
    }
    if {$dc_na <= 0} {
        ::abers::fail "iq twin: a DC current of $dc_na nA gives no ratio"
    }
    set ratio [expr {double($ramp_na) / $dc_na}]
    return [list $ratio [expr {abs($ratio - 1.0) <= $tolerance ? "met" : "MISS"}]]
}

# Compare one half of the ramp with the sweep of the same direction
# The window that holds the sweep's largest current is compared. A window is
# left out when the ramp or the sweep has an RSTN edge in it, when the two
# find RSTN in different states, or when either never reaches it; the nearest
# window kept is then compared (the lower one of two as near).
proc ::abers::iq::compare {half sweep} {
    variable window_v
    lassign [peak $sweep] peak_na peak_v
    set ramp [windows $half]
    set dc [windows [lmap point [dict get $sweep points] {linsert $point 0 [lindex $point 0]}]]

    # Keep the windows that both reach alike
    set kept {}
    foreach k [dict keys $ramp] {
        if {[why_out $ramp $dc $k] eq ""} {
            lappend kept $k
        }
    }
    if {![llength $kept]} {
        ::abers::fail "iq twin [dict get $sweep direction]: no window is kept (each holds an RSTN edge, finds RSTN in another state on the ramp than in the sweep, or is reached by one of them only)"
    }

    # Choose the window
    set home [index $peak_v]
    set why [why_out $ramp $dc $home]
    set chosen $home
    if {$why ne ""} {
        set chosen [lindex $kept 0]
        foreach k $kept {
            if {abs($k - $home) < abs($chosen - $home)} {
                set chosen $k
            }
        }
    }

    set ramp_na [dict get $ramp $chosen mean_na]
    set dc_na [dict get $dc $chosen mean_na]
    lassign [judge $ramp_na $dc_na] ratio verdict
    return [dict create peak_na $peak_na peak_v $peak_v \
        low_v [expr {$chosen * $window_v}] high_v [expr {($chosen + 1) * $window_v}] \
        why $why ramp_na $ramp_na dc_na $dc_na ratio $ratio verdict $verdict]
}

# Tell why a window is left out, or "" when it is kept
proc ::abers::iq::why_out {ramp dc k} {
    if {![dict exists $ramp $k]} {
        return "is not reached by the ramp"
    }
    if {![dict exists $dc $k]} {
        return "is not reached by the DC sweep"
    }
    set places {}
    if {[dict get $ramp $k edge]} {
        lappend places "on the ramp"
    }
    if {[dict get $dc $k edge]} {
        lappend places "in the DC sweep"
    }
    if {[llength $places]} {
        return "holds an RSTN edge [join $places { and }]"
    }
    set states {low high}
    set on_ramp [lindex $states [dict get $ramp $k high]]
    set on_dc [lindex $states [dict get $dc $k high]]
    if {$on_ramp ne $on_dc} {
        return "finds RSTN $on_ramp on the ramp but $on_dc in the DC sweep"
    }
    return ""
}

# Compare the ramp with both DC sweeps
# Returns a dict verdict (met or MISS), max (the largest DC current as {na
# rail direction}) and up and down, each from compare.
proc ::abers::iq::twin {ramp_path up_path down_path} {
    variable meet
    set ramp [ramp $ramp_path]
    set up [sweep $up_path up]
    set down [sweep $down_path down]

    # Check that the sweeps meet at the top
    lassign [lindex [dict get $up points] end] end_v end_na
    lassign [lindex [dict get $down points] 0] start_v start_na
    if {abs($start_v - $end_v) > 1e-6} {
        ::abers::fail "[dict get $down file] starts at $start_v V where [dict get $up file] ends at $end_v V"
    }
    if {abs($start_na - $end_na) > $meet * max(abs($end_na), abs($start_na))} {
        ::abers::fail "[dict get $down file] starts at [format %.3f $start_na] nA where [dict get $up file] ends at [format %.3f $end_na] nA, so the down sweep found another state at the top"
    }

    set result [dict create verdict met max [largest [list $up $down]]]
    foreach direction {up down} {
        set figures [compare [dict get $ramp $direction] [set $direction]]
        dict set result $direction $figures
        if {[dict get $figures verdict] ne "met"} {
            dict set result verdict MISS
        }
    }
    return $result
}

# Compare the files of one run folder
proc ::abers::iq::folder {dir} {
    variable files
    set paths [lmap {key name} $files {file join $dir $name}]
    return [twin {*}$paths]
}

# Format the twin's report
# One line for each half, then the figures; the line of a miss holds
# `twin MISS`.
proc ::abers::iq::report {result} {
    set lines {}
    foreach direction {up down} {
        set figures [dict get $result $direction]
        dict with figures {
            set where [format "%.3f to %.3f V" $low_v $high_v]
            if {$why ne ""} {
                lappend lines [format "iq twin %s: the window of the DC peak (%.3f nA at %.3f V) %s, so %s is compared" \
                    $direction $peak_na $peak_v $why $where]
            }
            set word [expr {$verdict eq "met" ? "met" : "twin MISS"}]
            lappend lines [format "iq twin %s: ramp %.3f nA, DC %.3f nA over %s, ratio %.4f, %s" \
                $direction $ramp_na $dc_na $where $ratio $word]
        }
    }
    foreach direction {up down} {
        set figures [dict get $result $direction]
        lappend lines [format "iq_twin_%s_ramp_na = %.6g" $direction [dict get $figures ramp_na]]
        lappend lines [format "iq_twin_%s_dc_na = %.6g" $direction [dict get $figures dc_na]]
        lappend lines [format "iq_twin_%s_v = %.4f" $direction \
            [expr {([dict get $figures low_v] + [dict get $figures high_v]) / 2.0}]]
        lappend lines [format "iq_twin_%s_ratio = %.6g" $direction [dict get $figures ratio]]
    }
    lappend lines "iq_twin_met = [expr {[dict get $result verdict] eq "met"}]"
    return [join $lines \n]
}

# Run the twin on a folder and print its report
# A miss still prints its figures and returns 0, so that signoff judges them;
# an error returns 1.
proc ::abers::iq::main {argv} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tcl/abers/iq.tcl RUN_FOLDER"
        return 1
    }
    if {[catch {report [folder [lindex $argv 0]]} text opts]} {
        if {[dict get $opts -errorcode] ne "ABERS"} {
            return -options $opts $text
        }
        puts stderr "abers: $text"
        return 1
    }
    puts $text
    return 0
}

# Run as a script from a bench's post
# The package sources this file again, so the flag keeps that load from
# running the twin a second time.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]
        && ![info exists ::abers::iq::script]} {
    set ::abers::iq::script 1
    lappend ::auto_path [file dirname [file dirname [file normalize [info script]]]]
    package require abers
    exit [::abers::iq::main $::argv]
}
