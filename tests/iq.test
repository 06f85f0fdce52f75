# iq.test: the POR current bench and its ramp twin (tcl/abers/iq.tcl)

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require abers
package require abers::testkit
namespace import ::abers::testkit::*

set tmp [scratch iq]
set env(PDK) ihp-sg13g2

# Read a case file of tests/cases/por
proc case {name} {
    root tests cases por iq_$name.txt
}

# Compare a case ramp with the hand sweeps
proc hand_twin {ramp {up up_hand} {down down_hand}} {
    abers::iq::twin [case ramp_$ramp] [case $up] [case $down]
}

# Round the figures of one half for comparison
proc rounded {half} {
    dict with half {
        list [format %.3f $ramp_na] [format %.3f $dc_na] [format %.3f $low_v] [format %.3f $high_v] \
            [format %.4f $ratio] $verdict $why
    }
}

# Round the windows of a series for comparison
proc shown {windows} {
    set out {}
    dict for {k window} $windows {
        lappend out $k [format %.4f [dict get $window mean_na]] [format %.4f [dict get $window span]] \
            [dict get $window edge] [dict get $window high]
    }
    return $out
}

# Make a sweep dict from points {rail na rstn}
proc sweep_of {direction points} {
    dict create file inline direction $direction points $points
}

# Write the deck lines of corner tt as signoff writes them
proc header {title} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines [list "* $title"]
    foreach {file section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
                            cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt} {
        lappend lines ".lib [file join $models $file] $section"
    }
    lappend lines ".include [file join $models sg13g2_bondpad.lib]" ".option seed=1" ".temp 27" \
        ".param vdd=3.0" ".include cells.spice"
    join $lines \n
}

# Run a deck on the committed cell in its own folder; returns {folder stdout}
proc ngspice_run {name text} {
    global env tmp
    set dir [file join $tmp $name]
    file mkdir $dir
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    file copy -force [root cells por.spice] [file join $dir cells.spice]
    spit [file join $dir run.sp] $text
    puts "iq.test: ngspice on $name"
    set here [pwd]
    cd $dir
    set failed [catch {exec timeout 300 ngspice -b run.sp 2>@1} out]
    cd $here
    if {$failed} {
        return -code error "ngspice on $name failed: $out"
    }
    set bad [abers::spice::errors $out]
    if {$bad ne ""} {
        return -code error "ngspice on $name: $bad"
    }
    list $dir $out
}

# Run tcl/abers/iq.tcl from the root as a post would; returns {code stdout stderr}
proc post {args} {
    global tmp
    set out [file join $tmp post.out]
    set err [file join $tmp post.err]
    set code 0
    set here [pwd]
    cd [root]
    set failed [catch {exec [info nameofexecutable] tcl/abers/iq.tcl {*}$args >$out 2>$err} msg opts]
    cd $here
    if {$failed} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} {
            return -code error "running iq.tcl: $msg"
        }
        set code [lindex $ec 2]
    }
    list $code [string trim [slurp $out]] [string trim [slurp $err]]
}

# Copy three case files into a folder under the names of a run
proc run_folder {name ramp up down} {
    global tmp
    set dir [file join $tmp $name]
    file mkdir $dir
    foreach {file source} [list iq_ramp.txt ramp_$ramp iq_up.txt $up iq_down.txt $down] {
        file copy -force [case $source] [file join $dir $file]
    }
    return $dir
}

# --- windows by hand ---------------------------------------------------------

# Points are {axis rail na rstn}; windows are 10 mV of rail.
test iq-windows-constant {a constant 7 nA gives 7 nA in each window, 2 s each} -body {
    shown [abers::iq::windows {{0 0 7 0} {1 0.005 7 0} {2 0.01 7 0} {3 0.015 7 0} {4 0.02 7 0}}]
} -result {0 7.0000 2.0000 0 0 1 7.0000 2.0000 0 0}

# The rail moves 5 mV/s and the current is 1000 nA/V times the rail, so the
# windows hold 0 to 10 nA and 10 to 20 nA, means 5 and 15; no point lies on
# the boundary at 10 mV, which falls at 2 s.
test iq-windows-ramp {a ramp of current: 5 and 15 nA, cut at the boundary} -body {
    shown [abers::iq::windows {{0 0 0 0} {1.5 0.0075 7.5 0} {3 0.015 15 0} {4 0.02 20 0}}]
} -result {0 5.0000 2.0000 0 0 1 15.0000 2.0000 0 0}

