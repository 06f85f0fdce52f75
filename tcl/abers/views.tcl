# abers views rect

namespace eval ::abers::views {
    # Pin class and use that Magic leaves out of the LEF
    variable pins {
        RFP  {class input  use signal}
        RFN  {class input  use signal}
        VDD  {class output use power}
        VMID {class output use power}
        VSS  {class inout  use ground}
    }

    # Frequencies of the load-line tables and the corners of the model
    variable bands {953e6 2e9}
    variable model_corners {tt ss ff}

    # Loads of the study, and the loads of the table: eight steps a factor
    # of 25, so that the check's 5 and 20 kOhm fall between them
    variable fit_loads {2000 10000 50000}
    variable grid_loads {2000 2990.7 4472.1 6687.4 10000 14953.5 22360.7 33437 50000}
    variable header corner,freq_hz,prcv_dbm,r_load_ohm,vdc_v,source
}

# Dispatch on the block and the view
proc ::abers::views::main {args} {
    set rest [::abers::block views $args {rect} "(rect_sb is -bias sb)"]
    if {"-datasheet" in $rest} {
        set at [lsearch -exact $rest -datasheet]
        set rest [lreplace $rest $at $at]
        set bias ldcf
        if {[set at [lsearch -exact $rest -bias]] >= 0} {
            set bias [lindex $rest $at+1]
            set rest [lreplace $rest $at $at+1]
        }
        return [::abers::datasheet::main [cell_of $bias] $rest]
    }
    set o [::abers::options "abers views rect" [dict create -bias ldcf -out [::abers::path views] \
        -sym [::abers::path xschem] -osdi [::abers::build views] -layout [::abers::build layout] \
        -cells [::abers::path cells] -table "" -fit "" -lefcheck ""] $rest]
    set cell [cell_of [dict get $o -bias]]
    set command [expr {$cell eq "rect" ? "abers views rect" : "abers views rect -bias sb"}]
    set table [dict get $o -table]
    if {$table eq ""} {
        set table [::abers::path views ${cell}_loadline.csv]
    }

    # Fit the load line from study runs
    if {[dict get $o -fit] ne ""} {
        set path [file join [dict get $o -out] ${cell}_loadline.csv]
        ::abers::spit $path [fit_table $cell [dict get $o -fit] \
            "$command -fit [join [lmap run [dict get $o -fit] {::abers::relative $run}]]"]
        puts "views: [::abers::relative $path]"
        return
    }

    # Check a written LEF against signoff's area
    set out [dict get $o -out]
    if {[dict get $o -lefcheck] ne ""} {
        set lef [file join $out $cell.lef]
        set report [dict get $o -lefcheck]
        set found [check_area [::abers::slurp $lef] $cell [::abers::slurp $report] $report]
        puts [format "lef size: %s SIZE %.3f BY %.3f um = %.3f um2, signoff %s.area_um2 = %.3f um2, tolerance %.3f um2: %s" \
            [::abers::relative $lef] [dict get $found width] [dict get $found height] [dict get $found lef_area] \
            $cell [dict get $found area] [dict get $found tolerance] [dict get $found verdict]]
        if {[dict get $found verdict] ne "met"} {
            ::abers::fail "lef size: MISS, the SIZE of [::abers::relative $lef] is not the box of $cell"
        }
        return
    }

    # Write the LEF, the model and the symbol
    set lef [write_lef $cell [dict get $o -layout] $out $command]
    puts "views: [::abers::relative $lef]"
    set va [::abers::spit [file join $out $cell.va] \
        [model_text $cell [read_table [::abers::slurp $table] $table] $command [::abers::relative $table]]]
    puts "views: [::abers::relative $va]"
    set osdi [compile $va [dict get $o -osdi]]
    puts "views: [::abers::relative $osdi]"
    set sym [::abers::symbol::write $cell [file join [dict get $o -cells] $cell.spice] [dict get $o -sym]]
    puts "views: [::abers::relative $sym]"
    return
}

# Name the block of a bias
proc ::abers::views::cell_of {bias} {
    if {$bias ni {ldcf sb}} {
        ::abers::fail "bias '$bias' is neither ldcf nor sb"
    }
    return [expr {$bias eq "ldcf" ? "rect" : "rect_sb"}]
}

