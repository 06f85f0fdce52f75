# mc.tcl: abers mc

namespace eval ::abers::mc {
    # signoff sim labels sample i of seed S as S * 10000 + i (seed 11, sample 1:
    # 110001) in its values.csv and run folders, so a draw holds at most 9999.
    variable stride 10000
    variable netlists {sch schematic ext extracted}
}

# Dispatch on the block
proc ::abers::mc::main {args} {
    rect {*}[::abers::block mc $args rect]
    return
}

# Parse the options of abers mc rect
proc ::abers::mc::options {argv} {
    variable stride
    set tokens [::abers::options "abers mc rect" [dict create -n 30 -seed 11 -bench leak \
        -netlist ext -config signoff/rect.toml] $argv]
    foreach {key what lo hi} [list -n "sample count" 1 [expr {$stride - 1}] -seed seed 0 99999] {
        set text [dict get $tokens $key]
        if {![regexp {^[0-9]+$} $text] || [scan $text %d] < $lo || [scan $text %d] > $hi} {
            ::abers::fail "abers mc rect: $what '$text' is not a whole number from $lo to $hi"
        }
        dict set tokens $key [scan $text %d]
    }
    set netlist [dict get $tokens -netlist]
    if {$netlist ni {sch ext}} {
        ::abers::fail "abers mc rect: netlist '$netlist' is neither sch nor ext"
    }
    set bench [dict get $tokens -bench]
    if {![regexp {^[a-z][a-z0-9_]*$} $bench]} {
        ::abers::fail "abers mc rect: bench '$bench' is not a name"
    }
    if {[dict get $tokens -config] eq ""} {
        ::abers::fail "abers mc rect: -config needs a signoff configuration"
    }
    return [dict create n [dict get $tokens -n] seed [dict get $tokens -seed] bench $bench \
        netlist $netlist config [dict get $tokens -config]]
}

# Find the rows of a bench that signoff samples
# Returns a dict row name -> row, each with its figure name and its corner.
proc ::abers::mc::sampled {rows bench} {
    set found [dict create]
    dict for {name row} $rows {
        if {![dict exists $row samples]} {
            continue
        }
        if {![regexp {^([a-z0-9_]+)\.([A-Za-z0-9_]+)$} [dict get $row figure] -> owner figure]} {
            ::abers::fail "row $name: figure '[dict get $row figure]' is not BENCH.NAME"
        }
        if {$owner ne $bench} {
            continue
        }
        set corner tt
        if {[dict exists $row corners]} {
            set corners [regexp -all -inline {[a-z0-9_]+} [dict get $row corners]]
            if {[llength $corners] != 1} {
                ::abers::fail "row $name samples at [llength $corners] corners; abers mc reads one"
            }
            set corner [lindex $corners 0]
        }
        dict set found $name [dict merge $row [dict create name $figure corner $corner]]
    }
    if {![dict size $found]} {
        ::abers::fail "abers mc rect: signoff samples no row of bench $bench"
    }
    return $found
}

# Give the label of a sample in signoff's output
proc ::abers::mc::label {seed index} {
    variable stride
    return [expr {$seed * $stride + $index}]
}

# Run signoff sim for the draw; returns signoff's exit code
proc ::abers::mc::draw {options corner out} {
    if {[auto_execok signoff] eq ""} {
        ::abers::fail "signoff is not on PATH; abers mc draws its samples through signoff sim"
    }
    set command [list signoff sim [dict get $options config] [dict get $options bench] \
        --samples [dict get $options n] --seed [dict get $options seed] --corner $corner \
        --out $out -j [::abers::pool::jobs]]
    if {[dict get $options netlist] eq "sch"} {
        lappend command --schematic
    }
    set log [file join [file dirname $out] signoff.out]
    ::abers::spit [file join [file dirname $out] signoff.cmd] "[join $command]\n"
    set here [pwd]
    cd [::abers::path]
    set failed [catch {exec {*}$command >$log 2>@1} message opts]
    cd $here
    if {!$failed} {
        return 0
    }
    set code [dict get $opts -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        ::abers::fail "signoff sim could not start: $message"
    }
    return [lindex $code 2]
}

