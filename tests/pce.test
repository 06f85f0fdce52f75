# pce.test: the PCE driver, the worst corner, the study and the P_rcv twin

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require abers
package require abers::testkit
namespace import ::abers::testkit::*

set tmp [scratch pce]

# Plan of one curve at 953 MHz into 10 kOhm, with the keys given over it
proc plan {args} {
    set plan [dict create freq 953e6 r_load 10e3 step_div 100 window 30 cap 600 tol 0.005 \
        cycles 0 lane 0 bis_kind 0 bis_target 0 bis_tol 0 bis_start 0 bis_ratio 0 bis_power 0 bis_width 0 bis_tries 0 bis_n 0 \
        grid_n 0 grid_lo 0 grid_hi 0 vdc_per_va 1]
    return [dict merge $plan $args]
}

# Run benches/pce.inc on the fake rect of tests/cases; returns the output
# params sets the .param lines of the fake rect.
proc drive {name plan params {extra {}}} {
    global tmp
    set dir [file join $tmp $name]
    file mkdir $dir
    set lines [list "* $name: benches/pce.inc on tests/cases/fake_rect.spice" \
        [slurp [root tests cases fake_rect.spice]] \
        "XDUT rfp rfn vdd vmid 0 rect" \
        [abers::sim::inline ".include \$ROOT/benches/start_s3.inc" $name] {*}$extra \
        ".param [join [lmap {k v} $params {set _ "$k=$v"}]]" \
        ".control" "setplot const"]
    dict for {key value} $plan {
        if {$key eq "vdc_per_va"} {
            lappend lines "let plan_vdc_per_va = $value"
        } else {
            lappend lines "compose plan_$key values $value"
        }
    }
    lappend lines ".endc" \
        [abers::sim::inline ".include \$ROOT/benches/pce.inc" $name] ".end"
    spit [file join $dir deck.sp] [join $lines \n]\n
    puts "pce.test: ngspice on $name"
    set here [pwd]
    cd $dir
    set failed [catch {exec timeout 120 ngspice -b deck.sp 2>@1} out]
    cd $here
    if {$failed} {
        return -code error "ngspice on $name failed: $out"
    }
    set bad [abers::spice::errors $out]
    if {$bad ne ""} {
        return -code error "ngspice on $name: $bad"
    }
    return $out
}

# Peak and bisection figures of curve 0
proc peak {out} {
    dict get [abers::study::points $out drive] curves 0 peak
}

# Settled flags of the points
proc settled {out} {
    lmap p [dict get [abers::study::points $out drive] points] {dict get $p settled}
}

# --- settling: one window of exactly one time constant -----------------------
# The fake output starts at V0 and settles to 1 V with tau = R_L C = 30 periods,
# the window, so both ratios of changes are e^-1 and the rule's extrapolation
# is exact. The error left after window 4 is (V0 - 1) e^-3 (1 - e^-1) over
# 1 plus that, 0.45 % for V0 = 1.143633 and 0.55 % for V0 = 1.175728; the cap
# of 120 periods allows exactly four windows.

set tau_c [expr {30 / 953e6 / 10e3}]

test pce-settle-inside {0.45 % left after four windows: the point settles} -body {
    set out [drive settle_in [plan cap 120 grid_n 1 grid_lo 1 grid_hi 1 vdc_per_va 1.143633] \
        [list fake_c $tau_c]]
    settled $out
} -result 1

test pce-settle-past {0.55 % left after four windows: the point fails at the cap} -body {
    set out [drive settle_past [plan cap 120 grid_n 1 grid_lo 1 grid_hi 1 vdc_per_va 1.175728] \
        [list fake_c $tau_c]]
    settled $out
} -result 0

test pce-settle-three {three windows give one ratio only: 0.45 % left after three does not settle at a cap of 90 periods} -body {
    set out [drive settle_three [plan cap 90 grid_n 1 grid_lo 1 grid_hi 1 vdc_per_va 1.052840] \
        [list fake_c $tau_c]]
    settled $out
} -result 0

