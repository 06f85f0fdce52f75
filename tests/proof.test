# proof.test: the sizing proof and sweep of abers size (tcl/abers/proof.tcl)

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require abers
package require abers::testkit
namespace import ::abers::testkit::*

set tmp [scratch proof]
set pi [expr {acos(-1)}]

# Write a wave file of the four source columns, as wrdata does
# Each source is v = +-0.5 sin(wt) and drives G parallel C to ground, so its
# current into the + terminal is -(G v + C dv/dt). Between the sources the
# two halves are in series: G/2 and C/2.
proc waves {path freq periods steps g c {phase 0}} {
    global pi
    set w [expr {2 * $pi * $freq}]
    set lines [list " time v(rfp) i(vrfp) v(rfn) i(vrfn)"]
    set n [expr {$periods * $steps}]
    for {set k 0} {$k <= $n} {incr k} {
        # uneven steps, as the solver takes them
        set t [expr {($k + 0.3 * sin(7.0 * $k) * ($k > 0 && $k < $n)) / double($steps) / $freq}]
        set v [expr {0.5 * sin($w * $t + $phase)}]
        set dv [expr {0.5 * $w * cos($w * $t + $phase)}]
        set i [expr {$g * $v + $c * $dv}]
        lappend lines [format " %.12e %.12e %.12e %.12e %.12e" $t $v [expr {-$i}] [expr {-$v}] $i]
    }
    spit $path [join $lines \n]\n
    return $path
}

# --- phasor and admittance --------------------------------------------------

test proof-phasor-hand {a cosine of 2 and a sine of 3 give the phasor 2 - 3j, in that sense} -body {
    set rows {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k / 100.0 / 1e9}]
        set w [expr {2 * $pi * 1e9}]
        lappend rows [list $t [expr {2 * cos($w * $t) + 3 * sin($w * $t)}]]
    }
    lmap x [abers::proof::phasor $rows 1 1e9 hand] {format %.4f $x}
} -result {2.0000 -3.0000}

test proof-admittance-capacitor {1 pF parallel 10 kOhm to ground on each side at 1 GHz: C 500 fF, G 50 uS} -body {
    set path [waves [file join $tmp rc.txt] 1e9 3 200 1e-4 1e-12]
    set y [abers::proof::admittance $path 1e9]
    list [format %.1f [dict get $y c_ff]] [format %.2f [dict get $y g_us]] [dict get $y periods]
} -result {500.0 50.00 3}

test proof-admittance-phase {the same block under a source of another phase gives the same C and G} -body {
    set path [waves [file join $tmp rc_phase.txt] 1e9 3 200 1e-4 1e-12 0.7]
    set y [abers::proof::admittance $path 1e9]
    list [format %.1f [dict get $y c_ff]] [format %.2f [dict get $y g_us]]
} -result {500.0 50.00}

# A factor of 2 in the current, as from a peak read for an amplitude, doubles C.
test proof-admittance-double {twice the current reads twice the capacitance} -body {
    set path [waves [file join $tmp rc2.txt] 1e9 3 200 2e-4 2e-12]
    format %.1f [dict get [abers::proof::admittance $path 1e9] c_ff]
} -result 1000.0

test proof-admittance-half-period {a window of 2.5 periods is refused} -body {
    set path [waves [file join $tmp half.txt] 1e9 5 200 1e-4 1e-12]
    set lines [split [string trim [slurp $path]] \n]
    spit $path [join [lrange $lines 0 501] \n]\n
    abers::proof::admittance $path 1e9
} -returnCodes error -match glob -result {*the window holds 2.50* periods, not a whole number}

test proof-admittance-header {a wave file with other columns is refused} -body {
    set path [file join $tmp header.txt]
    spit $path " time v(rfp) i(vrfp) v(rfn)\n 0 0 0 0\n 1e-9 0 0 0\n"
    abers::proof::admittance $path 1e9
} -returnCodes error -match glob -result {*header 'time v(rfp) i(vrfp) v(rfn)' is not 'time v(rfp) i(vrfp) v(rfn) i(vrfn)'}

test proof-admittance-garbled {a garbled number in the wave file is refused} -body {
    abers::proof::admittance [root tests cases cintran_wave_garbled.txt] 1e9
} -returnCodes error -match glob -result {*'5.0000x000e-01' is not a number}

test proof-admittance-missing {a missing wave file is refused} -body {
    abers::proof::admittance [file join $tmp nowhere] 1e9
} -returnCodes error -match glob -result {no file *nowhere}

