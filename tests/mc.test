# mc.test: abers mc rect

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require abers
package require abers::testkit
namespace import ::abers::testkit::*
package require csv
package require math::statistics

set tmp [scratch mc]
set kit PDK=ihp-sg13g2
set draw3 [root tests cases mc draw3]
set rows [abers::mc::sampled [abers::limits::rows [root signoff rect.limits.toml]] leak]
set options {n 3 seed 11 bench leak netlist sch config signoff/rect.limits.toml}

# Copy the three-sample draw for one case
proc draw_copy {name} {
    global tmp draw3
    set dir [file join $tmp $name]
    file delete -force $dir
    file copy $draw3 $dir
    return $dir
}

# Analyse a copy of the draw
proc analyse_copy {dir} {
    global options rows
    abers::mc::analyse $dir $options $rows tt
}

# Return {code stderr} of a failing run; stdout must be empty
proc refused {r} {
    if {[dict get $r out] ne ""} {
        return -code error "stdout not empty: [dict get $r out]"
    }
    list [dict get $r code] [string trim [dict get $r err]]
}

# --- statistics ---------------------------------------------------------------

test mc-stats-hand {14, 15 and 17 nA: mean 46/3, sigma sqrt(7/3) by hand} -body {
    set s [abers::mc::stats {{1 14.0} {2 15.0} {3 17.0}}]
    list [format %.6f [dict get $s mean]] [format %.6f [dict get $s sigma]] [dict get $s count]
} -result {15.333333 1.527525 3}

test mc-extremes-order {least and greatest found in both orders of unequal values} -body {
    set a [abers::mc::stats {{1 3.0} {2 1.0} {3 2.0}}]
    set b [abers::mc::stats {{1 1.0} {2 3.0} {3 2.0}}]
    lmap s [list $a $b] {dict filter $s key least least_at greatest greatest_at}
} -result {{least 1.0 least_at 2 greatest 3.0 greatest_at 1} {least 1.0 least_at 1 greatest 3.0 greatest_at 2}}

test mc-extremes-tie {of equal extremes the first sample keeps the place} -body {
    set s [abers::mc::stats {{1 2.0} {2 1.0} {3 1.0} {4 2.0}}]
    dict filter $s key least least_at greatest greatest_at
} -result {least 1.0 least_at 2 greatest 2.0 greatest_at 1}

test mc-stats-one {one value has no sigma} -body {
    dict get [abers::mc::stats {{5 14.0}}] sigma
} -result {}

test mc-stats-none {no values is an error} -body {
    abers::mc::stats {}
} -returnCodes error -result {stats: no values}

test mc-stats-garbled {a value that is not a number is an error} -body {
    abers::mc::stats {{1 14.0} {2 1.5x}}
} -returnCodes error -result {stats: value '1.5x' of sample 2 is not a number}

test mc-agrees-rounding {sigma against signoff's three digits: inside and just past half a step} -body {
    list [abers::mc::agrees 1.5275 1.53] [abers::mc::agrees 1.5251 1.53] [abers::mc::agrees 1.5349 1.53] \
         [abers::mc::agrees 1.5248 1.53] [abers::mc::agrees 1.5352 1.53] [abers::mc::agrees 3.06 1.53]
} -result {1 1 1 0 0 0}

# --- labels and run names -------------------------------------------------------

test mc-label {sample i of seed S is S * 10000 + i in signoff's output} -body {
    list [abers::mc::label 11 1] [abers::mc::label 12 30] [abers::mc::label 0 2]
} -result {110001 120030 2}

test mc-run-names {the draw is in the run name, so seeds and counts never collide} -body {
    lmap index {s11n30 s11n300 s12n30 0} {abers::spice::run_name rect leak ext tt $index abc1234}
} -result {rect-leak-ext-tt-s11n30-abc1234 rect-leak-ext-tt-s11n300-abc1234 rect-leak-ext-tt-s12n30-abc1234 rect-leak-ext-tt-0-abc1234}

