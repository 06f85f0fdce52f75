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

test mc-bad-block {abers mc knows rect and por} -body {
    refused [run $tmp [list $kit ABERS_BUILD=[file join $tmp b0]] mc weld]
} -result {1 {abers: abers mc: unknown block 'weld'; abers mc knows rect, por}}

test mc-bad-both {both netlists belong to -doc, not to a draw} -body {
    refused [run $tmp [list $kit ABERS_BUILD=[file join $tmp b0]] mc por -netlist both]
} -result {1 {abers: abers mc por: netlist 'both' is neither sch nor ext}}

test mc-bad-commit {-commit names the draws of -doc only} -body {
    refused [run $tmp [list $kit ABERS_BUILD=[file join $tmp b0]] mc por -netlist sch -commit abc1234]
} -result {1 {abers: abers mc por: -commit names the draws of -doc; a draw takes the commit of the tree}}

test mc-bad-doc-netlist {-doc takes sch, ext or both} -body {
    refused [run $tmp [list $kit ABERS_BUILD=[file join $tmp b0]] mc por -doc [file join $tmp d.md] -netlist all]
} -result {1 {abers: abers mc por: netlist 'all' is none of sch, ext, both}}

test mc-bad-por-count {a count just past 9999 is refused for the POR as well, before signoff runs} -body {
    list [refused [run $tmp [list $kit ABERS_BUILD=[file join $tmp b0]] mc por -n 10000 -netlist sch]] \
         [file exists [file join $tmp b0 runs]]
} -result {{1 {abers: abers mc por: sample count '10000' is not a whole number from 1 to 9999}} 0}

# --- the POR's trip draw ---------------------------------------------------------

set por_rows [abers::mc::sampled [abers::limits::config_rows signoff/por.toml] trip por]
set por_options {block por n 3 seed 11 bench trip netlist sch config signoff/por.toml
    logs {run.log post.log} prints {1ms 100ms}}

# Write a draw of the trip bench by hand, as signoff sim leaves it
# Each sample is {trip_1ms trip_100ms hyst_1ms hyst_100ms}; the post prints
# the trip and the hysteresis once for each ramp, as benches/trip_post.tcl does.
proc trip_draw {name samples {netlist schematic} {said ""}} {
    global tmp
    set dir [file join $tmp $name]
    file delete -force $dir
    set csv "row,where,value,unit,netlist\npor_trip,tt,1.0,V,$netlist\n"
    set index 0
    foreach sample $samples {
        incr index
        lassign $sample rise1 rise100 hyst1 hyst100
        set label [abers::mc::label 11 $index]
        set folder [file join $dir signoff spec trip tt_sample_$label]
        spit [file join $folder run.log] "Circuit: * run at tt, 3 v, 27 c\ntrip_rise_meas_1ms_v=  $rise1\ntrip_rise_meas_100ms_v=  $rise100\n"
        spit [file join $folder post.log] [join [list "ramp 1ms: RSTN switches once each way" \
            "trip_rise_1ms_v = $rise1" "ramp 100ms: RSTN switches once each way" "trip_rise_100ms_v = $rise100" \
            "trip_rise_v = $rise1" "hyst_mv = $hyst1" "trip_rise_v = $rise100" "hyst_mv = $hyst100"] \n]\n
        append csv "por_trip_mc,tt sample $label,$rise1,V,$netlist\npor_trip_mc,tt sample $label,$rise100,V,$netlist\n"
        append csv "por_hyst_mc,tt sample $label,$hyst1,mV,$netlist\npor_hyst_mc,tt sample $label,$hyst100,mV,$netlist\n"
    }
    spit [file join $dir signoff spec values.csv] $csv
    if {$said eq ""} {
        set said "trip tt mismatch: trip_rise_v=0.98..1.06(sigma 0.0281), hyst_mv=90..170(sigma 34.1)
row por_trip_mc, met on the $netlist: 1.06 V (at least 0.9, at most 1.1) at tt sample 110001; 6 values from 0.98 to 1.06
row por_hyst_mc, met on the $netlist: 90 mV (at least 50) at tt sample 110002; 6 values from 90 to 170
"
    }
    spit [file join $dir signoff.out] $said
    return $dir
}

