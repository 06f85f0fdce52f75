# views.test: the LEF, the load-line table and model of abers views

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require abers
package require abers::testkit
namespace import ::abers::testkit::*

set tmp [scratch views]
set env(PDK) ihp-sg13g2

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

# A study of PCE 50 % at every point: VDC = sqrt(P R / 2) at 2, 10 and 50 kOhm, 953 MHz, tt
proc half_study {{loads {2000 10000 50000}}} {
    set lines [list netlist,corner,freq_hz,r_load_ohm,va_v,prcv_dbm,prcv_w,vdc_v,vmid_v,pce_pct,periods,settled]
    foreach load $loads {
        foreach dbm {-10.5 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 10.5} {
            set power [expr {1e-3 * pow(10, $dbm / 10.0)}]
            set vdc [expr {sqrt(0.5 * $power * $load)}]
            lappend lines "ext,tt,953000000.0,$load.0,0.3,$dbm,$power,$vdc,0,50.0,100,1"
        }
    }
    lappend lines "ext,tt,953000000.0,50000.0,0.3,3.5,0.002,9.9,0,50.0,100,0" "sch,tt,953000000.0,50000.0,0.3,3.5,0.002,9.9,0,50.0,100,1"
    return [join $lines \n]\n
}

# VDC of PCE 50 % by hand
proc half_vdc {dbm load} {
    expr {sqrt(0.5e-3 * pow(10, $dbm / 10.0) * $load)}
}

test views-interpolate {a curve interpolated by hand, at a point, and outside} -body {
    set curve {{-1 1.0} {0 2.0} {2 3.0}}
    list [abers::views::interpolate $curve -0.5] [abers::views::interpolate $curve 1] \
        [abers::views::interpolate $curve 0] [abers::views::interpolate $curve -1.5] [abers::views::interpolate $curve 2.5]
} -result {1.5 2.5 2.0 {} {}}

test views-fit-half {PCE 50 % everywhere: every load of the table at each node is sqrt(P R / 2) by hand} -body {
    set nodes [abers::views::fit_records [abers::views::read_results [half_study] hand] tt 953e6]
    set worst 0.0
    set count 0
    foreach node $nodes {
        lassign $node dbm points
        foreach point $points {
            lassign $point load vdc source
            set worst [expr {max($worst, abs($vdc / [half_vdc $dbm $load] - 1))}]
            incr count
        }
    }
    set zero [lsearch -exact -index 0 $nodes 0]
    list [llength $nodes] [lindex $nodes 0 0] [lindex $nodes end 0] [expr {$count > 100}] [expr {$worst < 1e-6}] \
        [lmap point [lindex $nodes $zero 1] {lindex $point 2}]
} -result {21 -10 10 1 1 {study eta eta eta study eta eta eta study}}

test views-fit-pce-between {PCE of 40 % at 2 kOhm and 60 % at 10 kOhm: the loads between by hand} -body {
    set curves [dict create]
    foreach {load eta} {2000 0.4 10000 0.6} {
        set curve {}
        foreach dbm {-10.5 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 10.5} {
            lappend curve [list $dbm [expr {sqrt($eta * 1e-3 * pow(10, $dbm / 10.0) * $load)}] $eta]
        }
        dict set curves $load $curve
    }
    set nodes [abers::views::fit_band $curves]
    lassign [lindex $nodes [lsearch -exact -index 0 $nodes 0]] dbm points
    set result [list $dbm]
    foreach point $points {
        lassign $point load vdc source
        # PCE between the curves: 40 % plus 20 % of the share in log R_L
        set share [expr {log($load / 2000.0) / log(5.0)}]
        set hand [expr {sqrt((0.4 + 0.2 * $share) * 1e-3 * $load)}]
        lappend result [expr {int($load)}] $source [expr {abs($vdc / $hand - 1) < 1e-6}]
    }
    return $result
} -result {0 2000 study 1 2990 eta 1 4472 eta 1 6687 eta 1 10000 study 1}

test views-fit-roots {of two roots the one nearer the guess is kept} -body {
    # PCE rises from 0 at 0.1 V to 1 at 1 V and falls to 0 at 2 V; at 2 Ohm and 1 W
    # VDC^2 / 2 meets it near 0.2 V and near 1.2 V
    set curve {{0 0.1 0.0} {1 1.0 1.0} {2 2.0 0.0}}
    set low [abers::views::solve_load 2 1 4 $curve $curve 1.0 0.3]
    set high [abers::views::solve_load 2 1 4 $curve $curve 1.0 1.5]
    # Roots by hand: V^2 / 2 = (V - 0.1) / 0.9 and V^2 / 2 = 2 - V
    set hand_low [expr {(2 / 0.9 - sqrt(pow(2 / 0.9, 2) - 4 * 0.2 / 0.9)) / 2}]
    set hand_high [expr {-1 + sqrt(5)}]
    list [expr {abs($low - $hand_low) < 1e-6}] [expr {abs($high - $hand_high) < 1e-6}]
} -result {1 1}