# LEF

# Write the LEF abstract of a block from its built layout with headless Magic
proc ::abers::views::write_lef {cell layout out command} {
    variable pins
    set rc [::abers::tile::rcfile]
    set mag [file join $layout $cell.mag]
    if {![file readable $mag]} {
        ::abers::fail "no layout $mag (make build draws it)"
    }
    file mkdir $out
    set lef [file join [file normalize $out] $cell.lef]
    set dir [::abers::build views magic]
    file mkdir $dir
    set raw [file join $dir $cell.lef]
    file delete $raw

    # Set each pin's class and use on its label, then write
    # Magic sets a port's properties on the label under the box, so findlabel
    # moves the box there first; a missing label stops the script.
    set lines [list [list addpath [file normalize $layout]] [list load $cell -dereference] \
        {box values 0 0 0 0}]
    dict for {name props} $pins {
        lappend lines "if {\[catch {findlabel $name} msg\] || \[port name\] ne \"$name\"} {puts stderr \"views: no port $name\"; exit 1}"
        lappend lines [list port class [dict get $props class]] [list port use [dict get $props use]]
    }
    lappend lines {catch {units microns}} {select top cell} {puts "box: [box values]"} \
        [list lef write $raw -hide] {quit -noprompt}
    set script [::abers::spit [file join $dir $cell.tcl] [join $lines \n]\n]
    set log [file join $dir $cell.log]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null >$log 2>@1} msg opts]} {
        ::abers::fail "magic stopped writing the LEF of $cell: [lindex [split [::abers::slurp $log] \n] end-1] (see $log)"
    }
    set output [::abers::slurp $log]
    if {[regexp -line {^views: .*$} $output line]} {
        ::abers::fail "$line in $mag"
    }
    if {![regexp -line {^box: (\S+ \S+ \S+ \S+)$} $output -> box]} {
        ::abers::fail "magic gave no box of $cell (see $log)"
    }
    if {![file exists $raw]} {
        ::abers::fail "magic wrote no LEF for $cell (see $log)"
    }
    set text [::abers::slurp $raw]
    check_lef $text $cell
    check_size $text $cell $box
    return [::abers::spit $lef "# generated by $command (Magic lef write -hide of $cell.mag); do not edit\n$text"]
}

# Check that every pin of the LEF says its direction and use
proc ::abers::views::check_lef {text cell} {
    variable pins
    if {![regexp -line "^MACRO $cell\$" $text]} {
        ::abers::fail "the LEF has no MACRO $cell"
    }
    dict for {name props} $pins {
        if {![regexp "\n  PIN $name\n(.*?)\n  END $name\n" $text -> body]} {
            ::abers::fail "the LEF of $cell has no pin $name"
        }
        set direction [string toupper [dict get $props class]]
        set use [string toupper [dict get $props use]]
        if {![regexp "DIRECTION $direction ;" $body] || ![regexp "USE $use ;" $body]} {
            ::abers::fail "pin $name of the LEF of $cell is not DIRECTION $direction, USE $use"
        }
    }
    return
}

# Read the SIZE of a LEF macro
proc ::abers::views::lef_size {text cell} {
    if {![regexp "\nMACRO $cell\n(.*?)\nEND $cell" $text -> body]} {
        ::abers::fail "the LEF has no MACRO $cell"
    }
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $body -> width height]
        || ![string is double -strict $width] || ![string is double -strict $height]} {
        ::abers::fail "the LEF of $cell has no SIZE line that reads"
    }
    return [list $width $height]
}

# Compare the LEF size with Magic's box of the cell
# LEF numbers carry three decimals, so each side may be 1.5 nm off.
proc ::abers::views::check_size {lef_text cell box} {
    lassign [lef_size $lef_text $cell] width height
    lassign $box llx lly urx ury
    set box_width [expr {$urx - $llx}]
    set box_height [expr {$ury - $lly}]
    foreach {what lef_value box_value} [list width $width $box_width height $height $box_height] {
        if {abs($lef_value - $box_value) > 0.0015} {
            ::abers::fail "LEF $what of $cell is [format %.3f $lef_value] um, the layout's box [format %.3f $box_value] um"
        }
    }
    return [list $width $height]
}