# The hand draw: the 1 ms trip is greatest in sample 1 and least in sample 2,
# the 100 ms trip least in sample 1 and greatest in sample 3.
set hand {{1.06 0.98 150 100} {1.00 1.00 170 90} {1.02 1.03 160 110}}

# Analyse a draw of the trip bench with the POR's options
proc trip_analyse {dir {more {}}} {
    global por_options por_rows
    abers::mc::analyse $dir [dict merge $por_options $more] $por_rows tt
}

# Give the stats line of a column in a report: ran mean sigma least sample greatest sample
proc column_line {text column} {
    if {![regexp -line "^[string map {. \\.} $column]\\s+\\S+\\s+(.*)\$" $text -> rest]} {
        return "no line $column"
    }
    lrange $rest 0 6
}

test mc-por-logs {the trip bench has a post, so its samples read post.log; the leak bench has none} -body {
    list [abers::mc::logs signoff/por.toml trip] [abers::mc::logs signoff/rect.toml leak] \
         [catch {abers::mc::logs signoff/por.toml weld} message] $message
} -result {{run.log post.log} run.log 1 {signoff/por.toml has no [[bench]] named weld}}

test mc-por-sampled {the locked POR rows sample trip_rise_v and hyst_mv of trip, at tt} -body {
    set found {}
    dict for {name row} $por_rows {
        lappend found $name [dict get $row name] [dict get $row corner]
    }
    list $found [abers::mc::prints por trip] [abers::mc::prints rect leak]
} -result {{por_trip_mc trip_rise_v tt por_hyst_mc hyst_mv tt} {1ms 100ms} {}}

# 1 ms: 1.06, 1.00, 1.02, mean 3.08 / 3, sigma sqrt(0.0018667 / 2) = 0.030551
# 100 ms: 0.98, 1.00, 1.03, mean 3.01 / 3, sigma sqrt(0.0012667 / 2) = 0.025166
# hysteresis: 150, 170, 160 and 100, 90, 110, each sigma 10
test mc-por-hand {each ramp's mean, sigma, least and greatest of the hand draw, by hand} -body {
    set text [dict get [trip_analyse [trip_draw hand $hand]] text]
    lmap column {trip_rise_v.1ms trip_rise_v.100ms hyst_mv.1ms hyst_mv.100ms} {column_line $text $column}
} -result {{3 1.027 0.03055 1 2 1.06 1} {3 1.003 0.02517 0.98 1 1.03 3} {3 160 10 150 1 170 2} {3 100 10 90 2 110 3}}

# mean +- 3 sigma: 1.026667 -+ 0.091652 (1 ms), 1.003333 -+ 0.075498 (100 ms),
# 160 - 30 and 100 - 30 mV; the 1 ms trip reaches 1.118 V, past 1.1 V.
test mc-por-three-sigma-hand {the extremes with their labels and mean +- 3 sigma of the hand draw, by hand} -body {
    regexp -all -line -inline {^(?:trip_rise_v|hyst_mv)\.\S+: .*$} [dict get [trip_analyse [trip_draw three $hand]] text]
} -result {{trip_rise_v.1ms: least 1 V at sample 2 (110002), greatest 1.06 V at sample 1 (110001); mean - 3 sigma 0.935, mean + 3 sigma 1.118 V: outside >= 0.9 and <= 1.1} {trip_rise_v.100ms: least 0.98 V at sample 1 (110001), greatest 1.03 V at sample 3 (110003); mean - 3 sigma 0.9278, mean + 3 sigma 1.079 V: inside >= 0.9 and <= 1.1} {hyst_mv.1ms: least 150 mV at sample 1 (110001), greatest 170 mV at sample 2 (110002); mean - 3 sigma 130, mean + 3 sigma 190 mV: inside >= 50} {hyst_mv.100ms: least 90 mV at sample 2 (110002), greatest 110 mV at sample 3 (110003); mean - 3 sigma 70, mean + 3 sigma 130 mV: inside >= 50}}