# 10 nA for 1 s, 10 to 30 nA over 1 s at a held rail, 30 nA for 3 s: the
# time-weighted mean is (10 + 20 + 90) / 5 = 24 nA, where a mean over the rail
# would give 20 nA.
test iq-windows-time {the mean is weighted by time, not by rail} -body {
    shown [abers::iq::windows {{0 0 10 0} {1 0.005 10 0} {2 0.005 30 0} {5 0.01 30 0}}]
} -result {0 24.0000 5.0000 0 0}

# RSTN is low up to 10 mV and at the rail from 15 mV: half the rail is
# crossed at 12 mV (0.4 of the way), in window 1.
test iq-windows-edge {a window with an RSTN edge is marked, the states on either side kept} -body {
    shown [abers::iq::windows {{0 0 5 0} {1 0.005 5 0} {2 0.01 5 0} {3 0.015 5 0.015} {4 0.02 5 0.02}
        {5 0.025 5 0.025} {6 0.03 5 0.03}}]
} -result {0 5.0000 2.0000 0 0 1 5.0000 2.0000 1 0 2 5.0000 2.0000 0 1}

test iq-windows-half-rail {RSTN exactly at half the rail is low} -body {
    shown [abers::iq::windows {{0 0 5 0} {1 0.005 5 0.0025} {2 0.01 5 0.005} {3 0.015 5 0.0075}}]
} -result {0 5.0000 2.0000 0 0 1 5.0000 1.0000 0 0}

test iq-windows-half-rail-past {RSTN 1 uV above half the rail is high, so it makes an edge} -body {
    shown [abers::iq::windows {{0 0 5 0} {1 0.005 5 0.0025} {2 0.01 5 0.005001} {3 0.015 5 0.007501}}]
} -result {0 5.0000 2.0000 1 0 1 5.0000 1.0000 0 1}

test iq-index-boundary {a rail on a boundary belongs to the window above} -body {
    list [abers::iq::index 0.00999] [abers::iq::index 0.01] [abers::iq::index 1.0] [abers::iq::index 0.995]
} -result {0 1 100 99}

# --- comparison ----------------------------------------------------------------

test iq-judge-inside {just inside 10 % on either side is met} -body {
    list [lindex [abers::iq::judge 10.99 10.0] 1] [lindex [abers::iq::judge 9.01 10.0] 1]
} -result {met met}

test iq-judge-past {just past 10 % on either side is a miss} -body {
    list [lindex [abers::iq::judge 11.01 10.0] 1] [lindex [abers::iq::judge 8.99 10.0] 1]
} -result {MISS MISS}

test iq-judge-factor-2 {a factor of 2 either way is a miss} -body {
    lmap pair {{20 10} {5 10} {10 20} {10 5}} {lindex [abers::iq::judge {*}$pair] 1}
} -result {MISS MISS MISS MISS}

test iq-judge-sign {a ramp current of the wrong sign is a miss} -body {
    abers::iq::judge -10.0 10.0
} -result {-1.0 MISS}

test iq-judge-garbled {a current that is not a number is an error} -body {
    abers::iq::judge 9.9x 10.0
} -returnCodes error -result {iq twin: ramp current '9.9x' is not a number}

test iq-judge-zero {a DC current of zero gives no ratio} -body {
    abers::iq::judge 10.0 0
} -returnCodes error -result {iq twin: a DC current of 0 nA gives no ratio}

# --- largest current ---------------------------------------------------------------

test iq-peak-first {the larger point first stays in the lead} -body {
    abers::iq::peak [sweep_of up {{0 7.0 0} {0.005 5.0 0}}]
} -result {7.0 0}

test iq-peak-second {the larger point second takes the lead} -body {
    abers::iq::peak [sweep_of up {{0 5.0 0} {0.005 7.0 0}}]
} -result {7.0 0.005}

