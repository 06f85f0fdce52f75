# porstress.tcl: the POR stress over the rail ramp

namespace eval ::abers::porstress {
    # Terminals and pairs of each kit device
    # A pair {first second kind key} is V(first) - V(second): kind abs takes
    # its magnitude, kind signed keeps its sign. Junctions are signed so that
    # reverse bias is positive in either type: NMOS vdb is V(d) - V(b), PMOS
    # vdb is V(b) - V(d), and each has a _fwd twin of the opposite sense.
    # key names the parameter of the kit's model that bounds the pair.
    set gate {vgs {g s abs vgs_max} vgd {g d abs vgd_max} vgb {g b abs vgb_max}
        vds {d s abs vds_max}}
    set nmos [concat $gate {vdb {d b signed vdb_max} vdb_fwd {b d signed vdb_max}
        vsb {s b signed vsb_max} vsb_fwd {b s signed vsb_max}}]
    set pmos [concat $gate {vdb {b d signed vdb_max} vdb_fwd {d b signed vdb_max}
        vsb {b s signed vsb_max} vsb_fwd {s b signed vsb_max}}]
    variable classes [dict create]
    foreach {cell pairs} [list sg13_hv_nmos $nmos sg13_hv_pmos $pmos sg13_lv_nmos $nmos sg13_lv_pmos $pmos] {
        dict set classes $cell [list label [string range $cell 5 end] terminals {d g s b} required 1 pairs $pairs]
    }
    foreach {cell spec} {
        pnpmpa {label pnpmpa terminals {c b e} required 0 pairs {
            vcb {c b abs vbc_max} vbe {b e abs vbe_max} vce {c e abs vce_max}}}
        npn13g2 {label npn13g2 terminals {c b e bn} required 1 pairs {
            vcb {c b abs vbc_max} vbe {b e abs vbe_max} vce {c e abs vce_max}}}
        rhigh {label rhigh terminals {1 2 bn} required 0 pairs {
            vbn1 {bn 1 abs {}} vbn2 {bn 2 abs {}}}}
        rppd {label rppd terminals {1 2 bn} required 0 pairs {
            vbn1 {bn 1 abs {}} vbn2 {bn 2 abs {}}}}
        rsil {label rsil terminals {1 2 bn} required 0 pairs {
            vbn1 {bn 1 abs {}} vbn2 {bn 2 abs {}}}}
        cap_cmim {label cmim terminals {plus minus} required 0 pairs {
            vpm {plus minus abs {}}}}
    } {
        dict set classes $cell $spec
    }
    unset gate nmos pmos cell pairs spec

    # Model card of each class in the kit's ngspice models
    variable models {
        sg13_hv_nmos {sg13g2_moshv_mod.lib sg13_hv_nmos sg13g2_hv_nmos_psp}
        sg13_hv_pmos {sg13g2_moshv_mod.lib sg13_hv_pmos sg13g2_hv_pmos_psp}
        sg13_lv_nmos {sg13g2_moslv_mod.lib sg13_lv_nmos sg13g2_lv_nmos_psp}
        sg13_lv_pmos {sg13g2_moslv_mod.lib sg13_lv_pmos sg13g2_lv_pmos_psp}
        pnpmpa {sg13g2_hbt_mod.lib pnpmpa pnpmpa_mod}
        npn13g2 {sg13g2_hbt_mod.lib npn13g2 npn13g2_nx_vbic}
        rhigh {resistors_mod.lib rhigh rmod_rhigh}
        rppd {resistors_mod.lib rppd res_rppd}
        rsil {resistors_mod.lib rsil rmod_rsil}
        cap_cmim {capacitors_mod.lib cap_cmim cmim_core}
    }

