# trip.test: the POR trip rule (tcl/abers/trip.tcl) on hand waveforms, its
# post script, and the trip deck's real wrdata output.

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require abers
package require abers::testkit
namespace import ::abers::testkit::*

set tmp [scratch trip]

# Copy a case without the line that names its generator
proc case {name} {
    global tmp
    set text [slurp [root tests cases por trip_$name.txt]]
    if {![regsub {^# written by tests/cases/por/make_trip_cases.tcl\n} $text {} body]} {
        error "tests/cases/por/trip_$name.txt does not name its generator"
    }
    return [spit [file join $tmp cases trip_$name.txt] $body]
}

# Judge a case on a 3.0 V rail
proc judge {name} {
    abers::trip::ramp [case $name] 3.0
}

# Round the figures of a passing ramp
proc rounded {result} {
    if {![dict get $result ok]} {
        return [list ok 0 reason [dict get $result reason]]
    }
    list ok 1 [format %.6f [dict get $result trip_rise_v]] \
        [format %.6f [dict get $result trip_fall_v]] [format %.3f [dict get $result hyst_mv]]
}

# Fill a run folder with the given cases as its two ramps
proc run_folder {name fast slow} {
    global tmp
    set dir [file join $tmp $name]
    file mkdir $dir
    if {$fast ne ""} {
        file copy -force [case $fast] [file join $dir trip_1ms.txt]
    }
    if {$slow ne ""} {
        file copy -force [case $slow] [file join $dir trip_100ms.txt]
    }
    return $dir
}

# Run the post script from the repository root under `env ENV_ARGS`
proc post {env_args} {
    global tmp
    set out [file join $tmp post.out]
    set err [file join $tmp post.err]
    set code 0
    set cmd [list env {*}$env_args [info nameofexecutable] benches/trip_post.tcl]
    if {[catch {exec {*}$cmd >$out 2>$err} message opts]} {
        set errorcode [dict get $opts -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            return -code error "running benches/trip_post.tcl: $message"
        }
        set code [lindex $errorcode 2]
    }
    return [list $code [slurp $out] [string trim [slurp $err]]]
}

# |actual - expected| <= tol
proc near {tol expected actual} {
    expr {abs($actual - $expected) <= $tol}
}
customMatch within1mv [list near 1e-3]

# --- the cases against their generator -------------------------------------------

test trip-cases-generator {the committed cases are what the generator writes} -body {
    set dir [file join $tmp generated]
    file mkdir $dir
    exec [info nameofexecutable] [root tests cases por make_trip_cases.tcl] $dir
    set names [lsort [lmap path [glob -directory $dir trip_*.txt] {file tail $path}]]
    set committed [lsort [lmap path [glob -directory [root tests cases por] trip_*.txt] {file tail $path}]]
    set unlike [lmap name $names {
        if {[slurp [file join $dir $name]] eq [slurp [root tests cases por $name]]} continue
        set name
    }]
    list [llength $names] [expr {$names eq $committed}] $unlike
} -result {36 1 {}}

# --- a clean ramp by hand --------------------------------------------------------

# trip_clean.txt, rail in steps of 0.1 V up to 3.0 V and back.
# Rising: RSTN 0.14 V at 1.0 V and 1.09 V at 1.1 V, so the gaps to half the
# rail are -0.36 and +0.54, the crossing lies 0.36 / 0.90 = 0.4 of the step
# along, and the rising trip is 1.0 + 0.4 * 0.1 = 1.04 V.
# Falling: RSTN 0.87 V at 0.9 V and 0.12 V at 0.8 V, gaps +0.42 and -0.28,
# 0.42 / 0.70 = 0.6 of the step, so the falling trip is 0.9 - 0.06 = 0.84 V.
# Hysteresis: 1000 * (1.04 - 0.84) = 200 mV.
test trip-clean {a clean ramp passes with the hand trips and hysteresis} -body {
    rounded [judge clean]
} -result {ok 1 1.040000 0.840000 200.000}

# --- one transition each way -----------------------------------------------------

test trip-second-rise {RSTN low again at 1.5 V rising gives a second rising edge, which fails} -body {
    judge second_rise
} -result {ok 0 reason {RSTN crosses half the rail 2 up and 1 down on the rising half, 0 up and 1 down on the falling half, not once each way}}

test trip-rebound {RSTN high again at 0.5 V falling, after the falling trip, fails} -body {
    judge rebound
} -result {ok 0 reason {RSTN crosses half the rail 1 up and 0 down on the rising half, 1 up and 2 down on the falling half, not once each way}}

test trip-flat {RSTN that never rises fails} -body {
    judge flat
} -result {ok 0 reason {RSTN crosses half the rail 0 up and 0 down on the rising half, 0 up and 0 down on the falling half, not once each way}}

# --- RSTN under the trip ---------------------------------------------------------

test trip-low-rise-021 {RSTN at 0.21 V on a rising rail of 0.7 V fails} -body {
    judge low_rise_021
} -result {ok 0 reason {RSTN is 0.21 V, not under 0.2 V, at a rail of 0.7 V under the rising trip}}

test trip-low-rise-019 {RSTN at 0.19 V on a rising rail of 0.7 V passes} -body {
    rounded [judge low_rise_019]
} -result {ok 1 1.040000 0.840000 200.000}

test trip-low-fall-021 {RSTN at 0.21 V on a falling rail of 0.6 V fails} -body {
    judge low_fall_021
} -result {ok 0 reason {RSTN is 0.21 V, not under 0.2 V, at a rail of 0.6 V under the falling trip}}

test trip-low-fall-019 {RSTN at 0.19 V on a falling rail of 0.6 V passes} -body {
    rounded [judge low_fall_019]
} -result {ok 1 1.040000 0.840000 200.000}

test trip-low-rise-0201 {RSTN at 0.201 V on a rising rail of 0.7 V fails} -body {
    judge low_rise_0201
} -result {ok 0 reason {RSTN is 0.201 V, not under 0.2 V, at a rail of 0.7 V under the rising trip}}

test trip-low-rise-0199 {RSTN at 0.199 V on a rising rail of 0.7 V passes} -body {
    rounded [judge low_rise_0199]
} -result {ok 1 1.040000 0.840000 200.000}

# --- RSTN above the trip ---------------------------------------------------------

test trip-margin-rise-060 {RSTN 60 mV under a rising rail of 2.0 V fails} -body {
    judge margin_rise_060
} -result {ok 0 reason {RSTN is 1.94 V, 60 mV under the rail of 2 V, above the trip}}

test trip-margin-rise-040 {RSTN 40 mV under a rising rail of 2.0 V passes} -body {
    rounded [judge margin_rise_040]
} -result {ok 1 1.040000 0.840000 200.000}

test trip-margin-fall-060 {RSTN 60 mV under a falling rail of 2.0 V fails} -body {
    judge margin_fall_060
} -result {ok 0 reason {RSTN is 1.94 V, 60 mV under the rail of 2 V, above the trip}}

test trip-margin-fall-040 {RSTN 40 mV under a falling rail of 2.0 V passes} -body {
    rounded [judge margin_fall_040]
} -result {ok 1 1.040000 0.840000 200.000}

test trip-margin-rise-051 {RSTN 51 mV under a rising rail of 2.0 V fails} -body {
    judge margin_rise_051
} -result {ok 0 reason {RSTN is 1.949 V, 51 mV under the rail of 2 V, above the trip}}

test trip-margin-rise-049 {RSTN 49 mV under a rising rail of 2.0 V passes} -body {
    rounded [judge margin_rise_049]
} -result {ok 1 1.040000 0.840000 200.000}

# Rising edge: RSTN 0.1 V at 1.0 V and 0.902 V at 1.004 V, gaps -0.4 and +0.4,
# so the trip is 1.002 V. The rows at 1.0115 V (9.5 mV past) and 1.0125 V
# (10.5 mV past) hold RSTN 60 mV under the rail.
test trip-edge-rise-inside {RSTN 60 mV under the rail 9.5 mV past the rising trip is its edge} -body {
    rounded [judge edge_rise_inside]
} -result {ok 1 1.002000 0.840000 162.000}

test trip-edge-rise-past {RSTN 60 mV under the rail 10.5 mV past the rising trip fails} -body {
    judge edge_rise_past
} -result {ok 0 reason {RSTN is 0.9525 V, 60 mV under the rail of 1.0125 V, above the trip}}

# Falling edge: RSTN 0.722 V at 0.844 V and 0.12 V at 0.840 V, gaps +0.3 and
# -0.3, so the trip is 0.842 V. The rows at 0.849 V (7 mV above) and 0.853 V
# (11 mV above) hold RSTN 60 mV under the rail.
test trip-edge-fall-inside {RSTN 60 mV under the rail 7 mV above the falling trip is its edge} -body {
    rounded [judge edge_fall_inside]
} -result {ok 1 1.040000 0.842000 198.000}

test trip-edge-fall-past {RSTN 60 mV under the rail 11 mV above the falling trip fails} -body {
    judge edge_fall_past
} -result {ok 0 reason {RSTN is 0.793 V, 60 mV under the rail of 0.853 V, above the trip}}

# Under the trip, the edge: RSTN 0.3 V at a rail 9.5 mV short of the rising
# trip of 1.002 V is its edge, 10.5 mV short fails; likewise past the falling
# trip of 0.842 V, at 0.8325 V and 0.8315 V.
test trip-low-edge-rise-inside {RSTN 0.3 V 9.5 mV short of the rising trip is its edge} -body {
    rounded [judge low_edge_rise_inside]
} -result {ok 1 1.002000 0.840000 162.000}

test trip-low-edge-rise-past {RSTN 0.3 V 10.5 mV short of the rising trip fails} -body {
    judge low_edge_rise_past
} -result {ok 0 reason {RSTN is 0.3 V, not under 0.2 V, at a rail of 0.9915 V under the rising trip}}

test trip-low-edge-fall-inside {RSTN 0.3 V 9.5 mV past the falling trip is its edge} -body {
    rounded [judge low_edge_fall_inside]
} -result {ok 1 1.040000 0.842000 198.000}

test trip-low-edge-fall-past {RSTN 0.3 V 10.5 mV past the falling trip fails} -body {
    judge low_edge_fall_past
} -result {ok 0 reason {RSTN is 0.3 V, not under 0.2 V, at a rail of 0.8315 V under the falling trip}}

# --- the whole waveform ----------------------------------------------------------

test trip-top-low {a top of 2.965 V, under 99 % of 3.0 V, is cut short} -body {
    judge top_low
} -result {ok 0 reason {cut short: the rail reaches 2.965 V, under 99 % of 3 V}}

test trip-top-inside {a top of 2.975 V passes} -body {
    rounded [judge top_inside]
} -result {ok 1 1.040000 0.840000 200.000}

test trip-start-high {a start at 0.051 V is cut short} -body {
    judge start_high
} -result {ok 0 reason {cut short: the rail starts at 0.051 V, not under 0.05 V}}

test trip-start-inside {a start at 0.049 V passes} -body {
    rounded [judge start_inside]
} -result {ok 1 1.040000 0.840000 200.000}

test trip-end-high {an end at 0.051 V is cut short} -body {
    judge end_high
} -result {ok 0 reason {cut short: the rail ends at 0.051 V, not under 0.05 V}}

test trip-end-inside {an end at 0.049 V passes} -body {
    rounded [judge end_inside]
} -result {ok 1 1.040000 0.840000 200.000}

test trip-cut {a waveform that stops at 1.5 V on the way down is cut short} -body {
    judge cut
} -result {ok 0 reason {cut short: the rail ends at 1.5 V, not under 0.05 V}}

test trip-top-scaled {the clean ramp judged against a top of 3.1 V is cut short} -body {
    abers::trip::ramp [case clean] 3.1
} -result {ok 0 reason {cut short: the rail reaches 3 V, under 99 % of 3.1 V}}

# --- the top that splits the halves ----------------------------------------------

# RSTN falls between the two highest rows. With 3.0 V then 2.99 V, the 3.0 V
# row is the top, so the fall lies on the falling half: gaps +1.49 and -1.495,
# fall 3.0 - 0.01 * 1.49 / 2.985 = 2.995008 V. With 2.99 V then 3.0 V, the
# fall lies on the rising half and fails.
test trip-peak-first {the greater rail first: the fall is on the falling half} -body {
    rounded [judge peak_first]
} -result {ok 1 1.040000 2.995008 -1955.008}

test trip-peak-second {the greater rail second: the fall is on the rising half} -body {
    judge peak_second
} -result {ok 0 reason {RSTN crosses half the rail 1 up and 1 down on the rising half, 0 up and 0 down on the falling half, not once each way}}

test trip-peak-tie {two equal top rails: the first is the top, so the fall between them is on the falling half} -body {
    rounded [judge peak_tie]
} -result {ok 1 1.040000 3.000000 -1960.000}

# --- faulty files ----------------------------------------------------------------

test trip-garbled {a garbled RSTN value is an error} -body {
    judge garbled
} -returnCodes error -result "[abers::relative [file join $tmp cases trip_garbled.txt]] line 22: '1.99x0000000e+00' is not a number"

test trip-no-column {a file without v(rstn) is an error} -body {
    judge nocolumn
} -returnCodes error -result "[abers::relative [file join $tmp cases trip_nocolumn.txt]] line 1: no column v(rstn)"

test trip-missing {a missing file is an error} -body {
    abers::trip::ramp [root tests cases por trip_absent.txt] 3.0
} -returnCodes error -result {no file tests/cases/por/trip_absent.txt}

# --- the lines of a run folder ---------------------------------------------------

test trip-lines-pass {both ramps pass: labelled figures, then the spec figures of each ramp} -body {
    abers::trip::lines [run_folder pass clean edge_rise_inside] 3.0
} -result {{ramp 1ms: RSTN switches once each way} {trip_rise_1ms_v = 1.040000} {trip_fall_1ms_v = 0.840000} {hyst_1ms_mv = 200.000} {ramp 100ms: RSTN switches once each way} {trip_rise_100ms_v = 1.002000} {trip_fall_100ms_v = 0.840000} {hyst_100ms_mv = 162.000} {trip_rise_v = 1.040000} {trip_fall_v = 0.840000} {hyst_mv = 200.000} {trip_rise_v = 1.002000} {trip_fall_v = 0.840000} {hyst_mv = 162.000}}

test trip-lines-slow-fails {a failing 100 ms ramp leaves no spec figure, the 1 ms ramp keeps its own} -body {
    abers::trip::lines [run_folder slow_fails clean second_rise] 3.0
} -result {{ramp 1ms: RSTN switches once each way} {trip_rise_1ms_v = 1.040000} {trip_fall_1ms_v = 0.840000} {hyst_1ms_mv = 200.000} {ramp 100ms fails: RSTN crosses half the rail 2 up and 1 down on the rising half, 0 up and 1 down on the falling half, not once each way}}

test trip-lines-fast-fails {a failing 1 ms ramp leaves no spec figure, the 100 ms ramp keeps its own} -body {
    abers::trip::lines [run_folder fast_fails low_rise_021 clean] 3.0
} -result {{ramp 1ms fails: RSTN is 0.21 V, not under 0.2 V, at a rail of 0.7 V under the rising trip} {ramp 100ms: RSTN switches once each way} {trip_rise_100ms_v = 1.040000} {trip_fall_100ms_v = 0.840000} {hyst_100ms_mv = 200.000}}

test trip-lines-figures {every line that looks like a figure parses as one, and no other line does} -body {
    set text [join [abers::trip::lines [run_folder slow_fails clean second_rise] 3.0] \n]
    dict keys [abers::spice::figures $text {trip_rise_1ms_v hyst_1ms_mv}]
} -result {trip_rise_1ms_v trip_fall_1ms_v hyst_1ms_mv}

test trip-lines-missing {a run folder without its 100 ms file is an error} -body {
    abers::trip::lines [run_folder one clean ""] 3.0
} -returnCodes error -result "no file [abers::relative [file join $tmp one trip_100ms.txt]]"

test trip-lines-top {a top rail that is not a number is an error} -body {
    abers::trip::lines [run_folder pass clean edge_rise_inside] 3.0x
} -returnCodes error -result {top rail '3.0x' is not a positive number}

# --- the post script -------------------------------------------------------------

test trip-post-pass {the post script prints the lines of the run folder} -body {
    set dir [run_folder pass clean edge_rise_inside]
    lassign [post [list SIGNOFF_DIR=$dir SIGNOFF_VDD=3.0]] code out err
    list $code [expr {[split [string trimright $out \n] \n] eq [abers::trip::lines $dir 3.0]}] $err
} -result {0 1 {}}

test trip-post-missing {the post script exits 1 on a missing file} -body {
    post [list SIGNOFF_DIR=[run_folder one clean ""] SIGNOFF_VDD=3.0]
} -result [list 1 {} "trip_post: no file [abers::relative [file join $tmp one trip_100ms.txt]]"]

test trip-post-garbled {the post script exits 1 on a garbled file} -body {
    set dir [run_folder garbled clean garbled]
    post [list SIGNOFF_DIR=$dir SIGNOFF_VDD=3.0]
} -result [list 1 {} "trip_post: [abers::relative [file join $tmp garbled trip_100ms.txt]] line 22: '1.99x0000000e+00' is not a number"]

test trip-post-no-vdd {the post script exits 1 without SIGNOFF_VDD} -body {
    post [list -u SIGNOFF_VDD SIGNOFF_DIR=[run_folder pass clean edge_rise_inside]]
} -result {1 {} {trip_post: SIGNOFF_VDD is not set}}

# --- the deck's real waveforms ---------------------------------------------------

# The deck's own measures of the fixture run (tests/fixtures/por/README.md).
set measured {
    1ms {1.019339 0.8439990}
    100ms {0.9969489 0.8910018}
}

# Read a fixture ramp
proc fixture {label} {
    abers::trip::wave [root tests fixtures por trip_$label-sch-tt.txt]
}

# Give the largest rail step between rows
proc largest_step {wave} {
    set largest 0.0
    set before ""
    foreach rail [dict get $wave rail] {
        if {$before ne ""} {
            set largest [expr {max($largest, abs($rail - $before))}]
        }
        set before $rail
    }
    return $largest
}

foreach label {1ms 100ms} {
    lassign [dict get $measured $label] rise fall

    test trip-fixture-$label-pass "the real $label ramp passes the rule" -body {
        dict get [abers::trip::judge [fixture $label] 3.0] ok
    } -result 1

    test trip-fixture-$label-rise "the real $label rising trip agrees with the deck's measure within 1 mV" -body {
        dict get [abers::trip::judge [fixture $label] 3.0] trip_rise_v
    } -match within1mv -result $rise

    test trip-fixture-$label-fall "the real $label falling trip agrees with the deck's measure within 1 mV" -body {
        dict get [abers::trip::judge [fixture $label] 3.0] trip_fall_v
    } -match within1mv -result $fall

    test trip-fixture-$label-step "the rail of the real $label ramp moves at most 1 mV between rows" -body {
        expr {[largest_step [fixture $label]] <= 1e-3 * (1 + 1e-6)}
    } -result 1
}

file delete -force $tmp
cleanupTests
