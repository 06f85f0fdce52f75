# make_lowrail_cases.tcl: waveforms of the POR low-rail rule
#
#   tclsh tests/cases/por/make_lowrail_cases.tcl ?FOLDER?
#
# Writes lowrail_*.txt into FOLDER (by default the folder of this script).
# The sweeps run between 0 and 3.0 V in steps of 2 mV, as the deck's do; the
# rises run from 0 to 1.5 V in steps of 0.1 V. Values are written with six
# digits, so the hand figures of tests/lowrail.test read them as they stand.

set folder [expr {$argc ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]

# Build the clean up sweep as {rail rstn} pairs
# RSTN is a tenth of the rail up to 0.998 V, 0.2 V at 1.000 V and 0.801 V at
# 1.002 V (trip 1.001 V), then 10 mV under the rail.
proc up_clean {} {
    set rows {}
    for {set k 0} {$k <= 1500} {incr k} {
        set rail [expr {$k * 2 / 1000.0}]
        if {$k < 500} {
            set rstn [expr {0.1 * $rail}]
        } elseif {$k == 500} {
            set rstn 0.2
        } elseif {$k == 501} {
            set rstn 0.801
        } else {
            set rstn [expr {$rail - 0.01}]
        }
        lappend rows [list $rail $rstn]
    }
    return $rows
}

# Build the down sweep as {rail rstn} pairs, falling from 3.0 V
# RSTN is 10 mV under the rail down to 0.852 V, `at` at the rail `from` and
# `next` at the row after it, then a tenth of the rail. The clean down sweep
# has 0.625 V at 0.850 V and 0.224 V at 0.848 V (trip 0.849 V).
proc down_sweep {{from 0.850} {at 0.625} {next 0.224}} {
    set rows {}
    set edge [expr {round($from * 500)}]
    for {set k 1500} {$k >= 0} {incr k -1} {
        set rail [expr {$k * 2 / 1000.0}]
        if {$k > $edge} {
            set rstn [expr {$rail - 0.01}]
        } elseif {$k == $edge} {
            set rstn $at
        } elseif {$k == $edge - 1} {
            set rstn $next
        } else {
            set rstn [expr {0.1 * $rail}]
        }
        lappend rows [list $rail $rstn]
    }
    return $rows
}

# Build the clean rise as {rail rstn} pairs, 0.1 V a row
# RSTN is a tenth of the rail up to 0.9 V, 0.14 V at 1.0 V and 1.09 V at
# 1.1 V (trip 1.04 V), then 10 mV under the rail.
proc rise_clean {} {
    set rows {}
    for {set k 0} {$k <= 15} {incr k} {
        set rail [expr {$k / 10.0}]
        if {$k <= 9} {
            set rstn [expr {0.1 * $rail}]
        } elseif {$k == 10} {
            set rstn 0.14
        } elseif {$k == 11} {
            set rstn 1.09
        } else {
            set rstn [expr {$rail - 0.01}]
        }
        lappend rows [list $rail $rstn]
    }
    return $rows
}

# Find the row of a rail
proc row {rows rail} {
    set k 0
    foreach pair $rows {
        if {abs([lindex $pair 0] - $rail) < 1e-9} {
            return $k
        }
        incr k
    }
    error "no row at $rail V"
}

# Set RSTN at one rail
proc rstn {rows rail value} {
    lset rows [row $rows $rail] 1 $value
    return $rows
}

# Set RSTN over the rails from one to another (either order) by a command
# prefix that takes the rail
proc span {rows from to command} {
    set low [expr {min($from, $to)}]
    set high [expr {max($from, $to)}]
    set out {}
    foreach pair $rows {
        lassign $pair rail value
        if {$rail >= $low - 1e-9 && $rail <= $high + 1e-9} {
            set value [{*}$command $rail]
        }
        lappend out [list $rail $value]
    }
    return $out
}

# Replace the row at a rail by new rows
proc replace {rows rail new} {
    set k [row $rows $rail]
    return [lreplace $rows $k $k {*}$new]
}

# Put new rows after the row at a rail
proc after {rows rail new} {
    set k [row $rows $rail]
    return [linsert $rows $k+1 {*}$new]
}

# The rail itself and a tenth of it
proc same {rail} {
    return $rail
}
proc tenth {rail} {
    expr {0.1 * $rail}
}

# Write one case in the format of wrdata, behind a line naming this script
# A sweep's scale is v-sweep, equal to the rail; a rise's is time, 0.1 s a
# row. Garble, if given, is the row whose RSTN is garbled; short, the row
# that loses its RSTN.
proc write {name scale rows args} {
    global folder
    set options [dict merge {garble "" short "" column v(rstn)} $args]
    set lines [list "# written by tests/cases/por/make_lowrail_cases.tcl"]
    lappend lines " $scale v(vdd) [dict get $options column]"
    set k 0
    foreach pair $rows {
        lassign $pair rail value
        set x [expr {$scale eq "time" ? $k / 10.0 : $rail}]
        set line [format " %.6g %.6g %.6g" $x $rail $value]
        if {$k eq [dict get $options garble]} {
            set line [format " %.6g %.6g %s" $x $rail 1.2x4]
        }
        if {$k eq [dict get $options short]} {
            set line [format " %.6g %.6g" $x $rail]
        }
        lappend lines $line
        incr k
    }
    set fd [open [file join $folder lowrail_$name.txt] w]
    fconfigure $fd -translation lf
    puts $fd [join $lines \n]
    close $fd
    puts "wrote lowrail_$name.txt ([llength $rows] rows)"
}

# --- up sweeps ---------------------------------------------------------------------

set up [up_clean]
write up_clean v-sweep $up

# RSTN under the trip, a figure
write up_low_021 v-sweep [rstn $up 0.7 0.21]
write up_low_019 v-sweep [rstn $up 0.7 0.19]

# RSTN at half the rail of 0.7 V, which stays low, and 1 mV over it
write up_half_tie v-sweep [rstn $up 0.7 0.35]
write up_half_over v-sweep [rstn $up 0.7 0.351]

# RSTN following the rail from 0.14 to 0.27 V, then falling
write up_follow v-sweep [span $up 0.14 0.27 same]

# RSTN 0.3 V 9.5 and 10.5 mV short of the trip of 1.001 V
write up_low_edge_inside v-sweep [after $up 0.99 {{0.9915 0.3}}]
write up_low_edge_past v-sweep [after $up 0.99 {{0.9905 0.3}}]

# RSTN 60 mV under the rail 9.5 and 10.5 mV past the trip of 1.001 V
write up_edge_inside v-sweep [after $up 1.01 {{1.0105 0.9505}}]
write up_edge_past v-sweep [after $up 1.01 {{1.0115 0.9515}}]

# RSTN 49 and 51 mV under the rail of 2.0 V
write up_margin_049 v-sweep [rstn $up 2.0 1.951]
write up_margin_051 v-sweep [rstn $up 2.0 1.949]

# Cut short at the start and at the top
write up_start_high v-sweep [concat {{0.051 0.0051}} [lrange $up [row $up 0.052] end]]
write up_start_inside v-sweep [concat {{0.049 0.0049}} [lrange $up [row $up 0.05] end]]
write up_end_low v-sweep [concat [lrange $up 0 [row $up 2.968]] {{2.969 2.959}}]
write up_end_inside v-sweep [concat [lrange $up 0 [row $up 2.97]] {{2.971 2.961}}]

# Steps of 2.5 mV, 2.01 mV, none and back
write up_step_25 v-sweep [replace $up 2.0 {{2.0005 1.9905}}]
write up_step_201 v-sweep [replace $up 2.0 {{2.00001 1.99001}}]
write up_step_zero v-sweep [after $up 2.0 {{2.0 1.99}}]
write up_step_back v-sweep [replace $up 2.0 {{1.996 1.986}}]

# RSTN rising between 2.994 and 2.996 V, under 10 mV from the top
write up_near_top v-sweep [span $up 0 2.994 tenth]

# Faulty files
write up_garbled v-sweep $up garble 20
write up_nocolumn v-sweep $up column v(out)

# --- down sweeps -------------------------------------------------------------------

set down [down_sweep]
write down_clean v-sweep $down

# RSTN under the trip, a figure
write down_low_021 v-sweep [rstn $down 0.6 0.21]
write down_low_019 v-sweep [rstn $down 0.6 0.19]

# RSTN following the rail from 0.4 to 0.2 V, under the fall
write down_follow v-sweep [span $down 0.4 0.2 same]

# RSTN 0.3 V 9.5 and 10.5 mV under the trip of 0.849 V
write down_low_edge_inside v-sweep [after $down 0.84 {{0.8395 0.3}}]
write down_low_edge_past v-sweep [after $down 0.84 {{0.8385 0.3}}]

# RSTN 60 mV under the rail 9.5 and 10.5 mV above the trip of 0.849 V
write down_edge_inside v-sweep [after $down 0.86 {{0.8585 0.7985}}]
write down_edge_past v-sweep [after $down 0.86 {{0.8595 0.7995}}]

# RSTN 49 and 51 mV under the rail of 2.0 V
write down_margin_049 v-sweep [rstn $down 2.0 1.951]
write down_margin_051 v-sweep [rstn $down 2.0 1.949]

# Cut short at the top and at the end
write down_start_low v-sweep [concat {{2.969 2.959}} [lrange $down [row $down 2.968] end]]
write down_start_inside v-sweep [concat {{2.971 2.961}} [lrange $down [row $down 2.97] end]]
write down_end_high v-sweep [concat [lrange $down 0 [row $down 0.052]] {{0.051 0.0051}}]
write down_end_inside v-sweep [concat [lrange $down 0 [row $down 0.05]] {{0.049 0.0049}}]

# Steps of 2.5 mV and back
write down_step_25 v-sweep [replace $down 2.0 {{1.9995 1.9895}}]
write down_step_back v-sweep [replace $down 2.0 {{2.004 1.994}}]

# Falls between 1.002 and 1.000 V, against the up sweep's rise of 1.001 V:
# 0.5 mV above it, 0.5 mV under it and on it
write down_above_rise v-sweep [down_sweep 1.002 0.601 0.2]
write down_under_rise v-sweep [down_sweep 1.002 0.801 0.4]
write down_at_rise v-sweep [down_sweep 1.002 0.801 0.2]

# --- rises -------------------------------------------------------------------------

set rise [rise_clean]
write rise_clean time $rise

# RSTN under the trip, a figure
write rise_low_017 time [rstn $rise 0.5 0.17]
write rise_low_021 time [rstn $rise 0.5 0.21]

# RSTN following the rail from 0.2 to 0.4 V, then falling
write rise_follow time [span $rise 0.2 0.4 same]

# RSTN rising between 1.0 and 1.004 V (trip 1.002 V), then 60 mV under the
# rail 9.5 and 10.5 mV past the trip
write rise_edge_inside time [replace $rise 1.0 {{1.0 0.1} {1.004 0.902} {1.0115 0.9515}}]
write rise_edge_past time [replace $rise 1.0 {{1.0 0.1} {1.004 0.902} {1.0115 0.9515} {1.0125 0.9525}}]

# Cut short at the start and at the top
write rise_start_high time [replace $rise 0.0 {{0.051 0.0051}}]
write rise_start_inside time [replace $rise 0.0 {{0.049 0.0049}}]
write rise_end_low time [replace $rise 1.5 {{1.484 1.474}}]
write rise_end_inside time [replace $rise 1.5 {{1.486 1.476}}]

# A step back, and a flat step that is not one
write rise_step_back time [replace $rise 0.6 {{0.45 0.045}}]
write rise_step_flat time [after $rise 0.6 {{0.6 0.06}}]

# RSTN rising between 4 and 8 mV of rail (trip 5 mV), with no sample 10 mV
# under its trip
write rise_early time [concat {{0.0 0.0} {0.004 0.001} {0.008 0.007}} [span [lrange $rise 1 end] 0.1 1.5 same]]

# Faulty files
write rise_garbled time $rise garble 12
write rise_short time $rise short 12
write rise_nocolumn time $rise column v(out)
