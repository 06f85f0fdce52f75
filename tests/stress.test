# stress.test: the stress twin (tcl/abers/stress.tcl) by hand, on faulty
# waves, and on the schematic's real wrdata output.

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require abers
package require abers::testkit
namespace import ::abers::testkit::*

set tmp [scratch stress]
set pair_text [slurp [root tests cases stress_pair.spice]]
set pair [abers::stress::devices [list $pair_text] pair]
lassign $pair xmn1 xmp1 xmp3
set cell_names {stage_ldcf stage_sb ccap scap rect}
set cells [lmap name $cell_names {slurp [root cells $name.spice]}]
set cell_sources [lmap name $cell_names {string cat cells/$name.spice}]

# Read a case wave
proc case {name} {
    abers::stress::wave [root tests cases stress_wave_$name.txt]
}

# Round the value of a figure for comparison
proc rounded {figure} {
    lassign $figure value device pair
    list [format %.6f $value] $device $pair
}

# |actual / expected - 1| <= tol
proc within {tol expected actual} {
    expr {abs($actual / double($expected) - 1.0) <= $tol}
}
customMatch rel1e6 [list within 1e-6]

# --- flattening ---------------------------------------------------------------

test stress-devices-pair {two levels flatten to the top nets, in netlist order} -body {
    set pair
} -result {{xh1.xmn1 sg13_lv_nmos in mid vss vss} {xh1.xmp1 sg13_lv_pmos mid in vdd vss} {xmp3 sg13_lv_pmos out mid vdd well}}

test stress-devices-inner {a net inside a sub-instance that is no port takes its path} -body {
    lindex [abers::stress::devices [list [string map {"XMP1 B A HI LO" "XMP1 B A HI NW"} $pair_text]] pair] 1
} -result {xh1.xmp1 sg13_lv_pmos mid in vdd xh1.nw}

test stress-devices-flat {the extracted netlist: caps and wiring caps left out, continuations joined} -body {
    abers::stress::devices [list [slurp [root tests cases stress_flat.spice]]] rect
} -result {{xm0 sg13_lv_nmos p2 x6 y6 p2} {xm1 sg13_lv_pmos p2 x5 y5 p1} {xm2 sg13_lv_pmos vdd x6 y6 p2} {xm6 sg13_lv_nmos vss x1 y1 vss}}

test stress-devices-schematic {the schematic gives 24 MOS, four a stage} -body {
    set devices [abers::stress::devices $cells rect $cell_sources]
    list [llength $devices] [lrange $devices 0 3]
} -result {24 {{xs1.xmn1 sg13_lv_nmos x1 y1 vss vss} {xs1.xmn2 sg13_lv_nmos y1 x1 vss vss} {xs1.xmp1 sg13_lv_pmos x1 y1 n2 vss} {xs1.xmp2 sg13_lv_pmos y1 x1 n2 vss}}}

test stress-devices-ports {an instance with one net too few for its subckt is an error} -body {
    abers::stress::devices [list [string map {"XH1 IN MID VSS VDD half" "XH1 IN MID VDD half"} $pair_text]] pair pair.spice
} -returnCodes error -result {pair.spice line 4: xh1 gives 3 nets to half, which has 4 ports}

test stress-devices-unknown {an instance of an unknown subckt is an error} -body {
    abers::stress::devices [list [string map {"VSS VDD half" "VSS VDD halve"} $pair_text]] pair pair.spice
} -returnCodes error -result {pair.spice line 4: xh1 calls 'halve', which is neither a .subckt nor a known kit device}

test stress-devices-three-nets {a MOS with three nets is an error} -body {
    abers::stress::devices [list [string map {"XMN1 A B LO LO" "XMN1 A B LO"} $pair_text]] pair pair.spice
} -returnCodes error -result {pair.spice line 12: xmn1 has 3 nets, not four (d g s b)}

test stress-devices-no-top {a top that no text defines is an error} -body {
    abers::stress::devices [list $pair_text] rect pair.spice
} -returnCodes error -result {no .subckt rect in pair.spice}