# Pooled over both ramps: 1.06, 0.98, 1.00, 1.00, 1.02, 1.03, mean 1.015,
# sigma sqrt(0.00395 / 5) = 0.028107; hysteresis mean 130, sigma sqrt(5800 / 5) = 34.059.
test mc-por-pooled {signoff's sigma over both prints against abers' pooled one, by hand} -body {
    set r [trip_analyse [trip_draw pooled $hand]]
    list [dict get $r failed] [dict get $r differ] \
         [regexp -all -line -inline {^sigma of (?:trip_rise_v|hyst_mv) .*$} [dict get $r text]]
} -result {0 {} {{sigma of trip_rise_v (every print pooled): abers 0.02811, signoff 0.0281 (three digits): agree} {sigma of hyst_mv (every print pooled): abers 34.06, signoff 34.1 (three digits): agree}}}

test mc-por-csv {mc.csv holds a column for each ramp of a figure printed twice} -body {
    set dir [trip_draw csv $hand]
    trip_analyse $dir
    slurp [file join $dir mc.csv]
} -result {seed,index,label,status,trip_rise_v.1ms,trip_rise_v.100ms,hyst_mv.1ms,hyst_mv.100ms,trip_rise_meas_1ms_v,trip_rise_meas_100ms_v,trip_rise_1ms_v,trip_rise_100ms_v,reason
11,1,110001,ran,1.06,0.98,150,100,1.06,0.98,1.06,0.98,
11,2,110002,ran,1,1,170,90,1,1,1,1,
11,3,110003,ran,1.02,1.03,160,110,1.02,1.03,1.02,1.03,
}

test mc-por-verdicts {signoff's verdict on both rows is quoted} -body {
    regexp -all -line -inline {^signoff on .*$} [dict get [trip_analyse [trip_draw verdicts $hand]] text]
} -result {{signoff on por_trip_mc: met on the schematic: 1.06 V (at least 0.9, at most 1.1) at tt sample 110001; 6 values from 0.98 to 1.06} {signoff on por_hyst_mc: met on the schematic: 90 mV (at least 50) at tt sample 110002; 6 values from 90 to 170}}

test mc-por-histograms {a histogram of each ramp of each row's figure} -body {
    set dir [trip_draw plots $hand]
    trip_analyse $dir
    lsort [glob -tails -directory $dir hist_*.png]
} -result {hist_hyst_mv.100ms.png hist_hyst_mv.1ms.png hist_trip_rise_v.100ms.png hist_trip_rise_v.1ms.png}

test mc-por-one-ramp {a sample that prints the trip of one ramp only fails, keeps its row and fails the run} -body {
    set dir [trip_draw oneramp $hand]
    set log [file join $dir signoff spec trip tt_sample_110002 post.log]
    spit $log [string map {"trip_rise_v = 1.00\nhyst_mv = 170" "hyst_mv = 170"} [slurp $log]]
    spit [file join $dir signoff spec values.csv] "row,where,value,unit,netlist\n"
    set r [trip_analyse $dir]
    list [dict get $r failed] [regexp -line -inline {^failed: .*$} [dict get $r text]] [catch {abers::mc::judge $r 3}]
} -result {1 {{failed: sample 2 (110002): tt_sample_110002: figure trip_rise_v printed once, not 2 times}} 1}

test mc-por-no-figures {a sample whose post prints no figure fails with the post's own words} -body {
    set dir [trip_draw nofigures $hand]
    spit [file join $dir signoff spec trip tt_sample_110001 post.log] "ramp 1ms fails: RSTN crosses half the rail 2 up\nramp 100ms: RSTN switches once each way\n"
    spit [file join $dir signoff spec values.csv] "row,where,value,unit,netlist\n"
    regexp -line -inline {^failed: .*$} [dict get [trip_analyse $dir] text]
} -result {{failed: sample 1 (110001): tt_sample_110001/run.log and post.log: figures hyst_mv and trip_rise_v missing; post.log: ramp 1ms fails: RSTN crosses half the rail 2 up}}

test mc-por-no-post-log {a sample without its post.log fails} -body {
    set dir [trip_draw nopost $hand]
    file delete [file join $dir signoff spec trip tt_sample_110003 post.log]
    spit [file join $dir signoff spec values.csv] "row,where,value,unit,netlist\n"
    regexp -line -inline {^failed: .*$} [dict get [trip_analyse $dir] text]
} -result {{failed: sample 3 (110003): no post.log in tt_sample_110003}}

