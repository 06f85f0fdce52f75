# sim.test: abers sim rect -bench leak

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require abers
package require abers::testkit
namespace import ::abers::testkit::*

set tmp [scratch sim]
set kit PDK=ihp-sg13g2
set leak [abers::sim::bench leak]
set built "leak, latch, pce953, pce2g, sens50k, stress, selflimit, sbgain, settle50k, timestep, cold, pce, vacheck, pnp, prcv_probe, zin, lmatch"

# Return {code stderr} of a failing run; stdout must be empty
proc refused {r} {
    if {[dict get $r out] ne ""} {
        return -code error "stdout not empty: [dict get $r out]"
    }
    list [dict get $r code] [string trim [dict get $r err]]
}

# Return {code stderr stdout} of a run, both trimmed
proc outcome {r} {
    list [dict get $r code] [string trim [dict get $r err]] [string trim [dict get $r out]]
}

# Make a run folder that holds one stdout.log
proc fake_run {name text} {
    global tmp
    set dir [file join $tmp fake $name]
    spit [file join $dir stdout.log] $text
    return $dir
}

# --- twin comparison ----------------------------------------------------------

test sim-twin-inside {a twin just inside 10 % on either side is met} -body {
    list [abers::sim::twin 10.0 10.99 0.10] [abers::sim::twin 10.0 9.01 0.10]
} -result {met met}

test sim-twin-past {a twin just past 10 % on either side is a miss} -body {
    list [abers::sim::twin 10.0 11.01 0.10] [abers::sim::twin 10.0 8.99 0.10]
} -result {miss miss}

test sim-twin-factor-2 {a factor of 2 either way is a miss} -body {
    list [abers::sim::twin 10.0 20.0 0.10] [abers::sim::twin 10.0 5.0 0.10] \
         [abers::sim::twin 20.0 10.0 0.10] [abers::sim::twin 5.0 10.0 0.10]
} -result {miss miss miss miss}

test sim-twin-sign {a wrong sign on either figure is a miss} -body {
    list [abers::sim::twin 10.0 -10.0 0.10] [abers::sim::twin -10.0 10.0 0.10]
} -result {miss miss}

test sim-twin-garbled {a twin that is not a number is an error} -body {
    abers::sim::twin 10.0 9.9x 0.10
} -returnCodes error -result {twin: twin '9.9x' is not a number}

test sim-twin-zero {a figure of 0 gives no ratio and is an error} -body {
    abers::sim::twin 0 9.9 0.10
} -returnCodes error -result {twin: the figure is 0, so no ratio can be formed}

test sim-twin-bad-tol {a tolerance outside 0 to 1 is an error} -body {
    list [catch {abers::sim::twin 10 10 0} msg] $msg [catch {abers::sim::twin 10 10 1.5}]
} -result {1 {twin: tolerance '0' is not a fraction between 0 and 1} 1}

# --- latched state ---------------------------------------------------------

set latch [abers::sim::bench latch]

test sim-held-past {a cell swing just over 0.08 V holds the latched state} -body {
    abers::sim::held $latch {latched_na 1.7 latched_swing_v 0.0801} run
} -result {}

test sim-held-short {a cell swing just under 0.08 V is an error, not a figure} -body {
    abers::sim::held $latch {latched_na 9.9 latched_swing_v 0.0799} run
} -returnCodes error -result {run: latched_swing_v = 0.0799, under 0.08, so the run did not hold the state that its bench measures}

test sim-held-missing {a missing swing is an error} -body {
    abers::sim::held $latch {latched_na 1.7} run
} -returnCodes error -result {run: no figure latched_swing_v}

test sim-held-none {a bench without a required state passes any figures} -body {
    abers::sim::held $leak {discharge_na 9.9} run
} -result {}