# Load-line table

# Fit the load lines at each P_rcv node from the study's extracted curves
proc ::abers::views::fit_table {cell runs command} {
    variable bands
    variable model_corners
    variable header
    set records {}
    set names {}
    foreach run $runs {
        set path [file join $run results.csv]
        lappend names [file tail [file normalize $run]]
        lappend records {*}[read_results [::abers::slurp $path] $path]
    }
    set text "# generated by $command; do not edit\n"
    append text "# load lines of $cell, extracted, from the study runs [join $names {, }]\n"
    append text "$header\n"
    foreach corner $model_corners {
        foreach band $bands {
            if {[catch {fit_records $records $corner $band} nodes]} {
                ::abers::fail "$nodes of $cell in [join $names {, }]"
            }
            foreach node $nodes {
                lassign $node dbm points
                foreach point $points {
                    lassign $point load vdc source
                    append text [format "%s,%g,%g,%g,%.6g,%s\n" $corner $band $dbm $load $vdc $source]
                }
            }
        }
    }
    return $text
}

# Fit one corner and frequency of the study's records
# Returns {{dbm {{load vdc source} ...}} ...}, a node for each whole dBm at
# which two loads give VDC.
proc ::abers::views::fit_records {records corner band} {
    variable fit_loads
    set curves [dict create]
    foreach record $records {
        lassign $record netlist at freq load dbm vdc settled pce
        if {$netlist ne "ext" || !$settled || $at ne $corner || $freq != $band} {
            continue
        }
        dict lappend curves [format %g $load] [list $dbm $vdc [expr {$pce / 100.0}]]
    }
    set sorted [dict create]
    foreach load $fit_loads {
        set key [format %g $load]
        if {![dict exists $curves $key] || [llength [dict get $curves $key]] < 2} {
            ::abers::fail "no extracted study curve at $corner, [format %g $band] Hz, $load Ohm"
        }
        dict set sorted $load [lsort -real -index 0 [dict get $curves $key]]
    }
    return [fit_band $sorted]
}

# Fit the nodes of one band; curves is load {{dbm vdc pce} ...} by rising dBm
# One straight line through the three loads misses by 10 to 13 % at loads
# between them, because PCE at a fixed P_rcv peaks between the loads (at
# -3.3 dBm, 953 MHz, tt: 49 % at 10 kOhm, 75 % at 20 kOhm, 54 % at 50 kOhm).
# PCE at a fixed VDC moves little with the load, so each node also holds the
# VDC of the loads between, found where VDC^2 / R_L equals P_rcv times PCE
# interpolated at that VDC in log R_L between the two measured curves.
proc ::abers::views::fit_band {curves} {
    variable grid_loads
    set measured [lsort -real [dict keys $curves]]
    set low 1e30
    set high -1e30
    dict for {load curve} $curves {
        set low [expr {min($low, [lindex $curve 0 0])}]
        set high [expr {max($high, [lindex $curve end 0])}]
    }
    set nodes {}
    for {set dbm [expr {int(ceil($low))}]} {$dbm <= floor($high)} {incr dbm} {
        set power [expr {1e-3 * pow(10.0, $dbm / 10.0)}]

        # Take VDC of the measured loads at this node
        set known [dict create]
        foreach load $measured {
            set vdc [interpolate [lmap point [dict get $curves $load] {lrange $point 0 1}] $dbm]
            if {$vdc ne ""} {
                dict set known $load $vdc
            }
        }
        if {[dict size $known] < 2} {
            continue
        }

        # Solve the loads between two measured ones
        set points {}
        foreach load $grid_loads {
            if {[dict exists $known $load]} {
                lappend points [list $load [dict get $known $load] study]
                continue
            }
            set below [lindex [lmap item $measured {expr {$item < $load ? $item : [continue]}}] end]
            set above [lindex [lmap item $measured {expr {$item > $load ? $item : [continue]}}] 0]
            if {$below eq "" || $above eq "" || ![dict exists $known $below] || ![dict exists $known $above]} {
                continue
            }
            set guess [expr {[dict get $known $below] * pow([dict get $known $above] / [dict get $known $below],
                log($load / $below) / log($above / $below))}]
            set vdc [solve_load $load $below $above [dict get $curves $below] [dict get $curves $above] $power $guess]
            if {$vdc ne "" && $vdc > [dict get $known $below] && $vdc < [dict get $known $above]} {
                lappend points [list $load $vdc eta]
            }
        }

        # Keep VDC rising with the load
        # A solved VDC outside its two measured neighbours is left out above.
        set kept {}
        set previous -1
        foreach point $points {
            if {[lindex $point 1] > $previous} {
                lappend kept $point
                set previous [lindex $point 1]
            }
        }
        lappend nodes [list $dbm $kept]
    }
    if {[llength $nodes] < 2} {
        ::abers::fail "fewer than two P_rcv nodes that two loads share"
    }
    return $nodes
}