test iq-peak-tie {a tie keeps the first point} -body {
    abers::iq::peak [sweep_of down {{0.005 7.0 0} {0 7.0 0}}]
} -result {7.0 0.005}

test iq-largest-down {the down sweep at 25 nA over the up at 20 nA, in both orders} -body {
    set up [abers::iq::sweep [case up_hand] up]
    set down [abers::iq::sweep [case down_high] down]
    list [abers::iq::largest [list $up $down]] [abers::iq::largest [list $down $up]]
} -result {{25.0 0.05 down} {25.0 0.05 down}}

test iq-largest-up {the up sweep at 25 nA over the down at 20 nA, in both orders} -body {
    set up [abers::iq::sweep [case up_high] up]
    set down [abers::iq::sweep [case down_hand] down]
    list [abers::iq::largest [list $up $down]] [abers::iq::largest [list $down $up]]
} -result {{25.0 0.05 up} {25.0 0.05 up}}

test iq-largest-tie {a tie keeps the sweep given first} -body {
    set up [abers::iq::sweep [case up_hand] up]
    set down [abers::iq::sweep [case down_hand] down]
    list [abers::iq::largest [list $up $down]] [abers::iq::largest [list $down $up]]
} -result {{20.0 0.05 up} {20.0 0.05 down}}

test iq-largest-none {no sweep is an error} -body {
    abers::iq::largest {}
} -returnCodes error -result {iq: no sweep to take the largest current of}

# --- twin on synthetic ramps -----------------------------------------------------

# The tent of current is 20 nA at 0.05 V, falling 2 nA each 10 mV to either
# side, and linear between points, so the window [0.05, 0.06) holds a mean of
# 19 nA in the sweeps and on the ramp.
test iq-twin-hand {the ramp at the DC current: 19 nA over 0.05 to 0.06 V, each way} -body {
    set result [hand_twin hand]
    list [dict get $result verdict] [dict get $result max] [rounded [dict get $result up]] [rounded [dict get $result down]]
} -result {met {20.0 0.05 up} {19.000 19.000 0.050 0.060 1.0000 met {}} {19.000 19.000 0.050 0.060 1.0000 met {}}}

test iq-twin-inside {a ramp 9.9 % above or 9.9 % below the DC current is met} -body {
    lmap ramp {in_high in_low} {
        set result [hand_twin $ramp]
        list [dict get $result verdict] [format %.4f [dict get $result up ratio]] [format %.4f [dict get $result down ratio]]
    }
} -result {{met 1.0990 1.0990} {met 0.9010 0.9010}}

test iq-twin-past {a ramp 10.1 % above or 10.1 % below the DC current misses} -body {
    lmap ramp {past_high past_low} {
        set result [hand_twin $ramp]
        list [dict get $result verdict] [format %.4f [dict get $result up ratio]] [format %.4f [dict get $result down ratio]]
    }
} -result {{MISS 1.1010 1.1010} {MISS 0.8990 0.8990}}

test iq-twin-factor-2 {a ramp at twice or half the DC current misses} -body {
    lmap ramp {double half} {
        set result [hand_twin $ramp]
        list [dict get $result verdict] [dict get $result up verdict] [dict get $result down verdict]
    }
} -result {{MISS MISS MISS} {MISS MISS MISS}}

test iq-twin-edge-tie {both RSTN edges in the peak window: the lower of two as near is compared} -body {
    set result [hand_twin edge]
    list [rounded [dict get $result up]] [rounded [dict get $result down]]
} -result {{19.000 19.000 0.040 0.050 1.0000 met {holds an RSTN edge on the ramp}} {19.000 19.000 0.040 0.050 1.0000 met {holds an RSTN edge on the ramp}}}

test iq-twin-edge-below {edges in the peak window and the one below: the window above is compared} -body {
    rounded [dict get [hand_twin edge_below] up]
} -result {17.000 17.000 0.060 0.070 1.0000 met {holds an RSTN edge on the ramp}}

test iq-twin-edge-above {edges in the peak window and the one above: the window below is compared} -body {
    rounded [dict get [hand_twin edge_above] down]
} -result {19.000 19.000 0.040 0.050 1.0000 met {holds an RSTN edge on the ramp}}

