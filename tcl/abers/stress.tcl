# stress.tcl: the stress twin

namespace eval ::abers::stress {
    variable mos_re {^sg13_(lv|hv)_(nmos|pmos)$}
    # Kit devices whose X lines are left out
    variable passive {cap_cmim}
    variable pairs {d-g d-s d-b g-s g-b s-b}
    variable forward_pairs {s-b d-b}
    variable terminal {d 0 g 1 s 2 b 3}
}

# Split netlist text into cards of lower-case words
# Each card is {line words}, with the line where the card starts.
proc ::abers::stress::cards {text source} {
    set cards {}
    set n 0
    foreach line [split [string tolower $text] \n] {
        incr n
        regsub {\s\$.*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {\**} [lindex $words 0]]} {
            continue
        }
        if {[string match {+*} [lindex $words 0]]} {
            if {![llength $cards]} {
                ::abers::fail "$source line $n: a continuation line before any card"
            }
            set words [lreplace $words 0 0 {*}[string range [lindex $words 0] 1 end]]
            lset cards end 1 [concat [lindex $cards end 1] $words]
            continue
        }
        lappend cards [list $n $words]
    }
    return $cards
}

# Collect the subckt definitions of every text
# Returns a dict name -> {ports .. cards ..}, each card {where words}.
proc ::abers::stress::subckts {texts sources} {
    set defs [dict create]
    foreach text $texts source $sources {
        unset -nocomplain name
        foreach card [cards $text $source] {
            lassign $card n words
            set where "$source line $n"
            set head [lindex $words 0]
            if {$head eq ".subckt"} {
                if {[info exists name]} {
                    ::abers::fail "$where: .subckt inside .subckt $name"
                }
                set name [lindex $words 1]
                if {$name eq ""} {
                    ::abers::fail "$where: .subckt without a name"
                }
                if {[dict exists $defs $name]} {
                    ::abers::fail "$where: .subckt $name defined twice"
                }
                set ports [lsearch -all -inline -not -regexp [lrange $words 2 end] {=|^params:$}]
                set body {}
                continue
            }
            if {$head eq ".ends"} {
                if {![info exists name]} {
                    ::abers::fail "$where: .ends without .subckt"
                }
                dict set defs $name [dict create ports $ports cards $body]
                unset name
                continue
            }
            if {[info exists name]} {
                lappend body [list $where $words]
            }
        }
        if {[info exists name]} {
            ::abers::fail "$source: .subckt $name has no .ends"
        }
    }
    return $defs
}

# List the MOS of a block, flattened to the nets of its top subckt
# Each device is {path model d g s b}. A net inside a sub-instance that is no
# port takes the instance path as a prefix (xs1.foo), and node 0 stays 0.
proc ::abers::stress::devices {texts top {sources {}}} {
    if {![llength $sources]} {
        set k 0
        set sources [lmap text $texts {string cat "netlist " [incr k]}]
    }
    if {[llength $sources] != [llength $texts]} {
        ::abers::fail "stress: [llength $texts] netlists but [llength $sources] names"
    }
    set top [string tolower $top]
    set defs [subckts $texts $sources]
    if {![dict exists $defs $top]} {
        ::abers::fail "no .subckt $top in [join $sources {, }]"
    }
    set ports [dict get $defs $top ports]
    set devices [flatten $defs $top $ports "" {}]
    if {![llength $devices]} {
        ::abers::fail "no MOS under .subckt $top in [join $sources {, }]"
    }
    return $devices
}

# Walk one subckt with its ports bound to the caller's nets
proc ::abers::stress::flatten {defs name nets prefix stack} {
    variable mos_re
    variable passive
    if {$name in $stack} {
        ::abers::fail ".subckt $name calls itself through [join $stack { -> }]"
    }
    lappend stack $name
    set bound [dict create 0 0]
    foreach port [dict get $defs $name ports] net $nets {
        dict set bound $port $net
    }

    set devices {}
    foreach card [dict get $defs $name cards] {
        lassign $card where words
        set instance [lindex $words 0]
        if {[string index $instance 0] eq "m"} {
            ::abers::fail "$where: $instance is an M card; the twin reads MOS only as X instances"
        }
        if {[string index $instance 0] ne "x"} {
            continue
        }

        # Split nodes and cell, dropping name=value
        set words [lsearch -all -inline -not -regexp [lrange $words 1 end] {=|^params:$}]
        set cell [lindex $words end]
        set nodes [lmap node [lrange $words 0 end-1] {
            expr {[dict exists $bound $node] ? [dict get $bound $node] : "$prefix$node"}
        }]
        set path $prefix$instance

        if {[regexp $mos_re $cell]} {
            if {[llength $nodes] != 4} {
                ::abers::fail "$where: $instance has [llength $nodes] nets, not four (d g s b)"
            }
            lappend devices [list $path $cell {*}$nodes]
        } elseif {$cell in $passive} {
            continue
        } elseif {[dict exists $defs $cell]} {
            set count [llength [dict get $defs $cell ports]]
            if {[llength $nodes] != $count} {
                ::abers::fail "$where: $instance gives [llength $nodes] nets to $cell, which has $count ports"
            }
            lappend devices {*}[flatten $defs $cell $nodes $path. $stack]
        } else {
            ::abers::fail "$where: $instance calls '$cell', which is neither a .subckt nor a known kit device"
        }
    }
    return $devices
}