# Quote signoff's verdict on a row
proc ::abers::mc::verdict {text row} {
    foreach line [split $text \n] {
        if {[regexp "^row [string map {. \\.} $row], (.+)\$" [string trim $line] -> said]} {
            return $said
        }
    }
    ::abers::fail "signoff printed no verdict on row $row"
}

# Read the sigma that signoff prints for a figure over the samples, or ""
proc ::abers::mc::signoff_sigma {text bench corner figure} {
    set number {[-+0-9.eE]+}
    foreach line [split $text \n] {
        if {[regexp "^$bench $corner mismatch: .*\\m$figure=($number)\\.\\.($number)\\(sigma ($number)\\)" \
                [string trim $line] -> least greatest sigma]} {
            if {![string is double -strict $sigma]} {
                ::abers::fail "signoff's sigma of $figure, '$sigma', is not a number"
            }
            return $sigma
        }
    }
    return ""
}

# Read the figures of every sample of the draw
# A sample whose folder or log is missing, whose log holds an error or a
# figure that does not parse, or that printed no figure of its rows, is a
# failed sample with its reason, and keeps its place in the list.
proc ::abers::mc::samples {spec bench corner seed n needed} {
    set records {}
    for {set index 1} {$index <= $n} {incr index} {
        set label [label $seed $index]
        set dir [file join $spec $bench ${corner}_sample_$label]
        set record [dict create index $index label $label figures {} reason ""]
        set log [file join $dir run.log]
        if {![file isdirectory $dir]} {
            dict set record reason "no run folder [file tail $dir]"
        } elseif {![file isfile $log]} {
            dict set record reason "no run.log in [file tail $dir]"
        } else {
            set text [::abers::slurp $log]
            set bad [::abers::spice::errors $text]
            if {$bad ne ""} {
                dict set record reason "ngspice: $bad"
            } elseif {[catch {::abers::spice::figures $text $needed "[file tail $dir]/run.log"} found]} {
                dict set record reason $found
            } else {
                dict set record figures $found
            }
        }
        lappend records $record
    }
    return $records
}

# Check signoff's values.csv against the figures read from the logs
# Returns the number of samples that values.csv holds; a garbled line, a
# sample that was not drawn or a value unlike the log's is an error.
proc ::abers::mc::values {path rows corner seed n records} {
    set source [::abers::relative $path]
    set lines [split [string trimright [::abers::slurp $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        ::abers::fail "$source: header '[lindex $lines 0]' is not row,where,value,unit,netlist"
    }
    set held 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            ::abers::fail "$source line $number: [llength $fields] fields, not 5: '$line'"
        }
        lassign $fields row where value
        if {![dict exists $rows $row]} {
            continue
        }
        if {![regexp "^$corner sample (\[0-9\]+)\$" $where -> label]} {
            ::abers::fail "$source line $number: '$where' is no sample at $corner"
        }
        set index [expr {$label - [label $seed 0]}]
        if {$index < 1 || $index > $n} {
            ::abers::fail "$source line $number: sample $label was not drawn (seed $seed, $n samples)"
        }
        if {![string is double -strict $value]} {
            ::abers::fail "$source line $number: value '$value' is not a number"
        }
        set figure [dict get $rows $row name]
        set figures [dict get [lindex $records $index-1] figures]
        if {![dict exists $figures $figure]} {
            ::abers::fail "$source line $number: sample $label has $figure = $value, but its run.log holds none"
        }
        set logged [dict get $figures $figure]
        if {abs($value - $logged) > 1e-9 * max(abs($value), abs($logged))} {
            ::abers::fail "$source line $number: sample $label has $figure = $value, its run.log $logged"
        }
        incr held
    }
    return $held
}

