# views.test: the LEF, the load-line table and model of abers views

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require abers
package require abers::testkit
namespace import ::abers::testkit::*

set tmp [scratch views]
set env(PDK) ihp-sg13g2

# Read a case file of tests/cases/views
proc case {name} {
    root tests cases views $name
}

# Expect an abers error whose text matches a pattern
proc refused {pattern script} {
    if {![catch {uplevel 1 $script} msg]} {
        return "no error"
    }
    if {![string match $pattern $msg]} {
        return "other error: $msg"
    }
    return refused
}

# Round a list of numbers
proc rounded {values {digits 4}} {
    lmap value $values {format %.${digits}g $value}
}

# Round a fitted node as the table prints it
proc shown {node} {
    lassign $node dbm voc rout voc_low rout_low used residual
    list $dbm [format %.6g $voc] [format %.6g $rout] [format %.6g $voc_low] [format %.6g $rout_low] $used \
        [format %.3f $residual]
}

# A LEF of one macro with the pins of rect
proc lef_text {{width 78.320} {height 262.400} {vdd_direction OUTPUT}} {
    set text "VERSION 5.7 ;\nMACRO rect\n  CLASS BLOCK ;\n  ORIGIN 37.375 0.000 ;\n  SIZE $width BY $height ;\n"
    foreach {pin direction use} [list RFP INPUT SIGNAL RFN INPUT SIGNAL VDD $vdd_direction POWER \
            VMID OUTPUT POWER VSS INOUT GROUND] {
        append text "  PIN $pin\n    DIRECTION $direction ;\n    USE $use ;\n    PORT\n      LAYER Metal5 ;\n\
        RECT 0 0 1 1 ;\n    END\n  END $pin\n"
    }
    append text "END rect\nEND LIBRARY\n"
}

# A report.json with one area figure
proc report_text {area} {
    return "{\"name\": \"rect\", \"figures\": {\"rect.area_um2\": $area, \"rect.wiring_fF\": 766.4}}"
}

# LEF

test views-lef-pins {a LEF with every pin's direction and use passes} -body {
    abers::views::check_lef [lef_text] rect
} -result {}

test views-lef-direction {VDD written as an input is refused} -body {
    refused "*pin VDD*not DIRECTION OUTPUT, USE POWER*" {abers::views::check_lef [lef_text 78.32 262.4 INPUT] rect}
} -result refused

test views-lef-no-pin {a LEF without VMID is refused} -body {
    set text [regsub {  PIN VMID\n.*?  END VMID\n} [lef_text] {}]
    refused "*no pin VMID*" {abers::views::check_lef $text rect}
} -result refused

test views-lef-no-macro {a LEF of another macro is refused} -body {
    refused "*no MACRO rect_sb*" {abers::views::check_lef [lef_text] rect_sb}
} -result refused

test views-lef-size {SIZE is read as width and height} -body {
    abers::views::lef_size [lef_text] rect
} -result {78.320 262.400}

test views-lef-size-garbled {a SIZE that is not a number is refused} -body {
    refused "*no SIZE line that reads*" {abers::views::lef_size [lef_text 78.3x] rect}
} -result refused

test views-lef-box {the SIZE of the box passes, 1 nm off passes, 2 nm off and 2 um narrower fail} -body {
    set box {-37.375 0 40.945 262.4}
    list [abers::views::check_size [lef_text] rect $box] \
        [abers::views::check_size [lef_text 78.321] rect $box] \
        [refused "*width of rect is 78.322 um*78.320 um*" {abers::views::check_size [lef_text 78.322] rect $box}] \
        [refused "*height of rect is 262.398 um*" {abers::views::check_size [lef_text 78.32 262.398] rect $box}] \
        [refused "*width of rect is 76.320 um*" {abers::views::check_size [lef_text 76.320] rect $box}]
} -result {{78.320 262.400} {78.321 262.400} refused refused refused}

test views-lef-box-swapped {width and height swapped fail against the box} -body {
    refused "*width of rect is 262.400 um*" {abers::views::check_size [lef_text 262.400 78.320] rect {-37.375 0 40.945 262.4}}
} -result refused