test mc-por-values-short {a values.csv with one of the two prints of a sample is an error} -body {
    set dir [trip_draw short $hand]
    set path [file join $dir signoff spec values.csv]
    spit $path [string map {"por_trip_mc,tt sample 110003,1.03,V,schematic\n" ""} [slurp $path]]
    trip_analyse $dir
} -returnCodes error -match glob -result {*values.csv: sample 110003 has 1 values of row por_trip_mc, its logs 2}

test mc-por-values-no-row {a values.csv without one row of a sample it holds is an error} -body {
    set dir [trip_draw norow $hand]
    set path [file join $dir signoff spec values.csv]
    spit $path [string map {"por_hyst_mc,tt sample 110002,170,mV,schematic\npor_hyst_mc,tt sample 110002,90,mV,schematic\n" ""} [slurp $path]]
    trip_analyse $dir
} -returnCodes error -match glob -result {*values.csv: sample 110002 has 0 values of row por_hyst_mc, its logs 2}

test mc-por-values-extra {a values.csv with a third print of a sample is an error} -body {
    set dir [trip_draw extra $hand]
    set path [file join $dir signoff spec values.csv]
    spit $path "[slurp $path]por_hyst_mc,tt sample 110001,100,mV,schematic\n"
    trip_analyse $dir
} -returnCodes error -match glob -result {*values.csv line 15: sample 110001 has more values of hyst_mv than its logs print (2)}

test mc-por-values-garbled {a garbled value in values.csv is an error} -body {
    set dir [trip_draw garbled $hand]
    set path [file join $dir signoff spec values.csv]
    spit $path [string map {"110003,1.03,V" "110003,1.0x3,V"} [slurp $path]]
    trip_analyse $dir
} -returnCodes error -match glob -result {*values.csv line 12: value '1.0x3' is not a number}

test mc-por-values-missing {a draw without values.csv is an error} -body {
    set dir [trip_draw novalues $hand]
    file delete [file join $dir signoff spec values.csv]
    trip_analyse $dir
} -returnCodes error -match glob -result {no file *novalues/signoff/spec/values.csv}

test mc-por-values-swapped {values.csv with the ramps of a sample swapped is an error} -body {
    set dir [trip_draw swapped $hand]
    set path [file join $dir signoff spec values.csv]
    spit $path [string map {"110001,1.06,V,schematic\npor_trip_mc,tt sample 110001,0.98," "110001,0.98,V,schematic\npor_trip_mc,tt sample 110001,1.06,"} [slurp $path]]
    trip_analyse $dir
} -returnCodes error -match glob -result {*values.csv line 3: sample 110001 has trip_rise_v = 0.98, its run.log 1.06}

# signoff runs a cell without a layout on its schematic and says so in the
# netlist column alone, so a draw of the extracted netlist must read it.
test mc-por-ext-on-schematic {an extracted draw that signoff ran on the schematic is an error} -body {
    trip_analyse [trip_draw fallback $hand] {netlist ext}
} -returnCodes error -match glob -result {*values.csv line 3: sample 110001 ran on the 'schematic' netlist, where the draw asked for 'layout'}

test mc-por-ext-on-layout {an extracted draw on the layout passes its netlist check} -body {
    set said "trip tt mismatch: trip_rise_v=0.98..1.06(sigma 0.0281), hyst_mv=90..170(sigma 34.1)
row por_trip_mc, met: 1.06 V (at least 0.9, at most 1.1) at tt sample 110001; 6 values from 0.98 to 1.06
row por_hyst_mc, met: 90 mV (at least 50) at tt sample 110002; 6 values from 90 to 170
"
    dict get [trip_analyse [trip_draw layout $hand layout $said] {netlist ext}] failed
} -result 0

test mc-por-ext-verdict {an extracted draw whose verdict says schematic is an error} -body {
    set said "row por_trip_mc, met on the schematic: 1.06 V (at least 0.9, at most 1.1) at tt sample 110001; 6 values from 0.98 to 1.06\n"
    trip_analyse [trip_draw verdict_sch $hand layout $said] {netlist ext}
} -returnCodes error -result {signoff judged row por_trip_mc on the schematic, where the draw asked for the extracted netlist}