# RSTN is high on the ramp over 0.04 to 0.07 V, low in the sweeps: windows 3
# and 7 hold edges, 4 to 6 differ in state, and 2 and 8 are as near to 5.
test iq-twin-state {a window where ramp and sweep find RSTN in other states is left out} -body {
    rounded [dict get [hand_twin state] up]
} -result {15.000 15.000 0.020 0.030 1.0000 met {finds RSTN high on the ramp but low in the DC sweep}}

test iq-twin-none-kept {a ramp with RSTN high from 1 mV on leaves no window, an error} -body {
    hand_twin high
} -returnCodes error -result {iq twin up: no window is kept (each holds an RSTN edge, finds RSTN in another state on the ramp than in the sweep, or is reached by one of them only)}

test iq-twin-meet-inside {a down sweep that starts 0.98 % off the up sweep's end is accepted} -body {
    dict get [hand_twin hand up_hand down_near] verdict
} -result met

test iq-twin-meet-past {a down sweep that starts 1.02 % off the up sweep's end is an error} -body {
    hand_twin hand up_hand down_apart
} -returnCodes error -result {tests/cases/por/iq_down_apart.txt starts at 10.102 nA where tests/cases/por/iq_up_hand.txt ends at 10.000 nA, so the down sweep found another state at the top}

# --- report ------------------------------------------------------------------------

test iq-report-met {the report of the hand ramp, with its figures} -body {
    abers::iq::report [hand_twin hand]
} -result {iq twin up: ramp 19.000 nA, DC 19.000 nA over 0.050 to 0.060 V, ratio 1.0000, met
iq twin down: ramp 19.000 nA, DC 19.000 nA over 0.050 to 0.060 V, ratio 1.0000, met
iq_twin_up_ramp_na = 19
iq_twin_up_dc_na = 19
iq_twin_up_v = 0.0550
iq_twin_up_ratio = 1
iq_twin_down_ramp_na = 19
iq_twin_down_dc_na = 19
iq_twin_down_v = 0.0550
iq_twin_down_ratio = 1
iq_twin_met = 1}

test iq-report-miss {the line of a miss says twin MISS, and the met figure is 0} -body {
    set lines [split [abers::iq::report [hand_twin past_high]] \n]
    list [lindex $lines 0] [lindex $lines end]
} -result {{iq twin up: ramp 20.919 nA, DC 19.000 nA over 0.050 to 0.060 V, ratio 1.1010, twin MISS} {iq_twin_met = 0}}

test iq-report-moved {a moved window is named with its reason} -body {
    lindex [split [abers::iq::report [hand_twin edge]] \n] 0
} -result {iq twin up: the window of the DC peak (20.000 nA at 0.050 V) holds an RSTN edge on the ramp, so 0.040 to 0.050 V is compared}

test iq-report-figures {the figures of the report are figure lines, each once} -body {
    dict keys [figures [abers::iq::report [hand_twin hand]] 0]
} -result {iq_twin_up_ramp_na iq_twin_up_dc_na iq_twin_up_v iq_twin_up_ratio iq_twin_down_ramp_na iq_twin_down_dc_na iq_twin_down_v iq_twin_down_ratio iq_twin_met}

# --- faulty files ------------------------------------------------------------------

test iq-ramp-garbled {a garbled number in the ramp is an error} -body {
    hand_twin garbled
} -returnCodes error -result {tests/cases/por/iq_ramp_garbled.txt line 6: '-1.06x0e-08' is not a number}

test iq-ramp-cut {a ramp row with fewer columns is an error} -body {
    hand_twin cut
} -returnCodes error -result {tests/cases/por/iq_ramp_cut.txt line 203: 3 columns, not 4}

test iq-ramp-no-column {a ramp without i(vdd) is an error} -body {
    hand_twin nocolumn
} -returnCodes error -result {tests/cases/por/iq_ramp_nocolumn.txt line 2: no column i(vdd)}

test iq-ramp-back {time that steps back is an error} -body {
    hand_twin back
} -returnCodes error -result {tests/cases/por/iq_ramp_back.txt line 7: time 2e-5 does not rise}