test sim-latch-tt {the latched bench at tt on the schematic: under the balanced figure, every cell latched} -body {
    set r [run $tmp [list $kit ABERS_BUILD=[file join $tmp latch]] sim rect -bench latch -corners tt -netlist sch]
    set out [dict get $r out]
    regexp -line {^tt +(\S+) +- } $out -> latched
    regexp -line {^latched_swing_v at tt: sch (\S+)$} $out -> swing
    list [dict get $r code] [expr {$latched > 1.0 && $latched < 3.0}] [expr {$swing > 0.15 && $swing < 0.17}]
} -result {0 1 1}

# --- verdict against the limit ---------------------------------------------

test sim-verdict {200 nA is met, just past it and any negative figure miss} -body {
    lmap value {0 199.99 200 200.01 -0.01 -500} {abers::sim::verdict $value {max 200}}
} -result {met met met MISS MISS MISS}

test sim-verdict-garbled {a figure that is not a number is an error} -body {
    abers::sim::verdict 9.9x {max 200}
} -returnCodes error -result {judge: figure '9.9x' is not a number}

# --- figures of real and faulty output --------------------------------------

test sim-fixture-leak {the leak fixture gives discharge_na} -body {
    set dir [fake_run leak-tt [slurp [root tests fixtures leak-tt.stdout.txt]]]
    abers::spice::read_run $dir [abers::sim::expected $leak leak.sp]
} -result {discharge_na 9.913977}

test sim-fixture-twin {the twin fixture gives every figure and meets the leak fixture} -body {
    set dir [fake_run leak_slope-tt [slurp [root tests fixtures leak_slope-tt.stdout.txt]]]
    set F [abers::spice::read_run $dir [abers::sim::expected $leak leak_slope.sp]]
    list [lsort [dict keys $F]] [abers::sim::twin 9.913977 [dict get $F leak_slope_na] 0.10] \
         [abers::sim::twin [dict get $F leak_slope_na] [dict get $F leak_slope_fine_na] 0.01]
} -result {{c_vdd_pf leak_slope_fine_na leak_slope_na slope_cal_v_per_s slope_open_v_per_s} met met}

test sim-garbled {a garbled discharge_na fails} -body {
    set dir [fake_run garbled [slurp [root tests cases leak-tt-garbled.stdout.txt]]]
    abers::spice::read_run $dir [abers::sim::expected $leak leak.sp]
} -returnCodes error -result {garbled/stdout.log line 12: figure discharge_na does not parse: 'discharge_na = 9.9x13977e+00'}

test sim-missing {a missing discharge_na fails} -body {
    set dir [fake_run missing [slurp [root tests cases leak-tt-missing.stdout.txt]]]
    abers::spice::read_run $dir [abers::sim::expected $leak leak.sp]
} -returnCodes error -result {missing/stdout.log: figure discharge_na missing}

# --- rows from the locked limits ---------------------------------------------

# Write a configuration that includes a copy of the locked limits with edits
# Each edit is {row key value}: the key's line in that row is set to the value.
proc limits_copy {name edits} {
    global tmp
    set text [slurp [root signoff rect.limits.toml]]
    foreach {row key value} $edits {
        set at [string first "name = \"$row\"" $text]
        if {$at < 0} {
            error "no row $row"
        }
        set end [string first "\n\[\[" $text $at]
        if {$end < 0} {
            set end [string length $text]
        }
        set block [string range $text $at $end]
        if {![regsub -line "^$key = .*$" $block "$key = $value" block]} {
            error "row $row has no $key"
        }
        set text [string replace $text $at $end $block]
    }
    set limits [file join $tmp $name.limits.toml]
    spit $limits $text
    set config [file join $tmp $name.toml]
    spit $config "include = \"$limits\"\n"
    return $config
}