# mean 0.95 and 1.05 V: sigma 0.0166 V keeps 3 sigma 2 mV inside 0.9 or 1.1 V,
# 0.01668 V puts it 0.04 mV past; mean 80 mV: 9.99 and 10.01 mV against 50 mV.
test mc-three-sigma-edges {mean +- 3 sigma just inside and just past each edge of the window} -body {
    set trip {min 0.9 max 1.1}
    set hyst {min 50}
    lmap {mean sigma row} [list 0.95 0.0166 $trip 0.95 0.01668 $trip 1.05 0.0166 $trip 1.05 0.01668 $trip \
            80 9.99 $hyst 80 10.01 $hyst 15 0.1 {max 200} 1.0 "" $trip] {
        lindex [abers::mc::three_sigma [dict create mean $mean sigma $sigma] $row] 2
    }
} -result {inside outside inside outside inside outside inside {no sigma}}

test mc-three-sigma-hand {mean +- 3 sigma of mean 1.0 V and sigma 0.02 V, by hand} -body {
    lmap value [lrange [abers::mc::three_sigma {mean 1.0 sigma 0.02} {min 0.9 max 1.1}] 0 1] {format %.6f $value}
} -result {0.940000 1.060000}

# --- the real draw of three samples ----------------------------------------------

set real [root tests fixtures por mc-trip-sch-tt-s11n3]
set real_layout [root tests fixtures por mc-trip-ext-tt-s11n3-99760e1]

test mc-por-real {the real three-sample draw: mc.csv as the run wrote it, signoff's sigmas agree} -body {
    set dir [file join $tmp real]
    file delete -force $dir
    file copy $real $dir
    file delete [file join $dir mc.csv]
    set r [trip_analyse $dir]
    list [dict get $r failed] [dict get $r differ] \
         [expr {[slurp [file join $dir mc.csv]] eq [slurp [file join $real mc.csv]]}] \
         [regexp -all -line {^sigma of .*: agree$} [dict get $r text]] \
         [regexp -line {^samples: 3 drawn, 3 ran, 0 failed$} [dict get $r text]]
} -result {0 {} 1 13 1}

test mc-por-real-tcllib {each ramp's sigma of the real draw again, by tcllib's math::statistics} -body {
    set rows [lrange [split [string trim [slurp [file join $real mc.csv]]] \n] 1 end]
    set text [dict get [trip_analyse [file join $tmp real]] text]
    lmap {column field} {trip_rise_v.1ms 4 trip_rise_v.100ms 5 hyst_mv.1ms 6 hyst_mv.100ms 7} {
        set values [lmap line $rows {lindex [csv::split $line] $field}]
        list [format %.4g [math::statistics::stdev $values]] [lindex [column_line $text $column] 2]
    }
} -cleanup {
    file delete -force [file join $tmp real]
} -result {{0.003483 0.003483} {0.003664 0.003664} {8.5 8.5} {4.228 4.228}}

set real_ext [root tests fixtures por mc-trip-ext-tt-s11n3]

test mc-por-real-ext {the real draw on the extracted netlist of commit 8628702: every sample fails with the post's words} -body {
    set dir [file join $tmp real_ext]
    file delete -force $dir
    file copy $real_ext $dir
    set r [trip_analyse $dir {netlist ext}]
    set text [dict get $r text]
    list [dict get $r failed] [regexp -line {^samples: 3 drawn, 0 ran, 3 failed$} $text] \
         [regexp -line -inline {^failed: sample 1 .*$} $text] \
         [regexp -all -line {^signoff on por_(trip|hyst)_mc: not measured: 3 of 3 runs gave no value} $text] \
         [catch {abers::mc::judge $r 3} message] $message
} -cleanup {
    file delete -force [file join $tmp real_ext]
} -result {3 1 {{failed: sample 1 (110001): tt_sample_110001/run.log and post.log: figures hyst_mv and trip_rise_v missing; post.log: ramp 1ms fails: RSTN crosses half the rail 2 up and 1 down on the rising half, 0 up and 1 down on the falling half, not once each way; post.log: ramp 100ms fails: RSTN crosses half the rail 2 up and 1 down on the rising half, 0 up and 1 down on the falling half, not once each way}} 2 1 {abers mc: 3 of 3 samples failed (mc.csv lists them)}}