test pce-settle-value {a settled point reads the window mean, within 0.5 % of 1 V} -body {
    set out [drive settle_value [plan cap 600 grid_n 1 grid_lo 1 grid_hi 1 vdc_per_va 1.3] \
        [list fake_c $tau_c]]
    set point [lindex [dict get [abers::study::points $out drive] points] 0]
    list [dict get $point settled] [expr {abs([dict get $point vdc] - 1.0) < 0.005}] \
        [expr {abs([dict get $point prcv] - 1e-3) < 1e-9}]
} -result {1 1 1}

# --- settling: a fast step followed by a slow tail -----------------------------
# The output starts 28 % high and falls with tau = 10 periods, a third of the
# window, while a slow part of 2.2 % (fake_bs 0.04 of X3, which starts at
# 2.5/6 of 1.3 V) decays with tau = 300 periods (1 MOhm and 0.3148 pF). The
# first ratio of changes is about 0.07 and the next about 0.29, so three
# windows alone extrapolate under 0.1 % left while 1.6 % is left. The rule
# takes the second ratio plus twice its rise, which reads several per cent
# left, and runs on until the slow tail's remainder is under 0.5 %.

set tau_fast [expr {10 / 953e6 / 10e3}]
set tau_cs3 [expr {300 / 953e6 / 1e6}]

# Replay the rule of three windows and one ratio on a series of window means
proc one_ratio {values tol} {
    for {set k 2} {$k < [llength $values]} {incr k} {
        lassign [lrange $values [expr {$k - 2}] $k] a b c
        set d1 [expr {$b - $a}]
        set d2 [expr {$c - $b}]
        if {$d1 != 0} {
            set r [expr {$d2 / $d1}]
            if {$r > 0 && $r < 1 && abs($d2) * $r / (1 - $r) < $tol * abs($c)} {
                return [expr {$k + 1}]
            }
        }
    }
    return 0
}

test pce-settle-step-trap {the series is a trap: one ratio over three windows would accept window 3 with over 1 % left} -body {
    set out [drive settle_step [plan cap 900 grid_n 1 grid_lo 1 grid_hi 1 vdc_per_va 1.3] \
        [list fake_c $tau_fast fake_bs 0.04 fake_cs3 $tau_cs3]]
    set point [lindex [dict get [abers::study::points $out drive] points] 0]
    set vdcs [lmap w [dict get $point windows] {lindex $w 0}]
    set k [one_ratio $vdcs 0.005]
    list $k [expr {[lindex $vdcs [expr {$k - 1}]] - 1.0 > 0.01}]
} -result {3 1}

test pce-settle-step {a fast step followed by a slow tail does not settle inside the step, and settles within 0.5 % of 1 V} -body {
    set out [drive settle_step [plan cap 900 grid_n 1 grid_lo 1 grid_hi 1 vdc_per_va 1.3] \
        [list fake_c $tau_fast fake_bs 0.04 fake_cs3 $tau_cs3]]
    set point [lindex [dict get [abers::study::points $out drive] points] 0]
    list [dict get $point settled] [expr {[dict get $point periods] > 300}] \
        [expr {abs([dict get $point vdc] - 1.0) < 0.005}]
} -result {1 1 1}

# --- the window: whole RF periods -----------------------------------------------

test pce-window-half {a window of 29.5 periods fails its point, with the reason, and the reader refuses its window line} -body {
    set out [drive window_half [plan window 29.5 grid_n 1 grid_lo 1 grid_hi 1 vdc_per_va 1] \
        [list fake_c $tau_c]]
    regexp -line {^point 0 .* settled (\S+)$} $out -> flag
    list $flag [regexp {a window of 29.5 periods is not a whole number of RF periods, so no figure} $out] \
        [catch {abers::study::points $out drive}]
} -result {0 1 1}

test pce-window-whole {a window of 30 periods passes the check} -body {
    set out [drive window_whole [plan window 30 grid_n 1 grid_lo 1 grid_hi 1 vdc_per_va 1] \
        [list fake_c $tau_c]]
    list [settled $out] [regexp {not a whole number} $out]
} -result {1 0}

