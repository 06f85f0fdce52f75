# pnp.test: the substrate PNP overlay

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require abers
package require abers::testkit
namespace import ::abers::testkit::*
if {[info commands ::abers::pnp::overlay] eq ""} {
    source [root tcl abers pnp.tcl]
}
set env(PDK) ihp-sg13g2

set tmp [scratch pnp]
set small [slurp [root tests cases pnp small.spice]]
set run_text [slurp [root tests cases pnp stress_run.txt]]

# Overlay the small block
proc small {{text ""}} {
    if {$text eq ""} {
        set text $::small
    }
    abers::pnp::overlay $text blk small.spice
}

# Keep the lines that the overlay added
proc added_lines {result} {
    lsearch -all -inline -regexp [split [dict get $result text] \n] {^(Xpnp|Vpnp)}
}

# |actual / expected - 1| <= tol
proc within {tol expected actual} {
    expr {abs($actual / double($expected) - 1.0) <= $tol}
}

# Run a deck in a scratch folder with the kit's .spiceinit; returns stdout
proc ngspice_run {name deck} {
    set dir [file join $::tmp $name]
    file mkdir $dir
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    spit [file join $dir deck.sp] $deck
    set here [pwd]
    cd $dir
    set failed [catch {exec -ignorestderr env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 timeout 60 ngspice -b deck.sp 2>stderr.log} out]
    cd $here
    if {$failed} {
        return -code error "ngspice in $dir: $out"
    }
    return $out
}

puts "pnp.test: the transform by hand"

test pnp-overlay-small {one PMOS of m=2 gives a pnp per p+ region, the NMOS is left alone} -body {
    set result [small]
    list [added_lines $result] [dict get $result area_um2] [dict get $result perimeter_um] [dict get $result skipped]
} -result {{{Xpnp_M1_d pnp_sub W A pnpMPA a=1p p=6u} {Xpnp_M1_s pnp_sub W B pnpMPA a=0.6p p=4u} {Vpnp_sub pnp_sub VSS 0}} 1.6 10.0 {}}

test pnp-overlay-order {the pnps go last in the cell, before its .ends, under a generated header} -body {
    set lines [split [string trimright [dict get [small] text]] \n]
    list [lindex $lines 0] [lrange $lines end-4 end] [llength [lsearch -all $lines {XM2 *}]]
} -result {{* substrate PNP overlay of small.spice, written by abers sim rect -bench pnp} {{* Substrate PNP of each PMOS p+ region, collectors summed in Vpnp_sub} {Xpnp_M1_d pnp_sub W A pnpMPA a=1p p=6u} {Xpnp_M1_s pnp_sub W B pnpMPA a=0.6p p=4u} {Vpnp_sub pnp_sub VSS 0} {.ends blk}} 1}

test pnp-overlay-added {each pnp is listed with its emitter, base, area and perimeter} -body {
    lmap pnp [dict get [small] added] {dict values $pnp}
} -result {{Xpnp_M1_d A W 1.0 6.0} {Xpnp_M1_s B W 0.6 4.0}}

test pnp-overlay-no-m {a PMOS without m counts once} -body {
    added_lines [small [string map {" m=2 ad=0.5p" " ad=0.5p"} $small]]
} -result {{Xpnp_M1_d pnp_sub W A pnpMPA a=0.5p p=3u} {Xpnp_M1_s pnp_sub W B pnpMPA a=0.3p p=2u} {Vpnp_sub pnp_sub VSS 0}}

test pnp-overlay-no-perimeter {a region without its perimeter gets no p} -body {
    added_lines [small [string map {"+ ps=2u" ""} $small]]
} -result {{Xpnp_M1_d pnp_sub W A pnpMPA a=1p p=6u} {Xpnp_M1_s pnp_sub W B pnpMPA a=0.6p} {Vpnp_sub pnp_sub VSS 0}}

test pnp-overlay-well-node {a region on the well's own node is left out and listed} -body {
    set result [small [string map {"XM1 A G B W" "XM1 A G W W"} $small]]
    list [added_lines $result] [dict get $result skipped]
} -result {{{Xpnp_M1_d pnp_sub W A pnpMPA a=1p p=6u} {Vpnp_sub pnp_sub VSS 0}} {{XM1 s W}}}

test pnp-overlay-no-ad {a PMOS without AD is refused} -body {
    small [string map {" ad=0.5p" ""} $small]
} -returnCodes error -result {small.spice line 3: XM1 has no ad, so its p+ area is unknown}