test mc-doc-ext-failed {the document beside an extracted draw in which no sample ran: dashes, the reason, no histogram} -body {
    set build [file join $tmp doc failed build]
    file mkdir [file join $build runs]
    file copy $real [file join $build runs por-trip-sch-tt-s11n3-abc1234]
    file copy $real_ext [file join $build runs por-trip-ext-tt-s11n3-abc1234]
    abers::mc::analyse [file join $build runs por-trip-sch-tt-s11n3-abc1234] $por_options $por_rows tt
    set doc [file join $tmp doc failed mc-por.md]
    set r [run $tmp [list $kit ABERS_BUILD=$build] mc por -n 3 -doc $doc -commit abc1234]
    set lines [split [slurp $doc] \n]
    list [dict get $r code] [dict get $r err] [lsearch -inline $lines {| samples that ran*}] [lsearch -inline $lines {| mean |*}] \
         [lsearch -inline $lines {No sample of *}] [lsearch -inline $lines {On the extracted netlist *}] \
         [llength [lsearch -all $lines {*| no sample ran |}]] [llength [glob -nocomplain -directory [file join $tmp doc failed img] *ext*]]
} -result {0 {} {| samples that ran (failed) | 3 (0) | 0 (3) |} {| mean | 1.024 | - |} {No sample of the extracted netlist ran. The first, sample 1 (110001), gave:} {On the extracted netlist no sample printed a trip, so the draw says nothing of the margin there.} 4 0}

test mc-por-real-layout {the real draw on the extracted netlist of commit 99760e1: mc.csv as the run wrote it, on the layout} -body {
    set dir [file join $tmp real_layout]
    file delete -force $dir
    file copy $real_layout $dir
    file delete [file join $dir mc.csv]
    set r [trip_analyse $dir {netlist ext}]
    list [dict get $r failed] [dict get $r differ] \
         [expr {[slurp [file join $dir mc.csv]] eq [slurp [file join $real_layout mc.csv]]}] \
         [regexp -all -line {^sigma of .*: agree$} [dict get $r text]] [column_line [dict get $r text] trip_rise_v.1ms]
} -cleanup {
    file delete -force [file join $tmp real_layout]
} -result {0 {} 1 13 {3 1.038 0.005137 1.033 3 1.043 1}}

# --- mc.csv read back -------------------------------------------------------------

test mc-read-csv {mc.csv read back: columns, a failed sample and a quoted reason with a comma} -body {
    set path [spit [file join $tmp read mc.csv] "seed,index,label,status,a_v,reason\n11,1,110001,ran,1.5,\n11,2,110002,failed,,\"no run.log in x, y\"\n"]
    lassign [abers::mc::read_csv $path 11] columns records
    list $columns [lmap record $records {list [dict get $record status] [dict get $record cells] [dict get $record reason]}]
} -result {a_v {{ran {a_v 1.5} {}} {failed {} {no run.log in x, y}}}}

test mc-read-csv-garbled {a garbled value, a sample out of order, a short line and a stray quote are errors} -body {
    set head "seed,index,label,status,a_v,reason\n"
    lmap body [list "11,1,110001,ran,1.x5,\n" "11,2,110002,ran,1.5,\n" "11,1,110001,ran,1.5\n" "11,1,110001,ran,1.5,a\"b\n" \
            "11,1,110001,ran,,\n"] {
        set path [spit [file join $tmp read bad.csv] $head$body]
        catch {abers::mc::read_csv $path 11} message
        string map [list [abers::relative [file join $tmp read]] TMP] $message
    }
} -result {{TMP/bad.csv line 2: a_v '1.x5' is not a number} {TMP/bad.csv line 2: sample '11,2,110002' is not sample 1 of seed 11} {TMP/bad.csv line 2: 5 fields, not 6} {TMP/bad.csv line 2: a quote inside an unquoted field: '11,1,110001,ran,1.5,a"b'} {TMP/bad.csv line 2: a_v '' is not a number}}

test mc-read-csv-missing {a missing mc.csv is an error} -body {
    abers::mc::read_csv [file join $tmp read none.csv] 11
} -returnCodes error -match glob -result {no file *none.csv}

# --- the kit's mismatch models ------------------------------------------------------

set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