test iq-ramp-single {a ramp of one row is an error} -body {
    hand_twin single
} -returnCodes error -result {tests/cases/por/iq_ramp_single.txt: fewer than two rows}

test iq-ramp-missing {a missing ramp is an error} -body {
    hand_twin absent
} -returnCodes error -result {no file tests/cases/por/iq_ramp_absent.txt}

test iq-sweep-garbled {a garbled number in a sweep is an error} -body {
    hand_twin hand up_garbled
} -returnCodes error -result {tests/cases/por/iq_up_garbled.txt line 5: '-1.2x00e-08' is not a number}

test iq-sweep-step {a step of 5.01 mV is an error} -body {
    hand_twin hand up_step
} -returnCodes error -result {tests/cases/por/iq_up_step.txt line 5: a step of 5.010 mV, over 5 mV}

test iq-sweep-back {an up sweep that steps down is an error} -body {
    hand_twin hand up_back
} -returnCodes error -result {tests/cases/por/iq_up_back.txt line 5: rail 0.004 V does not rise}

test iq-sweep-offset {an up sweep that starts 1.1 uV above 0 V is an error} -body {
    hand_twin hand up_offset
} -returnCodes error -result {tests/cases/por/iq_up_offset.txt: the up sweep starts at 1.1e-6 V, not 0 V}

test iq-sweep-wrong-way {the up sweep read as a down sweep is an error} -body {
    abers::iq::sweep [case up_hand] down
} -returnCodes error -result {tests/cases/por/iq_up_hand.txt line 4: rail 0.005 V does not fall}

test iq-sweep-header {a sweep whose header starts with time is an error} -body {
    hand_twin hand up_hand down_time
} -returnCodes error -result {tests/cases/por/iq_down_time.txt line 2: header does not start with v-sweep}

test iq-sweep-missing {a missing sweep is an error} -body {
    hand_twin hand up_hand down_absent
} -returnCodes error -result {no file tests/cases/por/iq_down_absent.txt}

# --- the script, as a post ---------------------------------------------------------

test iq-post-met {the script prints the report and exits 0} -body {
    lassign [post [run_folder post_met hand up_hand down_hand]] code out err
    list $code [dict get [figures $out 0] iq_twin_met] [string match "*twin MISS*" $out] $err
} -result {0 1 0 {}}

test iq-post-miss {a miss prints twin MISS and iq_twin_met = 0, and exits 0 for signoff to judge} -body {
    lassign [post [run_folder post_miss past_high up_hand down_hand]] code out err
    list $code [dict get [figures $out 0] iq_twin_met] [string match "*twin MISS*" $out] $err
} -result {0 0 1 {}}

test iq-post-missing {a folder without the files exits 1 with an abers error} -body {
    set dir [file join $tmp post_empty]
    file mkdir $dir
    lassign [post $dir] code out err
    list $code $out $err
} -result [list 1 {} "abers: no file [abers::relative [file join $tmp post_empty iq_ramp.txt]]"]

test iq-post-usage {the script without a folder exits 1} -body {
    post
} -result {1 {} {usage: tclsh tcl/abers/iq.tcl RUN_FOLDER}}

# --- real output -------------------------------------------------------------------

# Fixtures of the schematic at tt (fixtures/por/iq_README.md).
set fixture_up [root tests fixtures por iq_up-sch-tt.txt]
set fixture_down [root tests fixtures por iq_down-sch-tt.txt]
set fixture_ramp [root tests fixtures por iq_ramp-sch-tt.txt]

test iq-fixture-twin {the real ramp agrees with the real sweeps within 0.1 %, next to the edge} -body {
    set result [abers::iq::twin $fixture_ramp $fixture_up $fixture_down]
    set up [dict get $result up]
    set down [dict get $result down]
    list [dict get $result verdict] \
        [format %.3f [dict get $up low_v]] [dict get $up why] [expr {abs([dict get $up ratio] - 1) < 1e-3}] \
        [format %.3f [dict get $down low_v]] [dict get $down why] [expr {abs([dict get $down ratio] - 1) < 1e-3}]
} -result {met 0.980 {holds an RSTN edge on the ramp and in the DC sweep} 1 2.990 {is not reached by the ramp} 1}