test mc-run-name-garbled {a draw without its count is refused} -body {
    abers::spice::run_name rect leak ext tt s11 abc1234
} -returnCodes error -result {run index 's11' is neither a whole number nor a draw sNNnMM}

# --- rows ------------------------------------------------------------------------

test mc-sampled-leak {the locked file samples discharge_1v0_mc of leak, at tt} -body {
    dict for {name row} $rows {
        lappend found $name [dict get $row name] [dict get $row corner] [dict get $row samples] [dict get $row max]
    }
    set found
} -result {discharge_1v0_mc discharge_na tt 30.0 200.0}

test mc-sampled-none {a bench with no sampled row is refused} -body {
    abers::mc::sampled [abers::limits::rows [root signoff rect.limits.toml]] pce953
} -returnCodes error -result {abers mc rect: signoff samples no row of bench pce953}

# --- analysis of a draw --------------------------------------------------------

test mc-analyse {the three-sample draw: table, signoff's verdict and sigma, mc.csv} -body {
    set dir [draw_copy whole]
    set r [analyse_copy $dir]
    set text [dict get $r text]
    list [dict get $r failed] [dict get $r differ] \
         [regexp -line {^discharge_na\s+nA\s+3\s+15.33\s+1.528\s+14\s+1\s+17\s+3\s+<= 200$} $text] \
         [regexp -line {^signoff on discharge_1v0_mc: met on the schematic: 17 nA} $text] \
         [regexp -line {^sigma of discharge_na: abers 1.528, signoff 1.53 \(three digits\): agree$} $text] \
         [slurp [file join $dir mc.csv]] [file isfile [file join $dir hist_discharge_na.png]] \
         [expr {[slurp [file join $dir mc.txt]] eq $text}]
} -result [list 0 {} 1 1 1 "seed,index,label,status,discharge_na,reason
11,1,110001,ran,14,
11,2,110002,ran,15,
11,3,110003,ran,17,
" 1 1]

test mc-sigma-tcllib {the sigma of mc.csv again, by tcllib's math::statistics} -body {
    set dir [draw_copy tcllib]
    set r [analyse_copy $dir]
    set values {}
    foreach line [lrange [split [string trim [slurp [file join $dir mc.csv]]] \n] 1 end] {
        lappend values [lindex [csv::split $line] 4]
    }
    regexp -line {^discharge_na\s+nA\s+3\s+\S+\s+(\S+)} [dict get $r text] -> ours
    list [format %.4g [math::statistics::stdev $values]] $ours
} -result {1.528 1.528}

test mc-garbled-sample {a sample whose figure does not parse fails, keeps its row and fails the run} -body {
    set dir [draw_copy garbled]
    set log [file join $dir signoff spec leak tt_sample_110002 run.log]
    spit $log [string map {1.5000000000e+01 1.5x00000000e+01} [slurp $log]]
    file delete [file join $dir signoff spec values.csv]
    spit [file join $dir signoff spec values.csv] "row,where,value,unit,netlist\n"
    set r [analyse_copy $dir]
    list [dict get $r failed] [lindex [split [slurp [file join $dir mc.csv]] \n] 2] \
         [catch {abers::mc::judge $r 3} msg] $msg
} -result {1 {11,2,110002,failed,,tt_sample_110002/run.log line 6: figure discharge_na does not parse: 'discharge_na = 1.5x00000000e+01'} 1 {abers mc: 1 of 3 samples failed (mc.csv lists them)}}

test mc-missing-sample {a sample without its folder fails and is counted} -body {
    set dir [draw_copy missing]
    file delete -force [file join $dir signoff spec leak tt_sample_110003]
    spit [file join $dir signoff spec values.csv] "row,where,value,unit,netlist\ndischarge_1v0_mc,tt sample 110001,14.0,nA,schematic\n"
    set r [analyse_copy $dir]
    list [dict get $r failed] [regexp -line {^samples: 3 drawn, 2 ran, 1 failed$} [dict get $r text]] \
         [regexp -line {^failed: sample 3 \(110003\): no run folder tt_sample_110003$} [dict get $r text]] \
         [regexp -line {values.csv holds 1 of the 2 samples that ran} [dict get $r text]] \
         [catch {abers::mc::judge $r 3} msg] $msg
} -result {1 1 1 1 1 {abers mc: 1 of 3 samples failed (mc.csv lists them)}}

test mc-error-sample {a sample whose log holds an ngspice error fails} -body {
    set dir [draw_copy error]
    set log [file join $dir signoff spec leak tt_sample_110001 run.log]
    spit $log "Error: no such vector i(vout)\n[slurp $log]"
    spit [file join $dir signoff spec values.csv] "row,where,value,unit,netlist\n"
    dict get [analyse_copy $dir] failed
} -result 1

test mc-values-garbled {a values.csv line of four fields is an error} -body {
    set dir [draw_copy values4]
    spit [file join $dir signoff spec values.csv] "row,where,value,unit,netlist\ndischarge_1v0_mc,tt sample 110001,14.0,nA\n"
    analyse_copy $dir
} -returnCodes error -match glob -result {*values.csv line 2: 4 fields, not 5: 'discharge_1v0_mc,tt sample 110001,14.0,nA'}

test mc-values-unlike-log {a values.csv figure unlike its run.log is an error} -body {
    set dir [draw_copy unlike]
    spit [file join $dir signoff spec values.csv] "row,where,value,unit,netlist\ndischarge_1v0_mc,tt sample 110002,15.5,nA,schematic\n"
    analyse_copy $dir
} -returnCodes error -match glob -result {*values.csv line 2: sample 110002 has discharge_na = 15.5, its run.log 15.0}

test mc-values-not-drawn {a values.csv sample outside the draw is an error} -body {
    set dir [draw_copy notdrawn]
    spit [file join $dir signoff spec values.csv] "row,where,value,unit,netlist\ndischarge_1v0_mc,tt sample 120001,15.0,nA,schematic\n"
    analyse_copy $dir
} -returnCodes error -match glob -result {*values.csv line 2: sample 120001 was not drawn (seed 11, 3 samples)}

test mc-values-missing {a draw without values.csv is an error} -body {
    set dir [draw_copy novalues]
    file delete [file join $dir signoff spec values.csv]
    analyse_copy $dir
} -returnCodes error -match glob -result {no file *novalues/signoff/spec/values.csv}

test mc-sigma-differs {a sigma unlike signoff's fails the run} -body {
    set dir [draw_copy sigma]
    spit [file join $dir signoff.out] [string map {{sigma 1.53} {sigma 3.06}} [slurp [file join $dir signoff.out]]]
    set r [analyse_copy $dir]
    list [dict get $r differ] [catch {abers::mc::judge $r 3} msg] $msg
} -result {discharge_na 1 {abers mc: the sigma of discharge_na differs from signoff's}}

test mc-no-verdict {signoff's output without the row's verdict is an error} -body {
    set dir [draw_copy verdict]
    spit [file join $dir signoff.out] "leak tt mismatch: discharge_na=14..17(sigma 1.53)\n"
    analyse_copy $dir
} -returnCodes error -result {signoff printed no verdict on row discharge_1v0_mc}

# --- command line --------------------------------------------------------------

test mc-bad-count {a sample count of 0 or over 9999 is refused} -body {
    list [refused [run $tmp [list $kit ABERS_BUILD=[file join $tmp b0]] mc rect -n 0]] \
         [refused [run $tmp [list $kit ABERS_BUILD=[file join $tmp b0]] mc rect -n 10000]]
} -result {{1 {abers: abers mc rect: sample count '0' is not a whole number from 1 to 9999}} {1 {abers: abers mc rect: sample count '10000' is not a whole number from 1 to 9999}}}

test mc-bad-seed {a seed that is not a whole number, or just past 99999, is refused} -body {
    list [refused [run $tmp [list $kit ABERS_BUILD=[file join $tmp b0]] mc rect -seed eleven]] \
         [refused [run $tmp [list $kit ABERS_BUILD=[file join $tmp b0]] mc rect -seed 100000]]
} -result {{1 {abers: abers mc rect: seed 'eleven' is not a whole number from 0 to 99999}} {1 {abers: abers mc rect: seed '100000' is not a whole number from 0 to 99999}}}

test mc-bad-netlist {a netlist other than sch or ext is refused} -body {
    refused [run $tmp [list $kit ABERS_BUILD=[file join $tmp b0]] mc rect -netlist both]
} -result {1 {abers: abers mc rect: netlist 'both' is neither sch nor ext}}

test mc-bad-bench {a bench with no sampled row is refused before signoff runs} -body {
    list [refused [run $tmp [list $kit ABERS_BUILD=[file join $tmp b0]] mc rect -bench pce953]] \
         [file exists [file join $tmp b0 runs]]
} -result {{1 {abers: abers mc rect: signoff samples no row of bench pce953}} 0}

test mc-bad-block {abers mc knows rect only} -body {
    refused [run $tmp [list $kit ABERS_BUILD=[file join $tmp b0]] mc por]
} -result {1 {abers: abers mc: unknown block 'por'; abers mc knows rect}}

# --- signoff end to end, schematic -------------------------------------------------

# The committed cells stand in for make build, which runs after the tests.
set config [spit [file join $tmp sch.toml] {include = "signoff/rect.limits.toml"
name = "rect"

[library]
cells = ["stage_ldcf", "stage_sb", "ccap", "scap"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "rect"
schematic = "cells/rect.spice"

[[bench]]
name = "leak"
deck = "benches/leak.sp"
}]
set build ABERS_BUILD=[file join $tmp e2e]
set commit [abers::spice::commit]

test mc-e2e-sim-first {abers sim of the leak bench first, on the same commit} -body {
    puts "mc.test: abers sim rect -bench leak -corners tt -netlist sch"
    set r [run $tmp [list $kit $build] sim rect -bench leak -corners tt -netlist sch]
    list [dict get $r code] [file isdirectory [file join $tmp e2e runs rect-leak-sch-tt-0-$commit]]
} -result {0 1}

test mc-e2e-seeds {then seed 11 and seed 12 of abers mc: a folder each beside the sim run, each with its table} -body {
    puts "mc.test: signoff sim, 3 samples of leak, seeds 11 and 12"
    set r11 [run $tmp [list $kit $build] mc rect -n 3 -seed 11 -netlist sch -config $config]
    set r12 [run $tmp [list $kit $build] mc rect -n 3 -seed 12 -netlist sch -config $config]
    list [dict get $r11 code] [dict get $r12 code] [dict get $r11 err] \
         [regexp -line {^samples: 3 drawn, 3 ran, 0 failed$} [dict get $r11 out]] \
         [regexp -line {^signoff on discharge_1v0_mc: met on the schematic} [dict get $r12 out]] \
         [lsort [glob -tails -directory [file join $tmp e2e runs] rect-leak-sch-tt-*]]
} -result [list 0 0 {} 1 1 [list rect-leak-sch-tt-0-$commit rect-leak-sch-tt-s11n3-$commit rect-leak-sch-tt-s12n3-$commit]]

test mc-e2e-values {mc.csv holds signoff's own values of the draw} -body {
    set dir [file join $tmp e2e runs rect-leak-sch-tt-s11n3-$commit]
    set csv {}
    foreach line [lrange [split [string trim [slurp [file join $dir mc.csv]]] \n] 1 end] {
        lappend csv [format %.6g [lindex [split $line ,] 4]]
    }
    set signoff {}
    foreach line [split [slurp [file join $dir signoff spec values.csv]] \n] {
        if {[string match discharge_1v0_mc,* $line]} {
            lappend signoff [format %.6g [lindex [split $line ,] 2]]
        }
    }
    list [expr {$csv eq $signoff}] [llength $csv]
} -result {1 3}

test mc-e2e-refuse {the same draw again on one commit is refused, by name} -body {
    refused [run $tmp [list $kit $build] mc rect -n 3 -seed 11 -netlist sch -config $config]
} -match glob -result [list 1 "abers: run folder *rect-leak-sch-tt-s11n3-$commit exists; abers does not write into it (remove it, or commit for a new name)"]

cleanupTests
