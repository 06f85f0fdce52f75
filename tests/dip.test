# dip.test: the POR fast-fall rule (tcl/abers/dip.tcl) on hand waveforms, its
# post script, and the dip deck run on the committed cell.

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require abers
package require abers::testkit
namespace import ::abers::testkit::*
testConstraint knownMiss 1

set tmp [scratch dip]
set cases [root tests cases dip]

# Copy a case file without the line that names its generator
proc case {file} {
    global tmp cases
    set text [slurp [file join $cases $file]]
    if {![regsub {^# written by tests/cases/dip/make_dip_cases.tcl\n} $text {} body]} {
        error "tests/cases/dip/$file does not name its generator"
    }
    return [spit [file join $tmp cases $file] $body]
}

# Read a case waveform and the clean events
proc wave {name} {
    abers::dip::wave [case dip_$name.txt]
}
proc clean_events {} {
    abers::dip::events [case events_clean.txt]
}

# Judge a case waveform as one case of the clean events on a 3.0 V rail
proc window {name {label f0h100u_r1m}} {
    abers::dip::window [wave $name] [dict get [clean_events] $label] 3.0
}

# Judge a case waveform as the fall to 1.2 V of the clean events on a 3.0 V rail
proc high {name} {
    abers::dip::high [wave $name] [dict get [clean_events] high] 3.0
}

# The drop of a fall to 1.2 V to six places
proc drop {name} {
    format %.6f [dict get [high $name] drop_v]
}

# Fill a run folder: every fall case clean at its floor, the responses
# unflagged up to 100 us and flagged from 200 us on, the clean fall to 1.2 V
# and the clean events.
# Each pair of changes names a label (or events) and the case to copy there;
# an empty case leaves that file out.
proc run_folder {name args} {
    global tmp
    set files [dict create events events_clean.txt]
    foreach label {f03h10m_r1m f03h10m_r10u} {
        dict set files $label dip_clean_03.txt
    }
    foreach label {f0h100u_r1m f0h100u_r10u f0h1m_r1m f0h1m_r10u} {
        dict set files $label dip_clean_0.txt
    }
    foreach hold {2u 5u 10u 20u 50u 100u} {
        dict set files resp_$hold dip_resp_unflagged.txt
    }
    foreach hold {200u 500u 1m 2m 5m 10m} {
        dict set files resp_$hold dip_resp_flagged.txt
    }
    dict set files high dip_high_clean.txt
    foreach {label source} $args {
        if {![dict exists $files $label]} {
            error "run_folder: no label $label"
        }
        if {$source ne "" && $label ne "events"} {
            set source dip_$source.txt
        } elseif {$source ne ""} {
            set source events_$source.txt
        }
        dict set files $label $source
    }
    set dir [file join $tmp $name]
    file delete -force $dir
    file mkdir $dir
    dict for {label source} $files {
        if {$source eq ""} {
            continue
        }
        set target [expr {$label eq "events" ? "dip_events.txt" : "dip_$label.txt"}]
        file copy -force [case $source] [file join $dir $target]
    }
    return $dir
}

# The figure lines of a list of lines, as name value pairs
proc figures_of {lines} {
    figures [join $lines \n] 0
}

# The lines of a list that are not figures
proc words_of {lines} {
    lsearch -all -inline -not -regexp $lines {^[A-Za-z_][A-Za-z0-9_]* = }
}

# A row of signoff/por.toml (with the files it includes); a missing row is an error
proc signoff_row {name} {
    set rows [abers::limits::config_rows signoff/por.toml]
    if {![dict exists $rows $name]} {
        error "signoff/por.toml has no spec row $name"
    }
    dict get $rows $name
}

# Run the post script from the repository root under `env ENV_ARGS`
proc post {env_args} {
    global tmp
    set out [file join $tmp post.out]
    set err [file join $tmp post.err]
    set code 0
    set cmd [list env {*}$env_args [info nameofexecutable] benches/dip_post.tcl]
    if {[catch {exec {*}$cmd >$out 2>$err} message opts]} {
        set errorcode [dict get $opts -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            return -code error "running benches/dip_post.tcl: $message"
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

test dip-cases-generator {the committed cases are what the generator writes} -body {
    set dir [file join $tmp generated]
    file mkdir $dir
    exec [info nameofexecutable] [file join $cases make_dip_cases.tcl] $dir
    set names [lsort [lmap path [glob -directory $dir *.txt] {file tail $path}]]
    set committed [lsort [lmap path [glob -directory $cases *.txt] {file tail $path}]]
    set unlike [lmap name $names {
        if {[slurp [file join $dir $name]] eq [slurp [file join $cases $name]]} continue
        set name
    }]
    list [llength $names] [expr {$names eq $committed}] $unlike
} -result {51 1 {}}

# --- one case by hand --------------------------------------------------------------

# dip_clean_0.txt: at 3.0 V from 10 us to 10 ms, 0 V from 10.001 ms, back
# from 10.1 ms through 0.5, 0.8 and 0.95 V, 10 us apart. RSTN is 0.01 V on
# the samples at 0, 0.5 and 0.8 V; the first one holds the largest, and the
# sample at 0.95 V (10.13 ms) closes the window.
test dip-clean {a clean case: RSTN 0.01 V over the return, back at 0.9 V at 10.13 ms} -body {
    set result [window clean_0]
    list [format %.6f [dict get $result rstn_max_v]] [dict get $result rail_v] \
        [format %.5f [expr {1000 * [dict get $result back_s]}]]
} -result {0.010000 0.0 10.13000}

test dip-events {the clean events: floor, fall and return of a case, of a response and of the fall to 1.2 V} -body {
    set events [clean_events]
    list [dict size $events] [dict get $events f03h10m_r10u] [dict get $events resp_10m] [dict get $events high]
} -result {19 {0.3 0.01 0.0101 0.012} {0.7 0.01 0.0101 0.012} {1.2 0.01 0.0101 0.012}}

# --- the limit of 0.2 V ------------------------------------------------------------

test dip-low-0201 {RSTN of 0.201 V at a returning rail of 0.5 V is the figure, and misses the row} -body {
    set found [figures_of [abers::dip::lines [run_folder low_0201 f0h100u_r1m low_0201] 3.0]]
    set value [dict get $found rstn_dip_max_v]
    list [dict get $found dip_f0h100u_r1m_v] $value [abers::limits::judge [signoff_row por_dip] $value]
} -result {0.201000 0.201000 MISS}

test dip-low-0199 {RSTN of 0.199 V at a returning rail of 0.5 V is the figure, and meets the row} -body {
    set found [figures_of [abers::dip::lines [run_folder low_0199 f0h100u_r1m low_0199] 3.0]]
    set value [dict get $found rstn_dip_max_v]
    list [dict get $found dip_f0h100u_r1m_v] $value [abers::limits::judge [signoff_row por_dip] $value]
} -result {0.199000 0.199000 met}

# --- the largest of the six --------------------------------------------------------

test dip-largest-first {0.25 V on the first case against 0.15 V on the last gives 0.25 V} -body {
    set found [figures_of [abers::dip::lines \
        [run_folder first f03h10m_r1m peak_03_025 f0h1m_r10u peak_0_015] 3.0]]
    dict filter $found key dip_f* rstn_dip_max_v
} -result {dip_f03h10m_r1m_v 0.250000 dip_f03h10m_r10u_v 0.010000 dip_f0h100u_r1m_v 0.010000 dip_f0h100u_r10u_v 0.010000 dip_f0h1m_r1m_v 0.010000 dip_f0h1m_r10u_v 0.150000 rstn_dip_max_v 0.250000}

test dip-largest-last {0.15 V on the first case against 0.25 V on the last gives 0.25 V} -body {
    set found [figures_of [abers::dip::lines \
        [run_folder last f03h10m_r1m peak_03_015 f0h1m_r10u peak_0_025] 3.0]]
    dict filter $found key dip_f* rstn_dip_max_v
} -result {dip_f03h10m_r1m_v 0.150000 dip_f03h10m_r10u_v 0.010000 dip_f0h100u_r1m_v 0.010000 dip_f0h100u_r10u_v 0.010000 dip_f0h1m_r1m_v 0.010000 dip_f0h1m_r10u_v 0.250000 rstn_dip_max_v 0.250000}

# --- the 0.9 V edge ----------------------------------------------------------------

test dip-edge-089 {RSTN of 0.5 V at a rail of 0.89 V is read} -body {
    set result [window edge_089]
    list [format %.6f [dict get $result rstn_max_v]] [dict get $result rail_v]
} -result {0.500000 0.89}

test dip-edge-091 {RSTN of 0.5 V at a rail of 0.91 V, the first sample over 0.9 V, is not read} -body {
    set result [window edge_091]
    list [format %.6f [dict get $result rstn_max_v]] [format %.5f [expr {1000 * [dict get $result back_s]}]]
} -result {0.010000 10.13000}

# --- the whole waveform ------------------------------------------------------------

test dip-top-low {a top of 2.965 V before the fall, under 99 % of 3.0 V, is refused} -body {
    window top_low
} -returnCodes error -result "[abers::relative [file join $tmp cases dip_top_low.txt]]: the rail reaches 2.965 V before the fall at 0.01 s, under 99 % of 3 V"

test dip-top-inside {a top of 2.975 V before the fall is read} -body {
    format %.6f [dict get [window top_inside] rstn_max_v]
} -result 0.010000

test dip-floor-high {a rail of 11 mV at the return, over a floor of 0 V, is refused} -body {
    window floor_high
} -returnCodes error -result "[abers::relative [file join $tmp cases dip_floor_high.txt]]: the rail is 0.011 V at the return at 0.0101 s, more than 10 mV over the floor of 0 V"

test dip-floor-inside {a rail of 9 mV at the return, over a floor of 0 V, is read} -body {
    format %.6f [dict get [window floor_inside] rstn_max_v]
} -result 0.010000

test dip-floor-sag {a rail 11 mV under a floor of 0.3 V at the return, where the POR loads the source, is read} -body {
    format %.6f [dict get [window floor_sag f03h10m_r1m] rstn_max_v]
} -result 0.010000

test dip-floor-other {a clean case at 0.3 V judged against a floor of 0 V is refused} -body {
    window clean_03 f0h1m_r1m
} -returnCodes error -result "[abers::relative [file join $tmp cases dip_clean_03.txt]]: the rail is 0.3 V at the return at 0.0101 s, more than 10 mV over the floor of 0 V"

test dip-cut-hold {a waveform that ends in the hold is refused} -body {
    window cut_hold
} -returnCodes error -result "[abers::relative [file join $tmp cases dip_cut_hold.txt]]: cut short at 0.010001 s, before the return at 0.0101 s"

test dip-cut-return {a waveform that ends at 0.8 V on the return is refused} -body {
    window cut_return
} -returnCodes error -result "[abers::relative [file join $tmp cases dip_cut_return.txt]]: cut short at 0.01012 s, before the rail is back at 0.9 V"

# ngspice writes what it has when a run stops with "Timestep too small"
test dip-cut-end {a waveform back at 3.0 V that ends at 10.16 ms, before the end of the run at 12 ms, is refused} -body {
    window cut_end
} -returnCodes error -result "[abers::relative [file join $tmp cases dip_cut_end.txt]]: cut short at 0.01016 s, before the end of the run at 0.012 s"

test dip-cut-top {a waveform that ends at 2.5 V, back over 0.9 V but under 99 % of 3.0 V, is refused} -body {
    window cut_top
} -returnCodes error -result "[abers::relative [file join $tmp cases dip_cut_top.txt]]: cut short at 0.01015 s, before the rail is back at 99 % of 3 V"

# --- faulty files ------------------------------------------------------------------

test dip-garbled {a garbled RSTN value is an error} -body {
    window garbled
} -returnCodes error -result "[abers::relative [file join $tmp cases dip_garbled.txt]] line 8: '2.9x00000000e+00' is not a number"

test dip-no-column {a file without v(rstn) is an error} -body {
    window nocolumn
} -returnCodes error -result "[abers::relative [file join $tmp cases dip_nocolumn.txt]] line 1: no column v(rstn)"

test dip-missing {a missing waveform is an error} -body {
    abers::dip::wave [file join $cases dip_absent.txt]
} -returnCodes error -result {no file tests/cases/dip/dip_absent.txt}

test dip-events-garbled {an event time that is no number is an error} -body {
    abers::dip::events [case events_garbled.txt]
} -returnCodes error -result "[abers::relative [file join $tmp cases events_garbled.txt]] line 4: '0.01x01' is not a number"

test dip-events-short {an event line of three fields is an error} -body {
    abers::dip::events [case events_short.txt]
} -returnCodes error -result "[abers::relative [file join $tmp cases events_short.txt]] line 5: 4 fields, not 5"

test dip-events-twice {a case written twice is an error} -body {
    abers::dip::events [case events_twice.txt]
} -returnCodes error -result "[abers::relative [file join $tmp cases events_twice.txt]] line 7: case f0h1m_r1m is written twice"

test dip-events-backward {a return that does not follow the fall is an error} -body {
    abers::dip::events [case events_backward.txt]
} -returnCodes error -result "[abers::relative [file join $tmp cases events_backward.txt]] line 2: the return at 0.01 s does not follow the fall at 0.01 s"

test dip-events-early {an end of the run at the return is an error} -body {
    abers::dip::events [case events_early.txt]
} -returnCodes error -result "[abers::relative [file join $tmp cases events_early.txt]] line 3: the end of the run at 0.0101 s does not follow the return at 0.0101 s"

test dip-events-header {an event file of another header is an error} -body {
    set path [file join $tmp cases events_header.txt]
    spit $path "label floor_v fall_s return_s\nf0h1m_r1m 0 0.01 0.011 0.012\n"
    abers::dip::events $path
} -returnCodes error -result "[abers::relative [file join $tmp cases events_header.txt]] line 1: header is 'label floor_v fall_s return_s', not 'label floor_v fall_s return_s stop_s'"

test dip-events-missing-case {a run folder whose events lack the 10 ms response is an error} -body {
    abers::dip::lines [run_folder no_event events missing] 3.0
} -returnCodes error -result "[abers::relative [file join $tmp no_event dip_events.txt]]: no line for case resp_10m"

test dip-events-missing {a run folder without its event file is an error} -body {
    abers::dip::lines [run_folder no_events events ""] 3.0
} -returnCodes error -result "no file [abers::relative [file join $tmp no_events dip_events.txt]]"

test dip-lines-missing {a run folder without the 1 ms response is an error} -body {
    abers::dip::lines [run_folder no_1m resp_1m ""] 3.0
} -returnCodes error -result "no file [abers::relative [file join $tmp no_1m dip_resp_1m.txt]]"

test dip-lines-cut {a run folder with a fall case cut short is an error} -body {
    abers::dip::lines [run_folder cut f0h1m_r1m cut_return] 3.0
} -returnCodes error -result "[abers::relative [file join $tmp cut dip_f0h1m_r1m.txt]]: cut short at 0.01012 s, before the rail is back at 0.9 V"

test dip-lines-top {a top rail that is not a number is an error} -body {
    abers::dip::lines [run_folder pass] 3.0x
} -returnCodes error -result {top rail '3.0x' is not a positive number}

# --- the fall to 1.2 V ------------------------------------------------------------

# dip_high_clean.txt: 3.0 V until 10 ms, through 2.1 V to 1.2 V at 10.001 ms,
# back from 10.1 ms through 2.1 V to 3.0 V at 10.11 ms. RSTN is 10 mV under
# the rail on every sample.
test dip-high-clean {a clean fall to 1.2 V: RSTN 10 mV under the rail} -body {
    drop high_clean
} -result 0.010000

test dip-high-0049 {RSTN 49 mV under a rail of 1.2 V is the figure, and meets the row} -body {
    set found [figures_of [abers::dip::lines [run_folder high_0049 high high_0049] 3.0]]
    set value [dict get $found rstn_high_drop_v]
    list [format %.9f $value] [abers::limits::judge [signoff_row por_dip_high] $value]
} -result {0.049000000 met}

test dip-high-0051 {RSTN 51 mV under a rail of 1.2 V is the figure, and misses the row} -body {
    set found [figures_of [abers::dip::lines [run_folder high_0051 high high_0051] 3.0]]
    set value [dict get $found rstn_high_drop_v]
    list [format %.9f $value] [abers::limits::judge [signoff_row por_dip_high] $value]
} -result {0.051000000 MISS}

test dip-high-row {the row por_dip_high reads dip.rstn_high_drop_v, at most 0.05 V} -body {
    set row [signoff_row por_dip_high]
    list [dict get $row figure] [dict get $row max] [dict get $row unit]
} -result {dip.rstn_high_drop_v 0.05 V}

test dip-high-order-a {drops of 30 mV then 20 mV in the hold give 30 mV at 10.03 ms} -body {
    set result [high high_order_a]
    list [format %.6f [dict get $result drop_v]] [format %.5f [expr {1000 * [dict get $result time_s]}]]
} -result {0.030000 10.03000}

test dip-high-order-b {drops of 20 mV then 30 mV in the hold give 30 mV at 10.07 ms} -body {
    set result [high high_order_b]
    list [format %.6f [dict get $result drop_v]] [format %.5f [expr {1000 * [dict get $result time_s]}]]
} -result {0.030000 10.07000}

test dip-high-edge-109 {RSTN of 0 V at a rail of 1.09 V, under 1.1 V, is not read} -body {
    drop high_edge_109
} -result 0.010000

test dip-high-edge-111 {RSTN of 0 V at a rail of 1.11 V, over 1.1 V, is read} -body {
    set result [high high_edge_111]
    list [format %.6f [dict get $result drop_v]] [dict get $result rail_v]
} -result {1.110000 1.11}

test dip-high-after {RSTN of 0 V at a rail of 1.56 V after the return is not read} -body {
    drop high_after
} -result 0.010000

test dip-high-before {RSTN of 2.0 V at a rail of 3.0 V before the fall is not read} -body {
    drop high_before
} -result 0.010000

test dip-high-none {no sample over 1.1 V from the fall to the return is an error} -body {
    high high_none
} -returnCodes error -result "[abers::relative [file join $tmp cases dip_high_none.txt]]: no sample over 1.1 V from the fall at 0.01 s to the return at 0.0101 s"

test dip-high-floor {an event floor of 1.0 V for the fall to 1.2 V is an error} -body {
    abers::dip::high [wave high_clean] {1.0 0.01 0.0101 0.012} 3.0
} -returnCodes error -result "[abers::relative [file join $tmp cases dip_high_clean.txt]]: the floor of the fall over the trip window is 1 V, not 1.2 V"

test dip-high-top-low {a top of 2.965 V before the fall to 1.2 V is refused} -body {
    high high_top_low
} -returnCodes error -result "[abers::relative [file join $tmp cases dip_high_top_low.txt]]: the rail reaches 2.965 V before the fall at 0.01 s, under 99 % of 3 V"

test dip-high-floor-high {a rail of 1.211 V at the return, 11 mV over 1.2 V, is refused} -body {
    high high_floor_high
} -returnCodes error -result "[abers::relative [file join $tmp cases dip_high_floor_high.txt]]: the rail is 1.211 V at the return at 0.0101 s, more than 10 mV over the floor of 1.2 V"

test dip-high-floor-inside {a rail of 1.209 V at the return, 9 mV over 1.2 V, is read} -body {
    drop high_floor_inside
} -result 0.010000

test dip-high-cut-hold {a fall to 1.2 V that ends in the hold at 10.02 ms is refused} -body {
    high high_cut_hold
} -returnCodes error -result "[abers::relative [file join $tmp cases dip_high_cut_hold.txt]]: cut short at 0.01002 s, before the return at 0.0101 s"

test dip-high-cut-top {a fall to 1.2 V that ends at 2.1 V on the return is refused} -body {
    high high_cut_top
} -returnCodes error -result "[abers::relative [file join $tmp cases dip_high_cut_top.txt]]: cut short at 0.010105 s, before the rail is back at 99 % of 3 V"

test dip-high-cut-end {a fall to 1.2 V back at 3.0 V that ends at 10.11 ms, before 12 ms, is refused} -body {
    high high_cut_end
} -returnCodes error -result "[abers::relative [file join $tmp cases dip_high_cut_end.txt]]: cut short at 0.01011 s, before the end of the run at 0.012 s"

test dip-high-garbled {a garbled RSTN value in the fall to 1.2 V is an error} -body {
    high high_garbled
} -returnCodes error -result "[abers::relative [file join $tmp cases dip_high_garbled.txt]] line 8: '2.9x00000000e+00' is not a number"

test dip-high-lines-garbled {a run folder with a garbled dip_high.txt is an error} -body {
    abers::dip::lines [run_folder high_garbled high high_garbled] 3.0
} -returnCodes error -result "[abers::relative [file join $tmp high_garbled dip_high.txt]] line 8: '2.9x00000000e+00' is not a number"

test dip-high-lines-missing {a run folder without dip_high.txt is an error} -body {
    abers::dip::lines [run_folder no_high high ""] 3.0
} -returnCodes error -result "no file [abers::relative [file join $tmp no_high dip_high.txt]]"

test dip-high-events-missing {a run folder whose events lack the fall to 1.2 V is an error} -body {
    abers::dip::lines [run_folder no_high_event events nohigh] 3.0
} -returnCodes error -result "[abers::relative [file join $tmp no_high_event dip_events.txt]]: no line for case high"

test dip-high-lines {the lines of a run folder give rstn_high_drop_v after rstn_dip_max_v, with its word line} -body {
    set lines [abers::dip::lines [run_folder high_lines high high_0049] 3.0]
    set at [lsearch -exact $lines {rstn_dip_max_v = 0.010000}]
    lrange $lines [expr {$at + 1}] [expr {$at + 2}]
} -result {{case high: largest rail minus RSTN at a rail of 1.2000 V at 10.0500 ms} {rstn_high_drop_v = 0.049000}}

# --- the hold that flags -----------------------------------------------------------

test dip-flag-tail {responses flagged from 200 us on give 200 us, with no word on the tail} -body {
    set lines [abers::dip::lines [run_folder pass] 3.0]
    list [dict get [figures_of $lines] flag_hold_us] [lsearch -all -inline -glob $lines *hold*]
} -result {200 {{flag_hold_us = 200}}}

test dip-flag-none {no flagged response gives no figure and says why} -body {
    set lines [abers::dip::lines [run_folder none resp_200u resp_unflagged resp_500u resp_unflagged \
        resp_1m resp_unflagged resp_2m resp_unflagged resp_5m resp_unflagged resp_10m resp_unflagged] 3.0]
    list [dict exists [figures_of $lines] flag_hold_us] [lindex $lines end]
} -result {0 {no hold at 0.7 V is flagged: RSTN reaches 0.2 V or more on every return under 0.9 V}}

test dip-flag-not-tail {a flagged 5 us beside the tail from 100 us says so and gives 100 us} -body {
    set lines [abers::dip::lines [run_folder gap resp_5u resp_flagged resp_100u resp_flagged] 3.0]
    lrange $lines end-1 end
} -result {{flagged holds at 0.7 V, 5, 100, 200, 500, 1000, 2000, 5000, 10000 us, are not one tail; the tail starts at 100 us} {flag_hold_us = 100}}

test dip-flag-longest-not {the 10 ms response unflagged leaves no figure and says so} -body {
    set lines [abers::dip::lines [run_folder longest resp_10m resp_unflagged] 3.0]
    list [dict exists [figures_of $lines] flag_hold_us] [lindex $lines end]
} -result {0 {the longest hold at 0.7 V is not flagged, only the holds of 200, 500, 1000, 2000, 5000 us, so no hold flags every longer one}}

test dip-flag-0199 {RSTN of 0.199 V on the 100 us return flags it: 100 us} -body {
    dict get [figures_of [abers::dip::lines [run_folder flag_0199 resp_100u resp_0199] 3.0]] flag_hold_us
} -result 100

test dip-flag-0201 {RSTN of 0.201 V on the 100 us return does not flag it: 200 us} -body {
    dict get [figures_of [abers::dip::lines [run_folder flag_0201 resp_100u resp_0201] 3.0]] flag_hold_us
} -result 200

# The tail by hand, each list in rising order of hold
test dip-tail {the tail of a flag list: whole, broken, none, and the longest unflagged} -body {
    list [abers::dip::tail {{2 0} {5 1} {10 1}}] [abers::dip::tail {{2 1} {5 0} {10 1}}] \
        [abers::dip::tail {{2 0} {5 0} {10 0}}] [abers::dip::tail {{2 1} {5 1} {10 0}}]
} -result {{least_us 5 whole 1 flagged {5 10}} {least_us 10 whole 0 flagged {2 10}} {least_us {} whole 1 flagged {}} {least_us {} whole 0 flagged {2 5}}}

# --- the lines and the post script -------------------------------------------------

test dip-lines-figures {every line that looks like a figure parses as one, and no other line does} -body {
    set lines [abers::dip::lines [run_folder pass] 3.0]
    set found [abers::spice::figures [join $lines \n] {rstn_dip_max_v rstn_high_drop_v flag_hold_us}]
    list [dict size $found] [llength [words_of $lines]] [lsearch -all -inline -glob [words_of $lines] *=*]
} -result {21 7 {}}

test dip-post-pass {the post script prints the lines of the run folder} -body {
    set dir [run_folder pass]
    lassign [post [list SIGNOFF_DIR=$dir SIGNOFF_VDD=3.0]] code out err
    list $code [expr {[split [string trimright $out \n] \n] eq [abers::dip::lines $dir 3.0]}] $err
} -result {0 1 {}}

test dip-post-missing {the post script exits 1 on a missing file} -body {
    post [list SIGNOFF_DIR=[run_folder no_1m resp_1m ""] SIGNOFF_VDD=3.0]
} -result [list 1 {} "dip_post: no file [abers::relative [file join $tmp no_1m dip_resp_1m.txt]]"]

test dip-post-missing-high {the post script exits 1 without dip_high.txt} -body {
    post [list SIGNOFF_DIR=[run_folder no_high high ""] SIGNOFF_VDD=3.0]
} -result [list 1 {} "dip_post: no file [abers::relative [file join $tmp no_high dip_high.txt]]"]

test dip-post-garbled-high {the post script exits 1 on a garbled dip_high.txt} -body {
    post [list SIGNOFF_DIR=[run_folder high_garbled high high_garbled] SIGNOFF_VDD=3.0]
} -result [list 1 {} "dip_post: [abers::relative [file join $tmp high_garbled dip_high.txt]] line 8: '2.9x00000000e+00' is not a number"]

test dip-post-garbled {the post script exits 1 on a garbled waveform} -body {
    post [list SIGNOFF_DIR=[run_folder garbled f0h1m_r10u garbled] SIGNOFF_VDD=3.0]
} -result [list 1 {} "dip_post: [abers::relative [file join $tmp garbled dip_f0h1m_r10u.txt]] line 8: '2.9x00000000e+00' is not a number"]

test dip-post-cut {the post script exits 1 on a waveform cut short} -body {
    post [list SIGNOFF_DIR=[run_folder cut_top f0h100u_r10u cut_top] SIGNOFF_VDD=3.0]
} -result [list 1 {} "dip_post: [abers::relative [file join $tmp cut_top dip_f0h100u_r10u.txt]]: cut short at 0.01015 s, before the rail is back at 99 % of 3 V"]

test dip-post-top {the post script judges against SIGNOFF_VDD: 3.1 V refuses a top of 3.0 V} -body {
    post [list SIGNOFF_DIR=[run_folder pass] SIGNOFF_VDD=3.1]
} -result [list 1 {} "dip_post: [abers::relative [file join $tmp pass dip_f03h10m_r1m.txt]]: the rail reaches 3 V before the fall at 0.01 s, under 99 % of 3.1 V"]

test dip-post-no-vdd {the post script exits 1 without SIGNOFF_VDD} -body {
    post [list -u SIGNOFF_VDD SIGNOFF_DIR=[run_folder pass]]
} -result {1 {} {dip_post: SIGNOFF_VDD is not set}}

test dip-post-no-dir {the post script exits 1 without SIGNOFF_DIR} -body {
    post [list -u SIGNOFF_DIR SIGNOFF_VDD=3.0]
} -result {1 {} {dip_post: SIGNOFF_DIR is not set}}

# --- the deck on the committed cell ------------------------------------------------

# The figures that the post prints on every whole run; flag_hold_us may give
# way to a line that says why none is printed
set cases_run {f03h10m_r1m f03h10m_r10u f0h100u_r1m f0h100u_r10u f0h1m_r1m f0h1m_r10u}
set all_figures [list {*}[lmap label $cases_run {string cat dip_ $label _v}] rstn_dip_max_v \
    {*}[lmap hold {2u 5u 10u 20u 50u 100u 200u 500u 1m 2m 5m 10m} {string cat dip_resp_ $hold _v}] \
    rstn_high_drop_v]

# Run abers sim por -bench dip at tt once; returns {code out err folder}
set deck_run ""
proc deck_run {} {
    global tmp deck_run
    if {$deck_run eq ""} {
        set dir [file join $tmp sim]
        file mkdir $dir
        puts "dip.test: abers sim por -bench dip -corners tt"
        set r [run $dir [list PDK=ihp-sg13g2 ABERS_BUILD=[file join $dir build]] sim por -bench dip -corners tt]
        set runs [glob -nocomplain -directory [file join $dir build runs] por-dip-sch-tt-0-*]
        set deck_run [list [dict get $r code] [dict get $r out] [dict get $r err] [lindex $runs 0]]
    }
    return $deck_run
}

test dip-deck-figures {the deck at tt on cells/por.spice: the post prints every figure as a number} -body {
    lassign [deck_run] code out err dir
    set lines [split [string trim [slurp [file join $dir post.log]]] \n]
    set found [abers::spice::figures [join $lines \n] $all_figures post.log]
    set flag [expr {[dict exists $found flag_hold_us]
        || [llength [lsearch -all -regexp $lines {^(no hold|the longest hold) at 0.7 V}]]}]
    list $code $err [expr {[llength [dict keys $found]] >= [llength $all_figures]}] $flag \
        [regexp -line {^tt +\S+ +<= 0.2 +(met|MISS)$} $out] [regexp -line {^tt +\S+ +<= 0.05 +(met|MISS)$} $out]
} -result {0 {} 1 1 1 1}

# The deck measures the largest RSTN of each fall case from the start of the
# return to the rail's rise through 0.9 V, its own reading of the window.
# On the cell of this commit RSTN follows the rail to 0.8 to 0.9 V on the
# slow returns and reads about 0 V during the hold, so a window moved onto
# the hold would miss by far more than 1 mV.
foreach label $cases_run {
    test dip-deck-twin-$label "the post's dip_${label}_v agrees with the deck's own measure within 1 mV" -body {
        lassign [deck_run] code out err dir
        set posted [abers::spice::figures [slurp [file join $dir post.log]] [list dip_${label}_v] post.log]
        set measured [abers::spice::read_run $dir [list dip_meas_${label}_v]]
        expr {abs([dict get $posted dip_${label}_v] - [dict get $measured dip_meas_${label}_v])}
    } -match within1mv -result 0
}

# The deck measures the largest rail minus RSTN over the fall to 1.2 V with
# its own window vector. Both read the same samples, so the rule's figure
# must agree within 1 nV, and its line, printed to six places, within 1 uV.
test dip-deck-twin-high {rstn_high_drop_v of the rule and of the post agree with the deck's own measure} -body {
    lassign [deck_run] code out err dir
    set measured [dict get [abers::spice::read_run $dir dip_meas_high_drop_v] dip_meas_high_drop_v]
    set events [abers::dip::events [file join $dir dip_events.txt]]
    set ruled [dict get [abers::dip::high [abers::dip::wave [file join $dir dip_high.txt]] \
        [dict get $events high] 3.0] drop_v]
    set posted [dict get [abers::spice::figures [slurp [file join $dir post.log]] rstn_high_drop_v post.log] \
        rstn_high_drop_v]
    puts [format "dip.test: rstn_high_drop_v at tt %.6g V, the deck's measure %.6g V" $ruled $measured]
    list [expr {abs($ruled - $measured) <= 1e-9}] [expr {abs($posted - $measured) <= 1e-6}]
} -result {1 1}

file delete -force $tmp
cleanupTests