test sim-rows-every {every row of the locked limits reaches a bench with its bound, or is named where it is judged} -body {
    set out {}
    dict for {name row} [abers::limits::rows [root signoff rect.limits.toml]] {
        lassign [abers::sim::place $name $row] kind where
        if {$kind eq "elsewhere"} {
            lappend out "$name: $where"
            continue
        }
        set found {}
        dict for {bench spec} $abers::sim::benches {
            if {![dict exists $spec spec]} {
                continue
            }
            dict for {figure bound} [dict get [abers::sim::bench $bench] rows] {
                if {[dict get $bound row] eq $name} {
                    set limit [expr {[dict exists $bound min] ? ">= [format %g [dict get $bound min]]" : "<= [format %g [dict get $bound max]]"}]
                    lappend found "$bench.$figure $limit [dict get $bound unit][expr {[dict exists $bound stretch] ? " stretch" : ""}]"
                }
            }
        }
        lappend out "$name: [join $found {, }]"
    }
    join $out \n
} -result {pce_953m_10k: pce953.pce_peak_pct >= 30 %
pce_2g_2k: pce2g.pce_peak_pct >= 25 %
vdc_953m_10k_m5dbm: pce953.vdc_m5dbm_v >= 0.8 V
prcv_0v6_953m_50k: sens50k.prcv_0v6_uw <= 100 uW
discharge_1v0: leak.discharge_na <= 200 nA
discharge_1v0_mc: abers mc rect, over 30 samples
area: the layout's area, which signoff measures
stress: stress.max_pair_v <= 1.6 V
ldcf_gain: sbgain.ldcf_minus_sb_pts >= 2 points stretch
self_limit: selflimit.vdc_rise_v <= 0.35 V stretch}

test sim-rows-config {the project's configuration adds its row at 85 C, which abers sim leaves to signoff} -body {
    set rows [abers::limits::config_rows signoff/rect.toml]
    list [abers::sim::place discharge_1v0_ff_85c [dict get $rows discharge_1v0_ff_85c]] \
        [dict get [abers::sim::bench leak] rows]
} -result {{elsewhere {signoff alone, at {temp = 85}}} {discharge_na {row discharge_1v0 max 200.0 unit nA}}}

test sim-rows-changed {a bound changed on a copy of the limits reaches abers sim's table} -body {
    set config [limits_copy changed {pce_953m_10k min 31}]
    set spec [abers::sim::bench pce953 $config]
    set options [dict create bench pce953 cell rect kinds sch corners {tt} netlist sch bias ldcf]
    set figures [dict create {sch tt pce953.sp} {pce_peak_pct 30.5 vdc_m5dbm_v 1.0}]
    set text [abers::sim::report $options $spec {} $figures]
    list [regexp -line {^tt +30\.5 +- +>= 31 +MISS +-$} $text] [regexp {row pce_953m_10k} $text] \
        [dict get $spec rows vdc_m5dbm_v min]
} -result {1 1 0.8}

test sim-rows-borrowed {the latched bench takes discharge_1v0's bound, changed on a copy} -body {
    set config [limits_copy borrowed {discharge_1v0 max 150}]
    dict get [abers::sim::bench latch $config] rows latched_na
} -result {row discharge_1v0 max 150.0 unit nA}

test sim-rows-garbled {a garbled limits file fails, naming its line} -body {
    set config [file join $tmp garbled.toml]
    spit $config "include = \"[root tests cases limits_garbled.toml]\"\n"
    abers::sim::bench pce953 $config
} -returnCodes error -match glob -result {*limits_garbled.toml line 5: not a TOML line: 'min 0.8'}

test sim-rows-unknown-deck {a row that reads a deck no bench runs is an error} -body {
    abers::sim::bench leak [limits_copy unknown {stress figure "\"nodeck.max_pair_v\""}]
} -returnCodes error -result {row stress reads deck nodeck, which no bench of abers sim runs}

test sim-rows-twice {two rows that judge one figure are an error} -body {
    abers::sim::bench pce953 [limits_copy twice {vdc_953m_10k_m5dbm figure "\"pce953.pce_peak_pct\""}]
} -returnCodes error -match glob -result {*: rows pce_953m_10k and vdc_953m_10k_m5dbm both judge pce953.pce_peak_pct}

test sim-rows-none {a deck that no row reads is an error} -body {
    abers::sim::bench pce2g [limits_copy noread {pce_2g_2k figure "\"pce953.pce_2g_pct\""}]
} -returnCodes error -match glob -result {*: no row of the specification reads the figures of pce2g}

