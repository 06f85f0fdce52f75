# layout.test: parameter checks of the leaf layouts

package require tcltest 2.5
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require abers::testkit
namespace import ::abers::testkit::*

# The draw procs call Magic only inside _draw; _check and the SPICE reader
# are plain Tcl, so they load in tclsh.
foreach f {common stage ccap scap por} {source [file join $root layout $f.tcl]}

set dir [scratch layout]

# A stage netlist with the given NMOS and PMOS device lines.
proc stage_spice {name mn mp} {
    return [spit [file join $::dir $name.spice] [string map [list @MN@ $mn @MP@ $mp] {
.subckt stage X Y LO HI
XMN1 @MN@
XMN2 Y X LO LO sg13_lv_nmos w=25u l=0.13u ng=5
XMP1 @MP@
XMP2 Y X HI LO sg13_lv_pmos w=40u l=0.13u ng=5
.ends stage
}]]
}
set good_mn {X Y LO LO sg13_lv_nmos w=25u l=0.13u ng=5}
set good_mp {X Y HI LO sg13_lv_pmos w=40u l=0.13u ng=5}

test layout-spice-um {w and l in microns are read as they stand} -body {
    set d [lay::spice_device [stage_spice a $good_mn $good_mp] XMP1]
    list [dict get $d w_um] [dict get $d l_um] [dict get $d ng]
} -result {40.0 0.13 5}

test layout-spice-metres {w and l in metres are turned into microns} -body {
    set d [lay::spice_device [stage_spice b {X Y LO LO sg13_lv_nmos w=2.5e-05 l=1.3e-07 ng=5} $good_mp] XMN1]
    list [expr {abs([dict get $d w_um] - 25) < 1e-9}] [expr {abs([dict get $d l_um] - 0.13) < 1e-9}]
} -result {1 1}

test layout-spice-quote {a comment line with one double quote is read past} -body {
    set path [spit [file join $::dir quote.spice] "* the thesis \"Ultra low power\n* CMOS\" title\n[slurp [stage_spice q $good_mn $good_mp]]"]
    dict get [lay::spice_device $path XMP1] w_um
} -result 40.0

test layout-spice-missing-device {a device the netlist lacks is an error} -body {
    lay::spice_device [stage_spice c $good_mn $good_mp] XMN9
} -returnCodes error -match glob -result {*no device XMN9*}

test layout-spice-missing-l {a device line without l is an error} -body {
    lay::spice_device [stage_spice d {X Y LO LO sg13_lv_nmos w=25u ng=5} $good_mp] XMN1
} -returnCodes error -match glob -result {*has no l_um*}

test layout-stage-ldcf {the thesis sizes pass, fingers of 5 and 8 um} -body {
    set p [stage::_check [list body ldcf spice [stage_spice e $good_mn $good_mp]]]
    list [dict get $p wfn] [dict get $p wfp] [dict get $p ngn]
} -result {5.0 8.0 5}

test layout-stage-bias {an unknown body bias is an error} -body {
    stage::_check [list body db spice [stage_spice f $good_mn $good_mp]]
} -returnCodes error -match glob -result {*body must be ldcf or sb*}

test layout-stage-fingers {unequal finger counts of the pairs are an error} -body {
    stage::_check [list body sb spice [stage_spice g $good_mn {X Y HI HI sg13_lv_pmos w=40u l=0.13u ng=4}]]
} -returnCodes error -match glob -result {*equal finger counts*}

test layout-stage-finger-width-edge {a finger of exactly 0.15 um (Act.a) passes} -body {
    dict get [stage::_check [list body ldcf spice \
        [stage_spice h {X Y LO LO sg13_lv_nmos w=0.75u l=0.13u ng=5} {X Y HI LO sg13_lv_pmos w=0.75u l=0.13u ng=5}]]] wfn
} -result 0.15

test layout-stage-finger-width-past {a finger just under 0.15 um (Act.a) is an error} -body {
    stage::_check [list body ldcf spice \
        [stage_spice i {X Y LO LO sg13_lv_nmos w=0.74u l=0.13u ng=5} $good_mp]]
} -returnCodes error -match glob -result {*below Act.a*}

proc cap_spice {name lines} {
    return [spit [file join $::dir $name.spice] ".subckt c PLUS MINUS\n[join $lines \n]\n.ends c\n"]
}

test layout-ccap-edge {a MIM of exactly 1.14 um (Mim.a) passes} -body {
    dict get [ccap::_check [list spice [cap_spice j {{XC1 PLUS MINUS cap_cmim w=1.14u l=1.14u}}]]] w_um
} -result 1.14

test layout-ccap-narrow {a MIM just under 1.14 um (Mim.a) is an error} -body {
    ccap::_check [list spice [cap_spice k {{XC1 PLUS MINUS cap_cmim w=1.13u l=20u}}]]
} -returnCodes error -match glob -result {*below Mim.a*}