# --- settling over a slow cycle -----------------------------------------------
# The fake's P_rcv and output swing by fake_m = 5 % over a cycle of 40 periods
# around P_rcv = va^2/1 kOhm = 1 mW; the output settles within 3 periods
# (R_L C). A window of 30 periods holds three quarters of a cycle, so its mean
# moves by up to 2 % from window to window, four times the tolerance. Three
# windows of exactly one cycle each read 1 mW within 0.1 %.

set quick [expr {3 / 953e6 / 10e3}]

# Cycle line of a run: its length and window, or {} when none was found
proc cycle {out} {
    if {![regexp {cycle of (\S+) periods: windows of (\S+) periods} $out -> length window]} {
        return {}
    }
    list $length $window
}

test pce-cycle-found {a cycle of 40 periods is found, and windows of one cycle read its mean} -body {
    set out [drive cycle_found [plan cycles 1 grid_n 1 grid_lo 1 grid_hi 1 vdc_per_va 1] \
        [list fake_c $quick fake_m 0.05 fake_cyc 40]]
    lassign [cycle $out] length window
    set point [lindex [dict get [abers::study::points $out drive] points] 0]
    list [expr {abs($length - 40) <= 1}] $window [dict get $point settled] \
        [expr {abs([dict get $point prcv] / 1e-3 - 1) < 0.001}]
} -result {1 40 1 1}

test pce-cycle-short {a cycle of 12 periods gives windows of three cycles, 36 periods (30/12 rounded)} -body {
    set out [drive cycle_short [plan cycles 1 grid_n 1 grid_lo 1 grid_hi 1 vdc_per_va 1] \
        [list fake_c $quick fake_m 0.05 fake_cyc 12]]
    lassign [cycle $out] length window
    set point [lindex [dict get [abers::study::points $out drive] points] 0]
    list [expr {abs($length - 12) <= 0.5}] $window [dict get $point settled] \
        [expr {abs([dict get $point prcv] / 1e-3 - 1) < 0.001}]
} -result {1 36 1 1}

test pce-cycle-constant {a constant series finds no cycle and settles in three windows} -body {
    set out [drive cycle_constant [plan cycles 1 grid_n 1 grid_lo 1 grid_hi 1 vdc_per_va 1] \
        [list fake_c $quick]]
    set point [lindex [dict get [abers::study::points $out drive] points] 0]
    list [cycle $out] [dict get $point settled] [dict get $point periods] \
        [expr {abs([dict get $point prcv] / 1e-3 - 1) < 1e-6}]
} -result {{} 1 90 1}

test pce-cycle-off {without the cycle rule, windows of 30 periods read the cycle as noise} -body {
    set out [drive cycle_off [plan cycles 0 grid_n 1 grid_lo 1 grid_hi 1 vdc_per_va 1] \
        [list fake_c $quick fake_m 0.05 fake_cyc 40]]
    set point [lindex [dict get [abers::study::points $out drive] points] 0]
    list [cycle $out] [dict get $point settled] [dict get $point periods]
} -result {{} 0 600}

# --- lanes: a second block with its own sources ------------------------------
# Curve 0 drives rect, whose sources see 1 kOhm; curve 1 drives the rect_sb of
# benches/lane_sb.inc, whose sources see 2 kOhm. At va = 1 V the two read
# P_rcv = 1 mW and 0.5 mW.

test pce-lane {each curve reads P_rcv from the block of its own lane} -body {
    set lane [abers::sim::inline ".include \$ROOT/benches/lane_sb.inc" lane]
    set out [drive lane [plan freq {953e6 953e6} r_load {10e3 10e3} step_div {100 100} window {30 30} \
        cap {600 600} tol {0.005 0.005} cycles {0 0} lane {0 1} bis_kind {0 0} bis_target {0 0} \
        bis_tol {0 0} bis_start {0 0} bis_ratio {0 0} bis_power {0 0} bis_width {0 0} bis_tries {0 0} bis_n {0 0} \
        grid_n {1 1} grid_lo {1 1} grid_hi {1 1}] [list fake_c $quick] [list $lane]]
    lmap p [dict get [abers::study::points $out drive] points] {
        format %.4f [expr {[dict get $p prcv] * 1e3}]
    }
} -result {1.0000 0.5000}

