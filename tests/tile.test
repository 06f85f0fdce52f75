# tile.test: abers tile rect

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require abers
package require abers::testkit
namespace import ::abers::testkit::*

set tmp [scratch tile]
set kit PDK=ihp-sg13g2
set leaves [root layout]

# count the instances of a cell in a .mag
proc uses {mag cell} {
    llength [regexp -all -inline -line "^use $cell " [slurp $mag]]
}

# list the ports of a .mag as {name index layer}
proc ports {mag} {
    set found {}
    foreach {-> layer name index} [regexp -all -inline -line \
            {^flabel (\S+) .* (\S+)\nport ([0-9]+) } [slurp $mag]] {
        lappend found [list $name $index $layer]
    }
    return $found
}

# option errors
test tile-stages-0 {-stages 0 is an error} -body {
    abers tile rect -stages 0
} -returnCodes error -result {stages '0' is out of range: needs 1 <= stages <= 8}

test tile-stages-word {-stages three is an error} -body {
    abers tile rect -stages three
} -returnCodes error -result {stages 'three' is not a whole number (1 to 8)}

test tile-bias {an unknown bias is an error} -body {
    abers tile rect -bias db
} -returnCodes error -result {bias 'db' is neither ldcf nor sb}

test tile-block {an unknown block is an error} -body {
    abers tile ldo
} -returnCodes error -result {abers tile: unknown block 'ldo'; abers tile knows rect, por}

test tile-por-unknown {an unknown option of abers tile por is an error} -body {
    abers tile por -stages 3
} -returnCodes error -result {abers tile por: unknown option '-stages' (takes -out -spice)}

test tile-por-no-netlist {abers tile por without its netlist is an error} -body {
    abers tile por -spice [file join $::tmp nokit.spice]
} -returnCodes error -match glob -result {abers tile por: no netlist */nokit.spice (abers size por writes it)}

test tile-unknown {an unknown option is an error} -body {
    abers tile rect -rows 3
} -returnCodes error -result {abers tile rect: unknown option '-rows' (takes -stages -bias -name -out -cells)}

test tile-name {a name that is no name is an error} -body {
    abers tile rect -name Rect-2
} -returnCodes error -result {block name 'Rect-2' is not a name (a-z, 0-9, _)}

test tile-check-stages {the drawing code refuses nine stages} -setup {
    source [root layout rect.tcl]
} -body {
    rect::_check {stages 9}
} -returnCodes error -result {rect: stages '9' is not a whole number from 1 to 8}

test tile-check-body {the drawing code refuses an unknown body} -body {
    rect::_check {body db}
} -returnCodes error -result {rect: body must be ldcf or sb, not 'db'}

# runs in Magic
test tile-no-leaf {a folder without leaf cells is a clear error} -body {
    set r [run $tmp [list $kit ABERS_BUILD=[file join $tmp b0]] tile rect -out [file join $tmp empty]]
    list [dict get $r code] [string trim [dict get $r err]]
} -result [list 1 "abers: magic exited 1: no leaf cell [file join $tmp empty stage_ldcf.mag]; draw the leaf cells first"]

# The committed leaf cells (NMOS 35 um, PMOS 56 um, Cc 795.7 fF) tile two
# stages a rail into 78.32 x 192.80 um.
test tile-s2 {two stages a rail: four stages, eight Cc, one Cs, five ports in order} -body {
    set out [file join $tmp s2]
    set r [run $tmp [list $kit ABERS_BUILD=[file join $tmp b1]] tile rect -stages 2 -name rect_s2 -out $out -cells $leaves]
    set mag [file join $out rect_s2.mag]
    list [dict get $r code] [uses $mag stage_ldcf] [uses $mag ccap] [uses $mag scap] [ports $mag] \
         [regexp {^tile rect_s2: 2 stages a rail, 78.32 x 192.80 um} [dict get $r out]]
} -result {0 4 8 1 {{RFP 1 metal5} {RFN 2 metal5} {VDD 3 metal3} {VMID 4 metal3} {VSS 5 metal3}} 1}

test tile-s4-sb {four stages a rail with SB cells: eight stage_sb, sixteen Cc} -body {
    set out [file join $tmp s4]
    set r [run $tmp [list $kit ABERS_BUILD=[file join $tmp b2]] tile rect -stages 4 -bias sb -name rect_s4 -out $out -cells $leaves]
    set mag [file join $out rect_s4_sb.mag]
    list [dict get $r code] [uses $mag stage_sb] [uses $mag stage_ldcf] [uses $mag ccap]
} -result {0 8 0 16}

test tile-stamps {the block's .mag carries no time stamp} -body {
    regexp -all -inline -line {^timestamp [1-9][0-9]*$} [slurp [file join $tmp s2 rect_s2.mag]]
} -result {}

test tile-magic {from the Magic console: the same bytes as from tclsh} -body {
    set out [file join $tmp s2m]
    set script [join [list \
        [list lappend auto_path [root tcl]] \
        {package require abers} \
        [list set argv [list -stages 2 -name rect_s2 -out $out -cells $leaves]] \
        {if {[catch {abers tile rect {*}$argv} msg]} {puts "abers-error: $msg"}} \
        {quit -noprompt}] \n]
    set r [magic $tmp [list $kit ABERS_BUILD=[file join $tmp b3]] $script]
    list [dict get $r code] [regexp -line {^abers-error: .*$} [dict get $r out]] \
         [expr {[slurp [file join $out rect_s2.mag]] eq [slurp [file join $tmp s2 rect_s2.mag]]}]
} -result {0 0 1}

file delete -force $tmp
cleanupTests