test views-lef-area {the LEF against signoff's area: met, 2 um narrower, just inside and just past} -body {
    set area 20551.168
    set tolerance [expr {0.0015 * (78.32 + 262.4)}]
    list [dict get [abers::views::check_area [lef_text] rect [report_text $area] r.json] verdict] \
        [dict get [abers::views::check_area [lef_text 76.320] rect [report_text $area] r.json] verdict] \
        [dict get [abers::views::check_area [lef_text] rect [report_text [expr {$area + 0.99 * $tolerance}]] r.json] verdict] \
        [dict get [abers::views::check_area [lef_text] rect [report_text [expr {$area - 1.01 * $tolerance}]] r.json] verdict]
} -result {met MISS met MISS}

test views-lef-area-report {a report that is no JSON, lacks the figure or holds no number is refused} -body {
    list [refused "*is not JSON*" {abers::views::check_area [lef_text] rect "\{figures: " r.json}] \
        [refused "*no figure rect.area_um2*" {abers::views::check_area [lef_text] rect {{"figures": {}}} r.json}] \
        [refused "*not a positive number*" {abers::views::check_area [lef_text] rect [report_text {"big"}] r.json}]
} -result {refused refused refused}

test views-lef-magic {Magic writes the LEF of the committed rect with every pin set, equal to views/rect.lef} -body {
    set path [abers::views::write_lef rect [root layout] [file join $tmp lef] "abers views rect"]
    set text [slurp $path]
    puts "views.test: [lindex [split $text \n] 0]"
    list [abers::views::lef_size $text rect] [expr {$text eq [slurp [root views rect.lef]]}]
} -result {{78.320 262.400} 1}

test views-lef-magic-missing {a layout folder without the block is refused} -body {
    refused "*no layout*rect.mag*" {abers::views::write_lef rect [file join $tmp nowhere] [file join $tmp lef2] "abers views rect"}
} -result refused

# Load-line fit

test views-interpolate {a curve interpolated by hand, at a point, and outside} -body {
    set curve {{-1 1.0} {0 2.0} {2 3.0}}
    list [abers::views::interpolate $curve -0.5] [abers::views::interpolate $curve 1] \
        [abers::views::interpolate $curve 0] [abers::views::interpolate $curve -1.5] [abers::views::interpolate $curve 2.5]
} -result {1.5 2.5 2.0 {} {}}

test views-line {least squares by hand: two points exactly, three points} -body {
    list [rounded [abers::views::line {{0 1} {1 3}}]] [rounded [abers::views::line {{0 0} {1 1} {2 1}}]] \
        [refused "*one current only*" {abers::views::line {{1 2} {1 3}}}]
} -result {{1 2} {0.1667 0.5} refused}

test views-fit-hand {curves of Voc 3 V and Rout 5 kOhm at three loads give them back at each node} -body {
    set table [abers::views::fit_records [abers::views::read_results [slurp [case results_hand.csv]] hand] tt 953e6]
    lmap node $table {shown $node}
} -result {{-2 3 5000 3 5000 3 0.000} {-1 3 5000 3 5000 3 0.000} {0 3 5000 3 5000 3 0.000} {1 3 5000 3 5000 3 0.000} {2 3 5000 3 5000 3 0.000}}

test views-fit-two-lines {a middle load 1 % high: each line through its two loads by hand, and the single line's residual} -body {
    set curves [list 2000 {{0 0.8571428571} {1 0.8571428571}} 10000 {{0 2.02} {1 2.02}} 50000 {{0 2.7272727273} {1 2.7272727273}}]
    set node [lindex [abers::views::fit_band $curves] 0]
    # Upper: through (2.02e-4 A, 2.02 V) and (5.4545e-5 A, 2.7273 V); lower: through (4.2857e-4 A, 0.85714 V) and 10 kOhm
    set rout [expr {(2.7272727273 - 2.02) / (2.02 / 10000 - 2.7272727273 / 50000)}]
    set voc [expr {2.02 + $rout * 2.02 / 10000}]
    set rout_low [expr {(2.02 - 0.8571428571) / (0.8571428571 / 2000 - 2.02 / 10000)}]
    set voc_low [expr {2.02 + $rout_low * 2.02 / 10000}]
    list [expr {abs([lindex $node 1] / $voc - 1) < 1e-9}] [expr {abs([lindex $node 2] / $rout - 1) < 1e-9}] \
        [expr {abs([lindex $node 3] / $voc_low - 1) < 1e-9}] [expr {abs([lindex $node 4] / $rout_low - 1) < 1e-9}] \
        [lindex $node 5] [expr {[lindex $node 6] > 0.3 && [lindex $node 6] < 1.0}]
} -result {1 1 1 1 3 1}