test pce-lane-both {a curve of lane 2 drives both blocks at once: 1 mW beside 0.5 mW in one point} -body {
    set lane [abers::sim::inline ".include \$ROOT/benches/lane_sb.inc" lane]
    set out [drive lane_both [plan lane 2 grid_n 1 grid_lo 1 grid_hi 1] [list fake_c $quick] [list $lane]]
    set points [dict get [abers::study::points $out drive] points]
    if {![regexp -line {^point_b 0 vdc \S+ prcv (\S+) dbm} $out -> prcv_b]} {
        error "no point_b line"
    }
    list [llength $points] [format %.4f [expr {[dict get [lindex $points 0] prcv] * 1e3}]] \
        [format %.4f [expr {$prcv_b * 1e3}]]
} -result {1 1.0000 0.5000}

# --- peak: a parabola in dBm ------------------------------------------------
# PCE = 50 - 0.5 (x - 2)^2 with x in dBm; the grid 0.5 V to 2 V spans
# -6.02 dBm to +6.02 dBm, so the fit of three points of the parabola gives 50 %
# at 2 dBm.

set fast [expr {6 / 953e6 / 10e3}]

test pce-peak-hand {the peak of an exact parabola is its vertex, 50 % at 2 dBm} -body {
    set out [drive peak_hand [plan grid_n 6 grid_lo 0.5 grid_hi 2] \
        [list fake_p0 50 fake_k 0.5 fake_x0 2 fake_c $fast]]
    set p [peak $out]
    list [dict get $p peak_ok] [expr {abs([dict get $p peak_pct] - 50) < 0.05}] \
        [expr {abs([dict get $p peak_dbm] - 2) < 0.05}]
} -result {1 1 1}

test pce-peak-descending {a grid that runs down gives the same peak} -body {
    set out [drive peak_down [plan grid_n 6 grid_lo 2 grid_hi 0.5 vdc_per_va 2] \
        [list fake_p0 50 fake_k 0.5 fake_x0 2 fake_c $fast]]
    set p [peak $out]
    list [dict get $p peak_ok] [expr {abs([dict get $p peak_pct] - 50) < 0.05}]
} -result {1 1}

test pce-peak-end {a peak past the grid's end gives no figure} -body {
    set out [drive peak_end [plan grid_n 6 grid_lo 0.5 grid_hi 2] \
        [list fake_p0 50 fake_k 0.1 fake_x0 9 fake_c $fast]]
    list [dict get [peak $out] peak_ok] [regexp {the best grid point is at an end of the grid} $out]
} -result {0 1}

test pce-peak-start {a peak before the grid's start gives no figure} -body {
    set out [drive peak_start [plan grid_n 6 grid_lo 0.5 grid_hi 2] \
        [list fake_p0 50 fake_k 0.1 fake_x0 -9 fake_c $fast]]
    dict get [peak $out] peak_ok
} -result 0

# --- bisection -------------------------------------------------------------
# With PCE = 10 % and r_in = 1 kOhm, VDC = va into 10 kOhm and P_rcv = va^2/1 kOhm:
# VDC = 0.6 V at 0.36 mW, and P_rcv = -5 dBm at VDC = 0.5623 V.

test pce-bisect-vdc {VDC = 0.6 V is found within 1 %, at P_rcv 0.36 mW} -body {
    set out [drive bisect_vdc [plan bis_kind 2 bis_target 0.6 bis_tol 0.01 bis_start 0.5 \
        bis_ratio 1.08 bis_tries 6 bis_n 6] [list fake_c $fast]]
    set p [peak $out]
    list [dict get $p bis_ok] [expr {abs([dict get $p bis_vdc] / 0.6 - 1) < 0.01}] \
        [expr {abs([dict get $p bis_dbm] - 10 * log10(0.36)) < 0.1}]
} -result {1 1 1}

test pce-bisect-dbm {P_rcv = -5 dBm is found within 0.05 dB, at VDC 0.5623 V} -body {
    set out [drive bisect_dbm [plan bis_kind 1 bis_target -5 bis_tol 0.05 bis_start 0.7 \
        bis_ratio 1.08 bis_tries 6 bis_n 5] [list fake_c $fast]]
    set p [peak $out]
    list [dict get $p bis_ok] [expr {abs([dict get $p bis_dbm] + 5) <= 0.05}] \
        [expr {abs([dict get $p bis_vdc] / 0.56234 - 1) < 0.01}]
} -result {1 1 1}