test pnp-overlay-no-as {a PMOS without AS is refused} -body {
    small [string map {" as=0.3p" ""} $small]
} -returnCodes error -result {small.spice line 3: XM1 has no as, so its p+ area is unknown}

test pnp-overlay-ad-zero {an area of 0 is refused} -body {
    small [string map {"ad=0.5p" "ad=0"} $small]
} -returnCodes error -result {small.spice line 3: ad of XM1 is not positive}

test pnp-overlay-ad-least {the least area over 0 is taken} -body {
    lindex [added_lines [small [string map {"ad=0.5p" "ad=1e-30"} $small]]] 0
} -result {Xpnp_M1_d pnp_sub W A pnpMPA a=2e-18p p=6u}

test pnp-overlay-m-zero {m of 0 is refused} -body {
    small [string map {"m=2 ad" "m=0 ad"} $small]
} -returnCodes error -result {small.spice line 3: m of XM1 is not positive}

test pnp-overlay-garbled-area {a garbled area is refused} -body {
    small [string map {"ad=0.5p" "ad=0.5q"} $small]
} -returnCodes error -result {small.spice line 3: ad '0.5q' is not a number: unknown suffix 'q' (t g meg k m u n p f)}

test pnp-overlay-garbled-param {a field that is no key=value is refused} -body {
    small [string map {"m=2 ad" "m=2 = ad"} $small]
} -returnCodes error -result {small.spice line 3: '=' is not a parameter key=value}

test pnp-overlay-hv {an hv PMOS is refused} -body {
    small [string map {"W sg13_lv_pmos" "W sg13_hv_pmos"} $small]
} -returnCodes error -result {small.spice line 3: XM1 is an sg13_hv_pmos, whose junction this study does not model}

test pnp-overlay-misplaced {a PMOS model off the sixth field is refused} -body {
    small [string map {"XM1 A G B W" "XM1 A G B"} $small]
} -returnCodes error -result {small.spice line 3: sg13_lv_pmos is not the sixth field of 'XM1 A G B sg13_lv_pmos w=1u l=0.13u m=2 ad=0.5p as=0.3p pd=3u ps=2u'}

test pnp-overlay-outside {a PMOS outside the cell is refused} -body {
    small "$small\nXM9 A G B W sg13_lv_pmos ad=1p as=1p"
} -returnCodes error -result {small.spice line 8: XM9 lies outside .subckt blk}

test pnp-overlay-no-vss {a cell without the substrate port is refused} -body {
    small [string map {"W VSS\n" "W GND\n"} $small]
} -returnCodes error -result {small.spice line 2: .subckt blk has no port VSS for the collectors}

test pnp-overlay-taken {a netlist that uses the collector node is refused} -body {
    small [string map {"C1 A VSS" "C1 A pnp_sub"} $small]
} -returnCodes error -result {small.spice line 5: node pnp_sub is in use, so the overlay cannot take it}

test pnp-overlay-no-pmos {a cell without a PMOS is refused} -body {
    small [string map {"sg13_lv_pmos" "sg13_lv_nmos"} $small]
} -returnCodes error -result {small.spice: .subckt blk holds no PMOS with a p+ region off its well node}

test pnp-overlay-no-ends {a cell without .ends is refused} -body {
    small [string map {".ends blk" ""} $small]
} -returnCodes error -result {small.spice: .subckt blk has no .ends}

test pnp-overlay-other-cell {a PMOS outside the cell named is refused} -body {
    abers::pnp::overlay $small rect small.spice
} -returnCodes error -result {small.spice line 3: XM1 lies outside .subckt rect}

test pnp-overlay-no-cell {a netlist without the cell is refused} -body {
    abers::pnp::overlay [string map {sg13_lv_pmos sg13_lv_nmos} $small] rect small.spice
} -returnCodes error -result {small.spice: no definition of .subckt rect}

test pnp-overlay-twice {a cell defined twice is refused} -body {
    small "$small\n$small"
} -returnCodes error -result {small.spice: 2 definitions of .subckt blk}

test pnp-overlay-empty {an empty netlist is refused} -body {
    small " "
} -returnCodes error -result {small.spice: no definition of .subckt blk}

test pnp-overlay-missing {a missing netlist is refused} -body {
    abers::pnp::overlay [slurp [root tests cases pnp none.spice]] blk none.spice
} -returnCodes error -match glob -result {*none.spice*}