# The second simulation: ngspice's transient of a linear block, read through
# the phasors, against its own AC analysis of the same block.
# The block is 20 kOhm and 0.5 pF across the sources and 1 pF from each to
# ground: 50 uS and 0.5 + 1/2 = 1 pF between them.
test proof-admittance-ngspice {ngspice transient of an RC block against its AC, within 0.5 %, and G by hand} -body {
    set dir [file join $tmp ngspice]
    file mkdir $dir
    spit [file join $dir deck.sp] [join {
        "* rc block driven like rect"
        "VRFP rfp 0 sin(0 0.5 1e9) ac 0.5"
        "VRFN rfn 0 sin(0 -0.5 1e9) ac 0.5 180"
        "R1 rfp rfn 20k"
        "C1 rfp rfn 0.5p"
        "C2 rfp 0 1p"
        "C3 rfn 0 1p"
        ".control"
        "tran 10p 5n 0 10p"
        "set wr_singlescale"
        "set wr_vecnames"
        "wrdata wave v(rfp) i(vrfp) v(rfn) i(vrfn)"
        "ac lin 1 1e9 1e9"
        "let cd = 1e15*imag((i(vrfn) - i(vrfp))/2/(v(rfp) - v(rfn)))/(2*pi*1e9)"
        "let cin_ac_ff = real(cd)"
        "print cin_ac_ff"
        ".endc"
        ".end"} \n]\n
    set here [pwd]
    cd $dir
    set failed [catch {exec timeout 60 ngspice -b deck.sp 2>@1} out]
    cd $here
    if {$failed} {
        error "ngspice: $out"
    }
    set ac [dict get [abers::spice::figures $out cin_ac_ff] cin_ac_ff]
    set y [abers::proof::admittance [file join $dir wave] 1e9]
    list [format %.1f $ac] [expr {abs([dict get $y c_ff] / $ac - 1) < 0.005}] [format %.2f [dict get $y g_us]]
} -result {1000.0 1 50.00}

# --- hand figures ------------------------------------------------------------

test proof-cell-c-roundtrip {cell_c inverts cin_input: 84.04 fF cells behind 600 fF} -body {
    set input [abers::size::cin_input 84.04 600.0 6]
    format %.4f [abers::proof::cell_c $input 600.0 6]
} -result 84.0400

# By hand: 6 / 377.76 fF - 2 / 600 fF = 0.0125499, so 79.68 fF a cell.
test proof-cell-c-hand {cell_c of the AC figure at tt, worked here} -body {
    format %.2f [abers::proof::cell_c 377.7574 600.2 6]
} -result 79.68

test proof-cell-c-too-large {an input larger than its Cc in series allow is refused} -body {
    abers::proof::cell_c 1800.0 600.0 6
} -returnCodes error -match glob -result {cell_c: 1800.0 fF over 6 cells is more than*}

test proof-cell-c-garbled {a garbled input capacitance is refused} -body {
    abers::proof::cell_c 3x7 600.0 6
} -returnCodes error -result {cell_c: input capacitance '3x7' is not above 0}

test proof-compare-edges {25 %: 1.249 and 0.751 met, 1.251 and 0.749 missed, a factor of 2 missed} -body {
    lmap hand {1.249 0.751 1.251 0.749 2.0 0.5} {lindex [abers::proof::compare $hand 1.0 0.25] 1}
} -result {met met MISS MISS MISS MISS}

test proof-compare-zero {a simulated 0 gives no ratio} -body {
    abers::proof::compare 1.0 0 0.25
} -returnCodes error -result {compare: the simulated figure is 0, so no ratio can be formed}

test proof-compare-garbled {a garbled figure is refused} -body {
    abers::proof::compare 1.0 0.9x4 0.25
} -returnCodes error -result {compare: simulated figure '0.9x4' is not a number}

# By hand, 6 cells, V_th 0.45 V, -5 dBm (316.23 uW) into 10 kOhm:
# VDC = -2.7 + sqrt(7.29 + 3.1623) = -2.7 + 3.2330 = 0.5330 V
test proof-vdc-hand {eq. 2.12 with the energy balance, worked here} -body {
    format %.4f [abers::proof::vdc_hand [abers::units::dbm2w -5] 10e3 6 0.45]
} -result 0.5330

test proof-vdc-hand-drop {the implied drop of the hand VDC is its V_th} -body {
    set p [abers::units::dbm2w -5]
    format %.6f [abers::proof::drop_implied $p 10e3 6 [abers::proof::vdc_hand $p 10e3 6 0.45]]
} -result 0.450000

test proof-vdc-hand-fewer {fewer cells give more VDC at the same power} -body {
    set p [abers::units::dbm2w -5]
    expr {[abers::proof::vdc_hand $p 10e3 4 0.45] > [abers::proof::vdc_hand $p 10e3 6 0.45]}
} -result 1

test proof-vdc-hand-zero {a threshold of 0 is refused} -body {
    abers::proof::vdc_hand 1e-3 10e3 6 0
} -returnCodes error -result {vdc_hand: threshold '0' is not above 0}