test pce-bisect-no-bracket {a target not bracketed within the tries gives no figure} -body {
    set out [drive bisect_none [plan bis_kind 2 bis_target 0.6 bis_tol 0.01 bis_start 0.3 \
        bis_ratio 1.08 bis_tries 3 bis_n 6] [list fake_c $fast]]
    list [dict get [peak $out] bis_ok] [regexp {the target is not bracketed in 3 points} $out]
} -result {0 1}

test pce-bisect-short {too few steps to meet the tolerance give no figure} -body {
    set out [drive bisect_short [plan bis_kind 2 bis_target 0.6 bis_tol 0.001 bis_start 0.5 \
        bis_ratio 1.08 bis_tries 6 bis_n 1] [list fake_c $fast]]
    list [dict get [peak $out] bis_ok] [regexp {misses the target by} $out]
} -result {0 1}

# --- aimed bracket search ------------------------------------------------------
# VDC = va on the fake, so VDC ~ va^k with k = 1, while the plan's prior is 8.
# From 0.5 V the first aim, 0.5 (0.6/0.5)^(1/8) 1.005 = 0.5141 V, stays under the
# target; the two points then give k = 1, whose aim 0.6030 V lies over it, and
# the next aim back, 0.5970 V, closes a bracket of 1.010, inside the width of
# 1.015. Steps of 6 % from 0.5 V need five points for the same bracket.

# Phase-1 amplitudes of a run, rounded to 0.1 mV
proc bracket {out} {
    set points [dict get [abers::study::points $out drive] points]
    lmap p [lsearch -all -inline -index 3 $points 1] {format %.4f [dict get $p va]}
}

test pce-aim-hand {three aimed points close the bracket, and VDC = 0.6 V is found within 1 %} -body {
    set out [drive aim_hand [plan bis_kind 2 bis_target 0.6 bis_tol 0.01 bis_start 0.5 \
        bis_ratio 1.005 bis_power 8 bis_width 1.015 bis_tries 6 bis_n 4] [list fake_c $fast]]
    set p [peak $out]
    list [bracket $out] [dict get $p bis_ok] [expr {abs([dict get $p bis_vdc] / 0.6 - 1) < 0.01}]
} -result {{0.5000 0.5141 0.6030 0.5970} 1 1}

test pce-aim-steps {steps of 6 % from the same start need five points} -body {
    set out [drive aim_steps [plan bis_kind 2 bis_target 0.6 bis_tol 0.01 bis_start 0.5 \
        bis_ratio 1.06 bis_tries 6 bis_n 4] [list fake_c $fast]]
    llength [bracket $out]
} -result 5

test pce-aim-none {an aimed search that sees one side only within its tries gives no figure} -body {
    set out [drive aim_none [plan bis_kind 2 bis_target 60 bis_tol 0.01 bis_start 0.5 \
        bis_ratio 1.005 bis_power 8 bis_width 1.015 bis_tries 2 bis_n 4] [list fake_c $fast]]
    list [bracket $out] [dict get [peak $out] bis_ok] [regexp {the target is not bracketed in 2 points} $out]
} -result {{0.5000 0.9142} 0 1}

# --- worst corner ----------------------------------------------------------

test pce-worst-min {under a min bound the least figure is the worst, in either order} -body {
    list [abers::sim::worst {tt ss ff} {tt 73.5 ss 55.2 ff 72.3} {min 30}] \
         [abers::sim::worst {ff ss tt} {tt 73.5 ss 55.2 ff 72.3} {min 30}] \
         [abers::sim::worst {tt ss} {tt 55.2 ss 73.5} {min 30}]
} -result {{ss 55.2} {ss 55.2} {tt 55.2}}

test pce-worst-max {under a max bound the greatest figure is the worst, in either order} -body {
    list [abers::sim::worst {tt ss ff} {tt 30.1 ss 44.0 ff 25.2} {max 100}] \
         [abers::sim::worst {ff tt ss} {tt 30.1 ss 44.0 ff 25.2} {max 100}] \
         [abers::sim::worst {tt ss} {tt 44.0 ss 30.1} {max 100}]
} -result {{ss 44.0} {ss 44.0} {tt 44.0}}