# Read the node voltages that wrdata wrote for one point
# Returns a dict file (relative), nets (column 1 onward) and rows of doubles.
proc ::abers::stress::wave {path} {
    set wave [::abers::spice::wrdata $path]
    set source [dict get $wave file]

    # Check the header
    set names [dict get $wave names]
    if {[llength $names] < 2} {
        ::abers::fail "$source line 1: header has no node column"
    }
    set nets {}
    foreach name [lrange $names 1 end] {
        if {![regexp {^nd_(.+)$} $name -> net]} {
            ::abers::fail "$source line 1: column '$name' is not nd_<net>"
        }
        set net [string tolower $net]
        if {$net in $nets} {
            ::abers::fail "$source line 1: column '$name' twice"
        }
        lappend nets $net
    }
    return [dict create file $source nets $nets rows [dict get $wave rows]]
}

# Find the row column of every terminal of a device
# Ground (vss, 0) points at a 0.0 that leader appends to every row.
proc ::abers::stress::columns {device wave} {
    set nets [dict get $wave nets]
    set ground [expr {[llength $nets] + 1}]
    set path [lindex $device 0]
    lmap net [lrange $device 2 5] {
        if {$net in {vss 0}} {
            set ground
        } else {
            set i [lsearch -exact $nets $net]
            if {$i < 0} {
                ::abers::fail "[dict get $wave file]: net $net of $path has no column nd_$net"
            }
            expr {$i + 1}
        }
    }
}

# Take the largest of each pair over the rows, device by device
# A strictly larger value takes the lead, so a tie keeps the first device and
# pair. Returns {value device pair}.
proc ::abers::stress::leader {devices wave pairs signed} {
    variable terminal
    set rows [lmap row [dict get $wave rows] {linsert $row end 0.0}]
    set lead {}
    foreach device $devices {
        set index [columns $device $wave]
        foreach pair $pairs {
            lassign [split $pair -] first second
            set a [lindex $index [dict get $terminal $first]]
            set b [lindex $index [dict get $terminal $second]]
            set top {}
            foreach row $rows {
                set v [expr {[lindex $row $a] - [lindex $row $b]}]
                if {!$signed} {
                    set v [expr {abs($v)}]
                }
                if {$top eq "" || $v > $top} {
                    set top $v
                }
            }
            if {![llength $lead] || $top > [lindex $lead 0]} {
                set lead [list $top [lindex $device 0] $pair]
            }
        }
    }
    return $lead
}

# Find the largest |V(a) - V(b)| over the six terminal pairs of every device
proc ::abers::stress::largest {devices wave} {
    variable pairs
    if {![llength $devices]} {
        ::abers::fail "[dict get $wave file]: no device to check"
    }
    return [leader $devices $wave $pairs 0]
}

# Find the largest forward bias of a PMOS junction to its well
proc ::abers::stress::forward {devices wave} {
    variable forward_pairs
    set pmos [lsearch -all -inline -regexp -index 1 $devices {_pmos$}]
    if {![llength $pmos]} {
        ::abers::fail "[dict get $wave file]: no PMOS among the devices"
    }
    return [leader $pmos $wave $forward_pairs 1]
}

# Take both figures over every stress_pt* file of a run folder
# Files go in point order, so a tie keeps the earlier point.
proc ::abers::stress::twin {dir texts top {sources {}}} {
    set devices [devices $texts $top $sources]
    set files [lsort -dictionary [glob -nocomplain -type f -directory $dir stress_pt*]]
    if {![llength $files]} {
        ::abers::fail "no stress_pt* file in [::abers::relative $dir]"
    }

    set result [dict create pair {} pair_at {} fwd {} fwd_at {} files [llength $files]]
    foreach file $files {
        set wave [wave $file]
        foreach {key figure} [list pair [largest $devices $wave] fwd [forward $devices $wave]] {
            lassign $figure value device pair
            if {[dict get $result $key] eq "" || $value > [dict get $result $key]} {
                dict set result $key $value
                dict set result ${key}_at [list $device $pair [file tail $file]]
            }
        }
    }
    return $result
}