test layout-ccap-largest {a MIM of exactly 5625 um2 (Mim.g) passes} -body {
    dict get [ccap::_check [list spice [cap_spice l {{XC1 PLUS MINUS cap_cmim w=75u l=75u}}]]] l_um
} -result 75.0

test layout-ccap-too-large {a MIM just over 5625 um2 (Mim.g) is an error} -body {
    ccap::_check [list spice [cap_spice m {{XC1 PLUS MINUS cap_cmim w=75.01u l=75u}}]]
} -returnCodes error -match glob -result {*Mim.g*}

test layout-scap-units {four equal units fill two columns of two rows} -body {
    set u {XC1 PLUS MINUS cap_cmim w=23u l=23u}
    set p [scap::_check [list spice [cap_spice n [list $u [string map {XC1 XC2} $u] \
        [string map {XC1 XC3} $u] [string map {XC1 XC4} $u]]]]]
    list [dict get $p n] [dict get $p rows]
} -result {4 2}

test layout-scap-unequal {units of unequal size are an error} -body {
    scap::_check [list spice [cap_spice o {{XC1 PLUS MINUS cap_cmim w=23u l=23u}
                                           {XC2 PLUS MINUS cap_cmim w=22u l=23u}}]]
} -returnCodes error -match glob -result {*XC2 differs*}

test layout-scap-odd {three units do not fill two columns} -body {
    set u {XC1 PLUS MINUS cap_cmim w=23u l=23u}
    scap::_check [list spice [cap_spice p [list $u [string map {XC1 XC2} $u] [string map {XC1 XC3} $u]]]]
} -returnCodes error -match glob -result {*do not fill*}

test layout-scap-none {a netlist with no units is an error} -body {
    scap::_check [list spice [cap_spice q {}]]
} -returnCodes error -match glob -result {*no units*}

# The POR's netlist with lines edited: each pair a pattern and its
# replacement, applied in order to the committed cells/por.spice
proc por_spice {name edits} {
    set text [slurp [file join $::root cells por.spice]]
    foreach {from to} $edits {
        set text [regsub -line $from $text $to]
    }
    return [spit [file join $::dir $name.spice] $text]
}

test layout-por-rows {every device of the committed netlist is in one row} -body {
    set p [por::_check [list spice [file join $root cells por.spice]]]
    list [dict size [dict get $p devices]] [dict get $p res_l]
} -result {37 45.5}

test layout-por-unplaced {a netlist device that no row draws is an error} -body {
    puts "layout.test: a POR netlist with one device more"
    por::_check [list spice [por_spice unplaced {{^\.ends} "xmfz fr fr vss vss sg13_hv_nmos w=1u l=1u\n.ends"}]]
} -returnCodes error -result {por: xmfz of the netlist is in no row of the layout}

test layout-por-lacking {a lone device that the netlist lacks is an error} -body {
    por::_check [list spice [por_spice lacking {{^xmfb .*\n} ""}]]
} -returnCodes error -result {por: the layout draws xmfb, which the netlist lacks}

test layout-por-array-unit {an array unit that the netlist lacks is an error} -body {
    por::_check [list spice [por_spice noarray {{^xmfs .*\n} ""}]]
} -returnCodes error -result {por: row P draws xmfs, which the netlist lacks}

test layout-por-twice {a device named in two places is an error} -body {
    por::cover {xa {} xb {}} {xa xb xa}
} -returnCodes error -result {por: the layout draws xa in two places}

test layout-por-cover-order {the check does not depend on the order of the names} -body {
    list [por::cover {xa {} xb {}} {xb xa}] [catch {por::cover {xa {} xb {}} {xb}} msg] $msg
} -result {{} 1 {por: xa of the netlist is in no row of the layout}}

test layout-por-garbled {a garbled parameter of a new device is an error} -body {
    por::_check [list spice [por_spice garbled {{^(xcst .*) l=16u} {\1 l=16um}}]]
} -returnCodes error -match glob -result {por: xcst in */garbled.spice has an unread parameter 'l=16um'}

test layout-draw-error {a broken schematic stops make cells with an error and writes nothing} -body {
    set out [file join $dir bad]
    set cdir [file join $dir badcells]
    file mkdir $out $cdir
    foreach f {stage_ldcf stage_sb ccap scap} {
        file copy -force [file join $root cells $f.spice] $cdir
    }
    # The PMOS lines lose their l: a garbled schematic.
    spit [file join $cdir stage_sb.spice] [regsub -all -line {^(XMP[12] .*) l=0\.13u} \
        [slurp [file join $cdir stage_sb.spice]] {\1}]
    set r [magic $dir [list ABERS_MAG_DIR=$out ABERS_CELLS_DIR=$cdir] \
        "source [file join $root layout cells.tcl]"]
    list [dict get $r code] [regexp {XMP1 .* has no l_um} [dict get $r out]] [glob -nocomplain -directory $out *.mag]
} -result {1 1 {}}

file delete -force $dir
cleanupTests