test pnp-overlay-extracted {lines of the merged extracted rect, one over continuation lines: two PMOS give four pnps} -body {
    added_lines [abers::pnp::overlay [slurp [root tests cases stress_flat.spice]] rect stress_flat.spice]
} -result {{Xpnp_M1_d pnp_sub p1 p2 pnpMPA a=8.8p p=50.2u} {Xpnp_M1_s pnp_sub p1 y5 pnpMPA a=8.8p p=50.2u} {Xpnp_M2_d pnp_sub p2 VDD pnpMPA a=8.8p p=50.2u} {Xpnp_M2_s pnp_sub p2 y6 pnpMPA a=8.8p p=50.2u} {Vpnp_sub pnp_sub VSS 0}}

puts "pnp.test: the kit's two junction models"

set kit [abers::spice::kit]
set models [dict get $kit models]
set facts [abers::pnp::facts $models]

test pnp-facts {both models' junction figures as the kit gives them} -body {
    dict map {name value} $facts {format %.5g $value}
} -result {is 1.66e-19 bf 1.1 nf 1.015 vaf 100 var 150 ikf 0.0003 idsatrbot 2.6746e-08 idsatrsti 1.1115e-15}

test pnp-facts-corners {the bf multiplier of each bipolar corner} -body {
    lmap section {hbt_typ hbt_wcs hbt_bcs} {abers::pnp::bf_factor $models $section}
} -result {1.0 0.76 1.24}

test pnp-scale-hand {the pmos scale of a rect p+ region by hand} -body {
    # (2.6746e-8 A/m2 12.32e-12 m2 + 1.1115e-15 A/m 69.4e-6 m) / (1.66e-19 A 12.32 (1 + 1/1.1)) = 0.10415
    format %.5f [abers::pnp::scale $facts 12.32 69.4 1.0]
} -result 0.10415

test pnp-scale-area {the scale of a region without perimeter is the ratio of the area terms} -body {
    format %.5f [abers::pnp::scale $facts 1.0 0 0.76]
} -result [format %.5f [expr {2.6746e-20 / (1.66e-19 * (1 + 1 / (1.1 * 0.76)))}]]

test pnp-scale-zero {an area of 0 is refused} -body {
    abers::pnp::scale $facts 0 10 1.0
} -returnCodes error -result {scale: p+ area 0 um2 is not positive}

# Copy a kit file into the scratch folder with one edit
proc kit_copy {name from to} {
    set dir [file join $::tmp kit]
    file mkdir $dir
    foreach file {sg13g2_hbt_mod.lib sg13g2_moslv_parm.lib cornerHBT.lib} {
        file copy -force [file join $::models $file] $dir
    }
    set path [file join $dir $name]
    set text [slurp $path]
    if {[string first $from $text] < 0} {
        return -code error "$name holds no '$from'"
    }
    spit $path [string map [list $from $to] $text]
    return $dir
}

test pnp-facts-no-is {a pnpMPA card without is is refused} -body {
    abers::pnp::facts [kit_copy sg13g2_hbt_mod.lib "+ is = '1.660E-19*sgp_mpa_is'" "+ js = '1.660E-19*sgp_mpa_is'"]
} -returnCodes error -match glob -result {*sg13g2_hbt_mod.lib, pnpMPA: no parameter is}

test pnp-facts-garbled {a garbled idsatrbot is refused} -body {
    abers::pnp::facts [kit_copy sg13g2_moslv_parm.lib "idsatrbot     =  2.6746e-08" "idsatrbot     =  2.67.46e-08"]
} -returnCodes error -match glob -result {*sg13g2_lv_pmos_psp: idsatrbot = '2.67.46e-08' is not a number}

test pnp-facts-no-pnp {a library without pnpMPA is refused} -body {
    abers::pnp::facts [kit_copy sg13g2_hbt_mod.lib ".subckt pnpMPA" ".subckt pnpMPB"]
} -returnCodes error -match glob -result {*no '.subckt pnpMPA'}

test pnp-facts-missing {a missing kit file is refused} -body {
    abers::pnp::facts [file join $tmp nokit]
} -returnCodes error -match glob -result {no sg13g2_hbt_mod.lib at *}

test pnp-corner-missing {a bipolar corner that the kit lacks is refused} -body {
    abers::pnp::bf_factor $models hbt_xyz
} -returnCodes error -match glob -result {*: no section .LIB hbt_xyz}

