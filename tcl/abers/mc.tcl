# mc.tcl: abers mc

namespace eval ::abers::mc {
    # signoff sim labels sample i of seed S as S * 10000 + i (seed 11, sample 1:
    # 110001) in its values.csv and run folders, so a draw holds at most 9999.
    variable stride 10000
    variable netlists {sch schematic ext extracted}

    # Blocks that abers mc draws, with the configuration and bench of each
    variable blocks {
        rect {config signoff/rect.toml bench leak title "Mismatch of the rectifier"}
        por  {config signoff/por.toml bench trip title "Mismatch of the power-on reset"}
    }

    # Words of the netlist column of signoff's values.csv
    # signoff falls back to the schematic where a cell has no layout, and says
    # so only in this column, so a draw on the extracted netlist checks it.
    variable columns {sch schematic ext layout}
}

# Dispatch on the block
proc ::abers::mc::main {args} {
    variable blocks
    set rest [::abers::block mc $args [dict keys $blocks]]
    set options [options [lindex $args 0] $rest]
    if {[dict get $options doc] ne ""} {
        doc $options
    } else {
        draw_main $options
    }
    return
}

# Parse the options of abers mc BLOCK
# -doc writes the document from the draws of each netlist that -netlist names
# (both by default) instead of drawing.
proc ::abers::mc::options {block argv} {
    variable stride
    variable blocks
    set usage "abers mc $block"
    set defaults [dict get $blocks $block]
    set tokens [::abers::options $usage [dict create -n 30 -seed 11 -bench [dict get $defaults bench] \
        -netlist "" -config [dict get $defaults config] -doc "" -commit ""] $argv]
    foreach {key what lo hi} [list -n "sample count" 1 [expr {$stride - 1}] -seed seed 0 99999] {
        set text [dict get $tokens $key]
        if {![regexp {^[0-9]+$} $text] || [scan $text %d] < $lo || [scan $text %d] > $hi} {
            ::abers::fail "$usage: $what '$text' is not a whole number from $lo to $hi"
        }
        dict set tokens $key [scan $text %d]
    }
    set doc [dict get $tokens -doc]
    set netlist [dict get $tokens -netlist]
    if {$doc eq ""} {
        if {$netlist eq ""} {
            set netlist ext
        }
        if {$netlist ni {sch ext}} {
            ::abers::fail "$usage: netlist '$netlist' is neither sch nor ext"
        }
        if {[dict get $tokens -commit] ne ""} {
            ::abers::fail "$usage: -commit names the draws of -doc; a draw takes the commit of the tree"
        }
        set kinds [list $netlist]
    } else {
        if {$netlist eq ""} {
            set netlist both
        }
        switch -- $netlist {
            sch     { set kinds sch }
            ext     { set kinds ext }
            both    { set kinds {sch ext} }
            default { ::abers::fail "$usage: netlist '$netlist' is none of sch, ext, both" }
        }
    }
    set bench [dict get $tokens -bench]
    if {![regexp {^[a-z][a-z0-9_]*$} $bench]} {
        ::abers::fail "$usage: bench '$bench' is not a name"
    }
    if {[dict get $tokens -config] eq ""} {
        ::abers::fail "$usage: -config needs a signoff configuration"
    }
    return [dict create block $block n [dict get $tokens -n] seed [dict get $tokens -seed] bench $bench \
        netlist $netlist kinds $kinds config [dict get $tokens -config] doc $doc \
        commit [dict get $tokens -commit] prints [prints $block $bench]]
}

# Name the repeated prints of a bench's figures, or nothing
proc ::abers::mc::prints {block bench} {
    if {$block eq "por" && [dict exists $::abers::por::benches $bench prints]} {
        return [dict get $::abers::por::benches $bench prints]
    }
    return {}
}

# Name the logs of a bench's sample: run.log, and post.log where it has a post
proc ::abers::mc::logs {config bench} {
    set path [file join [::abers::path] $config]
    if {![file isfile $path]} {
        ::abers::fail "no signoff configuration $config"
    }
    set found ""
    set table ""
    set entry {}
    foreach line [concat [split [::abers::slurp $path] \n] {{[end]}}] {
        set line [string trim $line]
        if {[regexp {^\[\[?\s*([A-Za-z_.]+)\s*\]\]?$} $line -> name]} {
            if {$table eq "bench" && [dict exists $entry name] && [dict get $entry name] eq $bench} {
                set found $entry
            }
            set table $name
            set entry {}
            continue
        }
        if {$table eq "bench" && [regexp {^(name|post|deck|command)\s*=\s*(.+)$} $line -> key value]} {
            dict set entry $key [::abers::limits::value $value "$config, bench"]
        }
    }
    if {$found eq ""} {
        ::abers::fail "$config has no \[\[bench\]\] named $bench"
    }
    return [expr {[dict exists $found post] ? {run.log post.log} : {run.log}}]
}