test sim-rows-unbounded {a row whose bound is not a number fails} -body {
    abers::sim::bench pce953 [limits_copy unbounded {pce_953m_10k min "\"thirty\""}]
} -returnCodes error -match glob -result {*row pce_953m_10k has min 'thirty', not a number}

test sim-rows-cli {a bound changed on a copy reaches the table that abers sim prints} -body {
    set config [limits_copy cli {discharge_1v0 max 150}]
    set r [run $tmp [list $kit ABERS_BUILD=[file join $tmp rows_cli]] sim rect -bench leak -corners tt -netlist sch -config $config]
    list [dict get $r code] [regexp -line {^tt +\S+ +- +<= 150 +met +-$} [dict get $r out]] \
        [regexp {row discharge_1v0} [dict get $r out]]
} -result {0 1 1}

# --- decks --------------------------------------------------------------------

test sim-deck-rules {the bench decks start with a title and hold no models or cells} -body {
    lmap deck {leak.sp leak_slope.sp} {
        set lines [split [slurp [root benches $deck]] \n]
        list [string match {\* *} [lindex $lines 0]] \
             [llength [lsearch -all -regexp -nocase $lines {^\s*\.(lib|include|inc|model|subckt|temp)\M}]]
    }
} -result {{1 0} {1 0}}

test sim-deck-leak {leak.sp holds the block, RF off, the output at 1.0 V and one print} -body {
    set lines [split [slurp [root benches leak.sp]] \n]
    lmap line {{XDUT rfp rfn vdd vmid 0 rect} {VRFP rfp 0 0} {VRFN rfn 0 0} {VOUT vdd 0 1.0}
               {set num_threads=1} op {print discharge_na}} {
        llength [lsearch -all -exact $lines $line]
    }
} -result {1 1 1 1 1 1 1}

test sim-deck-run {a run deck: title, corner, includes, then the bench without its title} -body {
    set includes [lmap name {stage_ldcf stage_sb ccap scap rect_sb} {file join cells $name.spice}]
    set lines [split [abers::sim::deck rect_sb leak.sp ss sch $includes] \n]
    list [lindex $lines 0] [lrange $lines 2 4] [lrange $lines 6 10] \
         [lsearch -all -inline -regexp $lines {^XDUT }] \
         [llength [lsearch -all -regexp $lines {^\* leak: }]]
} -result {{* rect_sb leak, corner ss, schematic netlist: written by abers sim from benches/leak.sp} {{.lib cornerMOSlv.lib mos_ss} {.lib cornerCAP.lib cap_wcs} {.temp 27}} {{.include stage_ldcf.spice} {.include stage_sb.spice} {.include ccap.spice} {.include scap.spice} {.include rect_sb.spice}} {{XDUT rfp rfn vdd vmid 0 rect_sb}} 0}

test sim-deck-crossing {a crossed corner's deck loads fast MOS with the smallest MIM at 85 C} -body {
    set includes [lmap name {stage_ldcf stage_sb ccap scap rect} {file join cells $name.spice}]
    set lines [split [abers::sim::deck rect pce953.sp ff_85 ext $includes] \n]
    list [lindex $lines 0] [lrange $lines 1 4]
} -result {{* rect pce953, corner ff_85, extracted netlist: written by abers sim from benches/pce953.sp} {{* corner ff_85: low-voltage MOS mos_ff, MIM cap_bcs, 85 C} {.lib cornerMOSlv.lib mos_ff} {.lib cornerCAP.lib cap_bcs} {.temp 85}}}

test sim-deck-twin {the twin deck points both copies at the cell} -body {
    set body [abers::sim::body [slurp [root benches leak_slope.sp]] rect_sb leak_slope.sp]
    lsearch -all -inline -regexp [split $body \n] {^X}
} -result {{XOPEN rfp rfn vopen vmid_open 0 rect_sb} {XCAL rfp rfn vcal vmid_cal 0 rect_sb}}