test stress-devices-no-mos {a block without MOS is an error} -body {
    abers::stress::devices [list [slurp [root cells ccap.spice]]] ccap cells/ccap.spice
} -returnCodes error -result {no MOS under .subckt ccap in cells/ccap.spice}

test stress-devices-no-ends {a subckt without .ends is an error} -body {
    abers::stress::devices [list [string map {".ends half" ""} $pair_text]] pair pair.spice
} -returnCodes error -result {pair.spice: .subckt half has no .ends}

# --- largest pair ---------------------------------------------------------------

# stress_wave_hand.txt, nets in mid out vdd well at t = 0, 1, 2 ns:
#   0.2 0.5 0.1 1.0 0.0 / -0.3 0.9 0.4 1.2 0.1 / 0.1 0.2 1.0 1.1 -0.2
# xh1.xmn1 (in mid vss vss): d-g |in - mid| = 0.3 1.2 0.1, so 1.2 leads.
# xh1.xmp1 (mid in vdd vss): d-g ties at 1.2 and keeps xmn1; d-s 0.9, d-b 0.9,
# g-s |in - vdd| = 0.8 1.5 1.0, so 1.5 takes the lead; g-b 0.3, s-b 1.2.
# xmp3 (out mid vdd well): d-g 0.8, d-s 0.9, d-b 1.2, g-s 0.9, g-b 0.8,
# s-b |vdd - well| = 1.0 1.1 1.3, so 1.3 stays under 1.5.
test stress-largest-hand {the hand case: 1.5 V on g-s of xh1.xmp1 at 1 ns} -body {
    rounded [abers::stress::largest $pair [case hand]]
} -result {1.500000 xh1.xmp1 g-s}

# stress_wave_order.txt: in = 0.9 V at 0 ns, out = 0.5 V at 1 ns, all else 0.
test stress-largest-first {the larger pair in the first device stays in the lead} -body {
    rounded [abers::stress::largest [list $xmn1 $xmp3] [case order]]
} -result {0.900000 xh1.xmn1 d-g}

test stress-largest-second {the larger pair in the second device takes the lead} -body {
    rounded [abers::stress::largest [list $xmp3 $xmn1] [case order]]
} -result {0.900000 xh1.xmn1 d-g}

# stress_wave_tie.txt: in = 0.7 V at 0 ns, out = 0.7 V at 1 ns, all else 0.
# Each device ties on d-g and d-s (and xmp3 on d-b), so d-g is kept.
test stress-largest-tie {a tie keeps the first device and its first pair} -body {
    list [rounded [abers::stress::largest [list $xmn1 $xmp3] [case tie]]] \
         [rounded [abers::stress::largest [list $xmp3 $xmn1] [case tie]]]
} -result {{0.700000 xh1.xmn1 d-g} {0.700000 xmp3 d-g}}

test stress-largest-missing-node {a device net without a column is an error} -body {
    abers::stress::largest $pair [case missing]
} -returnCodes error -result {tests/cases/stress_wave_missing.txt: net well of xmp3 has no column nd_well}

# --- faulty waves ---------------------------------------------------------------

test stress-wave-garbled {a garbled number is an error} -body {
    case garbled
} -returnCodes error -result {tests/cases/stress_wave_garbled.txt line 3: '9.0000x000e-01' is not a number}

test stress-wave-cut {a last row with fewer columns is an error} -body {
    case cut
} -returnCodes error -result {tests/cases/stress_wave_cut.txt line 4: 4 columns, not 6}

test stress-wave-no-time {a header without time is an error} -body {
    case notime
} -returnCodes error -result {tests/cases/stress_wave_notime.txt line 1: header does not start with time}

test stress-wave-single {a single row is an error} -body {
    case single
} -returnCodes error -result {tests/cases/stress_wave_single.txt: fewer than two rows}