test iq-fixture-largest {the largest current of the real sweeps is the one the deck printed} -body {
    set printed [figures [slurp [root tests fixtures por iq-sch-tt.stdout.txt]] 0]
    lassign [abers::iq::largest [list [abers::iq::sweep $fixture_up up] [abers::iq::sweep $fixture_down down]]] na rail direction
    list [format %.6e $na] [format %.6e [dict get $printed iq_max_na]] \
        [format %.4f $rail] [format %.4f [dict get $printed iq_max_v]] \
        [expr {$direction eq "up" ? 1 : -1}] [expr {int([dict get $printed iq_max_sweep])}]
} -result {3.080262e+01 3.080262e+01 0.9950 0.9950 1 1}

test iq-fixture-steps {the real sweeps hold 601 points, 0 to 3 V} -body {
    lmap {path direction} [list $fixture_up up $fixture_down down] {
        set points [dict get [abers::iq::sweep $path $direction] points]
        list [llength $points] [format %.3f [lindex $points 0 0]] [format %.3f [lindex $points end 0]]
    }
} -result {{601 0.000 3.000} {601 3.000 0.000}}

# --- decks ---------------------------------------------------------------------------

test iq-decks-same-sweeps {the ramp deck repeats the sweeps of iq line for line} -body {
    lmap deck {iq.sp iq_ramp.sp} {
        lsearch -all -inline -regexp [split [slurp [root benches $deck]] \n] {^(dc |wrdata iq_(up|down))}
    }
} -match exact -result [lrepeat 2 {{dc VDD 0 $&vdd_top 5m} {wrdata iq_up.txt v(vdd) i(vdd) v(rstn)} {dc VDD $&vdd_top 0 -5m} {wrdata iq_down.txt v(vdd) i(vdd) v(rstn)}}]

# Run the deck's choice of the larger sweep on given peaks
proc choose {name up_na down_na} {
    set text [slurp [root benches iq.sp]]
    set start [string first "* Keep the larger sweep" $text]
    set end [string first ".endc" $text]
    if {$start < 0 || $end < 0} {
        return -code error "benches/iq.sp has no choice of the larger sweep"
    }
    set deck [join [list "* iq choice" "R1 a 0 1k" "V1 a 0 1" ".control" "setplot const" \
        "let up_peak_na = $up_na" "let up_peak_v = 1.0" "op" \
        "let iq_down_max_na = $down_na" "let iq_down_max_v = 3.0" \
        [string range $text $start $end-1] ".endc" ".end"] \n]
    set found [figures [lindex [ngspice_run $name $deck] 1] 0]
    lmap name {iq_max_na iq_max_v iq_max_sweep} {format %g [dict get $found $name]}
}

test iq-deck-choice {the deck keeps the larger sweep in both orders, and the up sweep on a tie} -body {
    list [choose choice_down 20 25] [choose choice_up 25 20] [choose choice_tie 20 20]
} -result {{25 3 -1} {25 1 1} {20 1 1}}

# --- hand sum and fault, with ngspice on the committed cell -------------------------

# The devices of por that touch the rail: PMOS with their source on vdd, and
# caps and MOS whose gate alone is on vdd (the fall reset's xmfp, xmfn and
# xmfk), which draw no DC current from it. Any other device there stops the
# test.
proc rail_devices {} {
    set pmos {}
    foreach line [split [slurp [root cells por.spice]] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![string match x* [lindex $words 0]]} {
            continue
        }
        set nets [lsearch -all -inline -not -regexp [lrange $words 1 end] {=}]
        set cell [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        if {"vdd" ni $nets || $cell eq "cap_cmim"} {
            continue
        }
        if {$cell in {sg13_hv_nmos sg13_hv_pmos} && [lsearch -all -exact $nets vdd] eq {1}} {
            continue
        }
        if {$cell ne "sg13_hv_pmos" || [lindex $nets 2] ne "vdd" || [lindex $nets 0] eq "vdd"} {
            return -code error "[lindex $words 0] ($cell [join $nets]) touches vdd but is no PMOS with its source there"
        }
        lappend pmos [lindex $words 0]
    }
    return $pmos
}