test views-fit-two-loads {a node that one load does not reach is fitted to two} -body {
    set curves [list 2000 {{0 0.8571428571} {1 0.8571428571}} 10000 {{-1 2.0} {1 2.0}}]
    lmap node [abers::views::fit_band $curves] {shown $node}
} -result {{0 3 5000 3 5000 2 0.000} {1 3 5000 3 5000 2 0.000}}

test views-fit-short {curves that share fewer than two nodes are refused} -body {
    refused "*fewer than two P_rcv nodes*" {abers::views::fit_band [list 2000 {{0 0.8} {0.5 0.9}} 10000 {{0.2 2.0} {0.9 2.1}}]}
} -result refused

test views-fit-negative {VDC that falls with the load gives a negative Rout, which is refused} -body {
    refused "*Rout*" {abers::views::fit_band [list 2000 {{0 2.0} {1 2.0}} 10000 {{0 1.0} {1 1.0}}]}
} -result refused

test views-fit-missing-load {a study without the 2 kOhm curve is refused} -body {
    set dir [file join $tmp study-short]
    file mkdir $dir
    set lines [lsearch -all -inline -not [split [slurp [case results_hand.csv]] \n] {*,2000.0,*}]
    spit [file join $dir results.csv] [join $lines \n]
    refused "*no extracted study curve at tt, 9.53e+08 Hz, 2000 Ohm of rect*" {abers::views::fit_table rect [list $dir] "abers views rect -fit"}
} -result refused

test views-results-garbled {a results.csv with a word for a number, a short line, no column or no point is refused} -body {
    set text [slurp [case results_hand.csv]]
    list [refused "*line 2: vdc_v 'two' is not a number*" {abers::views::read_results [string map {,2,0,0,100,1 ,two,0,0,100,1} $text] r}] \
        [refused "*line 2 has 11 fields*" {abers::views::read_results [regsub {(\n[^\n]*),1\n} $text "\\1\n"] r}] \
        [refused "*no column settled*" {abers::views::read_results [string map {settled done} $text] r}] \
        [refused "*holds no point*" {abers::views::read_results [lindex [split $text \n] 0] r}]
} -result {refused refused refused refused}

test views-table-garbled {a table with another header, a short line, a word, a zero Rout, a missing band or P_rcv falling is refused} -body {
    set text [slurp [case loadline_hand.csv]]
    list [refused "*unknown header*" {abers::views::read_table [string map {rout_ohm r_ohm} $text] t}] \
        [refused "*has 8 fields*" {abers::views::read_table [string map {tt,2e+09,0,2,8000,2,8000,3,0.000 tt,2e+09,0,2,8000,2,8000,3} $text] t}] \
        [refused "*'x' is not a number*" {abers::views::read_table [string map {tt,2e+09,0,2,8000 tt,2e+09,0,x,8000} $text] t}] \
        [refused "*must be positive*" {abers::views::read_table [string map {tt,2e+09,0,2,8000,2,8000 tt,2e+09,0,2,8000,2,0} $text] t}] \
        [refused "*fewer than two nodes at ff, 2e+09 Hz*" {abers::views::read_table [regsub -all {ff,2e\+09[^\n]*\n} $text {}] t}] \
        [refused "*does not rise at ss, 9.53e+08*" {abers::views::read_table [string map {ss,9.53e+08,10, ss,9.53e+08,-20,} $text] t}]
} -result {refused refused refused refused refused refused}

# Verilog-A model

