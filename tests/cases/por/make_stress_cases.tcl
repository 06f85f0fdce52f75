# make_stress_cases.tcl: netlists, waves and model copies of the POR stress check
#
#   tclsh tests/cases/por/make_stress_cases.tcl ?FOLDER?
#
# writes the stress_* files into FOLDER (by default the folder of this
# script). The model copies are cut from the kit under $PDK_ROOT.

set here [expr {$argc ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]
set generator tests/cases/por/make_stress_cases.tcl
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

# Write a file whose first line names the generator
proc write {name first text} {
    global here generator
    puts "make_stress_cases: $name"
    set fd [open [file join $here $name] w]
    fconfigure $fd -translation lf
    puts $fd "$first written by $generator"
    puts -nonewline $fd $text
    close $fd
}

# Write a wave in the format of wrdata
# A value that is not a number is written as it stands.
proc wave {name nets rows} {
    set lines [list " [join [lmap column [list time {*}[lmap net $nets {string cat v( $net )}]] {format %-17s $column}] { }]"]
    set t 0
    foreach row $rows {
        set words [lmap value [list [expr {$t * 1e-6}] {*}$row] {
            if {[string is double -strict $value]} {
                format %.10e $value
            } else {
                set value
            }
        }]
        lappend lines " [join $words {  }] "
        incr t
    }
    write $name # [join $lines \n]\n
}

# Read the lines of a kit file
proc kit_lines {file} {
    global models
    set fd [open [file join $models $file]]
    set lines [split [read $fd] \n]
    close $fd
    return $lines
}

# Cut the lines from one matching a pattern up to the next matching another
proc cut {lines start stop} {
    set first [lsearch -regexp $lines $start]
    if {$first < 0} {
        error "no line matches $start"
    }
    set rest [lrange $lines $first+1 end]
    set last [lsearch -regexp $rest $stop]
    if {$last < 0} {
        error "no line matches $stop after $start"
    }
    return [lrange $lines $first [expr {$first + $last}]]
}

# Netlists
write stress_two_level.spice * {.subckt leaf a b vss
XMN a b k vss sg13_hv_nmos w=1u l=1u m=2
XQ vss vss k pnpMPA a=20p p=24u
.ends leaf

.subckt top vdd vss out
XL1 vdd mid vss leaf
XR mid vss vss rhigh w=0.5u l=100u
XC vdd out cap_cmim w=5u l=5u
* the PMOS gate length sits on a continuation line
XMP out mid vdd vdd sg13_hv_pmos w=1u
+ l=0.4u
C1 out vss 1f
.ends top
}

write stress_duo.spice * {.subckt duo a b vss
XM1 a b vss vss sg13_hv_nmos w=1u l=1u
XM2 b a vss vss sg13_hv_nmos w=1u l=1u
.ends duo
}

# Hand waves of the two-level netlist, instance xdut on vdd 0 out
set nets {vdd out xdut.mid xdut.xl1.k}
set hand {
    {1.0 0.2 0.5 0.1}
    {2.0 0.4 1.5 0.3}
    {1.5 1.8 0.2 0.6}
}
wave stress_wave_hand.txt $nets $hand
wave stress_wave_garbled.txt $nets [lreplace $hand 1 1 {2.0 0.4 1.5x 0.3}]
wave stress_wave_cut.txt $nets [lreplace $hand 2 2 {1.5 1.8}]
wave stress_wave_single.txt $nets [lrange $hand 0 0]
wave stress_wave_missing.txt [lrange $nets 0 2] [lmap row $hand {lrange $row 0 2}]
wave stress_wave_twice.txt [lreplace $nets 3 3 out] $hand

# Waves of the duo netlist, instance xdut on a b 0
wave stress_wave_order.txt {a b} {{0.9 0.0} {0.0 0.5}}
wave stress_wave_tie.txt {a b} {{0.7 0.0} {0.0 0.7}}
wave stress_wave_kit_edge.txt {a b} {{1.61 1.59} {0.0 0.0}}
wave stress_wave_junction_edge.txt {a b} {{12.01 11.99} {0.0 0.0}}
wave stress_wave_gate_edge.txt {a b} {{3.31 3.29} {0.0 0.0}}
wave stress_wave_rail.txt {a b} {{0.0 0.0} {3.0009 0.0} {0.0009 0.0}}
wave stress_wave_rail_end.txt {a b} {{0.0 0.0} {3.0 0.0} {0.0011 0.0}}

# Copies of the kit's HV NMOS: the subckt, and its model card in an include
set subckt [cut [kit_lines sg13g2_moshv_mod.lib] {^\.subckt sg13_hv_nmos } {^\.ends}]
set card [cut [kit_lines sg13g2_moshv_parm.lib] {^\.model sg13g2_hv_nmos_psp } {^\s*$}]
write stress_moshv_mod.lib * [join [string map {sg13g2_moshv_parm.lib stress_moshv_parm.lib} $subckt] \n]\n
write stress_moshv_parm.lib * [join $card \n]\n

# Copies with the model card in the same file, its limits cut or garbled
set inline [lsearch -all -inline -not -regexp $subckt {^\.include}]
set bare [lsearch -all -inline -not -regexp $card {_MAX}]
if {[llength $bare] != [llength $card] - 2} {
    error "the kit's card does not hold its limits on two lines"
}
write stress_moshv_bare.lib * [join [concat $inline {{}} $bare] \n]\n
set garbled [lmap line $card {string map {{VDB_MAX = 1.6} {VDB_MAX = 1.6x}} $line}]
if {$garbled eq $card} {
    error "the kit's card has no 'VDB_MAX = 1.6'"
}
write stress_moshv_garbled.lib * [join [concat $inline {{}} $garbled] \n]\n