test pnp-model-lines {the lines of each overlay} -body {
    list [abers::pnp::model_lines tt kit] [abers::pnp::model_lines ss pmos 0.104154]
} -result {{* substrate PNP overlay kit: bipolars hbt_typ, junction capacitances zeroed
.lib cornerHBT.lib hbt_typ
.param sgp_mpa_cje=0 sgp_mpa_cjc=0
.meas tran pnp_isub avg i(v.xdut.vpnp_sub)} {* substrate PNP overlay pmos: bipolars hbt_wcs, junction capacitances zeroed
.lib cornerHBT.lib hbt_wcs
.param sgp_mpa_cje=0 sgp_mpa_cjc=0
.param sgp_mpa_is=0.104154
.meas tran pnp_isub avg i(v.xdut.vpnp_sub)}}

test pnp-model-lines-unknown {an unknown overlay is refused} -body {
    abers::pnp::model_lines tt plain
} -returnCodes error -result {overlay 'plain' is neither kit nor pmos}

puts "pnp.test: the run reader"

test pnp-parse-points {each stress point takes the current of its own period, whichever is larger} -body {
    set read [abers::pnp::parse $run_text {max_pair_v max_fwd_v} run]
    list [dict get $read figures] [dict get $read stresses] [lmap point [dict get $read points] {dict get $point isub}]
} -result {{max_pair_v 0.876361 max_fwd_v 0.812442} {{index 0 pair 0.67859 fwd 0.585625 isub 1.7e-8} {index 1 pair 0.876361 fwd 0.812442 isub 0.00014}} {1.6e-8 0.000136}}

test pnp-parse-falling {the same with the currents falling from point to point} -body {
    set text [string map {1.700000e-08 2.000000e-04 1.400000e-04 3.000000e-09} $run_text]
    lmap stress [dict get [abers::pnp::parse $text {} run] stresses] {dict get $stress isub}
} -result {0.0002 3e-9}

test pnp-parse-point {a point's curve, P_rcv and VDC} -body {
    lindex [dict get [abers::pnp::parse $run_text {} run] points] 1
} -result {index 1 curve 1 isub 0.000136 dbm 5.65741 vdc 4.34867}

test pnp-parse-garbled {a garbled substrate current is refused} -body {
    abers::pnp::parse [string map {1.360000e-04 1.36.0e-04} $run_text] {} run
} -returnCodes error -result {run line 8: substrate current does not parse: 'pnp_isub            =  1.36.0e-04 from=  0.000000e+00 to=  3.147950e-08'}

test pnp-parse-no-window {a point without a substrate current before it is refused} -body {
    abers::pnp::parse [join [lrange [split $run_text \n] 3 end] \n] {} run
} -returnCodes error -result {run line 2: point 0 has no substrate current before it}

test pnp-parse-no-stress-period {a stress point whose period was not measured is refused} -body {
    abers::pnp::parse [string map {"pnp_isub            =  1.700000e-08 from=  0.000000e+00 to=  1.049320e-09\n" ""} $run_text] {} run
} -returnCodes error -result {run line 6: stress point 0 has no substrate current of its own period}

test pnp-parse-missing-figure {a figure that the deck left unprinted is refused} -body {
    abers::pnp::parse $run_text {max_pair_v pce_peak_pct} run
} -returnCodes error -result {run: figure pce_peak_pct missing}

test pnp-parse-summary {the resource summary of ngspice is no figure} -body {
    dict get [abers::pnp::parse "$run_text\nStack = 0 bytes.\n" {max_fwd_v} run] figures
} -result {max_pair_v 0.876361 max_fwd_v 0.812442}

test pnp-parse-empty {an empty log gives no point and misses its figures} -body {
    abers::pnp::parse "" {max_fwd_v} run
} -returnCodes error -result {run: figure max_fwd_v missing}

test pnp-parse-plain {a run without the overlay reads its points with no substrate current} -body {
    set text [join [lsearch -all -inline -not [split $run_text \n] pnp_isub*] \n]
    set read [abers::pnp::parse $text {max_fwd_v} run 0]
    list [llength [dict get $read points]] [lindex [dict get $read stresses] 1]
} -result {2 {index 1 pair 0.876361 fwd 0.812442 isub {}}}

test pnp-parse-plain-measured {a substrate current in a run without the overlay is refused} -body {
    abers::pnp::parse $run_text {} run 0
} -returnCodes error -result {run line 2: a substrate current in a run without the overlay}

test pnp-finish {a deck quits after its own control blocks} -body {
    abers::pnp::finish "* deck\n.control\ntran 1n 2n\n.endc\n.end\n" deck
} -result "* deck\n.control\ntran 1n 2n\n.endc\n.control\nquit\n.endc\n.end\n"