# Compute mean, sigma, least and greatest of {index value} pairs
# Sigma is the sample standard deviation (n - 1); of equal extremes the
# first sample keeps the place.
proc ::abers::mc::stats {pairs} {
    set count [llength $pairs]
    if {!$count} {
        ::abers::fail "stats: no values"
    }
    set sum 0.0
    foreach pair $pairs {
        lassign $pair index value
        if {![string is double -strict $value]} {
            ::abers::fail "stats: value '$value' of sample $index is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    lassign [lindex $pairs 0] least_at least
    set greatest $least
    set greatest_at $least_at
    foreach pair $pairs {
        lassign $pair index value
        set squares [expr {$squares + ($value - $mean) ** 2}]
        if {$value < $least} {
            set least $value
            set least_at $index
        }
        if {$value > $greatest} {
            set greatest $value
            set greatest_at $index
        }
    }
    set sigma [expr {$count > 1 ? sqrt($squares / ($count - 1)) : ""}]
    return [dict create count $count mean $mean sigma $sigma least $least least_at $least_at \
        greatest $greatest greatest_at $greatest_at]
}

# Check our sigma against the one that signoff printed to three digits
proc ::abers::mc::agrees {ours theirs} {
    if {$theirs == 0} {
        return [expr {$ours == 0}]
    }
    set step [expr {10 ** (floor(log10(abs($theirs))) - 2)}]
    return [expr {abs($ours - $theirs) <= 0.5 * $step * 1.001}]
}

# Quote a CSV field
proc ::abers::mc::field {text} {
    if {[string match {*[,\"]*} $text]} {
        return "\"[string map {\" \"\"} $text]\""
    }
    return $text
}

# Write mc.csv: one row per sample, failed samples included
proc ::abers::mc::csv {seed records figures} {
    set lines [list [join [list seed index label status {*}$figures reason] ,]]
    foreach record $records {
        set values [dict get $record figures]
        set line [list $seed [dict get $record index] [dict get $record label] \
            [expr {[dict get $record reason] eq "" ? "ran" : "failed"}]]
        foreach figure $figures {
            lappend line [expr {[dict exists $values $figure] ? [format %.10g [dict get $values $figure]] : ""}]
        }
        lappend line [field [dict get $record reason]]
        lappend lines [join $line ,]
    }
    return [join $lines \n]\n
}

# Count the values into bins for a histogram; returns {low width counts}
proc ::abers::mc::bins {values count} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set width [expr {$high > $low ? ($high - $low) / $count : max(abs($low) * 1e-3, 1e-12)}]
    set counts [lrepeat $count 0]
    foreach value $values {
        set bin [expr {min($count - 1, int(($value - $low) / $width))}]
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return [list $low $width $counts]
}

# Plot one figure's histogram with its limit marked
proc ::abers::mc::histogram {dir figure values stats row title} {
    if {[auto_execok gnuplot] eq ""} {
        ::abers::fail "gnuplot is not on PATH; abers mc plots with it (make deps installs it)"
    }
    lassign [bins $values [expr {max(5, int(ceil(sqrt([llength $values]))))}]] low width counts
    set data {}
    set index 0
    foreach n $counts {
        lappend data "[expr {$low + ($index + 0.5) * $width}] $n"
        incr index
    }
    ::abers::spit [file join $dir hist_$figure.dat] [join $data \n]\n
    set unit [dict get $row unit]
    set bound [::abers::units::fmt [expr {[dict exists $row max] ? [dict get $row max] : [dict get $row min]}]]
    set sense [expr {[dict exists $row max] ? "at most" : "at least"}]
    set left [expr {$low - $width}]
    set right [expr {$low + ([llength $counts] + 1) * $width}]
    set lines [list \
        "set terminal pngcairo size 900,600 noenhanced" \
        "set output 'hist_$figure.png'" \
        "set title '$title'" \
        "set xlabel '$figure ($unit)'" \
        "set ylabel 'samples'" \
        "set style fill solid 0.5" \
        "set boxwidth $width" \
        "set yrange \[0:[expr {int(ceil(1.25 * [tcl::mathfunc::max {*}$counts])) + 1}]\]" \
        "set grid"]

    # Mark the limit, or name it where it lies off the scale
    set sigma [dict get $stats sigma]
    if {$bound >= $left && $bound <= $right} {
        lappend lines "set xrange \[$left:$right\]" \
            "set arrow from $bound, graph 0 to $bound, graph 1 nohead lw 2 lc rgb 'red'" \
            "set label 'limit: $sense $bound $unit' at $bound, graph 0.95 right offset -1,0 tc rgb 'red'"
    } else {
        set off [expr {$sigma ne "" && $sigma > 0 ? " ([format %.3g [expr {abs($bound - [dict get $stats mean]) / $sigma}]] sigma from the mean)" : ""}]
        set side [expr {$bound > $right ? "right" : "left"}]
        set at [expr {$bound > $right ? "graph 0.98" : "graph 0.02"}]
        lappend lines "set xrange \[$left:$right\]" \
            "set label 'limit: $sense $bound $unit, off the scale to the $side$off' at $at, graph 0.95 $side tc rgb 'red'"
    }
    lappend lines "plot 'hist_$figure.dat' using 1:2 with boxes lc rgb 'steelblue' notitle"
    set png [::abers::study::gnuplot $dir hist_$figure.gp $lines hist_$figure.png]
    return $png
}

# Run abers mc rect
proc ::abers::mc::rect {args} {
    variable netlists
    set options [options $args]
    set bench [dict get $options bench]
    set seed [dict get $options seed]
    set n [dict get $options n]
    set kind [dict get $options netlist]

    # Find the sampled rows and their corner
    set rows [sampled [::abers::limits::config_rows [dict get $options config]] $bench]
    set corners [lsort -unique [lmap row [dict values $rows] {dict get $row corner}]]
    if {[llength $corners] != 1} {
        ::abers::fail "abers mc rect: the sampled rows of $bench lie at corners [join $corners {, }]; abers mc reads one"
    }
    set corner [lindex $corners 0]

    # Name the run folder after the draw and refuse it if it exists
    set name [::abers::spice::run_name rect $bench $kind $corner s${seed}n$n [::abers::spice::commit]]
    set dir [::abers::spice::fresh [::abers::build runs $name]]
    file mkdir $dir

    # Draw the samples through signoff
    set out [file join $dir signoff]
    puts "drawing $n samples of $bench at $corner, seed $seed, [dict get $netlists $kind] netlist, with signoff sim"
    set code [draw $options $corner $out]
    set said [::abers::slurp [file join $dir signoff.out]]
    if {$code == 2 || [regexp -line {^SIGNOFF ERROR} $said]} {
        ::abers::fail "signoff sim could not read [dict get $options config]: [::abers::sim::reason $said]"
    }
    set result [analyse $dir $options $rows $corner]
    puts -nonewline [dict get $result text]
    judge $result [dict get $options n]
    return
}

# Analyse a draw that signoff sim left in DIR/signoff
# Writes mc.csv, mc.txt and the histograms; returns the report with the count
# of failed samples and the figures whose sigma differs from signoff's.
proc ::abers::mc::analyse {dir options rows corner} {
    variable netlists
    set bench [dict get $options bench]
    set seed [dict get $options seed]
    set n [dict get $options n]
    set kind [dict get $options netlist]
    set needed [lsort -unique [lmap row [dict values $rows] {dict get $row name}]]
    set out [file join $dir signoff]
    set said [::abers::slurp [file join $dir signoff.out]]

    # Read every sample and check values.csv against the logs
    set records [samples [file join $out spec] $bench $corner $seed $n $needed]
    set held [values [file join $out spec values.csv] $rows $corner $seed $n $records]
    set figures {}
    foreach record $records {
        foreach figure [dict keys [dict get $record figures]] {
            if {$figure ni $figures} {
                lappend figures $figure
            }
        }
    }
    set failed {}
    foreach record $records {
        if {[dict get $record reason] ne ""} {
            lappend failed $record
        }
    }
    ::abers::spit [file join $dir mc.csv] [csv $seed $records $figures]

    # Tabulate each figure over the samples that ran
    set fmt ::abers::units::fmt
    set text "abers mc rect -n $n -seed $seed -bench $bench -netlist $kind\n"
    append text "samples: $n drawn, [expr {$n - [llength $failed]}] ran, [llength $failed] failed\n\n"
    set line "%-16s %-5s %4s %11s %11s %11s %7s %11s %7s  %s\n"
    append text [format $line figure unit ran mean sigma least sample greatest sample limit]
    set plots {}
    set summary [dict create]
    foreach figure $figures {
        set pairs {}
        foreach record $records {
            if {[dict get $record reason] eq "" && [dict exists $record figures $figure]} {
                lappend pairs [list [dict get $record index] [dict get $record figures $figure]]
            }
        }
        set stats [stats $pairs]
        set row ""
        dict for {key candidate} $rows {
            if {[dict get $candidate name] eq $figure} {
                set row $candidate
            }
        }
        set unit [expr {$row ne "" ? [dict get $row unit] : "-"}]
        set bound "no row"
        if {$row ne ""} {
            set bound [expr {[dict exists $row max] ? "<= [$fmt [dict get $row max]]" : ">= [$fmt [dict get $row min]]"}]
        }
        set sigma [dict get $stats sigma]
        append text [format $line $figure $unit [dict get $stats count] [$fmt [dict get $stats mean]] \
            [expr {$sigma eq "" ? "-" : [$fmt $sigma]}] [$fmt [dict get $stats least]] [dict get $stats least_at] \
            [$fmt [dict get $stats greatest]] [dict get $stats greatest_at] $bound]
        dict set summary $figure $stats
        if {$row ne ""} {
            lappend plots [histogram $dir $figure [lmap pair $pairs {lindex $pair 1}] $stats $row \
                "$figure, $bench at $corner, [dict get $netlists $kind], seed $seed, [llength $pairs] of $n samples"]
        }
    }
    append text \n

    # Quote signoff on each row and on its own sigma
    dict for {key row} $rows {
        append text "signoff on $key: [verdict $said $key]\n"
    }
    foreach figure $figures {
        set theirs [signoff_sigma $said $bench $corner $figure]
        set ours [dict get $summary $figure sigma]
        if {$theirs eq "" || $ours eq ""} {
            append text "signoff printed no sigma of $figure to compare\n"
            continue
        }
        set same [agrees $ours $theirs]
        append text "sigma of $figure: abers [$fmt $ours], signoff $theirs (three digits): [expr {$same ? "agree" : "DIFFER"}]\n"
        if {!$same} {
            lappend differ $figure
        }
    }
    if {$held < $n - [llength $failed]} {
        append text "signoff's values.csv holds $held of the [expr {$n - [llength $failed]}] samples that ran;\
the figures come from each sample's run.log\n"
    }
    foreach record $failed {
        append text "failed: sample [dict get $record index] ([dict get $record label]): [dict get $record reason]\n"
    }
    append text "\nrun: [file tail $dir] (in [::abers::relative [::abers::build runs]])\n"
    append text "  mc.csv, signoff.out, signoff/spec/\n"
    foreach png $plots {
        append text "  [file tail $png]\n"
    }
    ::abers::spit [file join $dir mc.txt] $text

    set differ [expr {[info exists differ] ? $differ : {}}]
    return [dict create text $text failed [llength $failed] differ $differ]
}

# Judge an analysis: a failed sample or a sigma unlike signoff's is an error
proc ::abers::mc::judge {result n} {
    if {[dict get $result failed]} {
        ::abers::fail "abers mc: [dict get $result failed] of $n samples failed (mc.csv lists them)"
    }
    if {[llength [dict get $result differ]]} {
        ::abers::fail "abers mc: the sigma of [join [dict get $result differ] {, }] differs from signoff's"
    }
    return
}
