# symbol.tcl: xschem symbols of the blocks

namespace eval ::abers::symbol {
    variable header {xschem version=3.4.7 file_version=1.2}

    # Commands other than abers views CELL that write a block's symbol
    variable commands {
        rect_sb {abers views rect -bias sb}
    }

    # Pin pitch and body half width, in xschem units
    variable pitch 40
    variable half_width 60
    variable stub 20
}

# Join the continuation lines of a SPICE file into whole lines
proc ::abers::symbol::lines {text} {
    set out {}
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {[string index [string trimleft $line] 0] eq "+" && [llength $out]} {
            lset out end "[lindex $out end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# Read the body of .subckt CELL from a netlist file: {ports ... body ...}
proc ::abers::symbol::subckt {cell netlist} {
    set text [::abers::slurp $netlist]
    set ports {}
    set body {}
    set found 0
    set open 0
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            if {$found} {
                ::abers::fail "$netlist: .subckt $cell defined twice"
            }
            set found 1
            set open 1
            set ports [lrange $words 2 end]
            continue
        }
        if {$open && $first eq ".ends"} {
            set open 0
            continue
        }
        if {$open} {
            lappend body $line
        }
    }
    if {!$found} {
        ::abers::fail "$netlist: no .subckt $cell line"
    }
    if {$open} {
        ::abers::fail "$netlist: .subckt $cell has no .ends"
    }

    # Refuse ports that xschem or ngspice would read otherwise
    if {![llength $ports]} {
        ::abers::fail "$netlist: .subckt $cell has no ports"
    }
    set seen {}
    foreach port $ports {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $port]} {
            ::abers::fail "$netlist: .subckt $cell: garbled port '$port'"
        }
        if {[string toupper $port] in $seen} {
            ::abers::fail "$netlist: .subckt $cell: port $port listed twice"
        }
        lappend seen [string toupper $port]
    }
    return [dict create ports $ports body $body]
}

# Read the ports of .subckt CELL
proc ::abers::symbol::ports {cell netlist} {
    return [dict get [subckt $cell $netlist] ports]
}