    # Limits of the SG13G2 process specification (Rev. 1.2), by section
    # The gate limit is stated as VGS, and the post holds VGD and VGB to it
    # too because the same oxide sees them. Breakdowns are the guaranteed
    # bound (min, or max of a negative figure); BVNPW and BVPNW give a target only.
    variable process {
        sg13_hv_nmos {
            vgs {3.3 {section 2.4, VGS}} vgd {3.3 {section 2.4, VGS}} vgb {3.3 {section 2.4, VGS}}
            vds {5.3 {section 2.4, BVDSSNHV045}}
            vdb {12 {section 2.4, BVNPWhv}} vsb {12 {section 2.4, BVNPWhv}}}
        sg13_hv_pmos {
            vgs {3.3 {section 2.5, VGS}} vgd {3.3 {section 2.5, VGS}} vgb {3.3 {section 2.5, VGS}}
            vds {5.3 {section 2.5, BVDSSPHV04}}
            vdb {12 {section 2.5, BVPNWhv}} vsb {12 {section 2.5, BVPNWhv}}}
        sg13_lv_nmos {
            vgs {1.65 {section 2.1, VGS at 125 C}} vgd {1.65 {section 2.1, VGS at 125 C}}
            vgb {1.65 {section 2.1, VGS at 125 C}}
            vds {2.0 {section 2.1, BVDSSN013}}
            vdb {12 {section 2.1, BVNPW}} vsb {12 {section 2.1, BVNPW}}}
        sg13_lv_pmos {
            vgs {1.65 {section 2.2, VGS at 125 C}} vgd {1.65 {section 2.2, VGS at 125 C}}
            vgb {1.65 {section 2.2, VGS at 125 C}}
            vds {2.2 {section 2.2, BVDSSP013}}
            vdb {12 {section 2.2, BVPNW}} vsb {12 {section 2.2, BVPNW}}}
        npn13g2 {
            vcb {3.8 {section 3.1, NPN13G2_BVCBO}} vbe {1.0 {section 3.1, NPN13G2_BVEBO}}
            vce {1.4 {section 3.1, NPN13G2_BVCEO}}}
        cap_cmim {
            vpm {15 {section 2.12, BVMIM}}}
    }

    # Shortest gate for which the specification states the thick-oxide limit
    variable gate_length {
        sg13_hv_nmos {0.6e-6 {section 2.4}}
        sg13_hv_pmos {0.5e-6 {section 2.5}}
    }
    variable gate_pairs {vgs vgd vgb}
}

# Find the card that instantiates a cell in a deck
# Returns {instance nets}.
proc ::abers::porstress::instance {text source cell} {
    set cell [string tolower $cell]
    set found {}
    foreach card [::abers::stress::cards $text $source] {
        lassign $card n words
        set words [lsearch -all -inline -not -regexp $words {=|^params:$}]
        if {[string index [lindex $words 0] 0] eq "x" && [lindex $words end] eq $cell} {
            if {[llength $found]} {
                ::abers::fail "$source line $n: a second instance of $cell"
            }
            set found [list [lindex $words 0] [lrange $words 1 end-1]]
        }
    }
    if {![llength $found]} {
        ::abers::fail "$source: no instance of $cell"
    }
    return $found
}

# List the kit devices of a cell, flattened to the nets of the deck
# Each device is a dict path, cell, nets (in terminal order), length (MOS
# only, metres) and where. Inner nets take the instance path as a prefix.
proc ::abers::porstress::devices {texts sources cell instance nets} {
    set cell [string tolower $cell]
    set defs [::abers::stress::subckts $texts $sources]
    if {![dict exists $defs $cell]} {
        ::abers::fail "no .subckt $cell in [join $sources {, }]"
    }
    set count [llength [dict get $defs $cell ports]]
    if {[llength $nets] != $count} {
        ::abers::fail "$instance gives [llength $nets] nets to $cell, which has $count ports"
    }
    set devices [walk $defs $cell $nets $instance. {}]
    if {![llength $devices]} {
        ::abers::fail "no kit device under .subckt $cell in [join $sources {, }]"
    }
    return [series $devices $nets]
}

# Merge resistors drawn as segments in series into one device
# A node that only two ends of resistors of one cell and body touch, and
# that is no port, lies between the chain's ends in voltage, so the chain
# as one device bounds every segment; the layout's nodes between segments
# are in no waveform.
proc ::abers::porstress::series {devices ports} {
    set resistors {rhigh rppd rsil}
    while 1 {
        set touches [dict create]
        foreach device $devices {
            foreach net [dict get $device nets] {dict incr touches $net}
        }
        set merged 0
        for {set i 0} {$i < [llength $devices] && !$merged} {incr i} {
            set first [lindex $devices $i]
            if {[dict get $first cell] ni $resistors} continue
            lassign [dict get $first nets] a b body
            for {set j [expr {$i + 1}]} {$j < [llength $devices]} {incr j} {
                set second [lindex $devices $j]
                if {[dict get $second cell] ne [dict get $first cell]} continue
                lassign [dict get $second nets] c d other
                if {$other ne $body} continue
                foreach {mine keep} [list $a $b $b $a] {
                    foreach {theirs far} [list $c $d $d $c] {
                        if {$mine ne $theirs || $mine in $ports || $mine eq $body} continue
                        if {[dict get $touches $mine] != 2 || $keep eq $mine || $far eq $mine} continue
                        set count 0
                        foreach part [list $first $second] {
                            incr count [expr {[dict exists $part segments] ? [dict get $part segments] : 1}]
                        }
                        dict set first nets [list $keep $far $body]
                        dict set first segments $count
                        set devices [lreplace [lreplace $devices $j $j] $i $i $first]
                        set merged 1
                        break
                    }
                    if {$merged} break
                }
                if {$merged} break
            }
        }
        if {!$merged} {
            return $devices
        }
    }
}