test mc-kit-facts {what the kit varies for each model of cells/por.spice, read from its files} -body {
    set facts [abers::mc::kit_facts $models [slurp [root cells por.spice]]]
    list [dict keys $facts] [string match "nothing: *" [dict get $facts pnpMPA]] \
         [regexp {sigma of 7 mV .* 0.5 %.* 3 nm and 3 nm} [dict get $facts sg13_hv_nmos]] \
         [regexp {sigma of 4.5 mV .* 0.4 %} [dict get $facts sg13_hv_pmos]] \
         [regexp {smm_rsh = 5 .* 0.01 and 0.01 um} [dict get $facts rhigh]] \
         [regexp {sigma of 1 % } [dict get $facts cap_cmim]]
} -result {{cap_cmim pnpMPA rhigh sg13_hv_nmos sg13_hv_pmos} 1 1 1 1 1}

# Copy the kit's model files that kit_facts reads, with one edit
proc models_copy {name file from to} {
    global tmp models
    set dir [file join $tmp models $name]
    file mkdir $dir
    foreach each {sg13g2_moshv_mismatch.lib sg13g2_moshv_mod_mismatch.lib resistors_mod_mismatch.lib
            capacitors_mod_mismatch.lib sg13g2_hbt_mod_mismatch.lib sg13g2_hbt_mod.lib} {
        set text [slurp [file join $models $each]]
        if {$each eq $file} {
            if {[string first $from $text] < 0} {
                error "$each holds no '$from'"
            }
            set text [string map [list $from $to] $text]
        }
        spit [file join $dir $each] $text
    }
    return $dir
}

test mc-kit-facts-pnp-drawn {a pnpMPA card with an agauss draw is said to vary} -body {
    set dir [models_copy pnp sg13g2_hbt_mod_mismatch.lib "QpnpMPA c b e pnpMPA_mod area=dev_a" \
        ".param qarea_pnp='agauss(1, 0.1, 1)'\nQpnpMPA c b e pnpMPA_mod area='dev_a*qarea_pnp'"]
    dict get [abers::mc::kit_facts $dir [slurp [root cells por.spice]]] pnpMPA
} -result {draws in `sg13g2_hbt_mod_mismatch.lib`: .param qarea_pnp='agauss(1, 0.1, 1)'}

test mc-kit-facts-no-param {a mismatch file without the threshold sigma of the hv NMOS is an error} -body {
    set dir [models_copy nodelvto sg13g2_moshv_mismatch.lib ".param sg13g2_hv_nmos_delvto_mm  = 0.007" ""]
    abers::mc::kit_facts $dir [slurp [root cells por.spice]]
} -returnCodes error -result {sg13g2_moshv_mismatch.lib sets no number .param sg13g2_hv_nmos_delvto_mm}

test mc-kit-facts-unknown {a model that abers mc knows no mismatch of is an error} -body {
    abers::mc::kit_facts $models "xq c b e npn13G2 Nx=1\n"
} -returnCodes error -result {abers mc knows no mismatch model of 'npn13G2'}

# --- the document ---------------------------------------------------------------

# Place copies of the real draws as the run folders of the netlists and a commit
proc doc_runs {name kinds commit} {
    global tmp real por_options por_rows
    set build [file join $tmp doc $name build]
    global real_layout
    foreach kind $kinds {
        set dir [file join $build runs por-trip-$kind-tt-s11n3-$commit]
        file mkdir [file dirname $dir]
        file copy [expr {$kind eq "ext" ? $real_layout : $real}] $dir
        abers::mc::analyse $dir [dict merge $por_options [list netlist $kind]] $por_rows tt
    }
    return $build
}