test pce-worst-tie {of equal figures the first corner listed is kept} -body {
    list [abers::sim::worst {tt ss ff} {tt 60 ss 55 ff 55} {min 25}] \
         [abers::sim::worst {tt ff ss} {tt 60 ss 55 ff 55} {min 25}]
} -result {{ss 55} {ff 55}}

test pce-worst-missing {a corner without a figure is an error} -body {
    abers::sim::worst {tt ss ff} {tt 60 ff 55} {min 25}
} -returnCodes error -result {worst: no figure at corner ss}

test pce-worst-garbled {a figure that is not a number is an error} -body {
    abers::sim::worst {tt ss} {tt 60 ss 5x5} {min 25}
} -returnCodes error -result {worst: figure '5x5' at corner ss is not a number}

test pce-worst-limit {a limit with neither or both bounds is an error} -body {
    list [catch {abers::sim::worst {tt} {tt 1} {}} a] $a \
         [catch {abers::sim::worst {tt} {tt 1} {min 1 max 2}}]
} -result {1 {worst: limit '' needs exactly one of min and max} 1}

# --- study output ----------------------------------------------------------

set curve0 "curve 0: freq 9.53E+08 Hz, r_load 10000 Ohm, window 30 periods, cap 600 periods, step T/100"
set windows "window 1 vdc 2.0 prcv 0.001 periods 30\nwindow 2 vdc 2.6 prcv 0.001 periods 30\nwindow 3 vdc 2.7 prcv 0.001 periods 30"
set point0 "$windows\npoint 0 curve 0 phase 4 va 0.5 vdc 2.7 vmid 1.35 prcv 0.001 dbm 0 pce 72.9 periods 90 settled 1"
set point1 "$windows\npoint 1 curve 0 phase 4 va 0.6 vdc 3.3 vmid 1.65 prcv 0.0016 dbm 2.04 pce 68.1 periods 90 settled 0"
set peak0 "curve 0: peak_ok 0 peak_pct 0 peak_dbm 0 bis_ok 0 bis_vdc 0 bis_dbm 0"

test pce-points {curve and point lines are read, with the settled flag} -body {
    set data [abers::study::points [join [list $curve0 $point0 $point1 $peak0] \n] case]
    list [dict get $data curves 0 freq] [dict get $data curves 0 r_load] \
        [lmap p [dict get $data points] {dict get $p settled}] [dict get $data curves 0 peak peak_ok]
} -result {953000000.0 10000.0 {1 0} 0}

test pce-points-garbled {a point line with a garbled number is an error} -body {
    abers::study::points [join [list $curve0 [string map {"pce 72.9" "pce 72.9x"} $point0] $peak0] \n] case
} -returnCodes error -result {case line 5: '72.9x' is not a number}

test pce-points-key {a point line with a key missing is an error} -body {
    abers::study::points [join [list $curve0 [string map {"vmid 1.35 " ""} $point0] $peak0] \n] case
} -returnCodes error -match glob -result {case line 5: point line does not parse: *}

test pce-points-unfinished {a curve without its peak line is a run that did not finish} -body {
    abers::study::points [join [list $curve0 $point0] \n] case
} -returnCodes error -result {case: curve 0 has no peak line, so the run did not finish}

test pce-points-order {a point out of order is an error} -body {
    abers::study::points [join [list $curve0 $point1 $peak0] \n] case
} -returnCodes error -result {case line 5: point 1 out of order}

test pce-points-windows {a point whose windows do not add up to its periods is an error} -body {
    abers::study::points [join [list $curve0 [string map {"periods 90" "periods 120"} $point0] $peak0] \n] case
} -returnCodes error -result {case line 5: point 0 has 3 windows of 90 periods for 120 periods}

test pce-points-window-garbled {a garbled window line is an error} -body {
    abers::study::points [join [list $curve0 "window 1 vdc 2.0 prcv" $point0 $peak0] \n] case
} -returnCodes error -result {case line 2: window line does not parse: 'window 1 vdc 2.0 prcv'}