set vdc_row {figure pce953.vdc_m5dbm_v min 0.8}

test proof-cc-holds-edges {the Cc rule: 1 point and 2 % hold, just past either fails, in either sense} -body {
    list [abers::proof::cc_holds 1.0 0.02] [abers::proof::cc_holds -1.0 -0.02] \
         [abers::proof::cc_holds 1.001 0] [abers::proof::cc_holds -1.001 0] \
         [abers::proof::cc_holds 0 0.0201] [abers::proof::cc_holds 0 -0.0201]
} -result {1 1 0 0 0 0}

test proof-cc-holds-garbled {a garbled move is refused} -body {
    abers::proof::cc_holds 0.4x 0.01
} -returnCodes error -result {cc_holds: PCE move '0.4x' is not a number}

test proof-counts {the block's own stage count joins 2, 3 and 4} -body {
    list [abers::proof::counts 3] [abers::proof::counts 5] [abers::proof::counts 1]
} -result {{2 3 4} {2 3 4 5} {1 2 3 4}}

test proof-smallest-orders {the smallest count that meets, with the counts in either order} -body {
    list [abers::proof::smallest {2 1.31 3 0.94 4 0.72} $vdc_row] \
         [abers::proof::smallest {4 0.72 3 0.94 2 1.31} $vdc_row] \
         [abers::proof::smallest {2 0.5 3 0.94 4 0.85} $vdc_row]
} -result {2 2 3}

test proof-smallest-edges {0.8 V meets, 0.7999 V does not, none gives ""} -body {
    list [abers::proof::smallest {3 0.8} $vdc_row] [abers::proof::smallest {3 0.7999} $vdc_row] \
         [abers::proof::smallest {2 0.1 3 0.2} $vdc_row]
} -result {3 {} {}}

test proof-pick-orders {the greatest passing figure wins in either order; a failed one never} -body {
    list [abers::proof::pick {1 {ok 1 figure 0.9} 2 {ok 1 figure 1.1} 3 {ok 0 figure 1.5}}] \
         [abers::proof::pick {3 {ok 0 figure 1.5} 2 {ok 1 figure 1.1} 1 {ok 1 figure 0.9}}]
} -result {2 2}

test proof-pick-tie {on a tie the first listed wins; none passing gives ""} -body {
    list [abers::proof::pick {4 {ok 1 figure 1.0} 7 {ok 1 figure 1.0}}] \
         [abers::proof::pick {1 {ok 0 figure 1.0}}]
} -result {4 {}}

test proof-rank-orders {candidates rank by their figure, greatest first, in either order; a failed one drops out} -body {
    list [abers::proof::rank {1 {why "" figure 0.9} 2 {why "" figure 1.1} 3 {why "no figure" figure ""}}] \
         [abers::proof::rank {3 {why "no figure" figure ""} 2 {why "" figure 1.1} 1 {why "" figure 0.9}}]
} -result {{2 1} {2 1}}

test proof-rank-tie {equal figures keep their order} -body {
    abers::proof::rank {7 {why "" figure 1.0} 4 {why "" figure 1.0} 5 {why "" figure 1.2}}
} -result {5 7 4}

test proof-candidates {the committed grid holds 32 candidates, the thesis sizes among them} -body {
    set list [abers::proof::candidates $abers::proof::grid $abers::proof::grid_max]
    set thesis [lsearch -all -inline [dict values $list] {wn_um 25 wp_um 40 ng 5 l_um 0.13}]
    list [dict size $list] [llength $thesis] [dict get $list 1]
} -result {32 1 {wn_um 15 wp_um 24 ng 5 l_um 0.13}}

test proof-candidates-over {a grid of 33 candidates is refused} -body {
    abers::proof::candidates {wn_um {1 2 3} wp_um {1 2 3 4 5 6 7 8 9 10 11} ng {5}} 32
} -returnCodes error -result {sweep grid holds 33 candidates, over the 32 allowed}

test proof-candidates-empty {a grid without finger counts is refused} -body {
    abers::proof::candidates {wn_um {1} wp_um {2} ng {}} 32
} -returnCodes error -result {sweep grid has no values of ng}

test proof-recheck-edges {0.5 %: 1.0049 and 0.9951 met, 1.0051 missed; the row just past 0.8 V} -body {
    list [lrange [abers::proof::recheck_verdict 1.0049 1.0 $vdc_row 0.005] 1 2] \
         [lrange [abers::proof::recheck_verdict 0.9951 1.0 $vdc_row 0.005] 1 2] \
         [lrange [abers::proof::recheck_verdict 1.0051 1.0 $vdc_row 0.005] 1 2] \
         [lrange [abers::proof::recheck_verdict 0.7999 0.7999 $vdc_row 0.005] 1 2]
} -result {{met met} {met met} {MISS met} {met MISS}}

