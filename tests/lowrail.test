# lowrail.test: the POR low-rail rule (tcl/abers/lowrail.tcl) on hand sweeps and
# rises, its post script, and the low-rail deck's real wrdata output.

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require abers
package require abers::testkit
namespace import ::abers::testkit::*

set tmp [scratch lowrail]

# Copy a case without the line that names its generator
proc case {name} {
    global tmp
    set text [slurp [root tests cases por lowrail_$name.txt]]
    if {![regsub {^# written by tests/cases/por/make_lowrail_cases.tcl\n} $text {} body]} {
        error "tests/cases/por/lowrail_$name.txt does not name its generator"
    }
    return [spit [file join $tmp cases lowrail_$name.txt] $body]
}

# Judge a case sweep on a 3.0 V rail, and a case rise
proc sweep {name direction} {
    abers::lowrail::sweep [case $name] $direction 3.0
}
proc rise {name} {
    abers::lowrail::rise [case $name]
}

# Round the figures of a passing waveform
proc rounded {result} {
    if {![dict get $result ok]} {
        return [list ok 0 reason [dict get $result reason]]
    }
    list ok 1 [format %.6f [dict get $result trip_v]] [format %.6f [dict get $result low_max_v]]
}

# Fill a run folder with the given cases as its sweeps and rises; an empty
# name leaves that file out
proc run_folder {name up down {rise_1 rise_clean} {rise_10 rise_clean} {rise_60 rise_clean}} {
    global tmp
    set dir [file join $tmp $name]
    file delete -force $dir
    file mkdir $dir
    foreach file {up down rise_1 rise_10 rise_60} {
        set source [set $file]
        if {$source ne ""} {
            file copy -force [case $source] [file join $dir lowrail_$file.txt]
        }
    }
    return $dir
}

# Run the post script from the repository root under `env ENV_ARGS`
proc post {env_args} {
    global tmp
    set out [file join $tmp post.out]
    set err [file join $tmp post.err]
    set code 0
    set cmd [list env {*}$env_args [info nameofexecutable] benches/lowrail_post.tcl]
    if {[catch {exec {*}$cmd >$out 2>$err} message opts]} {
        set errorcode [dict get $opts -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            return -code error "running benches/lowrail_post.tcl: $message"
        }
        set code [lindex $errorcode 2]
    }
    return [list $code [slurp $out] [string trim [slurp $err]]]
}

# The figure lines of a list of lines, as name value pairs
proc figures_of {lines} {
    figures [join $lines \n] 0
}

# |actual - expected| <= tol
proc near {tol expected actual} {
    expr {abs($actual - $expected) <= $tol}
}
customMatch within1mv [list near 1e-3]

# A row of signoff/por.toml (with the files it includes); a missing row is an error
proc signoff_row {name} {
    set rows [abers::limits::config_rows signoff/por.toml]
    if {![dict exists $rows $name]} {
        error "signoff/por.toml has no spec row $name"
    }
    dict get $rows $name
}

# The lines of the three clean rises, which many folders share
# rise_clean: the trip is 1.04 V and the largest RSTN under it 0.14 V (see
# lowrail-rise-clean).
set clean_rises {{rise 1 s: RSTN rises once, trip 1.0400 V} {trip_rise_ramp_1s_v = 1.040000} {rstn_low_max_1s_v = 0.140000} {rise 10 s: RSTN rises once, trip 1.0400 V} {trip_rise_ramp_10s_v = 1.040000} {rstn_low_max_10s_v = 0.140000} {rise 60 s: RSTN rises once, trip 1.0400 V} {trip_rise_ramp_60s_v = 1.040000} {rstn_low_max_60s_v = 0.140000} {rstn_low_ramp_max_v = 0.140000}}

# --- the cases against their generator -------------------------------------------

test lowrail-cases-generator {the committed cases are what the generator writes} -body {
    set dir [file join $tmp generated]
    file mkdir $dir
    exec [info nameofexecutable] [root tests cases por make_lowrail_cases.tcl] $dir
    set names [lsort [lmap path [glob -directory $dir lowrail_*.txt] {file tail $path}]]
    set committed [lsort [lmap path [glob -directory [root tests cases por] lowrail_*.txt] {file tail $path}]]
    set unlike [lmap name $names {
        if {[slurp [file join $dir $name]] eq [slurp [root tests cases por $name]]} continue
        set name
    }]
    list [llength $names] [expr {$names eq $committed}] $unlike
} -result {58 1 {}}

# --- clean sweeps and a clean rise by hand ---------------------------------------

# lowrail_up_clean.txt, rail from 0 to 3.0 V in steps of 2 mV. RSTN is a tenth
# of the rail up to 0.998 V, 0.2 V at 1.000 V and 0.801 V at 1.002 V, then 10 mV
# under the rail. The gaps to half the rail are 0.2 - 0.5 = -0.3 and
# 0.801 - 0.501 = +0.3, so the crossing lies halfway and the trip is 1.001 V.
# Under the trip, the rows up to 1.001 - 0.010 = 0.991 V count: the largest
# RSTN is at 0.990 V, 0.1 * 0.990 = 0.099 V (the rows from 0.992 to 1.000 V,
# with up to 0.2 V, are the edge). Above it, RSTN is 10 mV under the rail.
test lowrail-up-clean {a clean up sweep gives the hand trip and largest RSTN under it} -body {
    rounded [sweep up_clean up]
} -result {ok 1 1.001000 0.099000}

# lowrail_down_clean.txt, rail from 3.0 to 0 V in steps of 2 mV. RSTN is 10 mV
# under the rail down to 0.852 V, 0.625 V at 0.850 V and 0.224 V at 0.848 V, then
# a tenth of the rail. The gaps are 0.625 - 0.425 = +0.2 and 0.224 - 0.424 =
# -0.2, so the trip is 0.849 V. The rows from 0.839 V down count: the largest
# RSTN is at 0.838 V, 0.0838 V.
test lowrail-down-clean {a clean down sweep gives the hand trip and largest RSTN under it} -body {
    rounded [sweep down_clean down]
} -result {ok 1 0.849000 0.083800}

# lowrail_rise_clean.txt, rail from 0 to 1.5 V in steps of 0.1 V. RSTN is a
# tenth of the rail up to 0.9 V, 0.14 V at 1.0 V and 1.09 V at 1.1 V, then 10 mV
# under the rail. The gaps are 0.14 - 0.5 = -0.36 and 1.09 - 0.55 = +0.54, so
# the crossing lies 0.36 / 0.90 = 0.4 of the step along and the trip is 1.04 V.
# The rows up to 1.03 V count: the largest RSTN is 0.14 V at 1.0 V.
test lowrail-rise-clean {a clean rise gives the hand trip and largest RSTN under it} -body {
    rounded [rise rise_clean]
} -result {ok 1 1.040000 0.140000}

test lowrail-sweep-direction {a sweep that is neither up nor down is an error} -body {
    abers::lowrail::sweep [case up_clean] sideways 3.0
} -returnCodes error -result {lowrail: sweep direction 'sideways' is neither up nor down}

test lowrail-judge-kind {a kind that is neither up, down nor rise is an error} -body {
    abers::lowrail::judge [abers::lowrail::rise_wave [case rise_clean]] fall 1.5
} -returnCodes error -result {lowrail: kind 'fall' is neither up, down nor rise}

# --- RSTN under the trip: a figure, which signoff's row judges ---------------------

# lowrail_up_low_021.txt: the clean up sweep with RSTN 0.21 V at 0.700 V, which
# is under half the rail (0.35 V) and 301 mV short of the trip. It is the
# largest RSTN under the trip, ahead of the 0.099 V at 0.990 V, so the figure is
# 0.21 V, which the row's max of 0.2 V misses.
test lowrail-low-rise-021 {RSTN 0.21 V under the rising trip is the figure 0.21 V, which misses the row} -body {
    set result [sweep up_low_021 up]
    list [rounded $result] [abers::limits::judge [signoff_row por_low_rail] [dict get $result low_max_v]]
} -result {{ok 1 1.001000 0.210000} MISS}

# lowrail_up_low_019.txt: the same with 0.19 V, which meets the row.
test lowrail-low-rise-019 {RSTN 0.19 V under the rising trip is the figure 0.19 V, which meets the row} -body {
    set result [sweep up_low_019 up]
    list [rounded $result] [abers::limits::judge [signoff_row por_low_rail] [dict get $result low_max_v]]
} -result {{ok 1 1.001000 0.190000} met}

# lowrail_down_low_021.txt: the clean down sweep with RSTN 0.21 V at 0.600 V,
# under half the rail (0.3 V) and 249 mV under the fall of 0.849 V, ahead of the
# 0.0838 V at 0.838 V.
test lowrail-low-fall-021 {RSTN 0.21 V under the falling trip is the figure 0.21 V, which misses the row} -body {
    set result [sweep down_low_021 down]
    list [rounded $result] [abers::limits::judge [signoff_row por_low_rail] [dict get $result low_max_v]]
} -result {{ok 1 0.849000 0.210000} MISS}

test lowrail-low-fall-019 {RSTN 0.19 V under the falling trip is the figure 0.19 V, which meets the row} -body {
    set result [sweep down_low_019 down]
    list [rounded $result] [abers::limits::judge [signoff_row por_low_rail] [dict get $result low_max_v]]
} -result {{ok 1 0.849000 0.190000} met}

# lowrail_rise_low_021.txt: the clean rise with RSTN 0.21 V at 0.5 V (half the
# rail is 0.25 V). The rise's figure is 0.21 V, returned as it is.
test lowrail-low-rise-ramp-021 {RSTN 0.21 V under a rise's trip is its figure, not a fail} -body {
    rounded [rise rise_low_021]
} -result {ok 1 1.040000 0.210000}

# The rows that judge the figures: at most 0.2 V, which 0.21 V misses and
# 0.19 V meets.
test lowrail-row-low-rail {signoff/por.toml's row por_low_rail holds rstn_low_max_v to at most 0.2 V} -body {
    set row [signoff_row por_low_rail]
    list [dict get $row figure] [dict exists $row min] [dict get $row max] [dict get $row unit]
} -result {lowrail.rstn_low_max_v 0 0.2 V}

test lowrail-row-low-rail-ramp {signoff/por.toml's row por_low_rail_ramp holds rstn_low_ramp_max_v to at most 0.2 V} -body {
    set row [signoff_row por_low_rail_ramp]
    list [dict get $row figure] [dict exists $row min] [dict get $row max] [dict get $row unit]
} -result {lowrail.rstn_low_ramp_max_v 0 0.2 V}

# --- RSTN at half the rail ---------------------------------------------------------

# lowrail_up_half_tie.txt: RSTN 0.35 V at 0.700 V, half the rail. A tie stays
# low, so the sweep still crosses once, and 0.35 V is the figure.
test lowrail-half-tie {RSTN at half the rail stays low} -body {
    rounded [sweep up_half_tie up]
} -result {ok 1 1.001000 0.350000}

# lowrail_up_half_over.txt: RSTN 0.351 V at 0.700 V is high, a rise and a fall
# before the trip.
test lowrail-half-over {RSTN 1 mV over half the rail is high, so the up sweep crosses three times} -body {
    sweep up_half_over up
} -result {ok 0 reason {RSTN crosses half the rail 2 up and 1 down, not once up}}

# --- RSTN following the rail under the trip ----------------------------------------

# lowrail_up_follow.txt: RSTN equals the rail from 0.140 to 0.270 V (a tenth of
# it at 0.138 and 0.272 V), up at 0.14 V, down at 0.27 V and up again at 1.001 V.
test lowrail-up-follow {RSTN following the rail from 0.14 to 0.27 V fails the up sweep} -body {
    sweep up_follow up
} -result {ok 0 reason {RSTN crosses half the rail 2 up and 1 down, not once up}}

# lowrail_down_follow.txt: RSTN equals the rail from 0.400 to 0.200 V, under
# the fall of 0.849 V: down at 0.849 V, up at 0.4 V, down at 0.2 V.
test lowrail-down-follow {RSTN following the rail from 0.4 to 0.2 V under the fall fails the down sweep} -body {
    sweep down_follow down
} -result {ok 0 reason {RSTN crosses half the rail 1 up and 2 down, not once down}}

# lowrail_rise_follow.txt: RSTN equals the rail from 0.2 to 0.4 V.
test lowrail-rise-follow {RSTN following the rail from 0.2 to 0.4 V fails a rise} -body {
    rise rise_follow
} -result {ok 0 reason {RSTN crosses half the rail 2 up and 1 down, not once up}}

# --- the 10 mV edges ---------------------------------------------------------------

# Under the rising trip of 1.001 V: a row of RSTN 0.3 V (under half the rail)
# put between 0.990 and 0.992 V. At 0.9915 V it is 9.5 mV short, the edge, and
# the figure stays 0.099 V; at 0.9905 V it is 10.5 mV short and the figure is
# 0.3 V, the largest, after the 0.099 V in the sweep.
test lowrail-low-edge-rise-inside {RSTN 0.3 V 9.5 mV short of the rising trip is its edge} -body {
    rounded [sweep up_low_edge_inside up]
} -result {ok 1 1.001000 0.099000}

test lowrail-low-edge-rise-past {RSTN 0.3 V 10.5 mV short of the rising trip is the figure} -body {
    rounded [sweep up_low_edge_past up]
} -result {ok 1 1.001000 0.300000}

# Under the falling trip of 0.849 V: RSTN 0.3 V between 0.840 and 0.838 V, at
# 0.8395 V (9.5 mV under, the edge; the figure stays 0.0838 V) and at 0.8385 V
# (10.5 mV under, the figure).
test lowrail-low-edge-fall-inside {RSTN 0.3 V 9.5 mV under the falling trip is its edge} -body {
    rounded [sweep down_low_edge_inside down]
} -result {ok 1 0.849000 0.083800}

test lowrail-low-edge-fall-past {RSTN 0.3 V 10.5 mV under the falling trip is the figure} -body {
    rounded [sweep down_low_edge_past down]
} -result {ok 1 0.849000 0.300000}

# Above the rising trip of 1.001 V: a row of RSTN 60 mV under the rail between
# 1.010 and 1.012 V, at 1.0105 V (9.5 mV past, the edge) and 1.0115 V (10.5 mV
# past, which fails).
test lowrail-edge-rise-inside {RSTN 60 mV under the rail 9.5 mV past the rising trip is its edge} -body {
    rounded [sweep up_edge_inside up]
} -result {ok 1 1.001000 0.099000}

test lowrail-edge-rise-past {RSTN 60 mV under the rail 10.5 mV past the rising trip fails} -body {
    sweep up_edge_past up
} -result {ok 0 reason {RSTN is 0.9515 V, 60 mV under the rail of 1.0115 V, above the trip}}

# Above the falling trip of 0.849 V: the row between 0.860 and 0.858 V, at
# 0.8585 V (9.5 mV above) and 0.8595 V (10.5 mV above).
test lowrail-edge-fall-inside {RSTN 60 mV under the rail 9.5 mV above the falling trip is its edge} -body {
    rounded [sweep down_edge_inside down]
} -result {ok 1 0.849000 0.083800}

test lowrail-edge-fall-past {RSTN 60 mV under the rail 10.5 mV above the falling trip fails} -body {
    sweep down_edge_past down
} -result {ok 0 reason {RSTN is 0.7995 V, 60 mV under the rail of 0.8595 V, above the trip}}

# A rise whose RSTN goes from 0.1 V at 1.0 V to 0.902 V at 1.004 V: gaps -0.4
# and +0.4, trip 1.002 V. The 0.1 V at 1.0 V is 2 mV short, the edge, so the
# figure is the 0.09 V at 0.9 V. RSTN is 60 mV under the rail at 1.0115 V
# (9.5 mV past, the edge) and also at 1.0125 V (10.5 mV past, which fails).
test lowrail-edge-rise-ramp-inside {on a rise, RSTN 60 mV under the rail 9.5 mV past the trip is its edge} -body {
    rounded [rise rise_edge_inside]
} -result {ok 1 1.002000 0.090000}

test lowrail-edge-rise-ramp-past {on a rise, RSTN 60 mV under the rail 10.5 mV past the trip fails} -body {
    rise rise_edge_past
} -result {ok 0 reason {RSTN is 0.9525 V, 60 mV under the rail of 1.0125 V, above the trip}}

# lowrail_up_near_top.txt: RSTN a tenth of the rail up to 2.994 V, then 10 mV
# under it. Gaps -1.1976 and +1.488, trip 2.994 + 0.002 * 1.1976 / 2.6856 =
# 2.994892 V: no sample lies 10 mV past it, so the level above cannot be judged.
test lowrail-near-top {a trip within 10 mV of the top leaves nothing above it to judge, which fails} -body {
    sweep up_near_top up
} -result {ok 0 reason {no sample 10 mV or more above the trip of 2.99489 V}}

# lowrail_rise_early.txt: RSTN 1 mV at 4 mV and 7 mV at 8 mV of rail, gaps
# -0.001 and +0.003, trip 0.004 + 0.004 * 0.25 = 5 mV, with nothing 10 mV under.
test lowrail-early {a trip within 10 mV of the start leaves no figure under it, which fails} -body {
    rise rise_early
} -result {ok 0 reason {no sample 10 mV or more under the trip of 0.005 V}}

# --- the 50 mV level above the trip ------------------------------------------------

test lowrail-margin-rise-049 {RSTN 49 mV under a rising rail of 2.0 V passes} -body {
    rounded [sweep up_margin_049 up]
} -result {ok 1 1.001000 0.099000}

test lowrail-margin-rise-051 {RSTN 51 mV under a rising rail of 2.0 V fails} -body {
    sweep up_margin_051 up
} -result {ok 0 reason {RSTN is 1.949 V, 51 mV under the rail of 2 V, above the trip}}

test lowrail-margin-fall-049 {RSTN 49 mV under a falling rail of 2.0 V passes} -body {
    rounded [sweep down_margin_049 down]
} -result {ok 1 0.849000 0.083800}

test lowrail-margin-fall-051 {RSTN 51 mV under a falling rail of 2.0 V fails} -body {
    sweep down_margin_051 down
} -result {ok 0 reason {RSTN is 1.949 V, 51 mV under the rail of 2 V, above the trip}}

# --- the whole waveform ------------------------------------------------------------

# 99 % of 3.0 V is 2.97 V and 99 % of 1.5 V is 1.485 V; each case lies 1 mV
# from its level (the sweeps take a step of 1 mV there).
test lowrail-up-start-high {an up sweep that starts at 0.051 V is cut short} -body {
    sweep up_start_high up
} -result {ok 0 reason {cut short: the rail starts at 0.051 V, not under 0.05 V}}

test lowrail-up-start-inside {an up sweep that starts at 0.049 V passes} -body {
    rounded [sweep up_start_inside up]
} -result {ok 1 1.001000 0.099000}

test lowrail-up-end-low {an up sweep that ends at 2.969 V is cut short} -body {
    sweep up_end_low up
} -result {ok 0 reason {cut short: the rail ends at 2.969 V, under 99 % of 3 V}}

test lowrail-up-end-inside {an up sweep that ends at 2.971 V passes} -body {
    rounded [sweep up_end_inside up]
} -result {ok 1 1.001000 0.099000}

test lowrail-down-start-low {a down sweep that starts at 2.969 V is cut short} -body {
    sweep down_start_low down
} -result {ok 0 reason {cut short: the rail starts at 2.969 V, under 99 % of 3 V}}

test lowrail-down-start-inside {a down sweep that starts at 2.971 V passes} -body {
    rounded [sweep down_start_inside down]
} -result {ok 1 0.849000 0.083800}

test lowrail-down-end-high {a down sweep that ends at 0.051 V is cut short} -body {
    sweep down_end_high down
} -result {ok 0 reason {cut short: the rail ends at 0.051 V, not under 0.05 V}}

test lowrail-down-end-inside {a down sweep that ends at 0.049 V passes} -body {
    rounded [sweep down_end_inside down]
} -result {ok 1 0.849000 0.083800}

test lowrail-up-top-scaled {the clean up sweep judged against a top of 3.1 V is cut short} -body {
    abers::lowrail::sweep [case up_clean] up 3.1
} -result {ok 0 reason {cut short: the rail ends at 3 V, under 99 % of 3.1 V}}

test lowrail-rise-start-high {a rise that starts at 0.051 V is cut short} -body {
    rise rise_start_high
} -result {ok 0 reason {cut short: the rail starts at 0.051 V, not under 0.05 V}}

test lowrail-rise-start-inside {a rise that starts at 0.049 V passes} -body {
    rounded [rise rise_start_inside]
} -result {ok 1 1.040000 0.140000}

test lowrail-rise-end-low {a rise that ends at 1.484 V is cut short} -body {
    rise rise_end_low
} -result {ok 0 reason {cut short: the rail ends at 1.484 V, under 99 % of 1.5 V}}

test lowrail-rise-end-inside {a rise that ends at 1.486 V passes} -body {
    rounded [rise rise_end_inside]
} -result {ok 1 1.040000 0.140000}

# The steps. A sweep's rows are lines 2 on, so the row of 2.000 V is line 1002
# of the up sweep (row 1000) and line 502 of the down sweep (row 500).
test lowrail-up-step-25 {a step of 2.5 mV (1.998 to 2.0005 V) is not whole} -body {
    sweep up_step_25 up
} -result {ok 0 reason {not whole: a step of 2.500 mV up at line 1002, not over 0 and at most 2 mV}}

test lowrail-up-step-201 {a step of 2.01 mV (1.998 to 2.00001 V) is not whole} -body {
    sweep up_step_201 up
} -result {ok 0 reason {not whole: a step of 2.010 mV up at line 1002, not over 0 and at most 2 mV}}

test lowrail-up-step-zero {the row of 2.000 V twice, a step of 0 at line 1003, is not whole} -body {
    sweep up_step_zero up
} -result {ok 0 reason {not whole: a step of 0.000 mV up at line 1003, not over 0 and at most 2 mV}}

test lowrail-up-step-back {a step back (1.998 to 1.996 V) is not whole} -body {
    sweep up_step_back up
} -result {ok 0 reason {not whole: a step of -2.000 mV up at line 1002, not over 0 and at most 2 mV}}

test lowrail-down-step-25 {a step of 2.5 mV down (2.002 to 1.9995 V) is not whole} -body {
    sweep down_step_25 down
} -result {ok 0 reason {not whole: a step of 2.500 mV down at line 502, not over 0 and at most 2 mV}}

test lowrail-down-step-back {a step back up (2.002 to 2.004 V) is not whole} -body {
    sweep down_step_back down
} -result {ok 0 reason {not whole: a step of -2.000 mV down at line 502, not over 0 and at most 2 mV}}

test lowrail-down-as-up {the clean down sweep read as an up sweep starts at the top, which is cut short} -body {
    sweep down_clean up
} -result {ok 0 reason {cut short: the rail starts at 3 V, not under 0.05 V}}

# A rise's row of 0.6 V (line 8) moved to 0.45 V, 50 mV back from 0.5 V.
test lowrail-rise-step-back {a rise that moves back is not whole} -body {
    rise rise_step_back
} -result {ok 0 reason {not whole: a step of -50.000 mV at line 8, back down}}

test lowrail-rise-step-flat {a rise that stays at 0.6 V for a row passes} -body {
    rounded [rise rise_step_flat]
} -result {ok 1 1.040000 0.140000}

# --- faulty files ------------------------------------------------------------------

test lowrail-up-garbled {a garbled RSTN value in a sweep is an error} -body {
    sweep up_garbled up
} -returnCodes error -result "[abers::relative [file join $tmp cases lowrail_up_garbled.txt]] line 22: '1.2x4' is not a number"

test lowrail-up-no-column {a sweep without v(rstn) is an error} -body {
    sweep up_nocolumn up
} -returnCodes error -result "[abers::relative [file join $tmp cases lowrail_up_nocolumn.txt]] line 1: no column v(rstn)"

test lowrail-up-missing {a missing sweep is an error} -body {
    abers::lowrail::sweep [root tests cases por lowrail_absent.txt] up 3.0
} -returnCodes error -result {no file tests/cases/por/lowrail_absent.txt}

test lowrail-up-as-rise {a rise in the place of a sweep is an error} -body {
    sweep rise_clean up
} -returnCodes error -result "[abers::relative [file join $tmp cases lowrail_rise_clean.txt]] line 1: header does not start with v-sweep"

test lowrail-rise-garbled {a garbled RSTN value in a rise is an error} -body {
    rise rise_garbled
} -returnCodes error -result "[abers::relative [file join $tmp cases lowrail_rise_garbled.txt]] line 14: '1.2x4' is not a number"

test lowrail-rise-short {a rise's row without its RSTN is an error} -body {
    rise rise_short
} -returnCodes error -result "[abers::relative [file join $tmp cases lowrail_rise_short.txt]] line 14: 2 columns, not 3"

test lowrail-rise-no-column {a rise without v(rstn) is an error} -body {
    rise rise_nocolumn
} -returnCodes error -result "[abers::relative [file join $tmp cases lowrail_rise_nocolumn.txt]] line 1: no column v(rstn)"

test lowrail-rise-as-sweep {a sweep in the place of a rise is an error} -body {
    rise up_clean
} -returnCodes error -result "[abers::relative [file join $tmp cases lowrail_up_clean.txt]] line 1: header does not start with time"

test lowrail-rise-missing {a missing rise is an error} -body {
    abers::lowrail::rise [root tests cases por lowrail_absent.txt]
} -returnCodes error -result {no file tests/cases/por/lowrail_absent.txt}

# --- the lines of a run folder -----------------------------------------------------

# The clean sweeps (1.001 V with 0.099 V under it, 0.849 V with 0.0838 V) and
# the clean rises: every figure, the larger low of the sweeps 0.099 V.
test lowrail-lines-pass {clean sweeps and rises print every figure} -body {
    abers::lowrail::lines [run_folder pass up_clean down_clean] 3.0
} -result [list {sweep up: RSTN rises once, trip 1.0010 V} {sweep down: RSTN falls once, trip 0.8490 V} \
    {trip_rise_dc_v = 1.001000} {trip_fall_dc_v = 0.849000} {rstn_low_max_v = 0.099000} {*}$clean_rises]

test lowrail-lines-figures {every line that looks like a figure parses as one, and no other line does} -body {
    set text [join [abers::lowrail::lines [run_folder pass up_clean down_clean] 3.0] \n]
    dict keys [abers::spice::figures $text {trip_rise_dc_v rstn_low_max_v rstn_low_ramp_max_v}]
} -result {trip_rise_dc_v trip_fall_dc_v rstn_low_max_v trip_rise_ramp_1s_v rstn_low_max_1s_v trip_rise_ramp_10s_v rstn_low_max_10s_v trip_rise_ramp_60s_v rstn_low_max_60s_v rstn_low_ramp_max_v}

# The larger low of the two sweeps: 0.21 V on the up sweep against 0.0838 V on
# the down sweep, 0.099 V on the up sweep against 0.21 V on the down sweep, and
# 0.19 V on both.
test lowrail-lines-low-up {the up sweep's larger low of 0.21 V is the figure, and misses the row} -body {
    set lines [abers::lowrail::lines [run_folder low_up up_low_021 down_clean] 3.0]
    set value [dict get [figures_of $lines] rstn_low_max_v]
    list $value [abers::limits::judge [signoff_row por_low_rail] $value]
} -result {0.210000 MISS}

test lowrail-lines-low-down {the down sweep's larger low of 0.21 V is the figure, and misses the row} -body {
    set lines [abers::lowrail::lines [run_folder low_down up_clean down_low_021] 3.0]
    set value [dict get [figures_of $lines] rstn_low_max_v]
    list $value [abers::limits::judge [signoff_row por_low_rail] $value]
} -result {0.210000 MISS}

test lowrail-lines-low-tie {equal lows of 0.19 V on both sweeps give 0.19 V, which meets the row} -body {
    set lines [abers::lowrail::lines [run_folder low_tie up_low_019 down_low_019] 3.0]
    set value [dict get [figures_of $lines] rstn_low_max_v]
    list $value [abers::limits::judge [signoff_row por_low_rail] $value]
} -result {0.190000 met}

# The largest low of the three rises: 0.17 V (lowrail_rise_low_017.txt, RSTN
# 0.17 V at 0.5 V) against 0.14 V, on the 1 s rise, on the 60 s rise, and on
# both of them.
test lowrail-lines-ramp-first {the 1 s rise's larger low of 0.17 V is the ramps' figure} -body {
    set lines [abers::lowrail::lines [run_folder ramp_first up_clean down_clean rise_low_017 rise_clean rise_clean] 3.0]
    dict filter [figures_of $lines] key rstn_low_*
} -result {rstn_low_max_v 0.099000 rstn_low_max_1s_v 0.170000 rstn_low_max_10s_v 0.140000 rstn_low_max_60s_v 0.140000 rstn_low_ramp_max_v 0.170000}

test lowrail-lines-ramp-last {the 60 s rise's larger low of 0.17 V is the ramps' figure} -body {
    set lines [abers::lowrail::lines [run_folder ramp_last up_clean down_clean rise_clean rise_clean rise_low_017] 3.0]
    dict filter [figures_of $lines] key rstn_low_*
} -result {rstn_low_max_v 0.099000 rstn_low_max_1s_v 0.140000 rstn_low_max_10s_v 0.140000 rstn_low_max_60s_v 0.170000 rstn_low_ramp_max_v 0.170000}

test lowrail-lines-ramp-tie {equal lows of 0.17 V on the 1 s and 60 s rises give 0.17 V} -body {
    set lines [abers::lowrail::lines [run_folder ramp_tie up_clean down_clean rise_low_017 rise_clean rise_low_017] 3.0]
    dict filter [figures_of $lines] key rstn_low_*
} -result {rstn_low_max_v 0.099000 rstn_low_max_1s_v 0.170000 rstn_low_max_10s_v 0.140000 rstn_low_max_60s_v 0.170000 rstn_low_ramp_max_v 0.170000}

# A 10 s rise with 0.21 V under its trip: the ramps' figure is 0.21 V, which
# misses the row por_low_rail_ramp; 0.17 V meets it.
test lowrail-lines-ramp-021 {a rise's low of 0.21 V is the ramps' figure, and misses the row} -body {
    set lines [abers::lowrail::lines [run_folder ramp_021 up_clean down_clean rise_clean rise_low_021 rise_clean] 3.0]
    set value [dict get [figures_of $lines] rstn_low_ramp_max_v]
    list $value [abers::limits::judge [signoff_row por_low_rail_ramp] $value]
} -result {0.210000 MISS}

test lowrail-lines-ramp-017 {a rise's low of 0.17 V is the ramps' figure, and meets the row} -body {
    set lines [abers::lowrail::lines [run_folder ramp_017 up_clean down_clean rise_clean rise_low_017 rise_clean] 3.0]
    set value [dict get [figures_of $lines] rstn_low_ramp_max_v]
    list $value [abers::limits::judge [signoff_row por_low_rail_ramp] $value]
} -result {0.170000 met}

# An up sweep that follows the rail from 0.14 to 0.27 V: no DC trip and no
# figure of the sweeps, while the rises print theirs.
test lowrail-lines-up-follow {an up sweep that follows the rail prints no trip; the rises print theirs} -body {
    abers::lowrail::lines [run_folder up_follow up_follow down_clean] 3.0
} -result [list {sweep up fails: RSTN crosses half the rail 2 up and 1 down, not once up} \
    {sweep down: RSTN falls once, trip 0.8490 V} {*}$clean_rises]

test lowrail-lines-down-follow {a down sweep that follows the rail under its fall prints no figure of the sweeps} -body {
    abers::lowrail::lines [run_folder down_follow up_clean down_follow] 3.0
} -result [list {sweep up: RSTN rises once, trip 1.0010 V} \
    {sweep down fails: RSTN crosses half the rail 1 up and 2 down, not once down} {*}$clean_rises]

test lowrail-lines-down-cut {a down sweep cut short prints no figure of the sweeps} -body {
    abers::lowrail::lines [run_folder down_cut up_clean down_end_high] 3.0
} -result [list {sweep up: RSTN rises once, trip 1.0010 V} \
    {sweep down fails: cut short: the rail ends at 0.051 V, not under 0.05 V} {*}$clean_rises]

# The falls of 1.0015 V (gaps +0.1 at 1.002 V and -0.3 at 1.000 V, a quarter of
# the step down from 1.002 V), 1.0005 V (gaps +0.3 and -0.1, three quarters)
# and 1.001 V (gaps +0.3 and -0.3, the up sweep's two rows in the other order),
# against the up sweep's rise of 1.001 V. Each down sweep has 0.099 V at
# 0.990 V, the largest of its rows 10 mV under its fall.
test lowrail-lines-fall-above {a fall 0.5 mV above the rise is a sweep that lost its way: no figure of the sweeps} -body {
    abers::lowrail::lines [run_folder above up_clean down_above_rise] 3.0
} -result [list {sweep up: RSTN rises once, trip 1.0010 V} {sweep down: RSTN falls once, trip 1.0015 V} \
    {sweeps fail: the falling trip 1.001500 V lies above the rising trip 1.001000 V, so a sweep lost its way} \
    {*}$clean_rises]

test lowrail-lines-fall-under {a fall 0.5 mV under the rise prints the figures of the sweeps} -body {
    lrange [abers::lowrail::lines [run_folder under up_clean down_under_rise] 3.0] 0 4
} -result {{sweep up: RSTN rises once, trip 1.0010 V} {sweep down: RSTN falls once, trip 1.0005 V} {trip_rise_dc_v = 1.001000} {trip_fall_dc_v = 1.000500} {rstn_low_max_v = 0.099000}}

test lowrail-lines-fall-at {a fall on the rise, the same number, prints the figures of the sweeps} -body {
    set dir [run_folder at up_clean down_at_rise]
    set rise_v [dict get [abers::lowrail::sweep [file join $dir lowrail_up.txt] up 3.0] trip_v]
    set fall_v [dict get [abers::lowrail::sweep [file join $dir lowrail_down.txt] down 3.0] trip_v]
    list [expr {$fall_v == $rise_v}] [lrange [abers::lowrail::lines $dir 3.0] 2 4]
} -result {1 {{trip_rise_dc_v = 1.001000} {trip_fall_dc_v = 1.001000} {rstn_low_max_v = 0.099000}}}

# Rises failing: the 10 s rise follows the rail, so its figures and the
# ramps' largest low are left out; the others print theirs.
test lowrail-lines-rise-fails {a failing rise leaves out its figures and the ramps' largest low} -body {
    abers::lowrail::lines [run_folder rise_fails up_clean down_clean rise_clean rise_follow rise_clean] 3.0
} -result {{sweep up: RSTN rises once, trip 1.0010 V} {sweep down: RSTN falls once, trip 0.8490 V} {trip_rise_dc_v = 1.001000} {trip_fall_dc_v = 0.849000} {rstn_low_max_v = 0.099000} {rise 1 s: RSTN rises once, trip 1.0400 V} {trip_rise_ramp_1s_v = 1.040000} {rstn_low_max_1s_v = 0.140000} {rise 10 s fails: RSTN crosses half the rail 2 up and 1 down, not once up} {rise 60 s: RSTN rises once, trip 1.0400 V} {trip_rise_ramp_60s_v = 1.040000} {rstn_low_max_60s_v = 0.140000}}

test lowrail-lines-missing-sweep {a run folder without its down sweep is an error} -body {
    abers::lowrail::lines [run_folder no_down up_clean ""] 3.0
} -returnCodes error -result "no file [abers::relative [file join $tmp no_down lowrail_down.txt]]"

test lowrail-lines-missing-rise {a run folder without its 60 s rise is an error} -body {
    abers::lowrail::lines [run_folder no_60 up_clean down_clean rise_clean rise_clean ""] 3.0
} -returnCodes error -result "no file [abers::relative [file join $tmp no_60 lowrail_rise_60.txt]]"

test lowrail-lines-garbled {a run folder with a garbled up sweep is an error} -body {
    abers::lowrail::lines [run_folder garbled up_garbled down_clean] 3.0
} -returnCodes error -result "[abers::relative [file join $tmp garbled lowrail_up.txt]] line 22: '1.2x4' is not a number"

test lowrail-lines-no-column {a run folder with a rise without v(rstn) is an error} -body {
    abers::lowrail::lines [run_folder nocolumn up_clean down_clean rise_clean rise_nocolumn rise_clean] 3.0
} -returnCodes error -result "[abers::relative [file join $tmp nocolumn lowrail_rise_10.txt]] line 1: no column v(rstn)"

test lowrail-lines-top {a top rail that is not a number is an error} -body {
    abers::lowrail::lines [run_folder pass up_clean down_clean] 3.0x
} -returnCodes error -result {top rail '3.0x' is not a positive number}

test lowrail-lines-top-zero {a top rail of 0 is an error} -body {
    abers::lowrail::lines [run_folder pass up_clean down_clean] 0
} -returnCodes error -result {top rail '0' is not a positive number}

# --- the post script ---------------------------------------------------------------

test lowrail-post-pass {the post script prints the lines of the run folder} -body {
    set dir [run_folder pass up_clean down_clean]
    lassign [post [list SIGNOFF_DIR=$dir SIGNOFF_VDD=3.0]] code out err
    list $code [expr {[split [string trimright $out \n] \n] eq [abers::lowrail::lines $dir 3.0]}] $err
} -result {0 1 {}}

test lowrail-post-sweep-fails {the post script prints a failing sweep's line and exits 0} -body {
    set dir [run_folder up_follow up_follow down_clean]
    lassign [post [list SIGNOFF_DIR=$dir SIGNOFF_VDD=3.0]] code out err
    list $code [lindex [split $out \n] 0] $err
} -result {0 {sweep up fails: RSTN crosses half the rail 2 up and 1 down, not once up} {}}

test lowrail-post-missing {the post script exits 1 on a missing file} -body {
    post [list SIGNOFF_DIR=[run_folder no_60 up_clean down_clean rise_clean rise_clean ""] SIGNOFF_VDD=3.0]
} -result [list 1 {} "lowrail_post: no file [abers::relative [file join $tmp no_60 lowrail_rise_60.txt]]"]

test lowrail-post-garbled {the post script exits 1 on a garbled file} -body {
    post [list SIGNOFF_DIR=[run_folder garbled up_garbled down_clean] SIGNOFF_VDD=3.0]
} -result [list 1 {} "lowrail_post: [abers::relative [file join $tmp garbled lowrail_up.txt]] line 22: '1.2x4' is not a number"]

test lowrail-post-no-column {the post script exits 1 on a file without v(rstn)} -body {
    post [list SIGNOFF_DIR=[run_folder nocolumn up_clean down_clean rise_clean rise_nocolumn rise_clean] SIGNOFF_VDD=3.0]
} -result [list 1 {} "lowrail_post: [abers::relative [file join $tmp nocolumn lowrail_rise_10.txt]] line 1: no column v(rstn)"]

test lowrail-post-no-vdd {the post script exits 1 without SIGNOFF_VDD} -body {
    post [list -u SIGNOFF_VDD SIGNOFF_DIR=[run_folder pass up_clean down_clean]]
} -result {1 {} {lowrail_post: SIGNOFF_VDD is not set}}

test lowrail-post-empty-vdd {the post script exits 1 with an empty SIGNOFF_VDD} -body {
    post [list SIGNOFF_VDD= SIGNOFF_DIR=[run_folder pass up_clean down_clean]]
} -result {1 {} {lowrail_post: SIGNOFF_VDD is not set}}

test lowrail-post-no-dir {the post script exits 1 without SIGNOFF_DIR} -body {
    post [list -u SIGNOFF_DIR SIGNOFF_VDD=3.0]
} -result {1 {} {lowrail_post: SIGNOFF_DIR is not set}}

test lowrail-post-bad-vdd {the post script exits 1 on a SIGNOFF_VDD that is not a number} -body {
    post [list SIGNOFF_DIR=[run_folder pass up_clean down_clean] SIGNOFF_VDD=3.0x]
} -result {1 {} {lowrail_post: top rail '3.0x' is not a positive number}}

# --- the deck's real waveforms -----------------------------------------------------

# The figures the post must print on a whole, clean run
set all_figures {trip_rise_dc_v trip_fall_dc_v rstn_low_max_v trip_rise_ramp_1s_v rstn_low_max_1s_v
    trip_rise_ramp_10s_v rstn_low_max_10s_v trip_rise_ramp_60s_v rstn_low_max_60s_v rstn_low_ramp_max_v}

# Each trip of the post and the deck's own measure of the same crossing in
# stdout.txt: the meas finds the first crossing of half the rail and
# interpolates between the two samples, as ::abers::trip::crossing does.
set twins {
    trip_rise_dc_v trip_rise_dc_meas_v
    trip_fall_dc_v trip_fall_dc_meas_v
    trip_rise_ramp_1s_v trip_rise_meas_1s_v
    trip_rise_ramp_10s_v trip_rise_meas_10s_v
    trip_rise_ramp_60s_v trip_rise_meas_60s_v
}

# Run the post on a fixture folder once, and keep its code, stdout and stderr
set posted [dict create]
proc fixture_post {dir} {
    global posted
    if {![dict exists $posted $dir]} {
        dict set posted $dir [post [list SIGNOFF_DIR=$dir SIGNOFF_VDD=3.0]]
    }
    return [dict get $posted $dir]
}

foreach {corner folder} {tt lowrail-sch-tt ss_85 lowrail-sch-ss_85} {
    set dir [root tests fixtures por $folder]

    test lowrail-fixture-$corner-figures "the post prints every figure on the real run of $corner" -body {
        lassign [fixture_post $dir] code out err
        set found [abers::spice::figures $out $all_figures]
        list $code $err [expr {[lsort [dict keys $found]] eq [lsort $all_figures]}]
    } -result {0 {} 1}

    foreach {figure measure} $twins {
        test lowrail-fixture-$corner-$figure "the post's $figure of $corner agrees with the deck's $measure within 1 mV" -body {
            lassign [fixture_post $dir] code out err
            set found [abers::spice::figures $out [list $figure]]
            set measured [abers::spice::figures [slurp [file join $dir stdout.txt]] [list $measure]]
            expr {abs([dict get $found $figure] - [dict get $measured $measure])}
        } -match within1mv -result 0
    }
}

# Every lowrail figure that a row of signoff/por.toml reads is printed by the
# post on the real run of tt
test lowrail-rows-reach-post {every figure of the lowrail bench that signoff reads is printed on a clean run} -body {
    set read {}
    dict for {name row} [abers::limits::config_rows signoff/por.toml] {
        if {[regexp {^lowrail\.(.+)$} [dict get $row figure] -> figure] && $figure ni $read} {
            lappend read $figure
        }
    }
    lassign [fixture_post [root tests fixtures por lowrail-sch-tt]] code out err
    set printed [dict keys [abers::spice::figures $out {}]]
    list [expr {[llength $read] > 0}] [lmap figure $read {
        if {$figure in $printed} continue
        set figure
    }]
} -result {1 {}}

file delete -force $tmp
cleanupTests