# Find VDC at a load between two measured curves; "" when none
# PCE of each curve is read at the same VDC and interpolated in log R_L; of
# several roots the one nearest the guess is kept.
proc ::abers::views::solve_load {load below above lower upper power guess} {
    set share [expr {log($load / $below) / log($above / $below)}]
    set lower_eta [lmap point $lower {list [lindex $point 1] [lindex $point 2]}]
    set upper_eta [lmap point $upper {list [lindex $point 1] [lindex $point 2]}]
    set lower_eta [lsort -real -index 0 $lower_eta]
    set upper_eta [lsort -real -index 0 $upper_eta]
    set start [expr {max([lindex $lower_eta 0 0], [lindex $upper_eta 0 0])}]
    set stop [expr {min([lindex $lower_eta end 0], [lindex $upper_eta end 0])}]
    if {$start >= $stop} {
        return ""
    }
    set steps 400
    set roots {}
    set previous ""
    for {set step 0} {$step <= $steps} {incr step} {
        set vdc [expr {$step == $steps ? $stop : $start + ($stop - $start) * $step / double($steps)}]
        set gap [eta_gap $vdc $load $share $lower_eta $upper_eta $power]
        if {$previous ne "" && ($gap > 0) != ([lindex $previous 1] > 0)} {
            set left [lindex $previous 0]
            set right $vdc
            for {set halving 0} {$halving < 50} {incr halving} {
                set middle [expr {($left + $right) / 2.0}]
                if {([eta_gap $middle $load $share $lower_eta $upper_eta $power] > 0) == ([eta_gap $left $load $share $lower_eta $upper_eta $power] > 0)} {
                    set left $middle
                } else {
                    set right $middle
                }
            }
            lappend roots [expr {($left + $right) / 2.0}]
        }
        set previous [list $vdc $gap]
    }
    if {![llength $roots]} {
        return ""
    }
    set best [lindex $roots 0]
    foreach root $roots {
        if {abs($root - $guess) < abs($best - $guess)} {
            set best $root
        }
    }
    return $best
}

# Power balance at a VDC: VDC^2 / R_L minus P_rcv times the interpolated PCE
proc ::abers::views::eta_gap {vdc load share lower upper power} {
    set eta [expr {(1 - $share) * [interpolate $lower $vdc] + $share * [interpolate $upper $vdc]}]
    return [expr {$vdc * $vdc / $load - $eta * $power}]
}

# Interpolate a curve {{x y} ...} at x, or "" outside it
proc ::abers::views::interpolate {curve x} {
    if {$x < [lindex $curve 0 0] || $x > [lindex $curve end 0]} {
        return ""
    }
    set previous ""
    foreach point $curve {
        lassign $point px py
        if {$px == $x} {
            return $py
        }
        if {$previous ne "" && $px > $x} {
            lassign $previous qx qy
            return [expr {$qy + ($py - $qy) * ($x - $qx) / ($px - $qx)}]
        }
        set previous $point
    }
    return ""
}

