# spice.tcl: the kit check, run folders, ngspice runs and the figure parser.
#
# A run is a folder build/runs/<cell>-<bench>-<netlist>-<corner>-<index>-<commit>
# (architecture, section 3). It holds the deck (deck.sp), a run-time copy of
# the kit's .spiceinit (ngspice reads it from the working folder), stdout.log,
# stderr.log and rc (the exit code). Abers refuses to write into a folder that
# exists.
#
# <commit> is `git rev-parse --short HEAD`, with `-dirty` appended when a
# file differs from HEAD or is untracked and not ignored (the run then does
# not belong to the commit alone), or `nocommit` when the repository has no
# commit yet or is not a git work tree.
#
# ngspice runs in batch (-b) in the run folder with PDK=ihp-sg13g2 and one
# thread (OMP_NUM_THREADS=1 here, `set num_threads=1` in each deck's control
# block). Its analyses are bounded by its own iteration counts; `timeout`
# with wall_s is a last guard only. A run that exits non-zero, times out,
# prints an error line or misses a figure is an error, never a zero.

namespace eval ::abers::spice {
    variable kit ihp-sg13g2
    # Last guard on one ngspice run, in seconds (an operating point takes < 1 s).
    variable wall_s 600
    # Transistors whose fingers merge joins
    variable merged_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable chained_models {rhigh rppd rsil}
}

# kit: check the environment and return {pdk_root .. kit .. spiceinit .. models ..}.
proc ::abers::spice::kit {} {
    global env
    variable kit
    if {![info exists env(PDK)] || $env(PDK) eq ""} {
        ::abers::fail "PDK is not set; abers needs PDK=$kit"
    }
    if {$env(PDK) ne $kit} {
        ::abers::fail "PDK is '$env(PDK)'; abers needs PDK=$kit"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        ::abers::fail "PDK_ROOT is not set; abers needs the folder that holds $kit"
    }
    set root $env(PDK_ROOT)
    if {![file isdirectory $root]} {
        ::abers::fail "PDK_ROOT '$root' is not a folder"
    }
    set dir [file join $root $kit]
    if {![file isdirectory $dir]} {
        ::abers::fail "no kit folder $dir (PDK_ROOT is '$root')"
    }
    set spiceinit [file join $dir libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        ::abers::fail "no .spiceinit at $spiceinit"
    }
    set models [file join $dir libs.tech ngspice models]
    if {![file isdirectory $models]} {
        ::abers::fail "no ngspice models folder at $models"
    }
    if {[auto_execok ngspice] eq ""} {
        ::abers::fail "ngspice is not on PATH"
    }
    if {[auto_execok timeout] eq ""} {
        ::abers::fail "timeout (coreutils) is not on PATH"
    }
    return [dict create pdk_root $root kit $kit spiceinit $spiceinit models $models]
}

# commit: the run folder's commit part (see the header).
proc ::abers::spice::commit {} {
    set root [::abers::path]
    if {[auto_execok git] eq ""} {
        ::abers::fail "git is not on PATH (abers names runs by commit)"
    }
    if {[catch {exec git -C $root rev-parse --is-inside-work-tree 2>@1} out]} {
        if {[string match "*not a git repository*" $out]} {
            return nocommit
        }
        ::abers::fail "git rev-parse in $root: [string map {\n { }} $out]"
    }
    # --verify --quiet: exit 1 and no output when HEAD has no commit yet.
    if {[catch {exec git -C $root rev-parse --verify --quiet --short HEAD} out opts]} {
        set code [lindex [dict get $opts -errorcode] end]
        if {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" && $code == 1} {
            return nocommit
        }
        ::abers::fail "git rev-parse HEAD in $root: [string map {\n { }} $out]"
    }
    set commit [string trim $out]
    set changed [exec git -C $root status --porcelain --untracked-files=normal]
    if {[string trim $changed] ne ""} {
        append commit -dirty
    }
    return $commit
}

# run_name: the folder name of one run; each part is checked.
proc ::abers::spice::run_name {cell bench netlist corner index commit} {
    foreach {what value} [list cell $cell bench $bench] {
        if {![regexp {^[a-z][a-z0-9_]*$} $value]} {
            ::abers::fail "run $what '$value' is not a name (a-z, 0-9, _)"
        }
    }
    if {$netlist ni {sch ext}} {
        ::abers::fail "run netlist '$netlist' is neither sch nor ext"
    }
    if {![::abers::corners::known $corner]} {
        ::abers::corners::get $corner
    }
    if {![regexp {^([0-9]+|s[0-9]+n[0-9]+)$} $index]} {
        ::abers::fail "run index '$index' is neither a whole number nor a draw sNNnMM"
    }
    if {![regexp {^(nocommit|[0-9a-f]{4,40}(-dirty)?)$} $commit]} {
        ::abers::fail "run commit '$commit' is not a short hash or nocommit"
    }
    return "$cell-$bench-$netlist-$corner-$index-$commit"
}

