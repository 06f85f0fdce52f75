# abers views rect

namespace eval ::abers::views {
    variable magicrc_path {libs.tech magic ihp-sg13g2.magicrc}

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

    # Loads of the study that the load lines are fitted to
    variable fit_loads {2000 10000 50000}
    variable header corner,freq_hz,prcv_dbm,voc_v,rout_ohm,voc_low_v,rout_low_ohm,loads,residual_pct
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
        puts "views: $path"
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
    puts "views: $lef"
    set va [::abers::spit [file join $out $cell.va] \
        [model_text $cell [read_table [::abers::slurp $table] $table] $command [::abers::relative $table]]]
    puts "views: $va"
    set osdi [compile $va [dict get $o -osdi]]
    puts "views: $osdi"
    set sym [::abers::symbol::write $cell [file join [dict get $o -cells] $cell.spice] [dict get $o -sym]]
    puts "views: $sym"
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
    variable magicrc_path
    variable pins
    set kit [::abers::spice::kit]
    set rc [file join [dict get $kit pdk_root] [dict get $kit kit] {*}$magicrc_path]
    if {![file readable $rc]} {
        ::abers::fail "no Magic rc file at $rc"
    }
    if {[auto_execok magic] eq ""} {
        ::abers::fail "magic is not on PATH"
    }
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

# Read SIZE and ORIGIN of a LEF macro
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

# Compare the LEF size with the layout's bounding box
# signoff reports the box as CELL.area_um2; width times height must give it
# within the LEF's three decimals, and the width and height must each match
# Magic's box of the cell.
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

# Fit Voc and Rout at each P_rcv node from the study's extracted curves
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
    append text "# load line of $cell, extracted, from the study runs [join $names {, }]\n"
    append text "$header\n"
    foreach corner $model_corners {
        foreach band $bands {
            if {[catch {fit_records $records $corner $band} nodes]} {
                ::abers::fail "$nodes of $cell in [join $names {, }]"
            }
            foreach node $nodes {
                lassign $node dbm voc rout voc_low rout_low used residual
                append text [format "%s,%g,%g,%.6g,%.6g,%.6g,%.6g,%d,%.3f\n" $corner $band $dbm $voc $rout \
                    $voc_low $rout_low $used $residual]
            }
        }
    }
    return $text
}

# Fit one corner and frequency of the study's records
# At each node the VDC of each load comes from the curve through its settled
# points, linear in dBm; a node needs at least two loads inside their curves.
proc ::abers::views::fit_records {records corner band} {
    variable fit_loads
    set points [dict create]
    foreach record $records {
        lassign $record netlist at freq load dbm vdc settled
        if {$netlist ne "ext" || !$settled || $at ne $corner || $freq != $band} {
            continue
        }
        dict lappend points [format %g $load] [list $dbm $vdc]
    }
    set curves {}
    foreach load $fit_loads {
        if {![dict exists $points [format %g $load]] || [llength [dict get $points [format %g $load]]] < 2} {
            ::abers::fail "no extracted study curve at $corner, [format %g $band] Hz, $load Ohm"
        }
        lappend curves $load [lsort -real -index 0 [dict get $points [format %g $load]]]
    }
    return [fit_band $curves]
}