# Write, compile and run the model of a table at points {name prcv freq corner load}
proc model_vdc {name table points {generator {}}} {
    global tmp
    set dir [file join $tmp model-$name]
    file mkdir $dir
    set va [file join $dir rect.va]
    if {$generator eq ""} {
        spit $va [abers::views::model_text rect $table "abers views rect" views/rect_loadline.csv]
    } else {
        spit $va [{*}$generator $table]
    }
    set osdi [abers::views::compile $va $dir]
    set lines [list "* model test"]
    set index 0
    foreach point $points {
        lassign $point label prcv freq corner load
        incr index
        lappend lines ".model m$index rect_dc prcv_dbm=$prcv freq=$freq corner=$corner" "N$index o$index 0 m$index" "R$index o$index 0 $load"
    }
    lappend lines .control [list pre_osdi $osdi] op
    set index 0
    foreach point $points {
        incr index
        lappend lines "let [lindex $point 0] = v(o$index)" "print [lindex $point 0]"
    }
    lappend lines .endc .end
    set deck [spit [file join $dir model.sp] [join $lines \n]\n]
    catch {exec ngspice -b $deck 2>@1} out
    return $out
}

test views-model-hand {the model at tt, ss, ff and both bands against the load line by hand} -body {
    set table [abers::views::read_table [slurp [case loadline_hand.csv]] hand]
    set out [model_vdc hand $table {
        {tt_m5 -5 953e6 0 10000} {tt_low -20 953e6 0 10000} {tt_high 15 953e6 0 10000}
        {ss_0 0 953e6 1 10000} {ff_5 5 953e6 2 10000} {tt2g_5 5 2e9 0 10000} {ss2g_m5 -5 2e9 1 20000}
    }]
    set found [figures $out 0]
    # tt -5 dBm: Voc 2.0 V, Rout 7.5 kOhm; clamped to -10 and +10 dBm; ss 0 dBm: 2.7 V, 6 kOhm;
    # ff +5 dBm: 4.4 V, 2.4 kOhm; 2 GHz tt +5 dBm: 3.0 V, 5 kOhm; 2 GHz ss -5 dBm: 1.1 V, 15.5 kOhm
    set hand [list tt_m5 [expr {2.0 * 10 / 17.5}] tt_low [expr {1.0 * 10 / 20}] tt_high [expr {5.0 * 10 / 11}] \
        ss_0 [expr {2.7 * 10 / 16}] ff_5 [expr {4.4 * 10 / 12.4}] tt2g_5 [expr {3.0 * 10 / 15}] ss2g_m5 [expr {1.1 * 20 / 35.5}]]
    set result {}
    dict for {name value} $hand {
        lappend result $name [expr {abs([dict get $found $name] / $value - 1) < 1e-6}]
    }
    return $result
} -result {tt_m5 1 tt_low 1 tt_high 1 ss_0 1 ff_5 1 tt2g_5 1 ss2g_m5 1}

test views-model-knee {at the knee node the upper line holds 10 kOhm and the lower line 1 kOhm, by hand} -body {
    set table [abers::views::read_table [slurp [case loadline_hand.csv]] hand]
    set out [model_vdc knee $table {{upper 0 953e6 0 10000} {lower 0 953e6 0 1000}}]
    set found [figures $out 0]
    # Upper: 3 V, 5 kOhm; lower: 2.5 V, 3 kOhm; they cross at 1.75 V
    list [expr {abs([dict get $found upper] / (3.0 * 10 / 15) - 1) < 1e-6}] \
        [expr {abs([dict get $found lower] / (2.5 * 1 / 4) - 1) < 1e-6}]
} -result {1 1}

test views-model-frequency {a frequency between the two tables is refused by the model} -body {
    set table [abers::views::read_table [slurp [case loadline_hand.csv]] hand]
    set out [model_vdc band $table {{mid 0 1.5e9 0 10000}}]
    list [string match "*freq is out of bounds*" $out] [dict exists [figures $out 0] mid]
} -result {1 0}

test views-model-openvaf {a model that OpenVAF refuses is an abers error} -body {
    set va [spit [file join $tmp bad.va] "module broken(a);\n  garbage\nendmodule\n"]
    refused "*openvaf refused*" {abers::views::compile $va [file join $tmp bad]}
} -result refused

# Model check