# fresh: refuse a run folder that exists.
proc ::abers::spice::fresh {dir} {
    if {[file exists $dir]} {
        ::abers::fail "run folder $dir exists; abers does not write into it (remove it, or commit for a new name)"
    }
    return $dir
}

# prepare: make a new run folder with the deck and the kit's .spiceinit.
proc ::abers::spice::prepare {dir deck kit} {
    fresh $dir
    file mkdir [file dirname $dir]
    file mkdir $dir
    file copy [dict get $kit spiceinit] [file join $dir .spiceinit]
    set fd [open [file join $dir deck.sp] w]
    fconfigure $fd -translation lf
    puts -nonewline $fd $deck
    close $fd
    return $dir
}

# Run the decks of the prepared folders through the pool
# Every run must end with exit code 0 and no error line. wall is the bench's
# own guard in seconds, where it has one. Returns nothing.
proc ::abers::spice::run {dirs kit {wall ""}} {
    dict for {dir reason} [run_each $dirs $kit $wall] {
        if {$reason ne ""} {
            ::abers::fail $reason
        }
    }
    return
}

# Run the decks and return a dict dir -> "" for a clean run, else the reason
proc ::abers::spice::run_each {dirs kit {wall ""}} {
    variable wall_s
    if {$wall eq ""} {
        set wall $wall_s
    }
    set argv [list timeout --kill-after=10 $wall \
        env PDK=[dict get $kit kit] OMP_NUM_THREADS=1 ngspice -b deck.sp]
    set jobs [lmap dir $dirs {list $dir $argv}]
    set codes [::abers::pool::run $jobs [expr {$wall + 30}]]
    set outcome [dict create]
    foreach dir $dirs code $codes {
        dict set outcome $dir [check $dir $code $wall]
    }
    return $outcome
}

# Give the reason a finished run failed, or ""
proc ::abers::spice::check {dir code wall} {
    if {$code == 124 || $code == 137} {
        return "ngspice in $dir hit the $wall s wall guard (exit $code)"
    }
    if {$code != 0} {
        return "ngspice in $dir exited $code (see stderr.log there)"
    }
    foreach log {stdout.log stderr.log} {
        set bad [errors [::abers::slurp [file join $dir $log]]]
        if {$bad ne ""} {
            return "ngspice in $dir, $log: $bad"
        }
    }
    return ""
}

# errors: the first error line of ngspice output, or "".
proc ::abers::spice::errors {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]
            || [regexp -nocase {simulation\(s\) aborted|no convergence|timestep too small} $line]} {
            return [string trim $line]
        }
    }
    return ""
}


# Read the figures of a deck's output into a dict name -> double
# A name printed twice is an error, and every name in `expected` must be there.
proc ::abers::spice::figures {text expected {source output}} {
    set found [dict create]
    foreach {name value n} [lines $text $source] {
        if {[dict exists $found $name]} {
            ::abers::fail "$source line $n: figure $name printed twice"
        }
        dict set found $name $value
    }
    foreach name $expected {
        if {![dict exists $found $name]} {
            ::abers::fail "$source: figure $name missing"
        }
    }
    return $found
}

# Parse the `name = number` lines of a deck's output, strictly
# Returns a flat list of name, value and line number, in the order printed.
# A line that starts `identifier =` is a figure, and its value must be one
# plain number; when meas prints it, the point may follow (`at= 0.995`).
proc ::abers::spice::lines {text source} {
    set re $::abers::units::number_re
    set found {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $line -> name rest]} {
            continue
        }
        set value [string trim $rest]
        regexp {^(\S+)\s+(at|with)=\s*\S+$} $value -> value
        if {![regexp $re $value]} {
            ::abers::fail "$source line $n: figure $name does not parse: '[string trim $line]'"
        }
        lappend found $name [expr {double($value)}] $n
    }
    return $found
}

# read_run: the figures of a finished run folder.
proc ::abers::spice::read_run {dir expected} {
    set text [::abers::slurp [file join $dir stdout.log]]
    return [figures $text $expected "[file tail $dir]/stdout.log"]
}