# Walk one subckt with its ports bound to the caller's nets
proc ::abers::porstress::walk {defs name nets prefix stack} {
    variable classes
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
        set element [lindex $words 0]
        set letter [string index $element 0]

        # Pass over wiring and refuse other elements
        # Extracted netlists hold plain R and C cards of the wiring, which
        # have no stated limit. Any other element would go unchecked.
        if {$letter in {r c .}} {
            continue
        }
        if {$letter ne "x"} {
            ::abers::fail "$where: $element is a plain [string toupper $letter] card; the stress check reads kit devices only as X instances"
        }

        # Split nodes, cell and parameters
        set params [lsearch -all -inline -regexp [lrange $words 1 end] {=}]
        set words [lsearch -all -inline -not -regexp [lrange $words 1 end] {=|^params:$}]
        set cell [lindex $words end]
        set nodes [lmap node [lrange $words 0 end-1] {
            expr {[dict exists $bound $node] ? [dict get $bound $node] : "$prefix$node"}
        }]
        set path $prefix$element

        if {[dict exists $classes $cell]} {
            set terminals [dict get $classes $cell terminals]
            if {[llength $nodes] != [llength $terminals]} {
                ::abers::fail "$where: $element has [llength $nodes] nets, not [llength $terminals] ([join $terminals { }])"
            }
            set device [dict create path $path cell $cell nets $nodes length {} where $where]
            if {[string match sg13_* $cell]} {
                dict set device length [length $params $where $element]
            }
            lappend devices $device
        } elseif {[dict exists $defs $cell]} {
            set count [llength [dict get $defs $cell ports]]
            if {[llength $nodes] != $count} {
                ::abers::fail "$where: $element gives [llength $nodes] nets to $cell, which has $count ports"
            }
            lappend devices {*}[walk $defs $cell $nodes $path. $stack]
        } else {
            ::abers::fail "$where: $element calls '$cell', which is neither a .subckt nor a kit device of the stress check"
        }
    }
    return $devices
}

# Read the gate length of a MOS card
proc ::abers::porstress::length {params where element} {
    set found [lsearch -all -inline -glob $params l=*]
    if {![llength $found]} {
        ::abers::fail "$where: $element has no l=, so its gate length is unknown"
    }
    if {[llength $found] > 1} {
        ::abers::fail "$where: $element has l= [llength $found] times"
    }
    return [::abers::units::parse [string range [lindex $found 0] 2 end] "$where: l of $element"]
}

# Read the node voltages that wrdata wrote, one v(NET) column a net
proc ::abers::porstress::wave {path} {
    set wave [::abers::spice::wrdata $path]
    set source [dict get $wave file]
    set names [dict get $wave names]
    if {[llength $names] < 2} {
        ::abers::fail "$source line 1: header has no node column"
    }
    set nets {}
    foreach name [lrange $names 1 end] {
        if {![regexp {^v\(([^()]+)\)$} [string tolower $name] -> net]} {
            ::abers::fail "$source line 1: column '$name' is not v(<net>)"
        }
        if {$net in $nets} {
            ::abers::fail "$source line 1: column '$name' twice"
        }
        lappend nets $net
    }
    return [dict create file $source nets $nets rows [dict get $wave rows]]
}

# Find the column of each terminal of a device
# Node 0 points past the last net, at the zeros that extremes appends.
proc ::abers::porstress::columns {device wave} {
    set nets [dict get $wave nets]
    set ground [expr {[llength $nets] + 1}]
    lmap net [dict get $device nets] {
        if {$net eq "0"} {
            set ground
        } else {
            set i [lsearch -exact $nets $net]
            if {$i < 0} {
                ::abers::fail "[dict get $wave file]: net $net of [dict get $device path] has no column v($net)"
            }
            expr {$i + 1}
        }
    }
}