test pnp-finish-no-end {a deck without .end is refused} -body {
    abers::pnp::finish "* deck\n.control\n.endc\n" deck
} -returnCodes error -result {deck does not end with .end}

test pnp-loads {the loads of each curve of the stress deck} -body {
    abers::pnp::loads [slurp [root benches stress.sp]] stress.sp
} -result {10000.0 2000.0}

test pnp-loads-missing {a deck without plan_r_load is refused} -body {
    abers::pnp::loads "* deck" deck.sp
} -returnCodes error -result {deck.sp: no plan_r_load}

puts "pnp.test: the command line"

test pnp-bench-sch {the bench refuses the schematic} -body {
    abers::sim::rect -bench pnp -corners tt -netlist sch
} -returnCodes error -result {abers sim rect: -bench pnp overlays the extracted netlist only (-netlist ext)}

test pnp-bench-both {the bench refuses both netlists} -body {
    abers::sim::rect -bench pnp -corners tt
} -returnCodes error -result {abers sim rect: -bench pnp overlays the extracted netlist only (-netlist ext)}

puts "pnp.test: the substrate current in ngspice against the Gummel current by hand"

# Deck of one PMOS whose drain sits 0.6 V over its well, the collector at VSS
proc gummel_deck {overlay scale} {
    set cell ".subckt cell E W VSS\nXM1 E W W W sg13_lv_pmos w=1u l=0.13u m=2 ad=4p as=4p pd=10u ps=10u\n.ends cell"
    set result [abers::pnp::overlay $cell cell cell.spice]
    return [join [list "* pnp.test: one pnpMPA at V_EB = 0.6 V" ".lib cornerMOSlv.lib mos_tt" \
        [abers::pnp::model_lines tt $overlay $scale] [dict get $result text] \
        ".param veb=0.6" "VE e 0 {veb}" "XDUT e 0 0 cell" ".control" "alterparam veb = 0.6" "reset" "tran 1e-11 1e-9" ".endc" ".end"] \n]
}

# Collector current of pnpMPA by hand: Gummel-Poon in forward, V_CB = 0
# Ic = is A (exp(V_EB / (nf Vt)) - 1) / qb, q1 = 1 / (1 - V_EB / var),
# q2 = is (exp(V_EB / (nf Vt)) - 1) / ikf, qb = q1 (1 + sqrt(1 + 4 q2)) / 2
proc gummel {facts area veb} {
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set diode [expr {exp($veb / ([dict get $facts nf] * $vt)) - 1.0}]
    set q1 [expr {1.0 / (1.0 - $veb / [dict get $facts var])}]
    set q2 [expr {[dict get $facts is] * $diode / [dict get $facts ikf]}]
    set qb [expr {$q1 * (1.0 + sqrt(1.0 + 4.0 * $q2)) / 2.0}]
    return [expr {[dict get $facts is] * $area * $diode / $qb}]
}

set kit_out ""
set pmos_out ""
test pnp-gummel-kit {the deck's substrate current within 2 % of the hand figure} -body {
    set ::kit_out [ngspice_run gummel_kit [abers::pnp::finish [gummel_deck kit 1.0] gummel]]
    set isub [lindex [dict get [abers::pnp::parse $::kit_out {} gummel_kit] measures] end]
    set hand [gummel $facts 8.0 0.6]
    set error [abers::spice::errors [slurp [file join $tmp gummel_kit stderr.log]]]
    list [within 0.02 $hand $isub] [format %.3g $hand] $error
} -result {1 1.11e-08 {}}

test pnp-gummel-pmos {the pmos overlay scales the substrate current by its own factor} -body {
    set scale [abers::pnp::scale $facts 8.0 10.0 1.0]
    set ::pmos_out [ngspice_run gummel_pmos [abers::pnp::finish [gummel_deck pmos $scale] gummel]]
    set kit [lindex [dict get [abers::pnp::parse $::kit_out {} gummel_kit] measures] end]
    set pmos [lindex [dict get [abers::pnp::parse $::pmos_out {} gummel_pmos] measures] end]
    within 0.005 [expr {$kit * $scale}] $pmos
} -result 1

test pnp-gummel-past {a hand figure 3 % off misses the 2 % tolerance} -body {
    set isub [lindex [dict get [abers::pnp::parse $::kit_out {} gummel_kit] measures] end]
    within 0.02 [expr {1.03 * [gummel $facts 8.0 0.6]}] $isub
} -result 0

cleanupTests