# Read the study's results.csv into {netlist corner freq load dbm vdc settled}
proc ::abers::views::read_results {text source} {
    set lines [split [string trim $text] \n]
    set header [split [lindex $lines 0] ,]
    set wanted {netlist corner freq_hz r_load_ohm prcv_dbm vdc_v settled pce_pct}
    set columns {}
    foreach name $wanted {
        set at [lsearch -exact $header $name]
        if {$at < 0} {
            ::abers::fail "$source has no column $name"
        }
        lappend columns $at
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            ::abers::fail "$source line $number has [llength $fields] fields, not [llength $header]"
        }
        set record [lmap at $columns {lindex $fields $at}]
        foreach value [lrange $record 2 end] name [lrange $wanted 2 end] {
            if {![string is double -strict $value]} {
                ::abers::fail "$source line $number: $name '$value' is not a number"
            }
        }
        lappend records $record
    }
    if {![llength $records]} {
        ::abers::fail "$source holds no point"
    }
    return $records
}

# Read a load-line table into a dict {corner band} -> {{dbm {{load vdc} ...}} ...}
proc ::abers::views::read_table {text source} {
    variable bands
    variable model_corners
    variable header
    variable grid_loads
    set rows [dict create]
    set seen ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        if {$seen eq ""} {
            set seen $line
            if {$seen ne $header} {
                ::abers::fail "$source: unknown header '$seen'"
            }
            continue
        }
        set fields [split $line ,]
        set count [llength [split $header ,]]
        if {[llength $fields] != $count} {
            ::abers::fail "$source line $number has [llength $fields] fields, not $count"
        }
        lassign $fields corner freq dbm load vdc kind
        foreach value [list $freq $dbm $load $vdc] {
            if {![string is double -strict $value]} {
                ::abers::fail "$source line $number: '$value' is not a number"
            }
        }
        if {$vdc <= 0} {
            ::abers::fail "$source line $number: VDC must be positive"
        }
        if {[lsearch -exact -real $grid_loads $load] < 0} {
            ::abers::fail "$source line $number: $load Ohm is not a load of the table"
        }
        if {$kind ni {study eta}} {
            ::abers::fail "$source line $number: unknown source '$kind'"
        }
        set key [list $corner [format %g $freq]]
        if {[dict exists $rows $key]} {
            lassign [lindex [dict get $rows $key] end] last_dbm last_points
        } else {
            set last_dbm ""
        }
        if {$last_dbm ne "" && $dbm == $last_dbm} {
            if {$load <= [lindex $last_points end 0] || $vdc <= [lindex $last_points end 1]} {
                ::abers::fail "$source line $number: load and VDC must rise within a node"
            }
            lappend last_points [list $load $vdc]
            dict set rows $key [lreplace [dict get $rows $key] end end [list $dbm $last_points]]
        } else {
            if {$last_dbm ne "" && $dbm <= $last_dbm} {
                ::abers::fail "$source line $number: P_rcv does not rise at $corner, [format %g $freq] Hz"
            }
            dict lappend rows $key [list $dbm [list [list $load $vdc]]]
        }
    }
    foreach corner $model_corners {
        foreach band $bands {
            set key [list $corner [format %g $band]]
            if {![dict exists $rows $key] || [llength [dict get $rows $key]] < 2} {
                ::abers::fail "$source has fewer than two nodes at $corner, [format %g $band] Hz"
            }
            set previous ""
            foreach node [dict get $rows $key] {
                lassign $node dbm points
                if {[llength $points] < 2} {
                    ::abers::fail "$source: the node at $dbm dBm, $corner, [format %g $band] Hz has fewer than two loads"
                }
                set loads [lmap point $points {lindex $point 0}]
                if {$previous ne "" && [llength [lmap load $loads {expr {$load in $previous ? $load : [continue]}}]] < 2} {
                    ::abers::fail "$source: the nodes at $dbm dBm and below share fewer than two loads at $corner, [format %g $band] Hz"
                }
                set previous $loads
            }
        }
    }
    return $rows
}

# Verilog-A model