# Find the rows of a bench that signoff samples
# Returns a dict row name -> row, each with its figure name and its corner.
proc ::abers::mc::sampled {rows bench {block rect}} {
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
        ::abers::fail "abers mc $block: signoff samples no row of bench $bench"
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
# signoff pools every print of a figure, so a figure printed once for each
# ramp has one sigma over both ramps.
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

# Read the figures of one sample's logs: name -> values in the order printed
# A figure must be printed once, or once for each name of prints.
proc ::abers::mc::logged {dir logs needed prints} {
    set found [dict create]
    set said {}
    foreach log $logs {
        set path [file join $dir $log]
        set source "[file tail $dir]/$log"
        if {![file isfile $path]} {
            ::abers::fail "no $log in [file tail $dir]"
        }
        set text [::abers::slurp $path]
        set bad [::abers::spice::errors $text]
        if {$bad ne ""} {
            ::abers::fail "ngspice: $bad"
        }
        foreach {name value n} [::abers::spice::lines $text $source] {
            dict lappend found $name $value
        }
        if {$log ne "run.log"} {
            foreach line [split $text \n] {
                if {[regexp -nocase {\mfail} $line] && ![regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=} $line]} {
                    lappend said "$log: [string trim $line]"
                }
            }
        }
    }
    set counts [lsort -unique [list 1 [llength $prints]]]
    dict for {name values} $found {
        set want [expr {$name in $needed && [llength $prints] ? [llength $prints] : $counts}]
        if {[llength $values] ni $want} {
            set times [expr {[llength $values] == 1 ? "once" : "[llength $values] times"}]
            ::abers::fail "[file tail $dir]: figure $name printed $times, not [join $want { or }] times"
        }
    }
    set missing [lmap name $needed {expr {[dict exists $found $name] ? [continue] : $name}}]
    if {[llength $missing]} {
        set what [expr {[llength $missing] == 1 ? "figure" : "figures"}]
        ::abers::fail [join [list "[file tail $dir]/[join $logs { and }]: $what [join $missing { and }] missing" {*}$said] "; "]
    }
    return $found
}

# Read the figures of every sample of the draw
# A sample whose folder or log is missing, whose log holds an error or a
# figure that does not parse, or that printed no figure of its rows, is a
# failed sample with its reason, and keeps its place in the list.
proc ::abers::mc::samples {spec bench corner seed n needed {logs run.log} {prints {}}} {
    set records {}
    for {set index 1} {$index <= $n} {incr index} {
        set label [label $seed $index]
        set dir [file join $spec $bench ${corner}_sample_$label]
        set record [dict create index $index label $label figures {} reason ""]
        if {![file isdirectory $dir]} {
            dict set record reason "no run folder [file tail $dir]"
        } elseif {[catch {logged $dir $logs $needed $prints} found]} {
            dict set record reason $found
        } else {
            dict set record figures $found
        }
        lappend records $record
    }
    return $records
}

# Give the columns of a sample's figures: column -> value
# A figure printed once is its own column; one printed for each name of
# prints has a column for each (trip_rise_v.1ms, trip_rise_v.100ms).
proc ::abers::mc::spread_out {figures prints} {
    set cells [dict create]
    dict for {name values} $figures {
        if {[llength $values] == 1} {
            dict set cells $name [lindex $values 0]
            continue
        }
        foreach print $prints value $values {
            dict set cells $name.$print $value
        }
    }
    return $cells
}

# Give the figure of a column
proc ::abers::mc::base {column} {
    return [lindex [split $column .] 0]
}