# Fit the nodes of one corner and frequency; curves is load {{dbm vdc} ...}
# One straight line through all three loads misses the middle one by up to
# 90 % where 2 kOhm joins (VDC falls towards sqrt(P R) at a fixed P_rcv), so
# each node holds two lines: the upper one through 10 and 50 kOhm and the
# lower one through 2 and 10 kOhm. residual_pct is what the single
# least-squares line would leave, kept to show it.
proc ::abers::views::fit_band {curves} {
    set low 1e30
    set high -1e30
    dict for {load curve} $curves {
        set low [expr {min($low, [lindex $curve 0 0])}]
        set high [expr {max($high, [lindex $curve end 0])}]
    }
    set loads [lsort -real [dict keys $curves]]
    set nodes {}
    for {set dbm [expr {int(ceil($low))}]} {$dbm <= floor($high)} {incr dbm} {
        set points [dict create]
        foreach load $loads {
            set vdc [interpolate [dict get $curves $load] $dbm]
            if {$vdc ne ""} {
                dict set points $load [list [expr {$vdc / $load}] $vdc]
            }
        }
        if {[dict size $points] < 2} {
            continue
        }

        # Pick the loads of each line
        set present [dict keys $points]
        if {[dict size $points] == 3} {
            set upper [lrange $present 1 2]
            set lower [lrange $present 0 1]
        } else {
            set upper $present
            set lower $present
        }
        set lines {}
        foreach pair [list $upper $lower] {
            lassign [line [list [dict get $points [lindex $pair 0]] [dict get $points [lindex $pair 1]]]] voc slope
            set rout [expr {-$slope}]
            if {$rout <= 0 || $voc <= 0} {
                ::abers::fail "the load line through [join $pair { and }] Ohm at $dbm dBm has Voc\
[format %.4g $voc] V and Rout [format %.4g $rout] Ohm"
            }
            lappend lines $voc $rout
        }

        # Keep the single line's residual
        set residual 0.0
        if {[dict size $points] == 3} {
            lassign [line [dict values $points]] voc slope
            dict for {load point} $points {
                lassign $point current vdc
                set residual [expr {max($residual, 100.0 * abs($voc + $slope * $current - $vdc) / $vdc)}]
            }
        }
        lappend nodes [list $dbm {*}$lines [dict size $points] $residual]
    }
    if {[llength $nodes] < 2} {
        ::abers::fail "fewer than two P_rcv nodes that two loads share"
    }
    return $nodes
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

# Fit y = a + b x by least squares; returns {a b}
proc ::abers::views::line {pairs} {
    set n [llength $pairs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$det == 0} {
        ::abers::fail "the loads give one current only, so no load line"
    }
    set b [expr {($n * $sxy - $sx * $sy) / $det}]
    set a [expr {($sy - $b * $sx) / $n}]
    return [list $a $b]
}

# Read the study's results.csv into {netlist corner freq load dbm vdc settled}
proc ::abers::views::read_results {text source} {
    set lines [split [string trim $text] \n]
    set header [split [lindex $lines 0] ,]
    set wanted {netlist corner freq_hz r_load_ohm prcv_dbm vdc_v settled}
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

# Read a load-line table into a dict {corner band} -> {{dbm voc rout} ...}
proc ::abers::views::read_table {text source} {
    variable bands
    variable model_corners
    variable header
    set table [dict create]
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
        lassign $fields corner freq dbm voc rout voc_low rout_low
        foreach value [lrange $fields 1 end] {
            if {![string is double -strict $value]} {
                ::abers::fail "$source line $number: '$value' is not a number"
            }
        }
        if {$voc <= 0 || $rout <= 0 || $voc_low <= 0 || $rout_low <= 0} {
            ::abers::fail "$source line $number: Voc and Rout must be positive"
        }
        dict lappend table [list $corner [format %g $freq]] [list $dbm $voc $rout $voc_low $rout_low]
    }
    foreach corner $model_corners {
        foreach band $bands {
            set key [list $corner [format %g $band]]
            if {![dict exists $table $key] || [llength [dict get $table $key]] < 2} {
                ::abers::fail "$source has fewer than two nodes at $corner, [format %g $band] Hz"
            }
            set previous -1e30
            foreach node [dict get $table $key] {
                if {[lindex $node 0] <= $previous} {
                    ::abers::fail "$source: P_rcv does not rise at $corner, [format %g $band] Hz"
                }
                set previous [lindex $node 0]
            }
        }
    }
    return $table
}

# Verilog-A model

# Write the Verilog-A load-line model of a block from its table
# Each corner and frequency is one segment of the flat node arrays; a local
# array in an analog function is what OpenVAF compiles (no $table_model, no
# parameter arrays).
proc ::abers::views::model_text {cell table command source} {
    variable bands
    variable model_corners
    set module ${cell}_dc
    set starts {}
    set fills {}
    set at 0
    foreach corner $model_corners {
        foreach band $bands {
            set nodes [dict get $table [list $corner [format %g $band]]]
            lappend starts [list $at [llength $nodes]]
            foreach node $nodes {
                lassign $node dbm voc rout voc_low rout_low
                lappend fills [format "            dbm\[%d\] = %g; voc\[%d\] = %.6g; rout\[%d\] = %.6g;\
voc_low\[%d\] = %.6g; rout_low\[%d\] = %.6g;" $at $dbm $at $voc $at $rout $at $voc_low $at $rout_low]
                incr at
            }
        }
    }
    set last [expr {$at - 1}]
    set choose {}
    set index 0
    foreach corner $model_corners {
        foreach band $bands {
            lassign [lindex $starts $index] start count
            set test [expr {$index == 0 ? "if" : "else if"}]
            lappend choose "            $test (segment == $index) begin first = $start; count = $count; end"
            incr index
        }
    }
    return [string map [list @CELL@ $cell @MODULE@ $module @COMMAND@ $command @SOURCE@ $source @LAST@ $last \
        @FILL@ [join $fills \n] @CHOOSE@ [join $choose \n]] {// generated by @COMMAND@ from @SOURCE@; do not edit
// @CELL@: DC port of the rectifier as load lines at a received RF power

`include "disciplines.vams"

module @MODULE@(vdd, vss);
    inout vdd, vss;
    electrical vdd, vss;

    // P_rcv in dBm, one of the two frequencies, corner 0 tt, 1 ss, 2 ff
    parameter real prcv_dbm = -5.0;
    parameter real freq = 953e6 from [953e6:2e9] exclude (953e6:2e9);
    parameter integer corner = 0 from [0:2];

    // Look up Voc (what 0), Rout (1), lower Voc (2) or lower Rout (3), linear in dBm
    // P_rcv is clamped to the table's range, because the lines below the
    // lowest node run to a negative VDC.
    analog function real lookup;
        input p, segment, what;
        real p;
        integer segment, what;
        real dbm[0:@LAST@];
        real voc[0:@LAST@];
        real rout[0:@LAST@];
        real voc_low[0:@LAST@];
        real rout_low[0:@LAST@];
        real x, share, low, high;
        integer first, count, i;
        begin
@FILL@
            first = 0;
            count = 2;
@CHOOSE@
            x = p;
            if (x < dbm[first]) x = dbm[first];
            if (x > dbm[first + count - 1]) x = dbm[first + count - 1];
            lookup = 0.0;
            for (i = first; i < first + count - 1; i = i + 1) begin
                if (x >= dbm[i] && x <= dbm[i + 1]) begin
                    share = (x - dbm[i]) / (dbm[i + 1] - dbm[i]);
                    if (what == 0) begin
                        low = voc[i];
                        high = voc[i + 1];
                    end else if (what == 1) begin
                        low = rout[i];
                        high = rout[i + 1];
                    end else if (what == 2) begin
                        low = voc_low[i];
                        high = voc_low[i + 1];
                    end else begin
                        low = rout_low[i];
                        high = rout_low[i + 1];
                    end
                    lookup = low + share * (high - low);
                end
            end
        end
    endfunction

    real open_v, out_ohm, open_low_v, out_low_ohm, knee_v;
    integer segment;

    // Take the line of the upper loads above the knee where the two cross
    analog begin
        segment = 2 * corner + (freq > 1.5e9 ? 1 : 0);
        open_v = lookup(prcv_dbm, segment, 0);
        out_ohm = lookup(prcv_dbm, segment, 1);
        open_low_v = lookup(prcv_dbm, segment, 2);
        out_low_ohm = lookup(prcv_dbm, segment, 3);
        knee_v = -1.0e30;
        if (abs(out_ohm - out_low_ohm) > 1.0e-6 * out_ohm)
            knee_v = (open_low_v * out_ohm - open_v * out_low_ohm) / (out_ohm - out_low_ohm);
        if (V(vdd, vss) >= knee_v)
            I(vdd, vss) <+ (V(vdd, vss) - open_v) / out_ohm;
        else
            I(vdd, vss) <+ (V(vdd, vss) - open_low_v) / out_low_ohm;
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
# LEF numbers carry three decimals, so each side may be 0.5 nm off its box.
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
    variable fit_loads
    set module [model_name [::abers::slurp $va] $va]
    set osdi [compile $va $dir]

    # Refuse a point on a node or a fitted load
    dict for {point spec} $check_points {
        set dbm [dict get $deck_figures prcv_${point}_dbm]
        set load [dict get $spec load]
        if {$load in $fit_loads} {
            ::abers::fail "check point $point lies on the fitted load $load Ohm"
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
# A row miss:vacheck:POINT pins the point to the error that it gives, in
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
proc ::abers::views::judge_listed {figures listed} {
    variable check_points
    variable check_tol_pct
    variable pin_pts
    set text ""
    set failed 0
    dict for {point spec} $check_points {
        set error [dict get $figures err_${point}_pct]
        set pinned [expr {[dict exists $listed $point] ? [dict get $listed $point] : ""}]
        if {abs($error) <= $check_tol_pct} {
            if {$pinned ne ""} {
                append text "vacheck $point: met ([format %.2f $error] %), yet signoff/pending lists it at $pinned %: remove the row\n"
                set failed 1
            } else {
                append text "vacheck $point: met ([format %.2f $error] %)\n"
            }
        } elseif {$pinned ne "" && abs($error - $pinned) <= $pin_pts} {
            append text "vacheck $point: listed miss ([format %.2f $error] %, listed at $pinned % in signoff/pending)\n"
        } elseif {$pinned ne ""} {
            append text "vacheck $point: MISS ([format %.2f $error] %), away from the $pinned % that signoff/pending lists\n"
            set failed 1
        } else {
            append text "vacheck $point: MISS ([format %.2f $error] %), not listed in signoff/pending\n"
            set failed 1
        }
    }
    return [list $text $failed]
}