# Deck figures at points of the hand table, the model's VDC scaled by ratio
proc hand_deck {ratio953 ratio2g {prcv953 -5.05} {prcv2g 5.5}} {
    # tt 953 MHz: Voc and Rout at prcv953, into 20 kOhm; 2 GHz: at prcv2g into 5 kOhm
    set share953 [expr {($prcv953 + 10) / 10.0}]
    set voc953 [expr {1.0 + 2.0 * $share953}]
    set rout953 [expr {10000 - 5000 * $share953}]
    set share2g [expr {$prcv2g / 10.0}]
    set voc2g [expr {2.0 + 2.0 * $share2g}]
    set rout2g [expr {8000 - 6000 * $share2g}]
    dict create prcv_p953_dbm $prcv953 vdc_deck_p953_v [expr {$voc953 * 20000 / (20000 + $rout953) / $ratio953}] \
        prcv_p2g_dbm $prcv2g vdc_deck_p2g_v [expr {$voc2g * 5000 / (5000 + $rout2g) / $ratio2g}]
}

# Run the model check on the hand table with a generator's model
proc hand_check {name deck} {
    global tmp
    set table [abers::views::read_table [slurp [case loadline_hand.csv]] hand]
    set va [spit [file join $tmp check-$name rect.va] [abers::views::model_text rect $table "abers views rect" hand]]
    abers::views::model_check $va $table $deck [file join $tmp check-$name]
}

test views-check-met {the model against hand deck figures: equal, 4.99 % both ways} -body {
    list [lindex [hand_check equal [hand_deck 1.0 1.0]] 1] \
        [lindex [hand_check high [hand_deck 1.0499 1.0]] 1] [lindex [hand_check low [hand_deck 1.0 0.9501]] 1]
} -result {0 0 0}

test views-check-miss {5.01 % over at 953 MHz, under at 2 GHz, each a miss} -body {
    set high [hand_check over [hand_deck 1.0501 1.0]]
    set low [hand_check under [hand_deck 1.0 0.9499]]
    puts "views.test: [lindex [split [lindex $high 0] \n] 2]"
    list [lindex $high 1] [format %.2f [dict get [lindex $high 2] err_p953_pct]] \
        [lindex $low 1] [format %.2f [dict get [lindex $low 2] err_p2g_pct]]
} -result {1 5.01 1 -5.01}

test views-check-node {a deck point within 0.1 dB of a node is refused} -body {
    refused "*check point p953 at -0.050 dBm lies on the table node 0 dBm*" {hand_check node [hand_deck 1.0 1.0 -0.05]}
} -result refused

test views-check-no-module {a model file without a module is refused} -body {
    set table [abers::views::read_table [slurp [case loadline_hand.csv]] hand]
    set va [spit [file join $tmp nomodule.va] "// nothing\n"]
    refused "*has no module*" {abers::views::model_check $va $table [hand_deck 1.0 1.0] [file join $tmp nomodule]}
} -result refused

# Listed misses

test views-listed-read {pinned errors of the model check from pending rows, other rows left} -body {
    abers::views::listed_misses "# a comment\nmiss:vacheck:p953   model 2.3 V against 2.6 V (-11.57 %) at tt\nmiss:spec:other  (3 %)\nmiss:vacheck:p2g  x (+4.5 %)" pending
} -result {p953 -11.57 p2g +4.5}

test views-listed-garbled {a row without its error or standing twice is refused} -body {
    list [refused "*miss:vacheck:p953 gives no error*" {abers::views::listed_misses "miss:vacheck:p953  model low by a tenth" pending}] \
        [refused "*stands twice*" {abers::views::listed_misses "miss:vacheck:p953 a (-1 %)\nmiss:vacheck:p953 b (-2 %)" pending}]
} -result {refused refused}

# Judge two points of given errors against pinned ones
proc judged {error953 error2g listed} {
    lindex [abers::views::judge_listed [dict create err_p953_pct $error953 err_p2g_pct $error2g] $listed] 1
}

test views-listed-judge {met, a listed miss within half a point both ways, just past both ways, unlisted, and met while listed} -body {
    set listed {p953 -11.57}
    list [judged 4.99 -4.99 {}] [judged -11.08 1.0 $listed] [judged -12.06 1.0 $listed] \
        [judged -11.06 1.0 $listed] [judged -12.08 1.0 $listed] [judged -11.57 -5.01 $listed] [judged 1.0 1.0 $listed]
} -result {0 0 0 1 1 1 1}

file delete -force $tmp
cleanupTests