test mc-doc {the document of both draws: its first line, the figures side by side, the copies} -body {
    set build [doc_runs both {sch ext} abc1234]
    set doc [file join $tmp doc both mc-por.md]
    set r [run $tmp [list $kit ABERS_BUILD=$build] mc por -n 3 -doc $doc -commit abc1234]
    set text [slurp $doc]
    set lines [split $text \n]
    list [dict get $r code] [dict get $r err] [lindex $lines 0] [lindex $lines 1] \
         [lsearch -inline $lines {| mean *}] [lsearch -inline $lines {| greatest, *}] \
         [regexp {pnpMPA` \| nothing: } $text] [regexp {## What the draw leaves out} $text] \
         [lsort [glob -tails -directory [file join $tmp doc both] mc/* img/*]]
} -result [list 0 {} "<!-- generated by bin/abers mc por -n 3 -seed 11 -bench trip -netlist both -doc [abers::relative [file join $tmp doc both mc-por.md]] -commit abc1234; edit tcl/abers/mc.tcl, not this file -->" \
    {# Mismatch of the power-on reset} {| mean | 1.024 | 1.038 |} {| greatest, sample (label) | 1.026, 1 (110001) | 1.043, 1 (110001) |} 1 1 \
    {img/mc-por-trip-ext-tt-s11n3-hyst_mv.100ms.png img/mc-por-trip-ext-tt-s11n3-hyst_mv.1ms.png img/mc-por-trip-ext-tt-s11n3-trip_rise_v.100ms.png img/mc-por-trip-ext-tt-s11n3-trip_rise_v.1ms.png img/mc-por-trip-sch-tt-s11n3-hyst_mv.100ms.png img/mc-por-trip-sch-tt-s11n3-hyst_mv.1ms.png img/mc-por-trip-sch-tt-s11n3-trip_rise_v.100ms.png img/mc-por-trip-sch-tt-s11n3-trip_rise_v.1ms.png mc/por-trip-ext-tt-s11n3.csv mc/por-trip-sch-tt-s11n3.csv}]

test mc-doc-again {the document is written again over its own first version} -body {
    set build [file join $tmp doc both build]
    set doc [file join $tmp doc both mc-por.md]
    dict get [run $tmp [list $kit ABERS_BUILD=$build] mc por -n 3 -doc $doc -commit abc1234] code
} -result 0

test mc-doc-not-generated {a document that abers did not write is left alone} -body {
    set doc [spit [file join $tmp doc hand mc-por.md] "# Mismatch of the power-on reset\n"]
    list [refused [run $tmp [list $kit ABERS_BUILD=[file join $tmp doc both build]] mc por -n 3 -doc $doc -commit abc1234]] [slurp $doc]
} -result [list [list 1 "abers: [abers::relative [file join $tmp doc hand mc-por.md]] was not written by abers mc -doc (its first line says otherwise); abers writes only over its own documents"] "# Mismatch of the power-on reset\n"]

test mc-doc-no-run {a netlist without its draw is an error that names the command} -body {
    set build [doc_runs schonly sch abc1234]
    refused [run $tmp [list $kit ABERS_BUILD=$build] mc por -n 3 -doc [file join $tmp doc schonly mc-por.md] -commit abc1234]
} -match glob -result {1 {abers: no run folder */runs/por-trip-ext-tt-s11n3-abc1234; run bin/abers mc por -n 3 -seed 11 -bench trip -netlist ext on commit abc1234 first}}

test mc-doc-dirty {a document of draws on a changed tree is refused} -body {
    refused [run $tmp [list $kit ABERS_BUILD=[file join $tmp doc both build]] mc por -n 3 -doc [file join $tmp doc d.md] -commit abc1234-dirty]
} -result {1 {abers: abers mc por -doc: commit 'abc1234-dirty' is not a commit; a document names the commit of its draws, so draw on a clean tree or name one with -commit}}

test mc-doc-ext-on-schematic {an extracted draw that signoff judged on the schematic gives no document} -body {
    set build [doc_runs fallback sch abc1234]
    file copy [file join $build runs por-trip-sch-tt-s11n3-abc1234] [file join $build runs por-trip-ext-tt-s11n3-abc1234]
    refused [run $tmp [list $kit ABERS_BUILD=$build] mc por -n 3 -doc [file join $tmp doc fallback mc-por.md] -commit abc1234]
} -result {1 {abers: por-trip-ext-tt-s11n3-abc1234: signoff judged row por_trip_mc on the schematic, so the draw is no draw of the extracted netlist}}

test mc-doc-garbled-csv {a draw whose mc.csv is garbled gives no document} -body {
    set build [doc_runs garbled sch abc1234]
    set path [file join $build runs por-trip-sch-tt-s11n3-abc1234 mc.csv]
    spit $path [string map {,ran,1.025887, ,ran,1.0258x87,} [slurp $path]]
    refused [run $tmp [list $kit ABERS_BUILD=$build] mc por -n 3 -netlist sch -doc [file join $tmp doc garbled mc-por.md] -commit abc1234]
} -match glob -result {1 {abers: */mc.csv line 2: trip_rise_v.1ms '1.0258x87' is not a number}}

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