# Read a file that wrdata wrote with wr_singlescale and wr_vecnames
# Returns a dict file (relative path), names (the header) and rows of doubles.
# Every row must hold a number under each name, and time must rise.
proc ::abers::spice::wrdata {path} {
    set source [::abers::relative $path]
    if {![file isfile $path] || ![file readable $path]} {
        ::abers::fail "no file $source"
    }
    set lines [split [string trim [::abers::slurp $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        ::abers::fail "$source line 1: header does not start with time"
    }

    # Read the rows
    set rows {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            ::abers::fail "$source line $n: [llength $values] columns, not [llength $names]"
        }
        foreach value $values {
            if {![regexp $::abers::units::number_re $value]} {
                ::abers::fail "$source line $n: '$value' is not a number"
            }
        }
        set values [lmap value $values {expr {double($value)}}]
        if {[llength $rows] && [lindex $values 0] <= [lindex $rows end 0]} {
            ::abers::fail "$source line $n: time [lindex $values 0] does not rise"
        }
        lappend rows $values
    }
    if {[llength $rows] < 2} {
        ::abers::fail "$source: fewer than two rows"
    }
    return [dict create file $source names $names rows $rows]
}

# Join resistor bodies drawn in series into one resistor
# Two bodies of one model, width and body net that share a node which no
# other device and no port touches become one body of the summed length, as
# LVS merges them. The wiring capacitors on the removed node move to the
# first body's other end; one that would join that end to itself is
# dropped. The dropped contact resistance of the inner ends is about 160
# Ohm each for a 0.5 um rhigh.
proc ::abers::spice::chain {text source} {
    variable chained_models
    set lines [split [string trimright $text \n] \n]

    # find the ports, the resistors and every device's nodes
    set ports {}
    set resistors [dict create]
    set touches [dict create]
    set n 0
    foreach line $lines {
        incr n
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt} [lindex $words 0]]} {
            set ports [lrange $words 2 end]
            continue
        }
        if {![regexp -nocase {^X} [lindex $words 0]]} continue
        set nodes [lsearch -all -inline -not -regexp [lrange $words 1 end] {=}]
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        foreach node $nodes {dict incr touches $node}
        if {$model in $chained_models} {
            if {[llength $nodes] != 3} {
                ::abers::fail "$source line $n: $model [lindex $words 0] has [llength $nodes] nodes, not 3"
            }
            set params [dict create]
            foreach word [lsearch -all -inline -regexp [lrange $words 1 end] {=}] {
                if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} {
                    ::abers::fail "$source line $n: '$word' is not key=value"
                }
                dict set params $key $value
            }
            foreach key {w l} {
                if {![dict exists $params $key]} {
                    ::abers::fail "$source line $n: [lindex $words 0] has no $key"
                }
                dict set params $key [::abers::units::parse [dict get $params $key] "[lindex $words 0] $key"]
            }
            dict set resistors [expr {$n - 1}] [dict create name [lindex $words 0] nodes $nodes model $model params $params]
        }
    }

    # merge pairs until none is left
    set moved [dict create]
    while 1 {
        set found 0
        dict for {i first} $resistors {
            lassign [dict get $first nodes] a b body
            dict for {j second} $resistors {
                if {$j == $i} continue
                lassign [dict get $second nodes] c d other
                if {$other ne $body || [dict get $second model] ne [dict get $first model]} continue
                if {abs([dict get $first params w] - [dict get $second params w]) > 1e-12} continue
                foreach {inner keep} [list $b $a $a $b] {
                    if {$inner ni [list $c $d] || $inner in $ports || $inner eq $body} continue
                    if {[dict get $touches $inner] != 2} continue
                    set far [expr {$inner eq $c ? $d : $c}]
                    if {$far eq $inner || $keep eq $inner} continue
                    dict set first nodes [list $keep $far $body]
                    dict set first params l [expr {[dict get $first params l] + [dict get $second params l]}]
                    dict set resistors $i $first
                    dict unset resistors $j
                    dict set moved $inner $keep
                    set found 1
                    break
                }
                if {$found} break
            }
            if {$found} break
        }
        if {!$found} break
    }

    # follow a removed node to the node that took it
    set resolve {{node moved} {
        while {[dict exists $moved $node]} {set node [dict get $moved $node]}
        return $node
    }}

    # write the netlist back
    set out {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^X} [lindex $words 0]]} {
            set nodes [lsearch -all -inline -not -regexp [lrange $words 1 end] {=}]
            if {[lindex $nodes end] in $chained_models} {
                if {![dict exists $resistors $index]} {
                    incr index
                    continue
                }
                set r [dict get $resistors $index]
                set rest [lsearch -all -inline -regexp [lrange $words 1 end] {=}]
                set rest [lsearch -all -inline -not -regexp $rest {^[wl]=}]
                lappend out [string trim [format "%s %s %s w=%.6gu l=%.6gu %s" [dict get $r name] \
                    [join [dict get $r nodes]] [dict get $r model] \
                    [expr {[dict get $r params w] * 1e6}] [expr {[dict get $r params l] * 1e6}] [join $rest]]]
                incr index
                continue
            }
        } elseif {[regexp -nocase {^C} [lindex $words 0]] && [llength $words] >= 4} {
            set p [apply $resolve [lindex $words 1] $moved]
            set q [apply $resolve [lindex $words 2] $moved]
            if {$p eq $q} {
                incr index
                continue
            }
            lappend out [join [list [lindex $words 0] $p $q {*}[lrange $words 3 end]]]
            incr index
            continue
        }
        lappend out $line
        incr index
    }
    return [join $out \n]\n
}

