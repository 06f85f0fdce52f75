# porstress.test: the POR stress check (tcl/abers/porstress.tcl) by hand, on
# copies of the kit's model cards, on faulty waves, and on the deck's real output.

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require abers
package require abers::testkit
namespace import ::abers::testkit::*

set env(PDK) ihp-sg13g2
set tmp [scratch porstress]
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set two_level [slurp [root tests cases por stress_two_level.spice]]
set duo [slurp [root tests cases por stress_duo.spice]]

# Copy a case wave without the line that names its generator
proc case {name} {
    global tmp
    set text [slurp [root tests cases por stress_wave_$name.txt]]
    if {![regsub {^# written by tests/cases/por/make_stress_cases.tcl\n} $text {} body]} {
        error "tests/cases/por/stress_wave_$name.txt does not name its generator"
    }
    return [spit [file join $tmp cases stress_wave_$name.txt] $body]
}

# Read a case wave
proc wave {name} {
    abers::porstress::wave [case $name]
}

# Flatten a netlist text under instance xdut
proc flat {text top nets} {
    abers::porstress::devices [list $text] [list $top.spice] $top xdut $nets
}

# Show a device as {path cell nets length}
proc brief {device} {
    set length [dict get $device length]
    if {$length ne ""} {
        set length [format %gu [expr {$length * 1e6}]]
    }
    list [dict get $device path] [dict get $device cell] [dict get $device nets] $length
}

# Round every value of the extremes of each device
proc rounded {tops} {
    lmap top $tops {
        dict map {pair value} $top {format %.6f $value}
    }
}

# Give the leader of one class and pair as {value path}
proc leader {devices wave cell pair} {
    set lead [abers::porstress::leaders $devices [abers::porstress::extremes $devices $wave]]
    lassign [dict get $lead $cell $pair] value path
    list [format %.6f $value] $path
}

# Read the limits of the HV NMOS from a copy of its model file
proc copy_limits {file} {
    set card [abers::porstress::model_card [root tests cases por $file] sg13_hv_nmos sg13g2_hv_nmos_psp]
    abers::porstress::class_limits $card sg13_hv_nmos
}

# Judge the duo on a case wave against the copy's kit limits
proc judged {name {text ""}} {
    global duo
    if {$text eq ""} {
        set text $duo
    }
    set devices [flat $text duo {a b 0}]
    set tops [abers::porstress::extremes $devices [wave $name]]
    abers::porstress::judge $devices $tops [dict create sg13_hv_nmos [copy_limits stress_moshv_mod.lib]]
}

# Keep the lines of a list that match a pattern
proc lines {list pattern} {
    lsearch -all -inline -regexp $list $pattern
}

# Run the post script from the repository root under `env ENV_ARGS`
proc post {env_args} {
    global tmp
    set out [file join $tmp post.out]
    set err [file join $tmp post.err]
    set code 0
    set cmd [list env {*}$env_args [info nameofexecutable] [root benches por_stress_post.tcl]]
    if {[catch {exec {*}$cmd >$out 2>$err} message opts]} {
        set errorcode [dict get $opts -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            return -code error "running benches/por_stress_post.tcl: $message"
        }
        set code [lindex $errorcode 2]
    }
    return [list $code [slurp $out] [string trim [slurp $err]]]
}

# |actual / expected - 1| <= tol
proc within {tol expected actual} {
    expr {abs($actual / double($expected) - 1.0) <= $tol}
}
customMatch rel1e6 [list within 1e-6]

# --- the cases against their generator -------------------------------------------

test porstress-cases-generator {the committed cases are what the generator writes from the kit} -body {
    set dir [file join $tmp generated]
    file mkdir $dir
    exec [info nameofexecutable] [root tests cases por make_stress_cases.tcl] $dir
    set names [lsort [lmap path [glob -directory $dir stress_*] {file tail $path}]]
    set committed [lsort [lmap path [glob -directory [root tests cases por] stress_*] {file tail $path}]]
    set unlike [lmap name $names {
        if {[slurp [file join $dir $name]] eq [slurp [root tests cases por $name]]} continue
        set name
    }]
    list [llength $names] [expr {$names eq $committed}] $unlike
} -result {19 1 {}}

# --- flattening ------------------------------------------------------------------

# stress_two_level.spice: top holds XL1 (leaf), XR (rhigh), XC (cap_cmim) and
# XMP; leaf holds XMN, whose source is its inner net k, and the pnp XQ.
# Bound to vdd 0 out, vss is node 0, mid is xdut.mid and k is xdut.xl1.k.
# The plain C card is wiring and is passed over.
test porstress-devices-two-level {two levels with a pnp, a resistor and a MIM flatten by hand} -body {
    lmap device [flat $two_level top {vdd 0 out}] {brief $device}
} -result {{xdut.xl1.xmn sg13_hv_nmos {vdd xdut.mid xdut.xl1.k 0} 1u} {xdut.xl1.xq pnpmpa {0 0 xdut.xl1.k} {}} {xdut.xr rhigh {xdut.mid 0 0} {}} {xdut.xc cap_cmim {vdd out} {}} {xdut.xmp sg13_hv_pmos {out xdut.mid vdd vdd} 0.4u}}

test porstress-devices-por {the fixture's netlist gives 11 NMOS, 8 PMOS, the pnp, the resistor and the MIM} -body {
    set devices [flat [slurp [root tests fixtures por stress-sch-tt.cells.spice]] por {vdd 0 rstn}]
    set count [dict create]
    foreach device $devices {
        dict incr count [dict get $device cell]
    }
    list [llength $devices] $count [brief [lindex $devices 0]]
} -result {22 {sg13_hv_nmos 11 rhigh 1 sg13_hv_pmos 8 cap_cmim 1 pnpmpa 1} {xdut.xmn1 sg13_hv_nmos {xdut.nb xdut.nb 0 0} 4u}}

# --- resistor segments in series ----------------------------------------------

# A chain of rhigh segments as the layout draws it: a - n1 - n2 - b on body 0
set chain {.subckt chain a b
XR1 a n1 0 rhigh w=0.5u l=10u
XR2 n2 n1 0 rhigh w=0.5u l=10u
XR3 n2 b 0 rhigh w=0.5u l=10u
C1 n1 n2 1f
.ends
}

test porstress-series-chain {three segments in series become one rhigh between the chain's ends} -body {
    set devices [flat $chain chain {a b}]
    list [llength $devices] [dict get [lindex $devices 0] nets] [dict get [lindex $devices 0] segments]
} -result {1 {a b 0} 3}

test porstress-series-reversed {the chain merges whatever order the segments come in} -body {
    set text [join [lreverse [split [string trim $chain] \n]] \n]
    set text ".subckt chain a b\n[string map {".subckt chain a b" "" ".ends" ""} $text]\n.ends\n"
    set devices [flat $text chain {a b}]
    list [llength $devices] [lsort [lrange [dict get [lindex $devices 0] nets] 0 1]]
} -result {1 {a b}}

test porstress-series-tapped {a node that a third device touches is not merged through} -body {
    set text [string map {".ends" "XM n1 a 0 0 sg13_hv_nmos w=1u l=1u\n.ends"} $chain]
    set devices [flat $text chain {a b}]
    lsort [lmap device $devices {dict get $device cell}]
} -result {rhigh rhigh sg13_hv_nmos}

test porstress-series-port {a port between two segments is not merged through} -body {
    set text {.subckt two a m b
XR1 a m 0 rhigh w=0.5u l=10u
XR2 m b 0 rhigh w=0.5u l=10u
.ends
}
    llength [flat $text two {a m b}]
} -result 2

test porstress-series-bodies {segments on different bodies are not merged} -body {
    set text [string map {"XR3 n2 b 0 rhigh" "XR3 n2 b b rhigh"} $chain]
    llength [flat $text chain {a b}]
} -result 2

test porstress-devices-m-card {a plain M card is an error} -body {
    flat [string map {"XMN a b k" "MN a b k"} $two_level] top {vdd 0 out}
} -returnCodes error -result {top.spice line 3: mn is a plain M card; the stress check reads kit devices only as X instances}

test porstress-devices-unknown {an instance of a cell that is neither a subckt nor a kit device is an error} -body {
    flat [string map {"rhigh w=" "rhigh2 w="} $two_level] top {vdd 0 out}
} -returnCodes error -result {top.spice line 9: xr calls 'rhigh2', which is neither a .subckt nor a kit device of the stress check}

test porstress-devices-terminals {a pnp with four nets is an error} -body {
    flat [string map {"XQ vss vss k" "XQ vss vss k vss"} $two_level] top {vdd 0 out}
} -returnCodes error -result {top.spice line 4: xq has 4 nets, not 3 (c b e)}

test porstress-devices-no-length {a MOS without l= is an error} -body {
    flat [string map {"+ l=0.4u" ""} $two_level] top {vdd 0 out}
} -returnCodes error -result {top.spice line 12: xmp has no l=, so its gate length is unknown}

test porstress-devices-garbled-length {a MOS whose l= is not a number is an error} -body {
    flat [string map {"l=0.4u" "l={lp}"} $two_level] top {vdd 0 out}
} -returnCodes error -result {top.spice line 12: l of xmp '{lp}' is not a number (write e.g. 10k, 953e6, 100n, 2.5meg)}

test porstress-devices-ports {an instance with one net too few is an error} -body {
    flat $two_level top {vdd 0}
} -returnCodes error -result {xdut gives 2 nets to top, which has 3 ports}

test porstress-devices-no-top {a cell that no netlist defines is an error} -body {
    flat $two_level por {vdd 0 out}
} -returnCodes error -result {no .subckt por in por.spice}

test porstress-instance-deck {the deck instantiates por as xdut on vdd 0 rstn} -body {
    abers::porstress::instance [slurp [root benches por_stress.sp]] benches/por_stress.sp por
} -result {xdut {vdd 0 rstn}}

test porstress-instance-none {a deck without the cell is an error} -body {
    abers::porstress::instance "* deck\nXDUT vdd 0 rstn trip\n" deck.sp por
} -returnCodes error -result {deck.sp: no instance of por}

test porstress-instance-twice {a deck with two instances of the cell is an error} -body {
    abers::porstress::instance "* deck\nXA vdd 0 r1 por\nXB vdd 0 r2 por\n" deck.sp por
} -returnCodes error -result {deck.sp line 3: a second instance of por}

# --- the largest pair by hand ------------------------------------------------------

# stress_wave_hand.txt, columns vdd out mid k at t = 0, 1, 2 us:
#   1.0 0.2 0.5 0.1 / 2.0 0.4 1.5 0.3 / 1.5 1.8 0.2 0.6
# xmn (d vdd, g mid, s k, b 0): vgs |mid - k| 0.4 1.2 0.4; vgd |mid - vdd|
# 0.5 0.5 1.3; vgb |mid| 0.5 1.5 0.2; vds |vdd - k| 0.9 1.7 0.9; vdb = vdd
# 1.0 2.0 1.5 and its forward twin -vdd, least negative -1.0; vsb = k 0.1 0.3
# 0.6, forward -0.1.
# xq (c 0, b 0, e k): vcb 0; vbe and vce |k| up to 0.6.
# xr (1 mid, 2 0, bn 0): vbn1 |mid| up to 1.5; vbn2 0.
# xc (vdd out): |vdd - out| 0.8 1.6 0.3.
# xmp (d out, g mid, s vdd, b vdd): vgs and vgb |mid - vdd| up to 1.3; vgd
# |mid - out| 0.3 1.1 1.6; vds |out - vdd| 0.8 1.6 0.3; vdb = vdd - out 0.8
# 1.6 -0.3 and its forward twin out - vdd up to 0.3; vsb 0.
test porstress-extremes-hand {every pair of every device by hand} -body {
    rounded [abers::porstress::extremes [flat $two_level top {vdd 0 out}] [wave hand]]
} -result {{vgs 1.200000 vgd 1.300000 vgb 1.500000 vds 1.700000 vdb 2.000000 vdb_fwd -1.000000 vsb 0.600000 vsb_fwd -0.100000} {vcb 0.000000 vbe 0.600000 vce 0.600000} {vbn1 1.500000 vbn2 0.000000} {vpm 1.600000} {vgs 1.300000 vgd 1.600000 vgb 1.300000 vds 1.600000 vdb 1.600000 vdb_fwd 0.300000 vsb 0.000000 vsb_fwd 0.000000}}

# stress_wave_order.txt on the duo (xm1 d a g b, xm2 d b g a): a = 0.9 V at
# 0 us, b = 0.5 V at 1 us. xm1 has vds 0.9 and xm2 0.5.
test porstress-leaders-first {the larger pair in the first device keeps the lead} -body {
    set devices [flat $duo duo {a b 0}]
    leader $devices [wave order] sg13_hv_nmos vds
} -result {0.900000 xdut.xm1}

test porstress-leaders-second {the larger pair in the second device takes the lead} -body {
    set devices [lreverse [flat $duo duo {a b 0}]]
    leader $devices [wave order] sg13_hv_nmos vds
} -result {0.900000 xdut.xm1}

# stress_wave_tie.txt: a = 0.7 V at 0 us, b = 0.7 V at 1 us, so both have vds 0.7.
test porstress-leaders-tie {a tie keeps the device that comes first, in either order} -body {
    set devices [flat $duo duo {a b 0}]
    list [leader $devices [wave tie] sg13_hv_nmos vds] [leader [lreverse $devices] [wave tie] sg13_hv_nmos vds]
} -result {{0.700000 xdut.xm1} {0.700000 xdut.xm2}}

test porstress-leaders-classes {each class keeps its own leader} -body {
    set devices [flat $two_level top {vdd 0 out}]
    set lead [abers::porstress::leaders $devices [abers::porstress::extremes $devices [wave hand]]]
    list [dict keys $lead] [lindex [dict get $lead sg13_hv_pmos vgd] 1] [lindex [dict get $lead cap_cmim vpm] 1]
} -result {{sg13_hv_nmos sg13_hv_pmos pnpmpa rhigh cap_cmim} xdut.xmp xdut.xc}

# --- limits of the kit -------------------------------------------------------------

test porstress-kit-copy {the copy's model card gives the six limits through its include} -body {
    copy_limits stress_moshv_mod.lib
} -result {vgs {3.0 {VGS_MAX in stress_moshv_parm.lib}} vgd {3.0 {VGD_MAX in stress_moshv_parm.lib}} vgb {3.0 {VGB_MAX in stress_moshv_parm.lib}} vds {3.0 {VDS_MAX in stress_moshv_parm.lib}} vdb {1.6 {VDB_MAX in stress_moshv_parm.lib}} vdb_fwd {1.6 {VDB_MAX in stress_moshv_parm.lib}} vsb {1.6 {VSB_MAX in stress_moshv_parm.lib}} vsb_fwd {1.6 {VSB_MAX in stress_moshv_parm.lib}}}

test porstress-kit-bare {a copy without the limits is an error} -body {
    copy_limits stress_moshv_bare.lib
} -returnCodes error -result {tests/cases/por/stress_moshv_bare.lib: .model sg13g2_hv_nmos_psp has no VGS_MAX}

test porstress-kit-garbled {a copy with a garbled limit is an error} -body {
    copy_limits stress_moshv_garbled.lib
} -returnCodes error -result {tests/cases/por/stress_moshv_garbled.lib: VDB_MAX of sg13g2_hv_nmos_psp '1.6x' is not a number: unknown suffix 'x' (t g meg k m u n p f)}

test porstress-kit-unplaced {a limit that the check does not place is an error} -body {
    set text [string map {"+ SWSOA = " "+ VXX_MAX = 1.0\n+ SWSOA = "} [slurp [root tests cases por stress_moshv_parm.lib]]]
    spit [file join $tmp kit stress_moshv_parm.lib] $text
    file copy -force [root tests cases por stress_moshv_mod.lib] [file join $tmp kit]
    set card [abers::porstress::model_card [file join $tmp kit stress_moshv_mod.lib] sg13_hv_nmos sg13g2_hv_nmos_psp]
    abers::porstress::class_limits $card sg13_hv_nmos
} -returnCodes error -match glob -result {*/kit/stress_moshv_parm.lib: .model sg13g2_hv_nmos_psp states vxx_max, which the stress check does not place}

test porstress-kit-missing {a missing model file is an error} -body {
    abers::porstress::model_card [root tests cases por stress_moshv_none.lib] sg13_hv_nmos sg13g2_hv_nmos_psp
} -returnCodes error -match glob -result {no file */tests/cases/por/stress_moshv_none.lib}

test porstress-kit-no-subckt {a model file without the subckt is an error} -body {
    abers::porstress::model_card [root tests cases por stress_moshv_parm.lib] sg13_hv_nmos sg13g2_hv_nmos_psp
} -returnCodes error -result {tests/cases/por/stress_moshv_parm.lib: no .subckt sg13_hv_nmos}

test porstress-kit-no-model {a subckt whose model card is nowhere is an error} -body {
    abers::porstress::model_card [root tests cases por stress_moshv_mod.lib] sg13_hv_nmos sg13g2_hv_nmos_rf
} -returnCodes error -result {tests/cases/por/stress_moshv_mod.lib: no .model sg13g2_hv_nmos_rf for .subckt sg13_hv_nmos}

test porstress-kit-real {the kit's own limits: HV MOS 3.0 and 1.6 V, LV 1.6 V, npn13G2, none for the rest} -body {
    lmap cell {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos npn13g2 pnpmpa rhigh rppd rsil cap_cmim} {
        set limits [abers::porstress::kit_class $models $cell]
        list $cell [dict map {pair limit} $limits {lindex $limit 0}]
    }
} -result {{sg13_hv_nmos {vgs 3.0 vgd 3.0 vgb 3.0 vds 3.0 vdb 1.6 vdb_fwd 1.6 vsb 1.6 vsb_fwd 1.6}} {sg13_hv_pmos {vgs 3.0 vgd 3.0 vgb 3.0 vds 3.0 vdb 1.6 vdb_fwd 1.6 vsb 1.6 vsb_fwd 1.6}} {sg13_lv_nmos {vgs 1.6 vgd 1.6 vgb 1.6 vds 1.6 vdb 1.6 vdb_fwd 1.6 vsb 1.6 vsb_fwd 1.6}} {sg13_lv_pmos {vgs 1.6 vgd 1.6 vgb 1.6 vds 1.6 vdb 1.6 vdb_fwd 1.6 vsb 1.6 vsb_fwd 1.6}} {npn13g2 {vcb 5.1 vbe 1.6 vce 1.6}} {pnpmpa {}} {rhigh {}} {rppd {}} {rsil {}} {cap_cmim {}}}

test porstress-kit-source {the kit's HV limits come from the parameter file that the model file includes} -body {
    lindex [dict get [abers::porstress::kit_class $models sg13_hv_pmos] vdb] 1
} -result {VDB_MAX in sg13g2_moshv_parm.lib}

# --- judging just past and just inside -----------------------------------------------

# stress_wave_kit_edge.txt: a = 1.61 V and b = 1.59 V, so xm1 has vdb 1.61
# and xm2 1.59 against the kit's 1.6 V; every other pair stays under 3.0 V.
test porstress-judge-kit-edge {1.61 V misses the kit's 1.6 V and 1.59 V meets it} -body {
    dict get [judged kit_edge] kit
} -result {{miss: xdut.xm1 sg13_hv_nmos vdb 1.6100 V over the kit's 1.6 V (VDB_MAX in stress_moshv_parm.lib)}}

# stress_wave_junction_edge.txt: vdb 12.01 V on xm1, 11.99 V on xm2.
test porstress-judge-junction-edge {12.01 V misses the process specification's 12 V and 11.99 V meets it} -body {
    lines [dict get [judged junction_edge] process] { vdb }
} -result {{miss: xdut.xm1 sg13_hv_nmos vdb 12.0100 V over the process specification's 12 V (section 2.4, BVNPWhv)}}

# stress_wave_gate_edge.txt: xm2's gate is a, 3.31 V over its source and body;
# xm1's is b, 3.29 V.
test porstress-judge-gate-edge {3.31 V misses the process specification's 3.3 V and 3.29 V meets it} -body {
    lines [dict get [judged gate_edge] process] { vg[sb] }
} -result {{miss: xdut.xm2 sg13_hv_nmos vgs 3.3100 V over the process specification's 3.3 V (section 2.4, VGS)} {miss: xdut.xm2 sg13_hv_nmos vgb 3.3100 V over the process specification's 3.3 V (section 2.4, VGS)}}

test porstress-judge-gate-length {a gate of 0.59 um has no process limit, one of 0.6 um has} -body {
    set text [string map {"XM1 a b vss vss sg13_hv_nmos w=1u l=1u" "XM1 a b vss vss sg13_hv_nmos w=1u l=0.59u"
                          "XM2 b a vss vss sg13_hv_nmos w=1u l=1u" "XM2 b a vss vss sg13_hv_nmos w=1u l=0.6u"} $duo]
    set judged [judged gate_edge $text]
    list [dict get $judged unstated] [lines [dict get $judged process] { vg[sb] }]
} -result {{{no process limit: xdut.xm1 sg13_hv_nmos vgs 3.2900 V, L 0.59 um is under the 0.6 um for which section 2.4 states its limit} {no process limit: xdut.xm1 sg13_hv_nmos vgd 0.0200 V, L 0.59 um is under the 0.6 um for which section 2.4 states its limit} {no process limit: xdut.xm1 sg13_hv_nmos vgb 3.2900 V, L 0.59 um is under the 0.6 um for which section 2.4 states its limit}} {{miss: xdut.xm2 sg13_hv_nmos vgs 3.3100 V over the process specification's 3.3 V (section 2.4, VGS)} {miss: xdut.xm2 sg13_hv_nmos vgb 3.3100 V over the process specification's 3.3 V (section 2.4, VGS)}}}

# Judge one device pair at a limit plus each offset, counting the misses
proc at_limit {cell pair limit kit source} {
    set device [dict create path xdut.xm cell $cell nets {} length 1e-6 where test]
    lmap offset {0.01 0.0 -0.01} {
        set tops [list [dict create $pair [expr {$limit + $offset}]]]
        llength [dict get [abers::porstress::judge [list $device] $tops $kit] $source]
    }
}

test porstress-judge-process-each {every limit of the process specification: 10 mV past misses, at and 10 mV inside meet} -body {
    set unlike {}
    set count 0
    dict for {cell pairs} $abers::porstress::process {
        dict for {pair limit} $pairs {
            incr count
            set misses [at_limit $cell $pair [lindex $limit 0] {} process]
            if {$misses ne {1 0 0}} {
                lappend unlike "$cell $pair $misses"
            }
        }
    }
    list $count $unlike
} -result {28 {}}

test porstress-judge-kit-each {every limit that the kit states: 10 mV past misses, at and 10 mV inside meet} -body {
    set unlike {}
    set count 0
    foreach cell {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos npn13g2} {
        set kit [dict create $cell [abers::porstress::kit_class $models $cell]]
        dict for {pair limit} [dict get $kit $cell] {
            incr count
            set misses [at_limit $cell $pair [lindex $limit 0] $kit kit]
            if {$misses ne {1 0 0}} {
                lappend unlike "$cell $pair $misses"
            }
        }
    }
    list $count $unlike
} -result {35 {}}

# stress_wave_rail.txt: a = 0, 3.0009, 0.0009 V.
test porstress-rail-inside {a rail 0.9 mV off vdd at its peak and end passes} -body {
    format %.4f [abers::porstress::rail [wave rail] a 3.0]
} -result 3.0009

test porstress-rail-peak-past {a rail 1.1 mV off vdd at its peak fails} -body {
    abers::porstress::rail [wave rail] a 2.9998
} -returnCodes error -match glob -result {*stress_wave_rail.txt: the rail peaks at 3.0009 V, not at vdd = 2.9998 V}

# stress_wave_rail_end.txt: a = 0, 3.0, 0.0011 V.
test porstress-rail-end-past {a rail 1.1 mV off 0 V at its end fails} -body {
    abers::porstress::rail [wave rail_end] a 3.0
} -returnCodes error -match glob -result {*stress_wave_rail_end.txt: the rail starts or ends at 0.0011 V, not at 0 V}

test porstress-rail-none {a wave without the rail's column fails} -body {
    abers::porstress::rail [wave rail] vdd 3.0
} -returnCodes error -match glob -result {*stress_wave_rail.txt: no column v(vdd) of the rail}

# --- faulty waves ------------------------------------------------------------------

test porstress-wave-missing-node {a device net without a column is an error} -body {
    abers::porstress::extremes [flat $two_level top {vdd 0 out}] [wave missing]
} -returnCodes error -match glob -result {*stress_wave_missing.txt: net xdut.xl1.k of xdut.xl1.xmn has no column v(xdut.xl1.k)}

test porstress-wave-garbled {a garbled number is an error} -body {
    wave garbled
} -returnCodes error -match glob -result {*stress_wave_garbled.txt line 3: '1.5x' is not a number}

test porstress-wave-cut {a last row cut short is an error} -body {
    wave cut
} -returnCodes error -match glob -result {*stress_wave_cut.txt line 4: 3 columns, not 5}

test porstress-wave-single {a single row is an error} -body {
    wave single
} -returnCodes error -match glob -result {*stress_wave_single.txt: fewer than two rows}

test porstress-wave-absent {a missing file is an error} -body {
    abers::porstress::wave [file join $tmp cases stress_wave_absent.txt]
} -returnCodes error -match glob -result {no file *stress_wave_absent.txt}

test porstress-wave-twice {a column twice is an error} -body {
    wave twice
} -returnCodes error -match glob -result {*stress_wave_twice.txt line 1: column 'v(out)' twice}

test porstress-wave-column {a column that is not v(<net>) is an error} -body {
    abers::porstress::wave [spit [file join $tmp bad_column.txt] "time v(a) i(vvdd)\n0 1 2\n1 1 2\n"]
} -returnCodes error -match glob -result {*bad_column.txt line 1: column 'i(vvdd)' is not v(<net>)}

# --- the deck's real output --------------------------------------------------------

# The fixture folder: the netlist that the tt run simulated, and its wave
# trimmed to the rows that hold each pair's extremes.
set run [file join $tmp run]
file mkdir $run
file copy [root tests fixtures por stress-sch-tt.cells.spice] [file join $run cells.spice]
set fixture [slurp [root tests fixtures por stress-sch-tt.txt]]
if {![regsub {^# trimmed by tests/fixtures/por/make_stress_fixture.tcl from 40031 rows\n} $fixture {} body]} {
    error "tests/fixtures/por/stress-sch-tt.txt does not name its generator"
}
spit [file join $run por_stress.txt] $body
set printed [slurp [root tests fixtures por stress-sch-tt.post.txt]]
set stdout [slurp [root tests fixtures por stress-sch-tt.stdout.txt]]

# Read a measure of the deck from its stdout
proc measure {name} {
    global stdout
    if {![regexp -line "^$name = +(\\S+) at=" $stdout -> value]} {
        error "no $name in the fixture's stdout"
    }
    return $value
}

test porstress-fixture-post {the post on the trimmed wave prints what it printed on the whole run} -body {
    set text [abers::porstress::post $run 3.0 [root benches por_stress.sp]]
    list [regsub -line {^wave_rows = 115$} $text {wave_rows = 40031} text] [expr {$text eq [string trimright $printed \n]}]
} -result {1 1}

test porstress-fixture-meas-vds {the deck's measure of xmsw's largest VDS equals the post's reading} -body {
    set devices [flat [slurp [file join $run cells.spice]] por {vdd 0 rstn}]
    set tops [abers::porstress::extremes $devices [abers::porstress::wave [file join $run por_stress.txt]]]
    set i [lsearch -exact [lmap device $devices {dict get $device path}] xdut.xmsw]
    list [dict get [lindex $tops $i] vds] [measure meas_xmsw_vds_max_v]
} -match glob -result {0.930533* 9.305331e-01}

test porstress-fixture-meas-vds-rel {the two readings of xmsw's VDS agree within 1e-6} -body {
    set devices [flat [slurp [file join $run cells.spice]] por {vdd 0 rstn}]
    set tops [abers::porstress::extremes $devices [abers::porstress::wave [file join $run por_stress.txt]]]
    set i [lsearch -exact [lmap device $devices {dict get $device path}] xdut.xmsw]
    dict get [lindex $tops $i] vds
} -match rel1e6 -result [measure meas_xmsw_vds_max_v]

test porstress-fixture-meas-vsb {the printed hv_nmos_vsb_max_v, at xmhs, equals the deck's measure of its VSB to all seven digits} -body {
    set figures [figures $printed 0]
    list [regexp -line {^hv_nmos vsb: \S+ V at xdut.xmhs;} $printed] [format %.6e [dict get $figures hv_nmos_vsb_max_v]]
} -result [list 1 [measure meas_xmhs_vsb_max_v]]

test porstress-fixture-meas-vsb-rel {the two readings of xmhs's VSB agree within 1e-6} -body {
    dict get [figures $printed 0] hv_nmos_vsb_max_v
} -match rel1e6 -result [measure meas_xmhs_vsb_max_v]

# The drains of xmrst2, xi2n and xi1p sit at 3.0 V over their bodies at the
# top of the ramp: over the kit's 1.6 V, under the process's 12 V.
test porstress-fixture-disagree {VDB of 3.0 V misses the kit's 1.6 V and meets the process's 12 V, printed plainly} -body {
    set figures [figures $printed 0]
    list [dict get $figures hv_nmos_vdb_max_v] [dict get $figures hv_pmos_vdb_max_v] \
        [dict get $figures kit_miss_count] [dict get $figures process_miss_count] \
        [lines [split $printed \n] {^disagree: }] [llength [lines [split $printed \n] {^miss: .* vdb 3.0000 V over the kit's 1.6 V}]]
} -result {3 3 11 0 {{disagree: hv_nmos vdb 3.0000 V at xdut.xmrst2 is over the kit's 1.6 V and under the process specification's 12 V} {disagree: hv_pmos vdb 3.0000 V at xdut.xi1p is over the kit's 1.6 V and under the process specification's 12 V}} 3}

test porstress-fixture-figures {every figure line is name = number, and no other line looks like one} -body {
    set bad {}
    foreach line [split [string trimright $printed \n] \n] {
        if {[regexp {=} $line] && ![regexp {^[a-z0-9_]+ = [-0-9.e+]+$} $line]} {
            lappend bad $line
        }
    }
    list [dict size [figures $printed 0]] $bad
} -result {28 {}}

# --- the post script ---------------------------------------------------------------

test porstress-script-run {the script prints the figures of a run folder and exits 0} -body {
    lassign [post [list PDK=ihp-sg13g2 SIGNOFF_DIR=$run SIGNOFF_VDD=3.0]] code out err
    list $code [dict get [figures $out 0] wave_rows] $err
} -result {0 115 {}}

test porstress-script-no-dir {the script without SIGNOFF_DIR fails} -body {
    post [list -u SIGNOFF_DIR PDK=ihp-sg13g2 SIGNOFF_VDD=3.0]
} -result {1 {} {por_stress_post: SIGNOFF_DIR is not set}}

test porstress-script-no-wave {the script on a folder without the wave fails} -body {
    set dir [file join $tmp nowave]
    file mkdir $dir
    file copy -force [file join $run cells.spice] $dir
    lassign [post [list PDK=ihp-sg13g2 SIGNOFF_DIR=$dir SIGNOFF_VDD=3.0]] code out err
    list $code $out [string match {por_stress_post: no file */nowave/por_stress.txt} $err]
} -result {1 {} 1}

test porstress-script-no-netlist {the script on a folder without cells.spice fails} -body {
    set dir [file join $tmp nonetlist]
    file mkdir $dir
    file copy -force [file join $run por_stress.txt] $dir
    lassign [post [list PDK=ihp-sg13g2 SIGNOFF_DIR=$dir SIGNOFF_VDD=3.0]] code out err
    list $code $out [string match {por_stress_post: no file */nonetlist/cells.spice} $err]
} -result {1 {} 1}

test porstress-script-rail {the script with another vdd than the wave's fails} -body {
    lassign [post [list PDK=ihp-sg13g2 SIGNOFF_DIR=$run SIGNOFF_VDD=3.3]] code out err
    list $code $out [string match {por_stress_post: *por_stress.txt: the rail peaks at 3.0000 V, not at vdd = 3.3 V} $err]
} -result {1 {} 1}

test porstress-script-garbled-vdd {the script with a garbled vdd fails} -body {
    post [list PDK=ihp-sg13g2 SIGNOFF_DIR=$run SIGNOFF_VDD=3.0x]
} -result {1 {} {por_stress_post: vdd '3.0x' is not a number: unknown suffix 'x' (t g meg k m u n p f)}}

test porstress-script-no-kit {the script without the kit fails} -body {
    lassign [post [list PDK=ihp-sg13g2 PDK_ROOT=[file join $tmp nokit] SIGNOFF_DIR=$run SIGNOFF_VDD=3.0]] code out err
    list $code $out [string match {por_stress_post: PDK_ROOT '*nokit' is not a folder} $err]
} -result {1 {} 1}

file delete -force $tmp
cleanupTests