test views-fit-no-root {PCE too low to reach the load line gives no VDC} -body {
    abers::views::solve_load 2 1 4 {{0 1.0 0.01} {1 2.0 0.01}} {{0 1.0 0.01} {1 2.0 0.01}} 1.0 1.5
} -result {}

test views-fit-short {curves that share fewer than two nodes are refused} -body {
    refused "*fewer than two P_rcv nodes*" {abers::views::fit_band [list 2000 {{0 0.8 0.5} {0.5 0.9 0.5}} 10000 {{0.2 2.0 0.5} {0.9 2.1 0.5}}]}
} -result refused

test views-fit-missing-load {a study without the 2 kOhm curve is refused} -body {
    set dir [file join $tmp study-short]
    file mkdir $dir
    spit [file join $dir results.csv] [half_study {10000 50000}]
    refused "*no extracted study curve at tt, 9.53e+08 Hz, 2000 Ohm of rect*" {abers::views::fit_table rect [list $dir] "abers views rect -fit"}
} -result refused

test views-results-garbled {a results.csv with a word for a number, a short line, no column or no point is refused} -body {
    set text [half_study]
    list [refused "*line 2: vdc_v 'two' is not a number*" {abers::views::read_results [regsub {(\n[^,]*,[^,]*,[^,]*,[^,]*,[^,]*,[^,]*,[^,]*),[^,]*,} $text {\1,two,}] r}] \
        [refused "*line 2 has 11 fields*" {abers::views::read_results [regsub {(\n[^\n]*),1\n} $text "\\1\n"] r}] \
        [refused "*no column pce_pct*" {abers::views::read_results [string map {pce_pct pce} $text] r}] \
        [refused "*holds no point*" {abers::views::read_results [lindex [split $text \n] 0] r}]
} -result {refused refused refused refused}

# Load-line table

# A table of three nodes of 2, 10 and 50 kOhm in each corner and band
# Each node scales 1.0, 2.5 and 3.5 V by the corner's factor and by 0.5,
# 1 and 1.2 at -10, 0 and +10 dBm, so the lines keep Rout 6 kOhm (2 to
# 10 kOhm) and 50/9 kOhm (10 to 50 kOhm) and Voc 4 V and 35/9 V times both.
proc hand_factors {} {
    return {tt,9.53e+08 1.0 tt,2e+09 0.8 ss,9.53e+08 0.9 ss,2e+09 0.7 ff,9.53e+08 1.1 ff,2e+09 0.85}
}
proc hand_table {} {
    set lines [list "# load lines written for tests/views.test" $::abers::views::header]
    dict for {key factor} [hand_factors] {
        foreach {dbm scale} {-10 0.5 0 1.0 10 1.2} {
            foreach {load vdc} {2000 1.0 10000 2.5 50000 3.5} {
                lappend lines "$key,$dbm,$load,[format %.6g [expr {$vdc * $factor * $scale}]],study"
            }
        }
    }
    return [join $lines \n]\n
}

# VDC of the hand table at a corner, band, P_rcv and load, by hand
proc hand_vdc {key dbm load} {
    set dbm [expr {max(-10.0, min(10.0, $dbm))}]
    set scale [expr {$dbm <= 0 ? 0.5 + 0.05 * ($dbm + 10) : 1.0 + 0.02 * $dbm}]
    set factor [expr {[dict get [hand_factors] $key] * $scale}]
    if {$load <= 10000} {
        return [expr {$factor * 4.0 * $load / ($load + 6000.0)}]
    }
    return [expr {$factor * 35.0 / 9 * $load / ($load + 50000.0 / 9)}]
}

test views-table-read {the hand table reads back as nodes of loads} -body {
    set table [abers::views::read_table [hand_table] hand]
    list [dict size $table] [lindex [dict get $table {ss 2e+09}] 1]
} -result {6 {0 {{2000 0.7} {10000 1.75} {50000 2.45}}}}