test stress-wave-back {time that steps back is an error} -body {
    case back
} -returnCodes error -result {tests/cases/stress_wave_back.txt line 4: time 5e-10 does not rise}

test stress-wave-absent {a missing file is an error} -body {
    case absent
} -returnCodes error -result {no file tests/cases/stress_wave_absent.txt}

test stress-wave-column {a column that is not nd_<net> is an error} -body {
    set path [spit [file join $tmp bad_column] "time v(in) nd_mid\n0 1 2\n1 1 2\n"]
    abers::stress::wave $path
} -returnCodes error -result "[abers::relative [file join $tmp bad_column]] line 1: column 'v(in)' is not nd_<net>"

# --- forward bias ---------------------------------------------------------------

# In stress_wave_hand.txt, xh1.xmp1 has s-b = vdd = 1.0 1.2 1.1 and d-b =
# mid = 0.5 0.9 0.2; xmp3 has s-b = vdd - well = 1.0 1.1 1.3, which leads,
# and d-b = out - well = 0.1 0.3 1.2.
test stress-forward-source {a source above its body: 1.3 V on s-b of xmp3} -body {
    rounded [abers::stress::forward $pair [case hand]]
} -result {1.300000 xmp3 s-b}

# stress_wave_drain.txt: xh1.xmp1 s-b 0.2 0.3, d-b 0.1 0.3 (a tie, s-b kept);
# xmp3 s-b 0.1 0.3, d-b 0.6 0.4.
test stress-forward-drain {a drain above its body: 0.6 V on d-b of xmp3} -body {
    rounded [abers::stress::forward $pair [case drain]]
} -result {0.600000 xmp3 d-b}

# stress_wave_reverse.txt: xh1.xmp1 s-b -0.4 -0.2, d-b -0.5 -0.6;
# xmp3 s-b -0.7 -0.4, d-b -0.3 -0.3.
test stress-forward-reverse {all junctions reverse: the least negative, -0.2 V} -body {
    rounded [abers::stress::forward $pair [case reverse]]
} -result {-0.200000 xh1.xmp1 s-b}

test stress-forward-no-pmos {a device list without PMOS is an error} -body {
    abers::stress::forward [list $xmn1] [case hand]
} -returnCodes error -result {tests/cases/stress_wave_hand.txt: no PMOS among the devices}

# --- run folder -----------------------------------------------------------------

test stress-twin-files {the largest over the files of a run folder, named by file} -body {
    set dir [file join $tmp run]
    file mkdir $dir
    file copy -force [root tests cases stress_wave_tie.txt] [file join $dir stress_pt10]
    file copy -force [root tests cases stress_wave_hand.txt] [file join $dir stress_pt2]
    set result [abers::stress::twin $dir [list $pair_text] pair]
    list [format %.6f [dict get $result pair]] [dict get $result pair_at] \
         [format %.6f [dict get $result fwd]] [dict get $result fwd_at] [dict get $result files]
} -result {1.500000 {xh1.xmp1 g-s stress_pt2} 1.300000 {xmp3 s-b stress_pt2} 2}

test stress-twin-none {a run folder without stress_pt files is an error} -body {
    set dir [file join $tmp empty]
    file mkdir $dir
    abers::stress::twin $dir [list $pair_text] pair
} -returnCodes error -result "no stress_pt* file in [abers::relative [file join $tmp empty]]"

# --- the schematic's real wave -----------------------------------------------------

# The deck printed max_pair_v = 1.090049 (xs1.xmn1 d-g, x1 y1) and
# max_fwd_v = 0.9319043 (xs1.xmp2 d-b, y1 vss) for this point.
set fixture [abers::stress::wave [root tests fixtures stress_pt8-sch-tt.txt]]
set schematic [abers::stress::devices $cells rect $cell_sources]

test stress-fixture-rows {the fixture holds 108 rows of 18 nets} -body {
    list [llength [dict get $fixture rows]] [llength [dict get $fixture nets]]
} -result {108 18}