# --- limits ----------------------------------------------------------------

test proof-limits-row {the VDC row from the locked limits file} -body {
    set row [abers::limits::row vdc_953m_10k_m5dbm]
    list [dict get $row figure] [dict get $row min] [dict get $row unit] [dict exists $row max]
} -result {pce953.vdc_m5dbm_v 0.8 V 0}

test proof-limits-both {a row with both bounds (por_trip) reads both} -body {
    set row [abers::limits::row por_trip [root signoff por.limits.toml]]
    list [dict get $row min] [dict get $row max] [dict get $row stretch]
} -result {0.9 1.1 1}

test proof-limits-judge {just past each bound misses; a negative figure never meets a max} -body {
    set high {figure x.y max 200}
    list [abers::limits::judge $vdc_row 0.8] [abers::limits::judge $vdc_row 0.7999] \
         [abers::limits::judge $high 200] [abers::limits::judge $high 200.01] [abers::limits::judge $high -1]
} -result {met MISS met MISS MISS}

test proof-limits-margin {margins over a min, a max and the nearer of two bounds} -body {
    list [format %.4f [abers::limits::margin $vdc_row 0.93]] \
         [format %.4f [abers::limits::margin {max 200} 68.37]] \
         [format %.4f [abers::limits::margin {min 0.9 max 1.1} 1.05]]
} -result {0.1625 0.6582 0.0455}

test proof-limits-unknown {a row that the file lacks is refused} -body {
    abers::limits::row nokit_row
} -returnCodes error -result {signoff/rect.limits.toml has no spec row nokit_row}

test proof-limits-garbled {a line that is not TOML is refused} -body {
    abers::limits::rows [root tests cases limits_garbled.toml]
} -returnCodes error -result {tests/cases/limits_garbled.toml line 5: not a TOML line: 'min 0.8'}

test proof-limits-unbounded {a row with neither min nor max is refused} -body {
    abers::limits::rows [root tests cases limits_unbounded.toml]
} -returnCodes error -result {tests/cases/limits_unbounded.toml line 1: row vdc has neither min nor max}

test proof-limits-config {the project's own row of signoff/rect.toml, with its corner and its temperature} -body {
    set row [abers::limits::row discharge_1v0_ff_85c [root signoff rect.toml]]
    list [dict get $row figure] [dict get $row max] [dict get $row corners] [dict get $row at] [dict get $row stretch]
} -result {leak.discharge_na 200.0 {["ff"]} {{temp = 85}} 1}

test proof-limits-missing {a missing limits file is refused} -body {
    abers::limits::rows [file join $tmp nowhere.toml]
} -returnCodes error -match glob -result {no file *nowhere.toml}

# --- sizes file and start state ---------------------------------------------

test proof-sizes-committed {cells/sizes.txt names both widths and the finger count} -body {
    set s [abers::size::read_sizes [root cells sizes.txt]]
    list [string is double -strict [dict get $s wn_um]] [string is double -strict [dict get $s wp_um]] \
         [string is integer -strict [dict get $s ng]] [dict get $s l_um]
} -result {1 1 1 0.13}

test proof-sizes-garbled {a garbled width is refused} -body {
    abers::size::read_sizes [root tests cases sizes_garbled.txt]
} -returnCodes error -match glob -result {*figure wn_um does not parse*}

test proof-sizes-fingers {a finger count that is not whole is refused} -body {
    abers::size::read_sizes [root tests cases sizes_fingers.txt]
} -returnCodes error -result {tests/cases/sizes_fingers.txt: fingers is 5.5, not a whole number}

test proof-sizes-missing {a sizes file without wp_um is refused} -body {
    abers::size::read_sizes [root tests cases sizes_missing.txt]
} -returnCodes error -result {tests/cases/sizes_missing.txt: figure wp_um missing}

test proof-start-s3 {start_text 3 is benches/start_s3.inc, byte for byte} -body {
    expr {[abers::size::start_text 3] eq [slurp [root benches start_s3.inc]]}
} -result 1

test proof-start-s2 {two stages: nodes P1 N1 and four cells, shares in quarters} -body {
    set text [abers::size::start_text 2]
    list [regexp -line -inline {^set state_dut = .*$} $text] [regexp -line -inline {^let share_p1 = .*$} $text] \
         [regexp -line -inline {^let share_y4 = .*$} $text] [regexp -all -line {^\.ic|^\+ v\(} $text]
} -result {{{set state_dut = ( p1 n1 x1 y1 x2 y2 x3 y3 x4 y4 )}} {{let share_p1 = 3/4}} {{let share_y4 = 3.5/4}} 3}

file delete -force $tmp
cleanupTests