test views-table-garbled {a table with another header, a short line, a word, a zero VDC, an unknown load or source, a missing band, P_rcv falling, VDC falling, a lone load or nodes apart is refused} -body {
    set text [hand_table]
    list [refused "*unknown header*" {abers::views::read_table [string map {r_load_ohm load} $text] t}] \
        [refused "*has 5 fields*" {abers::views::read_table [string map {tt,2e+09,0,2000,0.8,study tt,2e+09,0,2000,0.8} $text] t}] \
        [refused "*'x' is not a number*" {abers::views::read_table [string map {tt,2e+09,0,2000,0.8 tt,2e+09,0,2000,x} $text] t}] \
        [refused "*VDC must be positive*" {abers::views::read_table [string map {tt,2e+09,0,2000,0.8 tt,2e+09,0,2000,0} $text] t}] \
        [refused "*3000 Ohm is not a load*" {abers::views::read_table [string map {tt,2e+09,0,2000,0.8 tt,2e+09,0,3000,0.8} $text] t}] \
        [refused "*unknown source 'guess'*" {abers::views::read_table [string map {tt,2e+09,0,2000,0.8,study tt,2e+09,0,2000,0.8,guess} $text] t}] \
        [refused "*fewer than two nodes at ff, 2e+09 Hz*" {abers::views::read_table [regsub -all {ff,2e\+09[^\n]*\n} $text {}] t}] \
        [refused "*does not rise at ss, 9.53e+08*" {abers::views::read_table [string map {ss,9.53e+08,10, ss,9.53e+08,-20,} $text] t}] \
        [refused "*must rise within a node*" {abers::views::read_table [string map {tt,2e+09,0,10000,2, tt,2e+09,0,10000,0.5,} $text] t}] \
        [refused "*fewer than two loads*" {abers::views::read_table [regsub -all {tt,2e\+09,0,(10000|50000)[^\n]*\n} $text {}] t}] \
        [refused "*share fewer than two loads*" {abers::views::read_table [regsub -all {tt,2e\+09,(-10,50000|0,2000)[^\n]*\n} $text {}] t}]
} -result {refused refused refused refused refused refused refused refused refused refused refused}

# Verilog-A model