test sim-deck-no-rect {a deck without an instance of rect is an error} -body {
    abers::sim::body "* title\nR1 a 0 1k\n.end\n" rect case.sp
} -returnCodes error -result {case.sp instantiates no rect}

# --- options ------------------------------------------------------------------

set build ABERS_BUILD=[file join $tmp options]

test sim-bad-corner {an unknown corner: one line, exit 1} -body {
    refused [run $tmp [list $kit $build] sim rect -bench leak -corners {tt sf}]
} -result {1 {abers: unknown corner 'sf'; abers knows tt, ss, ff and the crossings ss_bcs, ff_wcs, ss_m40, ff_85}}

test sim-twice-corner {a corner listed twice: one line, exit 1} -body {
    refused [run $tmp [list $kit $build] sim rect -bench leak -corners {tt tt}]
} -result {1 {abers: abers sim rect: corner 'tt' is listed twice}}

test sim-bad-netlist {an unknown netlist kind: one line, exit 1} -body {
    refused [run $tmp [list $kit $build] sim rect -bench leak -netlist lay]
} -result {1 {abers: netlist 'lay' is none of sch, ext, both}}

test sim-bench-both-blocks {a bench of both blocks refuses -bias sb} -body {
    refused [run $tmp [list $kit $build] sim rect -bench sbgain -bias sb -corners tt]
} -result {1 {abers: abers sim rect: -bench sbgain runs rect and rect_sb together, so it takes no -bias sb}}

test sim-bench-unknown {an unknown bench: one line, exit 1} -body {
    refused [run $tmp [list $kit $build] sim rect -bench weld]
} -result [list 1 "abers: unknown bench 'weld'; abers sim runs $built"]

test sim-bench-none {no -bench: one line, exit 1} -body {
    refused [run $tmp [list $kit $build] sim rect -corners tt]
} -result [list 1 "abers: abers sim rect needs -bench ($built)"]

test sim-bad-bias {an unknown bias: one line, exit 1} -body {
    refused [run $tmp [list $kit $build] sim rect -bench leak -bias ldfc]
} -result {1 {abers: bias 'ldfc' is neither ldcf nor sb}}

test sim-bad-option {an unknown option: one line, exit 1} -body {
    refused [run $tmp [list $kit $build] sim rect -bench leak -long]
} -result {1 {abers: abers sim rect: unknown option '-long' (takes -bench -corners -netlist -bias -cells -config -short)}}

test sim-short-leak {-short belongs to the study alone} -body {
    refused [run $tmp [list $kit $build] sim rect -bench leak -short]
} -result {1 {abers: abers sim rect: -short belongs to the study (-bench pce), not to -bench leak}}

test sim-bad-block {an unknown block: one line, exit 1} -body {
    refused [run $tmp [list $kit $build] sim ldo -bench leak]
} -result {1 {abers: abers sim: unknown block 'ldo'; abers sim knows rect, por (rect_sb is -bias sb)}}

test sim-no-cells {a -cells folder without the netlists is an error} -setup {
    file mkdir [file join $tmp nocells]
} -body {
    refused [run $tmp [list $kit $build] sim rect -bench leak -corners tt -netlist sch -cells [file join $tmp nocells]]
} -result [list 1 "abers: no schematic netlist [file join $tmp nocells stage_ldcf.spice] (abers size writes it)"]

test sim-options-no-run {none of the refused commands wrote a run folder} -body {
    file exists [file join $tmp options runs]
} -result 0

# --- extracted netlist without a layout -------------------------------------

set build ABERS_BUILD=[file join $tmp ext]