test stress-fixture-pair {the largest pair equals the deck's max_pair_v} -body {
    lindex [abers::stress::largest $schematic $fixture] 0
} -match rel1e6 -result 1.090049

test stress-fixture-pair-at {the largest pair is the deck's device and pair} -body {
    lrange [abers::stress::largest $schematic $fixture] 1 2
} -result {xs1.xmn1 d-g}

test stress-fixture-fwd {the forward bias equals the deck's max_fwd_v} -body {
    lindex [abers::stress::forward $schematic $fixture] 0
} -match rel1e6 -result 0.9319043

test stress-fixture-fwd-at {the forward bias is the deck's device and pair} -body {
    lrange [abers::stress::forward $schematic $fixture] 1 2
} -result {xs1.xmp2 d-b}

# --- the twin of abers sim -----------------------------------------------------
# One run folder holds the fixture as its only point. The deck's figure at
# that point is 1.090049 V; twice it, or half, must miss the 0.1 % tolerance.

set run [file join $tmp twin_run]
file mkdir $run
file copy [root tests fixtures stress_pt8-sch-tt.txt] [file join $run stress_pt8]
set twin_paths [lmap name $cell_names {root cells $name.spice}]

# Run the twin of abers sim on the folder with a deck figure
proc sim_twin {figure} {
    global run twin_paths
    set key {sch tt stress.sp}
    abers::sim::stress_twin [dict create cell rect] [dict create stress {tol 0.001}] \
        [dict create $key $run] [dict create $key [dict create max_pair_v $figure]] \
        [dict create sch $twin_paths]
}

test stress-sim-twin-met {the deck's figure at the fixture meets the twin} -body {
    lassign [sim_twin 1.090049] text missed
    list $missed [regexp {schematic\s+tt\s+1.09\s+1.09\s+1.00000\s+met\s+xs1.xmn1 d-g in stress_pt8, 1 points} $text]
} -result {0 1}

test stress-sim-twin-double {a deck figure twice the waveforms' misses} -body {
    lindex [sim_twin 2.180098] 1
} -result 1

test stress-sim-twin-half {a deck figure half the waveforms' misses} -body {
    lindex [sim_twin 0.5450245] 1
} -result 1

test stress-sim-twin-edge {0.09 % off meets, 0.11 % off misses} -body {
    list [lindex [sim_twin [expr {1.090049 * 1.0009}]] 1] [lindex [sim_twin [expr {1.090049 * 1.0011}]] 1]
} -result {0 1}

# --- the 2 GHz drives of the stress deck ---------------------------------------

# Read one plan vector of a deck: its compose line's values
proc plan_values {deck key} {
    set text [slurp [root benches $deck]]
    if {![regexp -line "^compose plan_$key values (.+)\$" $text -> values]} {
        error "benches/$deck has no plan_$key"
    }
    return $values
}

test stress-2g-drives {the stress deck's 2 GHz curve runs the two highest amplitudes of pce2g's grid, into its load} -body {
    lassign [list [plan_values pce2g.sp grid_n] [plan_values pce2g.sp grid_lo] [plan_values pce2g.sp grid_hi]] n lo hi
    set highest [lmap i [list [expr {$n - 2}] [expr {$n - 1}]] {expr {$lo * pow($hi / $lo, $i / ($n - 1.0))}}]
    set freq [lindex [plan_values stress.sp freq] 1]
    set r_load [lindex [plan_values stress.sp r_load] 1]
    set grid [list [lindex [plan_values stress.sp grid_lo] 1] [lindex [plan_values stress.sp grid_hi] 1]]
    list [expr {$freq == [plan_values pce2g.sp freq]}] [expr {$r_load == [plan_values pce2g.sp r_load]}] \
        [lindex [plan_values stress.sp grid_n] 1] \
        {*}[lmap a $grid b $highest {expr {abs($a / $b - 1) < 1e-6}}]
} -result {1 1 2 1 1}

file delete -force $tmp
cleanupTests