# Take the largest of every pair of every device over the rows
# Returns a list of dicts, one a device in order, pair -> value.
proc ::abers::porstress::extremes {devices wave} {
    variable classes
    set rows [dict get $wave rows]
    set count [llength [dict get $wave nets]]
    set series {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend series [lmap row $rows {lindex $row $i}]
    }
    lappend series [lrepeat [llength $rows] 0.0]

    # Reuse the pairs that devices share
    set done [dict create]
    set result {}
    foreach device $devices {
        set class [dict get $classes [dict get $device cell]]
        set index [dict create]
        foreach terminal [dict get $class terminals] column [columns $device $wave] {
            dict set index $terminal $column
        }
        set tops [dict create]
        dict for {pair spec} [dict get $class pairs] {
            lassign $spec first second kind
            set key [list [dict get $index $first] [dict get $index $second] $kind]
            if {![dict exists $done $key]} {
                dict set done $key [largest [lindex $series [lindex $key 0]] [lindex $series [lindex $key 1]] $kind]
            }
            dict set tops $pair [dict get $done $key]
        }
        lappend result $tops
    }
    return $result
}

# Find the largest of a - b over two series, or of |a - b| for kind abs
proc ::abers::porstress::largest {first second kind} {
    set top {}
    foreach a $first b $second {
        set v [expr {$a - $b}]
        if {$kind eq "abs"} {
            set v [expr {abs($v)}]
        }
        if {$top eq "" || $v > $top} {
            set top $v
        }
    }
    return $top
}

# Pick the largest of each pair over the devices of each class
# A strictly larger value takes the lead, so a tie keeps the device that
# comes first. Returns cell -> pair -> {value path}, classes in table order.
proc ::abers::porstress::leaders {devices tops} {
    variable classes
    set lead [dict create]
    foreach cell [dict keys $classes] {
        foreach device $devices top $tops {
            if {[dict get $device cell] ne $cell} {
                continue
            }
            dict for {pair value} $top {
                if {![dict exists $lead $cell $pair] || $value > [lindex [dict get $lead $cell $pair] 0]} {
                    dict set lead $cell $pair [list $value [dict get $device path]]
                }
            }
        }
    }
    return $lead
}