# Write, compile and run the model of a table at points {name prcv freq corner load}
proc model_vdc {name table points} {
    global tmp
    set dir [file join $tmp model-$name]
    file mkdir $dir
    set va [spit [file join $dir rect.va] [abers::views::model_text rect $table "abers views rect" views/rect_loadline.csv]]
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

test views-model-hand {the model at each corner and band, between nodes, clamped at both ends and past the lightest and heaviest load, by hand} -body {
    set table [abers::views::read_table [hand_table] hand]
    set points {
        tt_m5 {-5 953e6 0 10000 tt,9.53e+08} tt_low {-20 953e6 0 20000 tt,9.53e+08}
        tt_high {15 953e6 0 20000 tt,9.53e+08} ss_0 {0 953e6 1 1000 ss,9.53e+08}
        ff_5 {5 953e6 2 100000 ff,9.53e+08} tt2g_5 {5 2e9 0 5000 tt,2e+09}
        ss2g_m5 {-5 2e9 1 20000 ss,2e+09} ff2g_3 {3 2e9 2 4000 ff,2e+09}
    }
    set out [model_vdc hand $table [lmap {name point} $points {list $name {*}[lrange $point 0 3]}]]
    set found [figures $out 0]
    set result {}
    dict for {name point} $points {
        lassign $point dbm freq corner load key
        lappend result $name [expr {abs([dict get $found $name] / [hand_vdc $key $dbm $load] - 1) < 1e-6}]
    }
    return $result
} -result {tt_m5 1 tt_low 1 tt_high 1 ss_0 1 ff_5 1 tt2g_5 1 ss2g_m5 1 ff2g_3 1}

test views-model-frequency {a frequency between the two tables is refused by the model} -body {
    set table [abers::views::read_table [hand_table] hand]
    set out [model_vdc band $table {{mid 0 1.5e9 0 10000}}]
    list [string match "*freq is out of bounds*" $out] [dict exists [figures $out 0] mid]
} -result {1 0}

test views-model-openvaf {a model that OpenVAF refuses is an abers error} -body {
    set va [spit [file join $tmp bad.va] "module broken(a);\n  garbage\nendmodule\n"]
    refused "*openvaf refused*" {abers::views::compile $va [file join $tmp bad]}
} -result refused

# Model check

# Deck figures at the two points of the hand table, the model's VDC over ratio
proc hand_deck {ratio953 ratio2g {prcv953 -5.05} {prcv2g 5.5}} {
    dict create prcv_p953_dbm $prcv953 vdc_deck_p953_v [expr {[hand_vdc tt,9.53e+08 $prcv953 20000] / $ratio953}] \
        prcv_p2g_dbm $prcv2g vdc_deck_p2g_v [expr {[hand_vdc tt,2e+09 $prcv2g 5000] / $ratio2g}]
}

# Run the model check on a table with the model that a generator writes
proc table_check {name table_text deck {tree ""}} {
    global tmp
    set dir [file join $tmp check-$name]
    file mkdir $dir
    set table [abers::views::read_table $table_text $name]
    if {$tree eq ""} {
        set va [spit [file join $dir rect.va] [abers::views::model_text rect $table "abers views rect" hand]]
        return [abers::views::model_check $va $table $deck $dir]
    }

    # Run the generator of a patched copy in a child tclsh
    set script [spit [file join $dir check.tcl] "lappend auto_path [list [file join $tree tcl]]
package require abers
set table [list $table]
set deck [list $deck]
set va [list [file join $dir rect.va]]
::abers::spit \$va \[::abers::views::model_text rect \$table {abers views rect} copy\]
puts \[::abers::views::model_check \$va \$table \$deck [list $dir]\]
"]
    return [exec [info nameofexecutable] $script 2>@1]
}

# Copy tcl/ and apply a patch of tests/faults to it
proc patched {name patch} {
    global tmp
    set tree [file join $tmp tree-$name]
    file mkdir $tree
    file copy -force [root tcl] $tree
    set here [pwd]
    cd $tree
    set failed [catch {exec patch -p1 --batch --forward -i [root tests faults $patch] 2>@1} out]
    cd $here
    if {$failed} {
        return -code error "patch failed: $out"
    }
    return $tree
}

test views-check-met {the model against hand deck figures: equal, 4.99 % both ways} -body {
    list [lindex [table_check equal [hand_table] [hand_deck 1.0 1.0]] 1] \
        [lindex [table_check high [hand_table] [hand_deck 1.0499 1.0]] 1] \
        [lindex [table_check low [hand_table] [hand_deck 1.0 0.9501]] 1]
} -result {0 0 0}

test views-check-miss {5.01 % over at 953 MHz, under at 2 GHz, each a miss} -body {
    set high [table_check over [hand_table] [hand_deck 1.0501 1.0]]
    set low [table_check under [hand_table] [hand_deck 1.0 0.9499]]
    puts "views.test: [lindex [split [lindex $high 0] \n] 2]"
    list [lindex $high 1] [format %.2f [dict get [lindex $high 2] err_p953_pct]] \
        [lindex $low 1] [format %.2f [dict get [lindex $low 2] err_p2g_pct]]
} -result {1 5.01 1 -5.01}

test views-check-node {a deck point within 0.1 dB of a node or on a load of the table is refused} -body {
    list [refused "*check point p953 at -0.050 dBm lies on the table node 0 dBm*" {table_check node [hand_table] [hand_deck 1.0 1.0 -0.05]}] \
        [refused "*lies on the table's load 5000 Ohm*" {
            set saved $::abers::views::grid_loads
            lappend ::abers::views::grid_loads 5000
            try {table_check load [hand_table] [hand_deck 1.0 1.0]} finally {set ::abers::views::grid_loads $saved}
        }]
} -result {refused refused}

test views-check-no-module {a model file without a module is refused} -body {
    set table [abers::views::read_table [hand_table] hand]
    set va [spit [file join $tmp nomodule.va] "// nothing\n"]
    refused "*has no module*" {abers::views::model_check $va $table [hand_deck 1.0 1.0] [file join $tmp nomodule]}
} -result refused

test views-fault-swapped-hand {Voc and Rout swapped (faults/va_voc_rout_swapped.patch): a hand deck that the model meets is missed} -body {
    set out [table_check swapped-hand [hand_table] [hand_deck 1.0 1.0] [patched swapped va_voc_rout_swapped.patch]]
    lindex $out 1
} -result 1

test views-fault-mw-hand {P_rcv read in mW (faults/va_prcv_mw.patch): a hand deck that the model meets is missed} -body {
    set out [table_check mw-hand [hand_table] [hand_deck 1.0 1.0] [patched mw va_prcv_mw.patch]]
    lindex $out 1
} -result 1

# Read the committed table and the deck figures of a real vacheck run
proc real_check {name cell {tree ""}} {
    set deck [abers::spice::figures [slurp [root tests fixtures vacheck $cell-vacheck.stdout.txt]] \
        {prcv_p953_dbm vdc_deck_p953_v prcv_p2g_dbm vdc_deck_p2g_v}]
    table_check $name [slurp [root views ${cell}_loadline.csv]] $deck $tree
}

test views-check-real {the committed models against the extracted deck of make vacheck are met} -body {
    set rect [real_check real-rect rect]
    set sb [real_check real-sb rect_sb]
    puts "views.test: [join [lrange [split [lindex $rect 0] \n] 2 3] "\nviews.test: "]"
    list [lindex $rect 1] [lindex $sb 1]
} -result {0 0}

test views-fault-swapped-real {Voc and Rout swapped: the committed table against the real deck is missed} -body {
    set out [real_check swapped-real rect [patched swapped-real va_voc_rout_swapped.patch]]
    puts "views.test: [join [lrange [split [lindex $out 0] \n] 2 3] "\nviews.test: "]"
    lindex $out 1
} -result 1

test views-fault-mw-real {P_rcv read in mW: the committed table against the real deck is missed} -body {
    set out [real_check mw-real rect [patched mw-real va_prcv_mw.patch]]
    puts "views.test: [join [lrange [split [lindex $out 0] \n] 2 3] "\nviews.test: "]"
    lindex $out 1
} -result 1

# Listed misses

test views-listed-read {pinned errors of the model check from pending rows, other rows left} -body {
    abers::views::listed_misses "# a comment\nmiss:vacheck:rect-p953   model 2.3 V against 2.6 V (-11.57 %) at tt\nmiss:spec:other  (3 %)\nmiss:vacheck:rect_sb-p2g  x (+4.5 %)" pending
} -result {rect-p953 -11.57 rect_sb-p2g +4.5}

test views-listed-garbled {a row without its error or standing twice is refused} -body {
    list [refused "*miss:vacheck:rect-p953 gives no error*" {abers::views::listed_misses "miss:vacheck:rect-p953  model low by a tenth" pending}] \
        [refused "*stands twice*" {abers::views::listed_misses "miss:vacheck:rect-p953 a (-1 %)\nmiss:vacheck:rect-p953 b (-2 %)" pending}]
} -result {refused refused}

# Judge two points of given errors against pinned ones
proc judged {error953 error2g listed {cell rect}} {
    lindex [abers::views::judge_listed [dict create err_p953_pct $error953 err_p2g_pct $error2g] $listed $cell] 1
}

test views-listed-judge {met, a listed miss within half a point both ways, just past both ways, unlisted, met while listed, another block's row} -body {
    set listed {rect-p953 -11.57}
    list [judged 4.99 -4.99 {}] [judged -11.08 1.0 $listed] [judged -12.06 1.0 $listed] \
        [judged -11.06 1.0 $listed] [judged -12.08 1.0 $listed] [judged -11.57 -5.01 $listed] [judged 1.0 1.0 $listed] \
        [judged -11.57 1.0 $listed rect_sb]
} -result {0 0 0 1 1 1 1 1}

# Command line

test views-cli-options {a bias that is neither, an unknown option, another block and a missing table are refused} -body {
    set dir [file join $tmp cli]
    file mkdir $dir
    set bias [run $dir {} views rect -bias xx]
    set option [run $dir {} views rect -bogus 1]
    set block [run $dir {} views por]
    set table [run $dir {} views rect -table [file join $dir none.csv] -out $dir -sym $dir -osdi $dir -layout [root layout]]
    list [dict get $bias code] [string trim [dict get $bias err]] [dict get $option code] [dict get $block code] \
        [string match "*abers views: unknown block 'por'*" [dict get $block err]] [dict get $table code] \
        [string match "*no file*none.csv*" [dict get $table err]]
} -result {1 {abers: bias 'xx' is neither ldcf nor sb} 1 1 1 1 1}

test views-cli-lefcheck {the committed LEF against a report of its area and of a narrower one} -body {
    set dir [file join $tmp cli-lef]
    file mkdir $dir
    spit [file join $dir good.json] [report_text 20551.168]
    spit [file join $dir small.json] [report_text 20026.368]
    set good [run $dir {} views rect -out [root views] -lefcheck [file join $dir good.json]]
    set small [run $dir {} views rect -out [root views] -lefcheck [file join $dir small.json]]
    list [dict get $good code] [string match "*SIZE 78.320 BY 262.400*: met*" [dict get $good out]] \
        [dict get $small code] [string match "*lef size: MISS*" [dict get $small err]]
} -result {0 1 1 1}

file delete -force $tmp
cleanupTests