# Write the Verilog-A load-line model of a block from its table
# The table is written out as straight code, an interval of P_rcv a branch
# that sets VDC and current of each load present at both its nodes, because
# OpenVAF takes minutes over arrays indexed in loops. Two neighbouring loads
# give the line I = (V - Voc) / Rout, taken past the lightest and heaviest
# loads too.
proc ::abers::views::model_text {cell table command source} {
    variable bands
    variable model_corners
    variable grid_loads
    set module ${cell}_dc
    set width [llength $grid_loads]
    set branches {}
    set segment 0
    foreach corner $model_corners {
        foreach band $bands {
            set nodes [dict get $table [list $corner [format %g $band]]]
            set lines [list "        [expr {$segment == 0 ? "if" : "end else if"}] (segment == $segment) begin"]
            lappend lines "            // $corner, [format %g $band] Hz"
            lappend lines "            x = min(max(prcv_dbm, [lindex $nodes 0 0]), [lindex $nodes end 0]);"
            set count [expr {[llength $nodes] - 1}]
            for {set index 0} {$index < $count} {incr index} {
                lassign [lindex $nodes $index] low_dbm low_points
                lassign [lindex $nodes $index+1] high_dbm high_points
                set test [expr {$index == 0 ? "if" : "end else if"}]
                if {$index == $count - 1} {
                    lappend lines "            end else begin"
                } else {
                    lappend lines "            $test (x < $high_dbm) begin"
                }
                lappend lines "                share = (x - ($low_dbm)) / [expr {$high_dbm - $low_dbm}].0;"
                set column 0
                foreach point $low_points {
                    lassign $point load low_vdc
                    set match [lsearch -exact -index 0 $high_points $load]
                    if {$match < 0} {
                        continue
                    }
                    set high_vdc [lindex $high_points $match 1]
                    lappend lines "                v$column = $low_vdc + share * [format %.6g [expr {$high_vdc - $low_vdc}]]; i$column = v$column / $load;"
                    incr column
                }
                lappend lines "                points = $column;"
            }
            lappend lines "            end"
            lappend branches {*}$lines
            incr segment
        }
    }
    lappend branches "        end"
    set declared [join [lmap column [lsearch -all $grid_loads *] {string cat v$column , " " i$column}] ", "]
    set picks {}
    for {set column 1} {$column < $width - 1} {incr column} {
        set next [expr {$column + 1}]
        lappend picks "        if (points > $next && V(vdd, vss) >= v$column) begin low_v = v$column; low_i = i$column; high_v = v$next; high_i = i$next; end"
    }
    return [string map [list @CELL@ $cell @MODULE@ $module @COMMAND@ $command @SOURCE@ $source \
        @DECLARED@ $declared @BRANCHES@ [join $branches \n] @PICKS@ [join $picks \n]] {// generated by @COMMAND@ from @SOURCE@; do not edit
// @CELL@: DC port of the rectifier as load lines at a received RF power

`include "disciplines.vams"

module @MODULE@(vdd, vss);
    inout vdd, vss;
    electrical vdd, vss;

    // P_rcv in dBm, one of the two frequencies, corner 0 tt, 1 ss, 2 ff
    parameter real prcv_dbm = -5.0;
    parameter real freq = 953e6 from [953e6:2e9] exclude (953e6:2e9);
    parameter integer corner = 0 from [0:2];

    real @DECLARED@;
    real x, share, low_v, low_i, high_v, high_i, open_v, out_ohm;
    integer segment, points;

    analog begin
        segment = 2 * corner + (freq > 1.5e9 ? 1 : 0);

        // Interpolate VDC of each load in dBm
        // P_rcv is clamped to the table's range, because the lines below the
        // lowest node run to a negative VDC.
@BRANCHES@

        // Take the line of the two loads around the output voltage
        low_v = v0; low_i = i0; high_v = v1; high_i = i1;
@PICKS@
        out_ohm = (high_v - low_v) / (low_i - high_i);
        open_v = low_v + out_ohm * low_i;
        I(vdd, vss) <+ (V(vdd, vss) - open_v) / out_ohm;
    end
endmodule
}]
}

# Compile a Verilog-A file with OpenVAF into a folder; returns the .osdi
proc ::abers::views::compile {va dir} {
    if {[auto_execok openvaf] eq ""} {
        ::abers::fail "openvaf is not on PATH"
    }
    file mkdir $dir
    set osdi [file join [file normalize $dir] [file rootname [file tail $va]].osdi]
    file delete $osdi
    if {[catch {exec openvaf $va -o $osdi 2>@1} msg]} {
        ::abers::fail "openvaf refused $va: [string trim $msg]"
    }
    if {![file exists $osdi]} {
        ::abers::fail "openvaf wrote no $osdi"
    }
    return $osdi
}

# Model check

# Check the LEF size against the block's area that signoff reports
# Each side of a three-decimal SIZE may be 1.5 nm off, which moves the area
# by 1.5 nm times the sum of the sides.
proc ::abers::views::check_area {lef_text cell report_text source} {
    package require json
    lassign [lef_size $lef_text $cell] width height
    if {[catch {::json::json2dict $report_text} report]} {
        ::abers::fail "$source is not JSON"
    }
    if {![dict exists $report figures $cell.area_um2]} {
        ::abers::fail "$source has no figure $cell.area_um2"
    }
    set area [dict get $report figures $cell.area_um2]
    if {![string is double -strict $area] || $area <= 0} {
        ::abers::fail "$source: $cell.area_um2 '$area' is not a positive number"
    }
    set lef_area [expr {$width * $height}]
    set tolerance [expr {0.0015 * ($width + $height)}]
    set verdict [expr {abs($lef_area - $area) <= $tolerance ? "met" : "MISS"}]
    return [dict create width $width height $height lef_area $lef_area area $area tolerance $tolerance verdict $verdict]
}

# Points of the model check, off the table's nodes and loads
# Each point's P_rcv is what the transistor-level deck measures at its
# amplitude (benches/vacheck.sp); the model is judged within 5 % of its VDC.
namespace eval ::abers::views {
    variable check_points {
        p953 {freq 953e6 load 20000}
        p2g  {freq 2e9 load 5000}
    }
    variable check_tol_pct 5.0
    variable node_gap_db 0.1

    # A listed miss passes within half a point of its pinned error
    variable pin_pts 0.5
}

# Run the model at the deck's points and compare VDC; returns {text missed figures}
proc ::abers::views::model_check {va table deck_figures dir} {
    variable check_points
    variable check_tol_pct
    variable node_gap_db
    variable grid_loads
    set module [model_name [::abers::slurp $va] $va]
    set osdi [compile $va $dir]

    # Refuse a point on a node or a fitted load
    dict for {point spec} $check_points {
        set dbm [dict get $deck_figures prcv_${point}_dbm]
        set load [dict get $spec load]
        if {[lsearch -exact -real $grid_loads $load] >= 0} {
            ::abers::fail "check point $point lies on the table's load $load Ohm"
        }
        foreach node [dict get $table [list tt [format %g [dict get $spec freq]]]] {
            if {abs([lindex $node 0] - $dbm) < $node_gap_db} {
                ::abers::fail "check point $point at [format %.3f $dbm] dBm lies on the table node [lindex $node 0] dBm"
            }
        }
    }

    # Simulate the model at each point
    set lines [list "* vacheck: $module at the points of the transistor-level deck"]
    set index 0
    dict for {point spec} $check_points {
        incr index
        lappend lines ".model m$index $module prcv_dbm=[dict get $deck_figures prcv_${point}_dbm]\
freq=[dict get $spec freq] corner=0" "N$index out$index 0 m$index" "R$index out$index 0 [dict get $spec load]"
    }
    lappend lines .control [list pre_osdi $osdi] op
    set index 0
    dict for {point spec} $check_points {
        incr index
        lappend lines "let vdc_model_${point}_v = v(out$index)" "print vdc_model_${point}_v"
    }
    lappend lines .endc .end
    set deck [::abers::spit [file join $dir model.sp] [join $lines \n]\n]
    set log [file join $dir model.log]
    if {[auto_execok ngspice] eq ""} {
        ::abers::fail "ngspice is not on PATH"
    }
    if {[catch {exec ngspice -b $deck >$log 2>@1} msg]} {
        ::abers::fail "ngspice stopped on the model deck: $msg (see $log)"
    }
    set expected [lmap point [dict keys $check_points] {string cat vdc_model_ ${point} _v}]
    set model [::abers::spice::figures [::abers::slurp $log] $expected $log]

    # Compare each point
    set figures [dict create]
    set missed 0
    set text "vacheck: $module ([::abers::relative $va]) against the transistor-level deck, tolerance [format %g $check_tol_pct] %\n"
    append text [format "%-5s %8s %9s %9s %10s %10s %8s  %s\n" point "f (Hz)" "P (dBm)" "R_L (Ohm)" "deck (V)" "model (V)" "error %" verdict]
    dict for {point spec} $check_points {
        set deck_v [dict get $deck_figures vdc_deck_${point}_v]
        set model_v [dict get $model vdc_model_${point}_v]
        if {$deck_v <= 0} {
            ::abers::fail "the deck's VDC at $point is $deck_v V"
        }
        set error [expr {100.0 * ($model_v - $deck_v) / $deck_v}]
        set verdict [expr {abs($error) <= $check_tol_pct ? "met" : "MISS"}]
        if {$verdict ne "met"} {
            set missed 1
        }
        foreach {name value} [list prcv_${point}_dbm [dict get $deck_figures prcv_${point}_dbm] \
                rl_${point}_ohm [dict get $spec load] vdc_deck_${point}_v $deck_v \
                vdc_model_${point}_v $model_v err_${point}_pct $error] {
            dict set figures $name $value
        }
        append text [format "%-5s %8g %9.3f %9g %10.5f %10.5f %8.3f  %s\n" $point [dict get $spec freq] \
            [dict get $deck_figures prcv_${point}_dbm] [dict get $spec load] $deck_v $model_v $error $verdict]
    }
    return [list $text $missed $figures]
}

# Name the module of a Verilog-A file
proc ::abers::views::model_name {text source} {
    if {![regexp -line {^\s*module\s+(\w+)\s*\(} $text -> module]} {
        ::abers::fail "$source has no module"
    }
    return $module
}

# Read the listed misses of the model check from signoff/pending
# A row miss:vacheck:CELL-POINT pins the point to the error that it gives, in
# parentheses as (-11.57 %), so that a listed miss passes only near its own
# figure and a worse or another model still fails.
proc ::abers::views::listed_misses {text source} {
    set listed [dict create]
    foreach line [split $text \n] {
        if {![regexp {^miss:vacheck:(\S+)\s+(.*)$} $line -> point reason]} {
            continue
        }
        if {![regexp {\(([-+]?[0-9.]+) %\)} $reason -> error] || ![string is double -strict $error]} {
            ::abers::fail "$source: the row miss:vacheck:$point gives no error as (N %)"
        }
        if {[dict exists $listed $point]} {
            ::abers::fail "$source: the row miss:vacheck:$point stands twice"
        }
        dict set listed $point $error
    }
    return $listed
}

# Judge each point: met within tolerance, a listed miss near its pinned error, or failed
# Returns {text failed}.
proc ::abers::views::judge_listed {figures listed cell} {
    variable check_points
    variable check_tol_pct
    variable pin_pts
    set text ""
    set failed 0
    dict for {point spec} $check_points {
        set error [dict get $figures err_${point}_pct]
        set pinned [expr {[dict exists $listed $cell-$point] ? [dict get $listed $cell-$point] : ""}]
        if {abs($error) <= $check_tol_pct} {
            if {$pinned ne ""} {
                append text "vacheck $cell $point: met ([format %.2f $error] %), yet signoff/pending lists it at $pinned %: remove the row\n"
                set failed 1
            } else {
                append text "vacheck $cell $point: met ([format %.2f $error] %)\n"
            }
        } elseif {$pinned ne "" && abs($error - $pinned) <= $pin_pts} {
            append text "vacheck $cell $point: listed miss ([format %.2f $error] %, listed at $pinned % in signoff/pending)\n"
        } elseif {$pinned ne ""} {
            append text "vacheck $cell $point: MISS ([format %.2f $error] %), away from the $pinned % that signoff/pending lists\n"
            set failed 1
        } else {
            append text "vacheck $cell $point: MISS ([format %.2f $error] %), not listed in signoff/pending\n"
            set failed 1
        }
    }
    return [list $text $failed]
}