# List the subcircuits that the instance lines of a body call
proc ::abers::symbol::calls {body} {
    set names {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set name {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                set name $word
            }
        }
        if {$name ne "" && $name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# List the netlist files of a cell and of its subcells, the cell's own first
# Each subcircuit that the cell calls must have its own file beside the cell's.
# Below that level a call with no file beside it is a device of the kit.
proc ::abers::symbol::includes {cell netlist} {
    set folder [file dirname [file normalize $netlist]]
    set files [list [file normalize $netlist]]
    set queue [list [list $cell [file normalize $netlist] 0]]
    while {[llength $queue]} {
        set queue [lassign $queue item]
        lassign $item name path depth
        foreach call [calls [dict get [subckt $name $path] body]] {
            set file [definition $call $folder $files]
            if {$file eq ""} {
                if {$depth == 0} {
                    ::abers::fail "$netlist: $cell calls $call, and there is no [file join $folder $call.spice]\
or other file there that defines it"
                }
                continue
            }
            if {$file ni $files} {
                lappend files $file
                lappend queue [list $call $file [expr {$depth + 1}]]
            }
        }
    }
    return $files
}

# Find the file that defines a subcircuit: its own file, else one already
# included, else any netlist of the folder; "" when none does
# A variant cell (a planted fault's stage, say) is defined beside another.
proc ::abers::symbol::definition {call folder files} {
    set own [file join $folder $call.spice]
    if {[file exists $own]} {
        return [file normalize $own]
    }
    foreach file [concat $files [lsort [glob -nocomplain -directory $folder *.spice]]] {
        if {[regexp -nocase -line "^\\.subckt\\s+[string map {. \\.} $call]\\M" [::abers::slurp $file]]} {
            return [file normalize $file]
        }
    }
    return ""
}

# Give the path of a file relative to a folder
proc ::abers::symbol::relative {file folder} {
    set to [file split [file normalize $file]]
    set from [file split [file normalize $folder]]
    set common 0
    while {$common < [llength $from] && $common < [llength $to]
           && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    return [join [concat $parts [lrange $to $common end]] /]
}

# Place the pins: RF inputs on the left, the rest on the right
proc ::abers::symbol::pins {ports} {
    variable pitch
    variable half_width
    variable stub
    set left {}
    set right {}
    foreach port $ports {
        if {[string match -nocase rf* $port]} {
            lappend left $port
        } else {
            lappend right $port
        }
    }
    set places {}
    foreach side {left right} sign {-1 1} {
        set names [set $side]
        set count [llength $names]
        set i 0
        foreach port $names {
            set y [expr {$pitch * $i - $pitch / 2 * ($count - 1)}]
            dict set places $port [list [expr {$sign * ($half_width + $stub)}] $y $sign]
            incr i
        }
    }
    set rows [expr {max([llength $left], [llength $right])}]
    set half_height [expr {max($pitch / 2 * $rows, 40)}]
    return [list $places $half_height]
}

# Write the symbol of a cell from its netlist; returns the path
proc ::abers::symbol::write {cell netlist out_dir} {
    variable header
    variable commands
    variable half_width
    set ports [ports $cell $netlist]
    set files [includes $cell $netlist]
    set command "abers views $cell"
    if {[dict exists $commands $cell]} {
        set command [dict get $commands $cell]
    }

    # Include the cell and its subcells from the schematic's folder
    # xschem evaluates tcleval() when it netlists, so the paths follow the
    # checkout. They are relative to the folder of the schematic that places
    # the symbol, which is taken to be the symbol's own.
    set include {}
    foreach file $files {
        lappend include ".include \[file normalize \[xschem get current_dirname\]/[relative $file $out_dir]\]"
    }

    # Header and attributes
    # xschem keeps the comment lines of the v block when it saves the file.
    set text {}
    lappend text "v {$header" "* generated by: $command" "}" "G {}"
    lappend text "K {type=subcircuit" "format=\"@name @pinlist @symname\"" "template=\"name=x1\""
    lappend text "spice_sym_def=\"tcleval([join $include \n]\n)\"" "}"
    lappend text "V {}" "S {}" "E {}"

    # Stubs, pins in the order of the ports, body and labels
    # They follow the order in which xschem saves a symbol, so that a symbol
    # saved from xschem unchanged keeps its bytes.
    lassign [pins $ports] places half_height
    foreach port $ports {
        lassign [dict get $places $port] x y sign
        set edge [expr {$sign * $half_width}]
        lappend text "L 4 [expr {min($edge, $x)}] $y [expr {max($edge, $x)}] $y {}"
    }
    foreach port $ports {
        lassign [dict get $places $port] x y sign
        set direction inout
        if {$sign < 0} {
            set direction in
        }
        lappend text "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=$direction}"
    }
    set w $half_width
    set h $half_height
    lappend text "P 4 5 -$w -$h $w -$h $w $h -$w $h -$w -$h {}"
    foreach port $ports {
        lassign [dict get $places $port] x y sign
        set label_x [expr {$sign * ($half_width - 5)}]
        set flip [expr {$sign > 0}]
        lappend text "T {$port} $label_x [expr {$y - 6}] 0 $flip 0.2 0.2 {}"
    }
    lappend text "T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}"
    lappend text "T {@name} 0 [expr {-$h - 20}] 0 0 0.2 0.2 {hcenter=true}"
    return [::abers::spit [file join $out_dir $cell.sym] "[join $text \n]\n"]
}

# Netlist a schematic with xschem in batch; returns the netlist's path
# xschem writes its settings under HOME, so HOME points at a folder of the run.
proc ::abers::symbol::netlist {schematic out_dir} {
    global env
    if {![file readable $schematic]} {
        ::abers::fail "no schematic $schematic"
    }
    set program {}
    foreach folder [split [expr {[info exists env(PATH)] ? $env(PATH) : ""}] :] {
        set candidate [file join $folder xschem]
        if {$folder ne "" && [file executable $candidate] && ![file isdirectory $candidate]} {
            set program $candidate
            break
        }
    }
    if {$program eq ""} {
        ::abers::fail "no xschem on PATH, so $schematic is not netlisted"
    }
    set home [file join $out_dir home]
    file mkdir $out_dir $home
    set result [file join $out_dir [file rootname [file tail $schematic]].spice]
    file delete $result
    set log [file join $out_dir xschem.log]
    set command [list env HOME=$home $program -n -s -q --no_x -o $out_dir $schematic]
    if {[catch {exec {*}$command </dev/null >$log 2>@1} message]} {
        ::abers::fail "xschem failed on $schematic: $message (log $log)"
    }
    if {![file exists $result]} {
        ::abers::fail "xschem wrote no $result (log $log)"
    }
    return $result
}

# Check the instances of a cell in an xschem netlist against its .subckt
# The testbench names each net at the symbol after the pin that it meets, so
# the nets of an instance line must read as the ports in their order.
proc ::abers::symbol::check_netlist {netlist_file spice_file cell} {
    set text [::abers::slurp $netlist_file]
    set ports [ports $cell $spice_file]
    set files [includes $cell $spice_file]
    set lines [lines $text]

    # Refuse symbols that xschem could not find
    foreach line $lines {
        if {[string match "*IS MISSING*" $line]} {
            ::abers::fail "$netlist_file: xschem lost a symbol: [string trim $line]"
        }
    }

    # Find the includes and any subcircuit that xschem wrote itself
    set included {}
    set instances {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".include" || $first eq ".inc"} {
            if {[llength $words] != 2} {
                ::abers::fail "$netlist_file: garbled include '$line'"
            }
            lappend included [file normalize [string trim [lindex $words 1] {"'}]]
        } elseif {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            ::abers::fail "$netlist_file: xschem wrote a .subckt $cell of its own in place of $spice_file"
        } elseif {[string match x* $first]} {
            set nets {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] < 0} {
                    lappend nets $word
                }
            }
            if {[string equal -nocase [lindex $nets end] $cell]} {
                lappend instances [lindex $words 0] [lrange $nets 0 end-1]
            }
        }
    }
    foreach file $files {
        if {$file ni $included} {
            ::abers::fail "$netlist_file: no .include of $file"
        }
    }

    # Match each instance's nets with the ports
    if {![llength $instances]} {
        ::abers::fail "$netlist_file: no instance of $cell"
    }
    foreach {name nets} $instances {
        if {[llength $nets] != [llength $ports]} {
            ::abers::fail "$netlist_file: $name has [llength $nets] nets ([join $nets]), .subckt $cell has [llength $ports] ports ([join $ports])"
        }
        foreach net $nets port $ports {
            if {![string equal -nocase $net $port]} {
                ::abers::fail "$netlist_file: $name reads [join $nets] against the ports [join $ports] of .subckt $cell in $spice_file"
            }
        }
    }
    set names [dict keys $instances]
    set tails [lmap file $files {file tail $file}]
    return "[join $names {, }]: nets [join $ports] in the order of .subckt $cell; includes [join $tails {, }]"
}