test pce-points-none {output without a curve line is an error} -body {
    abers::study::points "nothing here\n" case
} -returnCodes error -result {case: no curve line}

# --- a transient from zero ---------------------------------------------------
# PCE per window = 100 VDC^2 / R_L / P_rcv with R_L = 10 kOhm and P_rcv = 1 mW:
# 2.0 V gives 40 %, 2.6 V 67.6 %, 2.69 V 72.36 %, 2.695 V 72.63 %, 2.7 V 72.9 %.

proc cold_point {vdcs} {
    set windows [lmap v $vdcs {list $v 0.001}]
    set final [lindex $vdcs end]
    dict create pce [expr {100.0 * $final * $final / 1e4 / 0.001}] windows $windows
}

test pce-cold-hand {within 0.5 point from the third window on: three windows} -body {
    abers::study::cold_periods [cold_point {2.0 2.6 2.695 2.7}] 1e4 30 0.5
} -result {90 72.9}

test pce-cold-past {a window 0.54 point off keeps the count going} -body {
    # 2.69 V gives 72.361 %, 0.539 point under 72.9 %
    lindex [abers::study::cold_periods [cold_point {2.0 2.695 2.6 2.69 2.7}] 1e4 30 0.5] 0
} -result 150

test pce-cold-inside {a window 0.27 point off counts as settled} -body {
    # 2.695 V gives 72.630 %, 0.270 point under 72.9 %
    lindex [abers::study::cold_periods [cold_point {2.0 2.695 2.7}] 1e4 30 0.5] 0
} -result 60

test pce-cpu {the CPU time is user plus system of the job} -body {
    spit [file join $tmp cpu times.txt] "0m0.01s 0m0.00s\n1m2.50s 0m0.25s\n"
    abers::pool::cpu [file join $tmp cpu]
} -result 62.75

test pce-cpu-garbled {a times file of one line is an error} -body {
    spit [file join $tmp cpu1 times.txt] "1m2.50s 0m0.25s\n"
    abers::pool::cpu [file join $tmp cpu1]
} -returnCodes error -match glob -result {pool: *cpu1/times.txt does not hold the two lines of times}

# --- P_rcv from written waveforms ------------------------------------------
# Each source drives v = A sin(wt) with i = -I sin(wt - phi) into its + terminal,
# so each delivers A I cos(phi) / 2 at the fundamental; two sources of
# A = 0.5 V, I = 2 mA deliver 1 mW in phase and 0.5 mW at phi = 60 degrees.

proc wave {path rows} {
    spit $path "time v(rfp) i(vrfp) v(rfn) i(vrfn)\n[join $rows \n]\n"
}

# Sample n points a period over the given periods; extra adds to each current
proc sine {n {periods 1} {phi 0} {extra {}}} {
    set rows {}
    set w [expr {2 * acos(-1) / 1e-9}]
    for {set k 0} {$k <= $n * $periods} {incr k} {
        set t [expr {$k / double($n) * 1e-9}]
        set s [expr {sin($w * $t)}]
        set c [expr {sin($w * $t - $phi)}]
        set e [expr {$extra eq "" ? 0.0 : [apply [list t $extra] $t]}]
        lappend rows [format "%.9e %.9e %.9e %.9e %.9e" $t [expr {0.5 * $s}] [expr {-2e-3 * $c + $e}] \
            [expr {-0.5 * $s}] [expr {2e-3 * $c - $e}]]
    }
    return $rows
}

test pce-power-hand {two sources of 0.5 V and 2 mA deliver 1 mW at the fundamental over a whole period} -body {
    wave [file join $tmp wave_sine] [sine 400]
    format %.5f [expr {1e3 * [abers::study::fundamental_power [file join $tmp wave_sine] 1e9]}]
} -result 1.00000

test pce-power-phase {a current 60 degrees behind its voltage gives half the power} -body {
    wave [file join $tmp wave_phase] [sine 400 2 [expr {acos(-1) / 3}]]
    format %.5f [expr {1e3 * [abers::study::fundamental_power [file join $tmp wave_phase] 1e9]}]
} -result 0.50000