# merge: join the fingers of each transistor in a netlist that Magic extracted.
# Fingers with the same gate, body, model, width and length whose drain and
# source are the same pair of nets become one device with m = their count and
# the mean junction area and perimeter on each side. Junction charge and
# current are linear in area and perimeter, so the device equals its fingers;
# one device of ng fingers would not, because the model then shares the
# diffusions and gives about a fifth less drain capacitance. Under mismatch
# the merged device draws one sample of w and l for its m fingers, as the
# schematic's device does, where the fingers draw one each.
proc ::abers::spice::merge {text source} {
    variable merged_models
    set groups [dict create]
    set order {}
    set out {}
    set n 0
    foreach line [split [string trimright $text \n] \n] {
        incr n
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^X} [lindex $words 0]] || [lindex $words 5] ni $merged_models} {
            if {[regexp -nocase {^\.ends} $line]} {
                set tail $line
                continue
            }
            if {[info exists tail]} {
                ::abers::fail "$source line $n: a line after .ends"
            }
            lappend out $line
            continue
        }
        lassign $words name d g s b model
        set params [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} {
                ::abers::fail "$source line $n: '$word' is not key=value"
            }
            dict set params $key $value
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $params $key]} {
                ::abers::fail "$source line $n: $name has no $key"
            }
            dict set params $key [::abers::units::parse [dict get $params $key] "$name $key"]
        }
        if {[dict exists $params ng] || [dict exists $params m]} {
            ::abers::fail "$source line $n: $name already has ng or m"
        }

        # Group by gate, body, model, length, the other keys and the pair of nets
        set rest [dict remove $params w l ad as pd ps]
        set pair [lsort [list $d $s]]
        set key [list $g $b $model [dict get $params l] $rest $pair [dict get $params w]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create d $d s $s ad 0.0 as 0.0 pd 0.0 ps 0.0 m 0]
        }
        set group [dict get $groups $key]
        set same [expr {$d eq [dict get $group d]}]
        dict incr group m
        foreach {mine theirs} {ad as as ad pd ps ps pd} {
            set to [expr {$same ? $mine : $theirs}]
            dict set group $to [expr {[dict get $group $to] + [dict get $params $mine]}]
        }
        dict set groups $key $group
    }
    if {![info exists tail]} {
        ::abers::fail "$source: no .ends"
    }

    # Write one device a group, in the order of first appearance
    set index 0
    foreach key $order {
        lassign $key g b model l rest pair w
        set group [dict get $groups $key]
        set m [dict get $group m]
        set line [format "XM%d %s %s %s %s %s w=%.6gu l=%.6gu m=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu" \
            $index [dict get $group d] $g [dict get $group s] $b $model \
            [expr {$w * 1e6}] [expr {$l * 1e6}] $m \
            [expr {[dict get $group ad] * 1e12 / $m}] [expr {[dict get $group as] * 1e12 / $m}] \
            [expr {[dict get $group pd] * 1e6 / $m}] [expr {[dict get $group ps] * 1e6 / $m}]]
        dict for {k v} $rest {
            append line " $k=$v"
        }
        lappend out $line
        incr index
    }
    lappend out $tail
    return [join $out \n]\n
}