# Check signoff's values.csv against the figures read from the logs
# Returns the number of samples that values.csv holds. A garbled line, a
# sample that was not drawn, a value unlike the log's, a count of values
# unlike the log's, or a netlist other than the draw's is an error.
proc ::abers::mc::values {path rows corner seed n records {kind ""}} {
    variable columns
    set source [::abers::relative $path]
    set lines [split [string trimright [::abers::slurp $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        ::abers::fail "$source: header '[lindex $lines 0]' is not row,where,value,unit,netlist"
    }
    set seen [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            ::abers::fail "$source line $number: [llength $fields] fields, not 5: '$line'"
        }
        lassign $fields row where value unit netlist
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
        if {$kind ne "" && $netlist ne [dict get $columns $kind]} {
            ::abers::fail "$source line $number: sample $label ran on the '$netlist' netlist, where the draw asked for '[dict get $columns $kind]'"
        }
        set figure [dict get $rows $row name]
        set figures [dict get [lindex $records $index-1] figures]
        if {![dict exists $figures $figure]} {
            ::abers::fail "$source line $number: sample $label has $figure = $value, but its logs hold none"
        }
        set logged [dict get $figures $figure]
        set at [expr {[dict exists $seen [list $row $label]] ? [dict get $seen [list $row $label]] : 0}]
        if {$at >= [llength $logged]} {
            ::abers::fail "$source line $number: sample $label has more values of $figure than its logs print ([llength $logged])"
        }
        set logged [lindex $logged $at]
        if {abs($value - $logged) > 1e-9 * max(abs($value), abs($logged))} {
            ::abers::fail "$source line $number: sample $label has $figure = $value, its run.log $logged"
        }
        dict set seen [list $row $label] [expr {$at + 1}]
    }

    # Every sample that values.csv names must hold each print of each row
    set held [lsort -unique -integer [lmap key [dict keys $seen] {lindex $key 1}]]
    foreach label $held {
        dict for {row spec} $rows {
            set count [expr {[dict exists $seen [list $row $label]] ? [dict get $seen [list $row $label]] : 0}]
            set figures [dict get [lindex $records [expr {$label - [label $seed 0] - 1}]] figures]
            set printed [expr {[dict exists $figures [dict get $spec name]] ? [llength [dict get $figures [dict get $spec name]]] : 0}]
            if {$count != $printed} {
                ::abers::fail "$source: sample $label has $count values of row $row, its logs $printed"
            }
        }
    }
    return [llength $held]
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

# Write a row's bounds as ">= 0.9 and <= 1.1"
proc ::abers::mc::bounds {row} {
    set fmt ::abers::units::fmt
    set bound {}
    foreach {key op} {min >= max <=} {
        if {[dict exists $row $key]} {
            lappend bound "$op [$fmt [dict get $row $key]]"
        }
    }
    return [join $bound " and "]
}

# Judge mean minus and plus three sigma against a row's bounds
# Returns {low high verdict}; the verdict is inside, outside, or no sigma
# where one sample ran.
proc ::abers::mc::three_sigma {stats row} {
    set sigma [dict get $stats sigma]
    if {$sigma eq ""} {
        return [list "" "" "no sigma"]
    }
    set low [expr {[dict get $stats mean] - 3.0 * $sigma}]
    set high [expr {[dict get $stats mean] + 3.0 * $sigma}]
    set inside 1
    if {[dict exists $row min] && $low < [dict get $row min]} {
        set inside 0
    }
    if {[dict exists $row max] && $high > [dict get $row max]} {
        set inside 0
    }
    return [list $low $high [expr {$inside ? "inside" : "outside"}]]
}

# Quote a CSV field
proc ::abers::mc::field {text} {
    if {[string match {*[,\"]*} $text]} {
        return "\"[string map {\" \"\"} $text]\""
    }
    return $text
}

# Split a CSV line that field quoted; a stray quote is an error
proc ::abers::mc::split_line {line source} {
    set fields {}
    set rest $line
    while 1 {
        if {[string index $rest 0] eq "\""} {
            if {![regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> inner comma rest]} {
                ::abers::fail "$source: a quoted field without its end: '$line'"
            }
            lappend fields [string map {\"\" \"} $inner]
        } else {
            regexp {^([^,]*)(,|$)(.*)$} $rest -> inner comma rest
            if {[string first \" $inner] >= 0} {
                ::abers::fail "$source: a quote inside an unquoted field: '$line'"
            }
            lappend fields $inner
        }
        if {$comma eq ""} {
            return $fields
        }
    }
}

# Write mc.csv: one row per sample, failed samples included
proc ::abers::mc::csv {seed records columns {prints {}}} {
    set lines [list [join [list seed index label status {*}$columns reason] ,]]
    foreach record $records {
        set values [spread_out [dict get $record figures] $prints]
        set line [list $seed [dict get $record index] [dict get $record label] \
            [expr {[dict get $record reason] eq "" ? "ran" : "failed"}]]
        foreach column $columns {
            lappend line [expr {[dict exists $values $column] ? [format %.10g [dict get $values $column]] : ""}]
        }
        lappend line [field [dict get $record reason]]
        lappend lines [join $line ,]
    }
    return [join $lines \n]\n
}

# Read mc.csv back: {columns records}, each record {index label status cells reason}
# A garbled line, a sample out of order, or a sample that ran without a
# number in every column is an error.
proc ::abers::mc::read_csv {path seed} {
    set source [::abers::relative $path]
    set lines [split [string trimright [::abers::slurp $path] \n] \n]
    set header [split_line [lindex $lines 0] "$source line 1"]
    if {[lrange $header 0 3] ne {seed index label status} || [lindex $header end] ne "reason" || [llength $header] < 5} {
        ::abers::fail "$source line 1: header '[lindex $lines 0]' is not seed,index,label,status,FIGURES...,reason"
    }
    set columns [lrange $header 4 end-1]
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split_line $line "$source line $number"]
        if {[llength $fields] != [llength $header]} {
            ::abers::fail "$source line $number: [llength $fields] fields, not [llength $header]"
        }
        lassign $fields drawn index label status
        if {$drawn ne $seed || $index ne $number - 1 || $label ne [label $seed [expr {$number - 1}]]} {
            ::abers::fail "$source line $number: sample '$drawn,$index,$label' is not sample [expr {$number - 1}] of seed $seed"
        }
        if {$status ni {ran failed}} {
            ::abers::fail "$source line $number: status '$status' is neither ran nor failed"
        }
        if {$status eq "ran" && ![llength $columns]} {
            ::abers::fail "$source line $number: sample $index ran, but mc.csv has no figure"
        }
        set cells [dict create]
        foreach column $columns value [lrange $fields 4 end-1] {
            if {$value eq "" && $status eq "failed"} {
                continue
            }
            if {![regexp $::abers::units::number_re $value]} {
                ::abers::fail "$source line $number: $column '$value' is not a number"
            }
            dict set cells $column [expr {double($value)}]
        }
        lappend records [dict create index $index label $label status $status cells $cells reason [lindex $fields end]]
    }
    if {![llength $records]} {
        ::abers::fail "$source: no sample"
    }
    return [list $columns $records]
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

# Plot one figure's histogram with its limits marked
# A row with two bounds widens the scale to its whole window; a lone bound
# off the scale is named with its distance from the mean in sigma.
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
    set left [expr {$low - $width}]
    set right [expr {$low + ([llength $counts] + 1) * $width}]
    if {[dict exists $row min] && [dict exists $row max]} {
        set span [expr {[dict get $row max] - [dict get $row min]}]
        set left [expr {min($left, [dict get $row min] - 0.05 * $span)}]
        set right [expr {max($right, [dict get $row max] + 0.05 * $span)}]
    }
    set lines [list \
        "set terminal pngcairo size 900,600 noenhanced" \
        "set output 'hist_$figure.png'" \
        "set title '$title'" \
        "set xlabel '$figure ($unit)'" \
        "set ylabel 'samples'" \
        "set style fill solid 0.5" \
        "set boxwidth $width" \
        "set yrange \[0:[expr {int(ceil(1.25 * [tcl::mathfunc::max {*}$counts])) + 1}]\]" \
        "set xrange \[$left:$right\]" \
        "set grid"]

    # Mark each bound, or name it where it lies off the scale
    set sigma [dict get $stats sigma]
    set height 0.95
    foreach {key sense align} {min "at least" left max "at most" right} {
        if {![dict exists $row $key]} {
            continue
        }
        set bound [::abers::units::fmt [dict get $row $key]]
        if {$bound >= $left && $bound <= $right} {
            set side [expr {$key eq "min" ? "left offset 1,0" : "right offset -1,0"}]
            lappend lines "set arrow from $bound, graph 0 to $bound, graph 1 nohead lw 2 lc rgb 'red'" \
                "set label 'limit: $sense $bound $unit' at $bound, graph $height $side tc rgb 'red'"
        } else {
            set off [expr {$sigma ne "" && $sigma > 0 ? " ([format %.3g [expr {abs($bound - [dict get $stats mean]) / $sigma}]] sigma from the mean)" : ""}]
            set side [expr {$bound > $right ? "right" : "left"}]
            set at [expr {$bound > $right ? "graph 0.98" : "graph 0.02"}]
            lappend lines "set label 'limit: $sense $bound $unit, off the scale to the $side$off' at $at, graph $height $side tc rgb 'red'"
        }
        set height [expr {$height - 0.05}]
    }
    lappend lines "plot 'hist_$figure.dat' using 1:2 with boxes lc rgb 'steelblue' notitle"
    set png [::abers::study::gnuplot $dir hist_$figure.gp $lines hist_$figure.png]
    return $png
}

# Find the sampled rows of a draw and their one corner
proc ::abers::mc::place {options} {
    set block [dict get $options block]
    set bench [dict get $options bench]
    set rows [sampled [::abers::limits::config_rows [dict get $options config]] $bench $block]
    set corners [lsort -unique [lmap row [dict values $rows] {dict get $row corner}]]
    if {[llength $corners] != 1} {
        ::abers::fail "abers mc $block: the sampled rows of $bench lie at corners [join $corners {, }]; abers mc reads one"
    }
    return [list $rows [lindex $corners 0]]
}

# Name the run folder of a draw
proc ::abers::mc::folder {options kind corner commit} {
    set index s[dict get $options seed]n[dict get $options n]
    return [::abers::spice::run_name [dict get $options block] [dict get $options bench] $kind $corner $index $commit]
}

# Run abers mc BLOCK: draw through signoff, then tabulate
proc ::abers::mc::draw_main {options} {
    variable netlists
    set bench [dict get $options bench]
    set seed [dict get $options seed]
    set n [dict get $options n]
    set kind [dict get $options netlist]
    lassign [place $options] rows corner
    dict set options logs [logs [dict get $options config] $bench]

    # Name the run folder after the draw and refuse it if it exists
    set dir [::abers::spice::fresh [::abers::build runs [folder $options $kind $corner [::abers::spice::commit]]]]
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
    judge $result $n
    return
}

# Find the row of a figure among the sampled rows, or nothing
proc ::abers::mc::row_of {rows figure} {
    dict for {key row} $rows {
        if {[dict get $row name] eq $figure} {
            return $row
        }
    }
    return ""
}

# Analyse a draw that signoff sim left in DIR/signoff
# Writes mc.csv, mc.txt and the histograms; returns the report with the count
# of failed samples and the figures whose sigma differs from signoff's.
proc ::abers::mc::analyse {dir options rows corner} {
    variable netlists
    set options [dict merge {block rect logs run.log prints {}} $options]
    set block [dict get $options block]
    set bench [dict get $options bench]
    set seed [dict get $options seed]
    set n [dict get $options n]
    set kind [dict get $options netlist]
    set prints [dict get $options prints]
    set needed [lsort -unique [lmap row [dict values $rows] {dict get $row name}]]
    set out [file join $dir signoff]
    set said [::abers::slurp [file join $dir signoff.out]]

    # Read every sample and check values.csv against the logs
    set records [samples [file join $out spec] $bench $corner $seed $n $needed [dict get $options logs] $prints]
    set held [values [file join $out spec values.csv] $rows $corner $seed $n $records $kind]

    # Order the columns: the rows' figures first, then the rest as printed
    set names {}
    foreach record $records {
        foreach figure [dict keys [dict get $record figures]] {
            if {$figure ni $names} {
                lappend names $figure
            }
        }
    }
    set names [concat [lmap name $names {expr {$name in $needed ? $name : [continue]}}] \
        [lmap name $names {expr {$name in $needed ? [continue] : $name}}]]
    set columns {}
    foreach record $records {
        foreach column [dict keys [spread_out [dict get $record figures] $prints]] {
            if {$column ni $columns} {
                lappend columns $column
            }
        }
    }
    set columns [lsort -command [list apply {{names a b} {
        expr {[lsearch -exact $names [lindex [split $a .] 0]] - [lsearch -exact $names [lindex [split $b .] 0]]}
    }} $names] $columns]
    set failed {}
    foreach record $records {
        if {[dict get $record reason] ne ""} {
            lappend failed $record
        }
    }
    ::abers::spit [file join $dir mc.csv] [csv $seed $records $columns $prints]

    # Tabulate each column over the samples that ran
    set fmt ::abers::units::fmt
    set text "abers mc $block -n $n -seed $seed -bench $bench -netlist $kind\n"
    append text "samples: $n drawn, [expr {$n - [llength $failed]}] ran, [llength $failed] failed\n\n"
    set line "%-22s %-5s %4s %11s %11s %11s %7s %11s %7s  %s\n"
    append text [format $line figure unit ran mean sigma least sample greatest sample limit]
    set plots {}
    set summary [dict create]
    set notes ""
    foreach column $columns {
        set pairs {}
        foreach record $records {
            set cells [spread_out [dict get $record figures] $prints]
            if {[dict get $record reason] eq "" && [dict exists $cells $column]} {
                lappend pairs [list [dict get $record index] [dict get $cells $column]]
            }
        }
        set stats [stats $pairs]
        set row [row_of $rows [base $column]]
        set unit [expr {$row ne "" ? [dict get $row unit] : "-"}]
        set bound [expr {$row ne "" ? [bounds $row] : "no row"}]
        set sigma [dict get $stats sigma]
        append text [format $line $column $unit [dict get $stats count] [$fmt [dict get $stats mean]] \
            [expr {$sigma eq "" ? "-" : [$fmt $sigma]}] [$fmt [dict get $stats least]] [dict get $stats least_at] \
            [$fmt [dict get $stats greatest]] [dict get $stats greatest_at] $bound]
        dict set summary $column $stats
        if {$row eq ""} {
            continue
        }
        lassign [three_sigma $stats $row] low high inside
        append notes "$column: least [$fmt [dict get $stats least]] $unit at sample [dict get $stats least_at]\
([label $seed [dict get $stats least_at]]), greatest [$fmt [dict get $stats greatest]] $unit at sample\
[dict get $stats greatest_at] ([label $seed [dict get $stats greatest_at]])"
        if {$sigma eq ""} {
            append notes "; no sigma of one sample\n"
        } else {
            append notes "; mean - 3 sigma [$fmt $low], mean + 3 sigma [$fmt $high] $unit: $inside $bound\n"
        }
        lappend plots [histogram $dir $column [lmap pair $pairs {lindex $pair 1}] $stats $row \
            "$column, $bench at $corner, [dict get $netlists $kind], seed $seed, [llength $pairs] of $n samples"]
    }
    append text \n $notes
    if {$notes ne ""} {
        append text \n
    }

    # Quote signoff on each row and on its own sigma
    dict for {key row} $rows {
        set quoted [verdict $said $key]
        if {$kind eq "ext" && [string match "*on the schematic*" $quoted]} {
            ::abers::fail "signoff judged row $key on the schematic, where the draw asked for the extracted netlist"
        }
        append text "signoff on $key: $quoted\n"
    }
    set differ {}
    foreach name $names {
        set pairs {}
        foreach record $records {
            if {[dict get $record reason] eq "" && [dict exists $record figures $name]} {
                foreach value [dict get $record figures $name] {
                    lappend pairs [list [dict get $record index] $value]
                }
            }
        }
        set theirs [signoff_sigma $said $bench $corner $name]
        set ours [expr {[llength $pairs] ? [dict get [stats $pairs] sigma] : ""}]
        if {$theirs eq "" || $ours eq ""} {
            append text "signoff printed no sigma of $name to compare\n"
            continue
        }
        set same [agrees $ours $theirs]
        set pooled [expr {[llength $pairs] > [llength $records] - [llength $failed] ? " (every print pooled)" : ""}]
        append text "sigma of $name$pooled: abers [$fmt $ours], signoff $theirs (three digits): [expr {$same ? "agree" : "DIFFER"}]\n"
        if {!$same} {
            lappend differ $name
        }
    }
    if {$held < $n - [llength $failed]} {
        append text "signoff's values.csv holds $held of the [expr {$n - [llength $failed]}] samples that ran;\
the figures come from each sample's logs\n"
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

# --- the document -------------------------------------------------------------

# Read the body of a .subckt of a model file, up to its .ends
proc ::abers::mc::subckt {path name} {
    set text [::abers::slurp $path]
    set source [file tail $path]
    if {![regexp -indices -nocase -line "^\\.subckt\\s+$name\\M.*\$" $text start]} {
        ::abers::fail "$source holds no .subckt $name"
    }
    set rest [string range $text [lindex $start 0] end]
    if {![regexp -indices -nocase -line "^\\.ends\\M.*\$" $rest end]} {
        ::abers::fail "$source: .subckt $name has no .ends"
    }
    return [string range $rest 0 [lindex $end 1]]
}

# Read one .param of a model file as a number
proc ::abers::mc::param {path name} {
    if {![regexp -line "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)" [::abers::slurp $path] -> value]
            || ![string is double -strict $value]} {
        ::abers::fail "[file tail $path] sets no number .param $name"
    }
    return $value
}

# Say what the kit's mismatch models vary for each device model of a netlist
# Returns model -> sentence. Every fact is read from the model files, and one
# that is not found is an error, so that a changed kit stops the document.
proc ::abers::mc::kit_facts {models netlist} {
    set used {}
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x} [lindex $words 0]]} {
            foreach word [lrange $words 1 end] {
                if {[string match *=* $word]} {
                    break
                }
                set model $word
            }
            if {$model ni $used} {
                lappend used $model
            }
        }
    }
    set facts [dict create]
    foreach model [lsort $used] {
        switch -regexp -- $model {
            {^sg13_(hv|lv)_(nmos|pmos)$} {
                regexp {^sg13_(hv|lv)_(nmos|pmos)$} $model -> oxide type
                set params [file join $models sg13g2_mos${oxide}_mismatch.lib]
                set cards [file join $models sg13g2_mos${oxide}_mod_mismatch.lib]
                set prefix sg13g2_${oxide}_$type
                foreach key {delvto factuo dw dl} {
                    set $key [param $params ${prefix}_${key}_mm]
                }
                foreach key {delvto factuo} {
                    if {![regexp "$key='agauss\\(\[01\], ${prefix}_${key}_mm/sqrt\\(m\\*l\\*w\\*1e12\\)" [::abers::slurp $cards]]} {
                        ::abers::fail "[file tail $cards] draws no $key of $model over sqrt(m l w)"
                    }
                }
                dict set facts $model "threshold (delvto) with a sigma of [format %g [expr {$delvto * 1e3}]] mV and\
mobility (factuo) with one of [format %g [expr {$factuo * 100}]] %, each over the square root of m W L in um2,\
and W and L with [format %g [expr {$dw * 1e9}]] nm and [format %g [expr {$dl * 1e9}]] nm\
(`[file tail $params]`, `[file tail $cards]`)"
            }
            {^(rhigh|rppd|rsil)$} {
                set path [file join $models resistors_mod_mismatch.lib]
                set body [subckt $path $model]
                if {![regexp -line {^\+\s*sw_mman\s*=\s*1\M} $body]} {
                    ::abers::fail "[file tail $path]: .subckt $model does not switch on the mismatch of r3_cmc (sw_mman=1)"
                }
                foreach key {smm_rsh smm_w smm_l} {
                    if {![regexp -line "^\\+\\s*$key\\s*=\\s*(\\S+)" $body -> $key] || ![string is double -strict [set $key]]} {
                        ::abers::fail "[file tail $path]: .subckt $model sets no number $key"
                    }
                }
                dict set facts $model "sheet resistance, width and length through the mismatch of r3_cmc (sw_mman=1):\
smm_rsh = [format %g $smm_rsh] (relative, in per cent, as the card notes), smm_w and smm_l = [format %g $smm_w]\
and [format %g $smm_l] um (`[file tail $path]`)"
            }
            {^cap_cmim$} {
                set path [file join $models capacitors_mod_mismatch.lib]
                set body [subckt $path $model]
                set text [::abers::slurp $path]
                if {![regexp {cap_carea_mm\s*=\s*'agauss\(1,\s*([0-9.eE+-]+),} $text -> relative]
                        || ![regexp {scale\s*=\s*'\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'} $body]} {
                    ::abers::fail "[file tail $path]: .subckt $model draws no cap_carea_mm over sqrt(l w)"
                }
                dict set facts $model "capacitance per area with a sigma of [format %g [expr {$relative * 100}]] % over\
the square root of W L in um2 (`[file tail $path]`)"
            }
            {^pnpMPA$} {
                set path [file join $models sg13g2_hbt_mod_mismatch.lib]
                set body [subckt $path $model]
                set plain [subckt [file join $models sg13g2_hbt_mod.lib] $model]
                set draws [regexp -all -inline -nocase -line {^.*\m(?:a?gauss|a?unif)\(.*$} $body]
                if {[llength $draws]} {
                    dict set facts $model "draws in `[file tail $path]`: [join [lmap draw $draws {string trim $draw}] {; }]"
                } else {
                    set same [expr {[string trim $body] eq [string trim $plain] ? ", the same text as in `sg13g2_hbt_mod.lib`" : ""}]
                    dict set facts $model "nothing: its .subckt in `[file tail $path]` holds no gauss or agauss draw$same,\
and the hbt corner sections of `cornerHBT.lib` set its sgp_mpa_* factors to fixed numbers"
                }
            }
            default {
                ::abers::fail "abers mc knows no mismatch model of '$model'"
            }
        }
    }
    return $facts
}

# Give the prose of a block that its document needs beyond the figures
# The POR's trip leans on the VEB of its pnpMPA, which the kit does not vary.
proc ::abers::mc::aftermath {block facts summaries kinds} {
    if {$block ne "por"} {
        return ""
    }
    if {![dict exists $facts pnpMPA] || ![string match nothing* [dict get $facts pnpMPA]]} {
        return ""
    }
    set fmt ::abers::units::fmt
    set text "## What the draw leaves out\n\n"
    append text "The kit has no mismatch model for `pnpMPA`, so every sample above holds the same VEB of the\
junction reference `xq`. The trip is that VEB plus the VSG of the trip PMOS (doc/por.md, Circuit), so the\
spread above holds the MOS, rhigh and MIM mismatch and leaves out the VEB spread of the PNP, which adds to\
the trip one for one. The hysteresis is the difference of two trips on the same VEB, so it is not moved by\
that spread to first order.\n\n"
    foreach kind $kinds {
        set near ""
        if {![dict exists $summaries $kind]} {
            append text "On the [dict get {sch schematic ext extracted} $kind] netlist no sample printed a trip, so the\
draw says nothing of the margin there.\n"
            continue
        }
        dict for {column stats} [dict get $summaries $kind] {
            if {[base $column] ne "trip_rise_v"} {
                continue
            }
            foreach {edge value} [list 0.9 [dict get $stats least] 1.1 [dict get $stats greatest]] {
                set gap [expr {abs($value - $edge)}]
                if {$near eq "" || $gap < [lindex $near 0]} {
                    set near [list $gap $column $value $edge [dict get $stats sigma]]
                }
            }
        }
        if {$near eq ""} {
            continue
        }
        lassign $near gap column value edge sigma
        set netlist [dict get {sch schematic ext extracted} $kind]
        append text "On the $netlist netlist the sample nearest the window is [$fmt $value] V ($column),\
[format %.1f [expr {$gap * 1e3}]] mV from $edge V: an unmodelled VEB error of that size, about\
[format %.3g [expr {$sigma > 0 ? $gap / $sigma : 0}]] times the modelled sigma of that figure, would put it\
outside.\n"
    }
    return $text\n
}

# Write the document of the draws of each netlist, with their histograms and mc.csv
proc ::abers::mc::doc {options} {
    variable netlists
    variable blocks
    set block [dict get $options block]
    set bench [dict get $options bench]
    set seed [dict get $options seed]
    set n [dict get $options n]
    set kinds [dict get $options kinds]
    lassign [place $options] rows corner
    set commit [dict get $options commit]
    if {$commit eq ""} {
        set commit [::abers::spice::commit]
    }
    if {![regexp {^[0-9a-f]{4,40}$} $commit]} {
        ::abers::fail "abers mc $block -doc: commit '$commit' is not a commit; a document names the commit of its draws, so draw on a clean tree or name one with -commit"
    }
    set target [file normalize [dict get $options doc]]
    set marker "<!-- generated by bin/abers mc "
    if {[file exists $target] && ![string match "$marker*" [lindex [split [::abers::slurp $target] \n] 0]]} {
        ::abers::fail "[::abers::relative $target] was not written by abers mc -doc (its first line says otherwise); abers writes only over its own documents"
    }
    set command "bin/abers mc $block -n $n -seed $seed -bench $bench -netlist [dict get $options netlist]\
-doc [::abers::relative $target] -commit $commit"
    if {[dict get $options config] ne [dict get $blocks $block config]} {
        set command "$command -config [dict get $options config]"
    }

    # Read each draw back from its run folder
    set dirs [dict create]
    set summaries [dict create]
    set reasons [dict create]
    set quoted [dict create]
    set counts [dict create]
    set order {}
    foreach kind $kinds {
        set name [folder $options $kind $corner $commit]
        set dir [::abers::build runs $name]
        if {![file isdirectory $dir]} {
            ::abers::fail "no run folder [::abers::relative $dir]; run bin/abers mc $block -n $n -seed $seed -bench $bench -netlist $kind on commit $commit first"
        }
        dict set dirs $kind $dir
        lassign [read_csv [file join $dir mc.csv] $seed] columns records
        if {[llength $records] != $n} {
            ::abers::fail "[::abers::relative [file join $dir mc.csv]]: [llength $records] samples, not $n"
        }
        set ran [lmap record $records {expr {[dict get $record status] eq "ran" ? $record : [continue]}}]
        dict set counts $kind [list [llength $ran] [expr {$n - [llength $ran]}]]
        if {![llength $ran]} {
            set first [lindex $records 0]
            set reason [list [dict get $first reason]]
            set post [file join $dir signoff spec $bench ${corner}_sample_[dict get $first label] post.log]
            if {[file isfile $post]} {
                foreach line [split [::abers::slurp $post] \n] {
                    if {[regexp -nocase {\mfail} $line]} {
                        lappend reason "post.log: [string trim $line]"
                    }
                }
            }
            dict set reasons $kind $reason
        }
        foreach column $columns {
            if {[row_of $rows [base $column]] eq ""} {
                continue
            }
            if {$column ni $order} {
                lappend order $column
            }
            set pairs [lmap record $ran {list [dict get $record index] [dict get $record cells $column]}]
            if {![llength $pairs]} {
                continue
            }
            dict set summaries $kind $column [stats $pairs]
            if {![file isfile [file join $dir hist_$column.png]]} {
                ::abers::fail "no histogram [::abers::relative [file join $dir hist_$column.png]]"
            }
        }
        set said [::abers::slurp [file join $dir signoff.out]]
        dict for {key row} $rows {
            set words [verdict $said $key]
            if {$kind eq "ext" && [string match "*on the schematic*" $words]} {
                ::abers::fail "[file tail $dir]: signoff judged row $key on the schematic, so the draw is no draw of the extracted netlist"
            }
            dict set quoted $key $kind $words
        }
    }
    # A draw may lack a column only where none of its samples ran
    foreach kind $kinds {
        foreach column $order {
            if {![dict exists $summaries $kind $column] && [lindex [dict get $counts $kind] 0]} {
                ::abers::fail "[::abers::relative [file join [dict get $dirs $kind] mc.csv]]: no column $column, which the other draw has"
            }
        }
    }
    if {![llength $order]} {
        ::abers::fail "no sample of [join [lmap kind $kinds {dict get $netlists $kind}] { or }] ran, so there is no figure to write"
    }
    set schematic [::abers::path cells $block.spice]
    set facts [kit_facts [dict get [::abers::spice::kit] models] [::abers::slurp $schematic]]

    # Copy mc.csv and the histograms beside the document
    set here [file dirname $target]
    set images [dict create]
    foreach kind $kinds {
        set stem $block-$bench-$kind-$corner-s${seed}n$n
        file mkdir [file join $here mc] [file join $here img]
        file copy -force [file join [dict get $dirs $kind] mc.csv] [file join $here mc $stem.csv]
        foreach column $order {
            if {![dict exists $summaries $kind $column]} {
                continue
            }
            set image [file join img mc-$stem-$column.png]
            file copy -force [file join [dict get $dirs $kind] hist_$column.png] [file join $here $image]
            dict set images $kind $column $image
        }
    }

    # Write the opening and the rows
    set fmt ::abers::units::fmt
    set heads [lmap kind $kinds {dict get $netlists $kind}]
    set text "<!-- generated by $command; edit tcl/abers/mc.tcl, not this file -->\n"
    append text "# [dict get $blocks $block title]\n\n"
    append text "The mismatch rows of `$block` hold every sample of a draw at $corner to its bound:\n\n"
    append text "| row | figure | bound | samples | what it is |\n|---|---|---|---|---|\n"
    dict for {key row} $rows {
        set bound [string map {">=" "at least" "<=" "at most" " and " ", "} [bounds $row]]
        append text "| `$key` | `[dict get $row figure]` | $bound [dict get $row unit] | [format %g [dict get $row samples]] |\
[expr {[dict exists $row about] ? [dict get $row about] : ""}] |\n"
    }
    append text "\n`signoff run` draws these samples on every CI run and judges the rows. `abers mc` draws\
samples through the same command and adds the spread of each figure, the samples at its ends and a\
histogram against the bound.\n"
    set prints [dict get $options prints]
    if {[llength $prints]} {
        append text "The bench `$bench` ([dict get $::abers::por::benches $bench about]) prints each figure\
once for each of [join $prints { and }], so each print has its own column here (`[lindex $order 0]`);\
signoff's rows judge every print.\n"
    }

    # Write how to run it
    append text "\n## Running it\n\n"
    append text "    bin/abers mc $block -n $n -seed $seed -bench $bench -netlist sch   # schematic\n"
    append text "    bin/abers mc $block -n $n -seed $seed -bench $bench -netlist ext   # extracted netlist\n"
    append text "    $command   # this document\n\n"
    append text "Each draw runs `signoff sim [dict get $options config] $bench --samples N --seed S --corner $corner`\
(with `--schematic` for `-netlist sch`) from the project's root, and checks signoff's `spec/values.csv`\
against every sample's logs, print by print. A draw on the extracted netlist also checks that signoff\
ran each sample on the layout, since signoff falls back to the schematic where a cell has no layout.\
`make mc` and `make mc-long` draw 30 and 300 samples of both netlists. The run folder and its files are\
those of `doc/mc-rect.md`, and this document is written from the run folders alone.\n"

    # Write the figures side by side
    append text "\n## Results\n\n"
    append text "Draws of $n samples with seed $seed on commit $commit, runs\
[join [lmap kind $kinds {string cat "`" [folder $options $kind $corner $commit] "`"}] { and }] (in `build/runs`).\
Sigma is the sample standard deviation (n - 1); a sample is named by its index and by signoff's label.\n\n"
    foreach column $order {
        set row [row_of $rows [base $column]]
        set unit [dict get $row unit]
        append text "### `$column` ($unit)\n\n"
        append text "| | [join $heads { | }] |\n|---[string repeat |--- [llength $kinds]]|\n"
        set lines [dict create]
        foreach kind $kinds {
            lassign [dict get $counts $kind] ran lost
            if {![dict exists $summaries $kind $column]} {
                foreach what [list "samples that ran (failed)" mean sigma "least, sample (label)" "greatest, sample (label)" \
                        "mean - 3 sigma" "mean + 3 sigma" "mean +- 3 sigma against [bounds $row]"] {
                    dict lappend lines $what [expr {$what eq "samples that ran (failed)" ? "$ran ($lost)" : "-"}]
                }
                continue
            }
            set stats [dict get $summaries $kind $column]
            lassign [three_sigma $stats $row] low high inside
            dict lappend lines "samples that ran (failed)" "$ran ($lost)"
            dict lappend lines mean [$fmt [dict get $stats mean]]
            dict lappend lines sigma [expr {[dict get $stats sigma] eq "" ? "-" : [$fmt [dict get $stats sigma]]}]
            foreach end {least greatest} {
                set at [dict get $stats ${end}_at]
                dict lappend lines "$end, sample (label)" "[$fmt [dict get $stats $end]], $at ([label $seed $at])"
            }
            dict lappend lines "mean - 3 sigma" [expr {$low eq "" ? "-" : [$fmt $low]}]
            dict lappend lines "mean + 3 sigma" [expr {$high eq "" ? "-" : [$fmt $high]}]
            dict lappend lines "mean +- 3 sigma against [bounds $row]" $inside
        }
        dict for {what cells} $lines {
            append text "| $what | [join $cells { | }] |\n"
        }
        append text "\n| [join $heads { | }] |\n|[string repeat ---| [llength $kinds]]\n|"
        foreach kind $kinds {
            if {[dict exists $images $kind $column]} {
                append text " !\[$column, [dict get $netlists $kind]\]([dict get $images $kind $column]) |"
            } else {
                append text " no sample ran |"
            }
        }
        append text "\n\n"
    }
    dict for {kind reason} $reasons {
        append text "No sample of the [dict get $netlists $kind] netlist ran. The first, sample 1 ([label $seed 1]), gave:\n\n"
        foreach line $reason {
            append text "    $line\n"
        }
        append text \n
    }
    append text "Signoff's verdicts, quoted:\n\n| row | [join $heads { | }] |\n|---[string repeat |--- [llength $kinds]]|\n"
    dict for {key said} $quoted {
        append text "| `$key` | [join [lmap kind $kinds {dict get $said $kind}] { | }] |\n"
    }
    append text "\nThe `mc.csv` of each draw is copied into\
[join [lmap kind $kinds {string cat "`" [::abers::relative [file join $here mc $block-$bench-$kind-$corner-s${seed}n$n.csv]] "`"}] { and }].\n"

    # Write what the kit varies
    append text "\n## What the kit varies\n\n"
    append text "signoff loads the `_mismatch` sections of the kit's corner files for a sample. Read from\
`\$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models`, each device model of `cells/$block.spice` varies:\n\n"
    append text "| model | varied |\n|---|---|\n"
    dict for {model fact} $facts {
        append text "| `$model` | $fact |\n"
    }
    append text \n
    append text [aftermath $block $facts $summaries $kinds]
    ::abers::spit $target [string trimright $text \n]\n
    puts "wrote [::abers::relative $target] from [join [lmap kind $kinds {file tail [dict get $dirs $kind]}] { and }]"
    return
}