# Run benches/iq.sp once on the committed cell; returns {folder stdout}
proc live_sweeps {} {
    global live
    if {![info exists live]} {
        set live [ngspice_run sweeps "[header {iq on the committed cell}]\n[slurp [root benches iq.sp]]"]
    }
    return $live
}

test iq-live-largest {the largest current that the deck prints is the one its files give} -body {
    lassign [live_sweeps] dir out
    set printed [figures $out 0]
    lassign [abers::iq::largest [list [abers::iq::sweep [file join $dir iq_up.txt] up] \
        [abers::iq::sweep [file join $dir iq_down.txt] down]]] na rail direction
    puts [format "iq.test: iq_max_na = %.4f at %.3f V on the %s sweep" $na $rail $direction]
    list [expr {abs($na / [dict get $printed iq_max_na] - 1) < 1e-6}] \
        [expr {abs($rail - [dict get $printed iq_max_v]) < 1e-9}] \
        [expr {($direction eq "up" ? 1 : -1) == int([dict get $printed iq_max_sweep])}]
} -result {1 1 1}

test iq-hand-sum {at 3.0 V on the up sweep the rail current is the sum of the PMOS drain currents, within 2 %} -body {
    set top [lindex [dict get [abers::iq::sweep [file join [lindex [live_sweeps] 0] iq_up.txt] up] points] end]
    lassign $top rail rail_na

    # Read the drain currents in an operating point at 3.0 V
    set devices [rail_devices]
    set lines [list [header "iq hand sum"] "XDUT vdd 0 rstn por" "VDD vdd 0 3.0" ".control" "set num_threads=1" "op"]
    foreach device $devices {
        lappend lines "print @n.xdut.$device.nsg13_hv_pmos\[ids\]"
    }
    lappend lines ".endc" ".end"
    set out [lindex [ngspice_run hand [join $lines \n]] 1]
    set sum_na 0.0
    foreach device $devices {
        if {![regexp -line "^@n\\.xdut\\.$device\\.nsg13_hv_pmos\\\[ids\\\] = (\\S+)\$" $out -> ids]} {
            return -code error "no drain current of $device in the output"
        }
        set sum_na [expr {$sum_na + 1e9 * abs($ids)}]
    }
    puts [format "iq.test: %.4f nA at %.3f V on the up sweep, %.4f nA from %s" $rail_na $rail $sum_na [join $devices {, }]]
    list [format %.3f $rail] [expr {abs($rail_na / $sum_na - 1) <= 0.02}]
} -result {3.000 1}

# Run the ramp deck, patched or not, on a copy; returns the twin's report
proc ramp_report {name {patch ""}} {
    global tmp
    set tree [file join $tmp $name-tree]
    file mkdir [file join $tree benches]
    file copy -force [root benches iq_ramp.sp] [file join $tree benches]
    if {$patch ne ""} {
        set here [pwd]
        cd $tree
        set failed [catch {exec patch -p1 --batch --forward -i $patch 2>@1} out]
        cd $here
        if {$failed} {
            return -code error "patch failed: $out"
        }
    }
    set deck "[header "iq_ramp on the committed cell"]\n[slurp [file join $tree benches iq_ramp.sp]]"
    lassign [ngspice_run $name $deck] dir
    abers::iq::report [abers::iq::folder $dir]
}

test iq-fault-clean {the clean ramp deck at tt is met} -body {
    set report [ramp_report ramp_clean]
    puts "iq.test: [join [lrange [split $report \n] 0 3] "\niq.test: "]"
    list [string match "*twin MISS*" $report] [dict get [figures $report 0] iq_twin_met]
} -result {0 1}

test iq-fault-rail-cap {10 pF on the rail and a 1 ms ramp make the twin report twin MISS} -body {
    set report [ramp_report ramp_cap [root tests faults iq_rail_cap.patch]]
    puts "iq.test: [join [lrange [split $report \n] 0 3] "\niq.test: "]"
    set found [figures $report 0]
    list [string match "*twin MISS*" $report] [dict get $found iq_twin_met] \
        [expr {[dict get $found iq_twin_up_ratio] > 1.1}] [expr {[dict get $found iq_twin_down_ratio] < 0.9}]
} -result {1 0 1 1}

file delete -force $tmp
cleanupTests