test pce-power-lead {a current 60 degrees ahead gives the same half, so the sense of the phase cannot flip the sign} -body {
    wave [file join $tmp wave_lead] [sine 400 2 [expr {-acos(-1) / 3}]]
    format %.5f [expr {1e3 * [abers::study::fundamental_power [file join $tmp wave_lead] 1e9]}]
} -result 0.50000

test pce-power-harmonics {a DC and a second harmonic in the current carry no power at the fundamental} -body {
    wave [file join $tmp wave_harm] [sine 400 3 0 {expr {1e-3 + 1e-3 * cos(4 * acos(-1) * $t / 1e-9)}}]
    format %.5f [expr {1e3 * [abers::study::fundamental_power [file join $tmp wave_harm] 1e9]}]
} -result 1.00000

test pce-power-sign {a current out of the + terminal is power taken, so the figure is negative} -body {
    wave [file join $tmp wave_back] [lmap row [sine 400] {
        lassign $row t v1 i1 v2 i2
        list $t $v1 [expr {-$i1}] $v2 [expr {-$i2}]}]
    expr {[abers::study::fundamental_power [file join $tmp wave_back] 1e9] < 0}
} -result 1

test pce-power-half-period {a span of 1.5 periods is refused} -body {
    wave [file join $tmp wave_half] [lrange [sine 400 2] 0 600]
    abers::study::fundamental_power [file join $tmp wave_half] 1e9
} -returnCodes error -match glob -result {*wave_half: the window holds 1.5000 periods, not a whole number}

test pce-power-twin {the twin misses a factor of 2 and the peak of v*i} -body {
    list [abers::sim::twin 1e-3 2e-3 0.02] [abers::sim::twin 1e-3 1.019e-3 0.02] \
         [abers::sim::twin 1e-3 1.021e-3 0.02] [abers::sim::twin 1e-3 0.5e-3 0.02]
} -result {miss met miss miss}

test pce-power-garbled {a garbled number is an error} -body {
    wave [file join $tmp wave_garbled] [list "0 0 0 0 0" "1e-10 0.1 x 0 0"]
    abers::study::fundamental_power [file join $tmp wave_garbled] 1e9
} -returnCodes error -match glob -result {*wave_garbled line 3: 'x' is not a number}

test pce-power-truncated {a row cut short is an error} -body {
    wave [file join $tmp wave_cut] [list "0 0 0 0 0" "1e-10 0.1 0.2 0.3"]
    abers::study::fundamental_power [file join $tmp wave_cut] 1e9
} -returnCodes error -match glob -result {*wave_cut line 3: 4 columns, not 5}

test pce-power-header {a file of other vectors is an error} -body {
    spit [file join $tmp wave_other] "time v(vdd)\n0 1\n1e-9 1\n"
    abers::study::fundamental_power [file join $tmp wave_other] 1e9
} -returnCodes error -match glob -result {*wave_other: header 'time v(vdd)' is not 'time v(rfp) i(vrfp) v(rfn) i(vrfn)'}

test pce-power-one {a single sample gives no power} -body {
    wave [file join $tmp wave_one] [list "0 0 0 0 0"]
    abers::study::fundamental_power [file join $tmp wave_one] 1e9
} -returnCodes error -match glob -result {*wave_one: fewer than two rows}

test pce-power-time {time that does not rise is an error} -body {
    wave [file join $tmp wave_back_time] [list "0 0 0 0 0" "1e-10 0 0 0 0" "1e-10 0 0 0 0"]
    abers::study::fundamental_power [file join $tmp wave_back_time] 1e9
} -returnCodes error -match glob -result {*line 4: time 1e-10 does not rise}

test pce-power-missing {a missing file is an error} -body {
    abers::study::fundamental_power [file join $tmp wave_none] 1e9
} -returnCodes error -match glob -result {no file *wave_none}

test pce-power-freq {a frequency that is not a positive number is an error} -body {
    wave [file join $tmp wave_freq] [sine 400]
    list [catch {abers::study::fundamental_power [file join $tmp wave_freq] 0} msg] $msg
} -match glob -result {1 {*wave_freq: frequency '0' is not a positive number}}

file delete -force $tmp
cleanupTests