# Read the parameters of one model card of a kit file
# The card is looked for in the subckt's body, then in the files that the
# body includes, then at the top level of the file. Returns key -> value.
proc ::abers::porstress::model_card {path subckt model} {
    set source [::abers::relative $path]
    set subckt [string tolower $subckt]
    set model [string tolower $model]
    set body {}
    set top {}
    set includes {}
    unset -nocomplain inside
    set seen 0
    foreach card [::abers::stress::cards [::abers::slurp $path] $source] {
        set words [lindex $card 1]
        switch -- [lindex $words 0] {
            .subckt {
                set inside [lindex $words 1]
                if {$inside eq $subckt} {
                    set seen 1
                }
                continue
            }
            .ends {
                unset -nocomplain inside
                continue
            }
        }
        if {![info exists inside]} {
            lappend top $card
        } elseif {$inside eq $subckt} {
            lappend body $card
            if {[lindex $words 0] eq ".include"} {
                lappend includes [string trim [lindex $words 1] {"'}]
            }
        }
    }
    if {!$seen} {
        ::abers::fail "$source: no .subckt $subckt"
    }

    # Search the body, its includes, then the top level
    set found [find_model $body $model]
    foreach include $includes {
        if {[llength $found]} {
            break
        }
        set file [file join [file dirname $path] $include]
        set found [find_model [::abers::stress::cards [::abers::slurp $file] [::abers::relative $file]] $model]
        set source [::abers::relative $file]
    }
    if {![llength $found]} {
        set found [find_model $top $model]
        set source [::abers::relative $path]
    }
    if {![llength $found]} {
        ::abers::fail "[::abers::relative $path]: no .model $model for .subckt $subckt"
    }

    # Split the card into key = value
    set params [dict create]
    set text [join [lrange $found 3 end] " "]
    foreach {- key value} [regexp -all -inline {([a-z_][a-z0-9_]*)\s*=\s*('[^']*'|\S+)} $text] {
        dict set params $key $value
    }
    return [dict create file $source model $model params $params]
}

# Find the first .model card of a name among cards
proc ::abers::porstress::find_model {cards model} {
    foreach card $cards {
        set words [lindex $card 1]
        if {[lindex $words 0] eq ".model" && [lindex $words 1] eq $model} {
            return $words
        }
    }
    return {}
}

# Read the kit's limits of one class from its model card
# Returns pair -> {value source}; a pair the kit does not bound is left out.
# A class marked required must have every key, and a key the class does not
# place is refused, so that no stated limit goes unread.
proc ::abers::porstress::class_limits {card cell} {
    variable classes
    set params [dict get $card params]
    set source [dict get $card file]
    set model [dict get $card model]
    set class [dict get $classes $cell]

    set keys [lsort -unique [lmap spec [dict values [dict get $class pairs]] {lindex $spec 3}]]
    foreach key [dict keys $params *_max] {
        if {$key ni $keys} {
            ::abers::fail "$source: .model $model states $key, which the stress check does not place"
        }
    }

    set limits [dict create]
    dict for {pair spec} [dict get $class pairs] {
        set key [lindex $spec 3]
        if {$key eq ""} {
            continue
        }
        if {![dict exists $params $key]} {
            if {[dict get $class required]} {
                ::abers::fail "$source: .model $model has no [string toupper $key]"
            }
            continue
        }
        set value [::abers::units::parse [dict get $params $key] "$source: [string toupper $key] of $model"]
        dict set limits $pair [list $value "[string toupper $key] in [file tail $source]"]
    }
    return $limits
}

# Read the kit's limits of one class from the models folder
proc ::abers::porstress::kit_class {dir cell} {
    variable models
    lassign [dict get $models $cell] file subckt model
    class_limits [model_card [file join $dir $file] $subckt $model] $cell
}

# Read the kit's limits of every class that a device list holds
proc ::abers::porstress::kit_limits {dir devices} {
    set limits [dict create]
    foreach cell [lsort -unique [lmap device $devices {dict get $device cell}]] {
        dict set limits $cell [kit_class $dir $cell]
    }
    return $limits
}

# Look up the process limit of one pair of one device
# Returns {value source}, {} where none is stated, or {short source min}
# when the gate is shorter than the length the limit is stated for.
proc ::abers::porstress::process_limit {device pair} {
    variable process
    variable gate_length
    variable gate_pairs
    set cell [dict get $device cell]
    if {![dict exists $process $cell $pair]} {
        return {}
    }
    set limit [dict get $process $cell $pair]
    if {$pair in $gate_pairs && [dict exists $gate_length $cell]} {
        lassign [dict get $gate_length $cell] shortest section
        if {[dict get $device length] < $shortest * (1 - 1e-9)} {
            return [list short $section $shortest]
        }
    }
    return $limit
}

# Format a voltage for a report line
proc ::abers::porstress::volts {value} {
    format %.4f $value
}

# Format a length in micrometres
proc ::abers::porstress::microns {value} {
    format %g [expr {$value * 1e6}]
}

# Judge every device pair against both sources of limits
# Returns a dict of lists: kit, process and unstated lines.
proc ::abers::porstress::judge {devices tops kit} {
    set lines [dict create kit {} process {} unstated {}]
    foreach device $devices top $tops {
        set path [dict get $device path]
        set cell [dict get $device cell]
        dict for {pair value} $top {
            if {[dict exists $kit $cell $pair]} {
                lassign [dict get $kit $cell $pair] limit source
                if {$value > $limit} {
                    dict lappend lines kit "miss: $path $cell $pair [volts $value] V over the kit's $limit V ($source)"
                }
            }
            set limit [process_limit $device $pair]
            if {[lindex $limit 0] eq "short"} {
                lassign $limit - section shortest
                dict lappend lines unstated "no process limit: $path $cell $pair [volts $value] V, L [microns [dict get $device length]] um is under the [microns $shortest] um for which $section states its limit"
            } elseif {[llength $limit] && $value > [lindex $limit 0]} {
                lassign $limit limit source
                dict lappend lines process "miss: $path $cell $pair [volts $value] V over the process specification's $limit V ($source)"
            }
        }
    }
    return $lines
}

# Check that the rail ran from 0 V to vdd and back
proc ::abers::porstress::rail {wave net vdd} {
    set source [dict get $wave file]
    set vdd [::abers::units::parse $vdd vdd]
    set i [lsearch -exact [dict get $wave nets] $net]
    if {$i < 0} {
        ::abers::fail "$source: no column v($net) of the rail"
    }
    set values [lmap row [dict get $wave rows] {lindex $row $i+1}]
    set peak [tcl::mathfunc::max {*}$values]
    if {abs($peak - $vdd) > 1e-3} {
        ::abers::fail "$source: the rail peaks at [volts $peak] V, not at vdd = $vdd V"
    }
    foreach end [list [lindex $values 0] [lindex $values end]] {
        if {abs($end) > 1e-3} {
            ::abers::fail "$source: the rail starts or ends at [volts $end] V, not at 0 V"
        }
    }
    return $peak
}

# Write the report of one run
# Returns the text: figures as name = value, then the table, the misses and
# the lines where the two sources disagree.
proc ::abers::porstress::report {devices tops kit peak rows} {
    variable classes
    variable process
    set lead [leaders $devices $tops]
    set judged [judge $devices $tops $kit]
    set by_path [dict create]
    foreach device $devices {
        dict set by_path [dict get $device path] $device
    }
    set out {}
    set table {}
    set disagree {}

    dict for {cell pairs} $lead {
        set label [dict get $classes $cell label]
        dict for {pair leader} $pairs {
            lassign $leader value path
            lappend out "${label}_${pair}_max_v = [format %.7g $value]"

            # Describe both limits of the leader
            set kit_text "no limit stated"
            set kit_over {}
            if {[dict exists $kit $cell $pair]} {
                lassign [dict get $kit $cell $pair] kit_limit source
                set kit_text "$kit_limit V ($source)"
                set kit_over [expr {$value > $kit_limit}]
            }
            set process_text "no limit stated"
            set process_over {}
            if {[dict exists $process $cell $pair]} {
                lassign [dict get $process $cell $pair] process_limit source
                set process_text "$process_limit V ($source)"
                if {[lindex [process_limit [dict get $by_path $path] $pair] 0] eq "short"} {
                    append process_text ", not stated for its L"
                } else {
                    set process_over [expr {$value > $process_limit}]
                }
            }
            lappend table "$label $pair: [volts $value] V at $path; kit $kit_text; process $process_text"

            # Name a pair that one source passes and the other fails
            if {$kit_over ne "" && $process_over ne "" && $kit_over != $process_over} {
                if {$kit_over} {
                    set which "over the kit's $kit_limit V and under the process specification's $process_limit V"
                } else {
                    set which "over the process specification's $process_limit V and under the kit's $kit_limit V"
                }
                lappend disagree "disagree: $label $pair [volts $value] V at $path is $which"
            }
        }
    }

    # Count the misses
    lappend out "kit_miss_count = [llength [dict get $judged kit]]"
    lappend out "process_miss_count = [llength [dict get $judged process]]"
    lappend out "process_unstated_count = [llength [dict get $judged unstated]]"
    lappend out "device_count = [llength $devices]"
    lappend out "wave_rows = $rows"
    lappend out "rail_max_v = [format %.7g $peak]"
    set sense "junctions: vdb and vsb are reverse bias, V(d) - V(b) of an NMOS and V(b) - V(d) of a PMOS; a _fwd pair is the forward bias; every other pair is a magnitude"
    return [join [concat $out [list $sense] $table [dict get $judged kit] [dict get $judged process] \
        [dict get $judged unstated] $disagree] \n]
}

# Run the check on one run folder
# The folder holds the simulated netlist (cells.spice) and the wave that the
# deck wrote; the deck gives the instance and its nets.
proc ::abers::porstress::post {dir vdd deck {cell por} {wave por_stress.txt} {supply vdd}} {
    set netlist [file join $dir cells.spice]
    set deck_source [::abers::relative $deck]
    lassign [instance [::abers::slurp $deck] $deck_source $cell] name nets
    set devices [devices [list [::abers::slurp $netlist]] [list [::abers::relative $netlist]] $cell $name $nets]

    set kit [kit_limits [dict get [::abers::spice::kit] models] $devices]
    set data [wave [file join $dir $wave]]
    set peak [rail $data $supply $vdd]
    set tops [extremes $devices $data]
    return [report $devices $tops $kit $peak [llength [dict get $data rows]]]
}