test sim-ext-no-layout {-netlist ext on a configuration without a layout names the reason} -setup {
    set config [spit [file join $tmp nolayout.toml] [join {
        {include = "signoff/rect.limits.toml"}
        {[library]}
        {cells = ["stage_ldcf", "stage_sb", "ccap", "scap"]}
        {layout = "build/layout/{cell}.mag"}
        {mag_path = ["build/layout"]}
        {schematic = "cells/{cell}.spice"}
        {[[cell]]}
        {name = "rect"}
        {layout = ""}
        {schematic = "cells/rect.spice"}
    } \n]\n]
} -body {
    puts "sim.test: signoff extract on a configuration without a layout"
    outcome [run $tmp [list $kit $build] sim rect -bench leak -corners tt -netlist ext -config $config]
} -match glob -result [list 1 "abers: signoff extract of rect failed: rect has no layout: set it in \\\[library\\\] or its \\\[\\\[cell\\\]\\\] (configuration $tmp/nolayout.toml, logs in */extract/rect)" \
    "extracting rect with signoff extract $tmp/nolayout.toml"]

test sim-ext-no-config {a missing configuration is an error before any extraction, since the rows come from it} -body {
    outcome [run $tmp [list $kit $build] sim rect -bench leak -corners tt -netlist both -config [file join $tmp none.toml]]
} -result [list 1 "abers: no signoff configuration [file join $tmp none.toml]" ""]

test sim-ext-no-run {the failed extractions wrote no run folder and no netlist} -body {
    list [file exists [file join $tmp ext runs]] [file exists [file join $tmp ext extracted rect.spice]] \
        [file exists [file join $tmp ext merged rect.spice]]
} -result {0 0 0}

# --- end to end with ngspice -------------------------------------------------

set build ABERS_BUILD=[file join $tmp e2e]
set command {sim rect -bench leak -corners tt -netlist sch}

# The committed cells draw 15.04 nA at tt (abers sim rect -bench leak on the
# cells of NMOS 35 um and PMOS 56 um, candidate 11 of make size-sweep).
test sim-e2e {tt on the schematic: a met row near 15.0 nA, a met twin, exit 0} -body {
    puts "sim.test: abers $command"
    set r [run $tmp [list $kit $build] {*}$command]
    set ::out [dict get $r out]
    set row [regexp -line -inline {^tt +(\S+) +- +<= 200 +met +-$} $::out]
    set twin [regexp -line -inline {^twin tt schematic: op (\S+) nA, slope (\S+) nA, ratio \S+, tolerance 10 %: twin met$} $::out]
    list [dict get $r code] [dict get $r err] [llength $row] [expr {abs([lindex $row 1] / 15.04 - 1) < 0.05}] \
         [llength $twin] [expr {[lindex $twin 1] eq [lindex $row 1]}] \
         [regexp -line {^  step halved: .*tolerance 1 %: met$} $::out]
} -result {0 {} 2 1 3 1 1}

test sim-e2e-runs {the runs are named rect-leak-sch-tt-0-<commit> and rect-leak_slope-sch-tt-0-<commit>} -body {
    set dirs [lsort [glob -tails -directory [file join $tmp e2e runs] *]]
    set commit {([0-9a-f]{4,40}(-dirty)?|nocommit)}
    list [llength $dirs] \
         [regexp "^rect-leak-sch-tt-0-$commit\$" [lindex $dirs 0]] \
         [regexp "^rect-leak_slope-sch-tt-0-$commit\$" [lindex $dirs 1]] \
         [lmap dir $dirs {regexp -line "^  $dir\$" $::out}] \
         [lsort [glob -tails -types f -directory [file join $tmp e2e runs [lindex $dirs 0]] * .*]]
} -result {2 1 1 {1 1} {.spiceinit ccap.spice deck.sp rc rect.spice scap.spice stage_ldcf.spice stage_sb.spice stderr.log stdout.log times.txt}}

test sim-e2e-refuse {a second identical run is refused by name} -body {
    puts "sim.test: abers $command again"
    refused [run $tmp [list $kit $build] {*}$command]
} -match glob -result [list 1 "abers: run folder [file join $tmp e2e runs rect-leak-sch-tt-0-]* exists; abers does not write into it (remove it, or commit for a new name)"]

file delete -force $tmp
cleanupTests
