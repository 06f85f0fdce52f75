# size.test: the sizing arithmetic of `abers size rect` (tcl/abers/size.tcl)
# on the real ngspice fixture, and its option errors.
#
# Reference: the thesis "Ultra low power CMOS rectifier design for RF energy
# harvesting systems using self-body-biasing techniques", section 2.6
# (eqs. 2.21, 2.22) and section 4.2.1 (Table 4.1).

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require abers
package require abers::testkit
namespace import ::abers::testkit::*

# This file's cases that carry a known miss run; all.tcl keeps their failure
# out of the failed count and lists it.
testConstraint knownMiss 1

set F [abers::spice::figures [slurp [root tests fixtures devop-tt.stdout.txt]] \
    [abers::size::expected] fixture]

# within: |actual / expected - 1| <= tol.
proc within {tol expected actual} {
    expr {abs($actual / double($expected) - 1.0) <= $tol}
}
# Tolerance of the eq. 2.22 check: 25 %. The equation is a first-order
# figure, so a sound fit should land within a quarter of the hand value,
# while a factor of 2 (-50 % or +100 %) lands far outside.
customMatch tol25 [list within 0.25]
customMatch tol1e3 [list within 1e-3]

test size-tol25-catches-2x {the 25 % tolerance refuses x2 and x0.5, takes x1.2 and x0.8} -body {
    list [within 0.25 10 20] [within 0.25 10 5] [within 0.25 10 12] [within 0.25 10 8]
} -result {0 0 1 1}

# --- eq. 2.22 -------------------------------------------------------------------

# Hand figure: 2/3 eps_ox / t_ox W L with eps_ox = 3.9 x 8.8541878128e-12 F/m
# and t_ox = toxo of the kit's model (sg13g2_moslv_parm.lib: NMOS 2.2404 nm,
# PMOS 1.9704 nm at tt), W and L from Table 4.1:
#   NMOS 2/3 x 15.413e-3 F/m2 x 25 um x 0.13 um = 33.395 fF
#   PMOS 2/3 x 17.525e-3 F/m2 x 40 um x 0.13 um = 60.753 fF
test size-eq222-hand-nmos {abers's hand on-term (NMOS) equals the figure worked here} -body {
    abers::size::on_term [abers::size::cox [dict get $F nmos_epsrox] [dict get $F nmos_tox_nm]] 25 0.13
} -match tol1e3 -result 33.395

test size-eq222-hand-pmos {abers's hand on-term (PMOS) equals the figure worked here} -body {
    abers::size::on_term [abers::size::cox [dict get $F pmos_epsrox] [dict get $F pmos_tox_nm]] 40 0.13
} -match tol1e3 -result 60.753

test size-eq222-fit-roundtrip {the fitted Cox gives back the op's on cgs} -body {
    set cox [abers::size::on_fit [dict get $F nmos_on_cgs_ff] 25 0.13]
    abers::size::on_term $cox 25 0.13
} -match tol1e3 -result 11.14525

# Known miss: the PSP op's intrinsic cgs of the on device (Vgs = Vds = 0.8 V,
# saturation) is 11.15 fF (NMOS) and 15.75 fF (PMOS) against 33.4 and 60.8 fF
# by eq. 2.22 with the drawn L = 130 nm; the fitted Cox is 0.33 (NMOS) and
# 0.26 (PMOS) of eps_ox / t_ox. The same fixture's linear-region cgg (Vds = 0)
# is 16.14 fF and 23.49 fF, Cox W L_cv with L_cv = 0.042 um (NMOS) and
# 0.034 um (PMOS): the model's length for charge, with poly depletion and the
# charge centroid lumped in, is about a third or a quarter of the drawn L.
# With L_cv the 2/3 of eq. 2.22 holds (size-eq222-on-lcv-*). The drawn-L
# comparison stays, with its 25 % tolerance, as a known miss.
test size-eq222-on-nmos-miss {eq. 2.22 on-term fitted to the op (NMOS) within 25 % of 2/3 eps_ox/t_ox W L} \
    -constraints knownMiss -body {
    dict get [abers::size::terms $F nmos] on
} -match tol25 -result 33.395

test size-eq222-on-pmos-miss {eq. 2.22 on-term fitted to the op (PMOS) within 25 % of 2/3 eps_ox/t_ox W L} \
    -constraints knownMiss -body {
    dict get [abers::size::terms $F pmos] on
} -match tol25 -result 60.753

# With the model's L_cv (from the linear-region cgg of the same fixture) in
# place of the drawn L: 2/3 x 16.137 = 10.758 fF (NMOS), 2/3 x 23.485 =
# 15.657 fF (PMOS), against the op's 11.145 and 15.753 fF.
test size-eq222-on-lcv-nmos {eq. 2.22 on-term with L_cv (NMOS) within 25 % of the op's cgs} -body {
    dict get [abers::size::terms $F nmos] on_hand_lcv
} -match tol25 -result 11.14525

test size-eq222-on-lcv-pmos {eq. 2.22 on-term with L_cv (PMOS) within 25 % of the op's cgs} -body {
    dict get [abers::size::terms $F pmos] on_hand_lcv
} -match tol25 -result 15.7526

test size-eq222-lcv-value {L_cv (NMOS) = cgg(linear) / (Cox W), worked here: 16.13653 / (15.413 x 25) um} -body {
    dict get [abers::size::terms $F nmos] lcv
} -match tol1e3 -result [expr {16.13653 / (3.9 * 8.8541878128e-3 / 2.2404e-3 * 25)}]

test size-eq222-ldiff-nmos {L_diff fitted to the off overlap (NMOS) is within 25 % of the model's LOV} -body {
    dict get [abers::size::terms $F nmos] ldiff
} -match tol25 -result 0.029423

test size-eq222-ldiff-value {L_diff (NMOS) = cgsol(off) / (Cox W), worked here: 0.028891 um} -body {
    dict get [abers::size::terms $F nmos] ldiff
} -match tol1e3 -result 0.028891

# --- eq. 2.21 and node X ----------------------------------------------------

# Sums worked here from the fixture's lines (fF):
#   C_in = (15.7526 + 17.78375) + (11.14525 + 11.93338)
#        + (0.1039781 + 16.18074) + (0.005316517 + 11.13262) = 84.0376
test size-eq221-cin {eq. 2.21: two on, two off, each cgs + cgsol} -body {
    lindex [abers::size::cin_figures $F] 0
} -match tol1e3 -result 84.0376

test size-cin-hand {eq. 2.21 by hand: 60.753 + 33.395 + Cox W LOV (PMOS 17.70, NMOS 11.34)} -body {
    lindex [abers::size::cin_figures $F] 1
} -match tol1e3 -result [expr {60.753 + 33.395 + 17.7018 + 11.3409}]

# C_X positive half cycle: drain MN1 (off) 14.8364 + drain MP1 (on) 22.9354
#   + gate MN2 (on) 34.9901 + gate MP2 (off) 34.3716 = 107.1335
# negative: drain MN1 (on) 16.3905 + drain MP1 (off) 20.3362
#   + gate MN2 (off) 23.1749 + gate MP2 (on) 51.3505 = 111.2521
test size-cx {C_X in both half cycles} -body {
    lmap v [abers::size::cx $F] {format %.4f $v}
} -result {107.1335 111.2521}

test size-cin-input {whole input: 6 cells, each C_in in series with Cc/2} -body {
    abers::size::cin_input 84.0376 600.0 6
} -match tol1e3 -result [expr {6.0 / (1.0 / 84.0376 + 2.0 / 600.0)}]

# --- picks: unequal values in both orders ------------------------------------

test size-worst-order {the worst (greatest) is found in either order} -body {
    list [abers::size::worst {tt 100 ss 120 ff 90}] \
         [abers::size::worst {tt 120 ss 100 ff 90}] \
         [abers::size::worst {tt 90 ss 100 ff 120}]
} -result {ss tt ff}

test size-least-order {the least is found in either order} -body {
    list [abers::size::least {tt 5.4 ss 6.1 ff 4.7}] \
         [abers::size::least {tt 4.7 ss 6.1 ff 5.4}] \
         [abers::size::least {tt 6.1 ss 4.7 ff 5.4}]
} -result {ff tt ss}

# A copy of the fixture with every gate capacitance of `scale`.
proc scaled {F scale} {
    dict map {name value} $F {
        if {[regexp {_(on|off)_cg} $name]} {expr {$value * $scale}} else {set value}
    }
}

test size-cc-thesis {with the fixture at every corner, Cc stays the thesis's 600 fF} -body {
    set D [abers::size::design [dict create tt $F ss $F ff $F]]
    list [dict get $D cc_ff] [dict get $D rule] [dict get $D cc_steps]
} -result {600.0 thesis 3990}

test size-cc-k-rule {when k C_X passes 600 fF at one corner, Cc follows that corner} -body {
    set big [scaled $F 1.2]
    set D1 [abers::size::design [dict create tt $F ss $big ff $F]]
    set D2 [abers::size::design [dict create tt $big ss $F ff $F]]
    list [dict get $D1 cx_corner] [dict get $D1 rule] \
         [expr {abs([dict get $D1 cc_ff] - 5 * [dict get $D1 cx_ff]) < 1e-9}] \
         [dict get $D2 cx_corner]
} -result {ss k_times_cx 1 tt}

# --- MIM ----------------------------------------------------------------------

test size-mim-coeffs {cap_cmim area and edge terms from the 10 and 20 um squares} -body {
    lmap v [abers::size::mim_coeffs [dict get $F mim10_ff] [dict get $F mim20_ff]] {format %.6f $v}
} -result {1.500000 0.040000}

test size-mim-cc {Cc 600 fF: 19.95 um, the smallest square on the 0.005 um grid} -body {
    set n [abers::size::mim_steps 600 1.5 0.04 0.005]
    list [abers::size::um $n 0.005] \
         [expr {[abers::size::mim_c [expr {$n * 0.005}] 1.5 0.04] >= 600}] \
         [expr {[abers::size::mim_c [expr {($n - 1) * 0.005}] 1.5 0.04] < 600}]
} -result {19.95u 1 1}

test size-mim-cs {Cs 3.2 pF as 4 squares of 800 fF: 23.045 um each} -body {
    set n [abers::size::mim_steps 800 1.5 0.04 0.005]
    list [abers::size::um $n 0.005] \
         [expr {[abers::size::mim_c [expr {($n - 1) * 0.005}] 1.5 0.04] < 800}]
} -result {23.045u 1}

# --- options ------------------------------------------------------------------

test size-opt-bias {an unknown bias is an error} -body {
    abers size rect -bias db
} -returnCodes error -result {bias 'db' is neither ldcf nor sb}

test size-opt-stages-0 {-stages 0 is an error} -body {
    abers size rect -stages 0
} -returnCodes error -result {stages '0' is out of range: needs 1 <= stages <= 8}

test size-opt-stages-word {-stages three is an error} -body {
    abers size rect -stages three
} -returnCodes error -result {stages 'three' is not a whole number (1 to 8)}

test size-opt-f {a garbled -f is an error} -body {
    abers size rect -f 953mhz
} -returnCodes error -match glob -result {frequency '953mhz' is not a number: unknown suffix*}

test size-opt-rl {a garbled -rl is an error} -body {
    abers size rect -rl 10kk
} -returnCodes error -match glob -result {load '10kk' is not a number*}

test size-opt-length {-l takes the kit's shortest 0.13 um and refuses just under it or over 10 um} -body {
    list [format %g [dict get [abers::size::size_options {-l 0.13u}] l_um]] [format %g [dict get [abers::size::size_options {-l 0.2u}] l_um]] \
         [catch {abers::size::size_options {-l 0.129u}} msg] $msg \
         [catch {abers::size::size_options {-l 10.1u}} msg] $msg
} -result {0.13 0.2 1 {length -l '0.129u' is out of range: needs 0.13e-6 <= length -l <= 10e-6 m} 1 {length -l '10.1u' is out of range: needs 0.13e-6 <= length -l <= 10e-6 m}}

test size-opt-unknown {an unknown option is an error} -body {
    abers size rect -freq 953e6
} -returnCodes error -result {abers size rect: unknown option '-freq' (takes -f -rl -stages -bias -name -out -wn -wp -fingers -l -blocks -v -noproof -sweep -recheck)}

test size-opt-out-empty {an empty -out is an error} -body {
    abers size rect -out {}
} -returnCodes error -result {abers size rect: -out needs a folder}

test size-opt-out-novalue {-out without a folder is an error} -body {
    abers size rect -out
} -returnCodes error -result {abers size rect: option -out needs a value}

test size-opt-out-v {-out and -v parse, and -out leaves the header tokens alone} -body {
    lassign [abers::size::options {-v -out build/x -stages 2}] tokens parsed
    list [dict keys $tokens] [dict get $parsed verbose] [file tail [dict get $parsed out]] [dict get $parsed stages] \
         [dict get $parsed blocks]
} -result {{-f -rl -stages -bias} 1 x 2 0}

test size-opt-blocks {-blocks is a flag and takes no value} -body {
    lassign [abers::size::options {-blocks -name rect_s4}] tokens parsed
    list [dict get $parsed blocks] [dict get $parsed name] [dict get $parsed verbose]
} -result {1 rect_s4 0}

test size-opt-novalue {an option without a value is an error} -body {
    abers size rect -f
} -returnCodes error -result {abers size rect: option -f needs a value}

test size-block {an unknown block is an error} -body {
    abers size ldo
} -returnCodes error -result {abers size: unknown block 'ldo'; abers size knows rect, por}

# --- listed misses ------------------------------------------------------------

# one corner's checks: op fit over hand (NMOS, PMOS) and the drawn k
proc check {n p k} {
    dict create tt [dict create nmos $n pmos $p k $k]
}

test size-miss-none {ratios of 0.75 and 1.25 and k = 5 exactly are no miss} -body {
    abers::size::misses [check 0.75 1.25 5.0]
} -result {}

test size-miss-ratio-low {a ratio just under 0.75 is a miss, named by device} -body {
    abers::size::misses [check 0.749 1.0 5.0]
} -result {{tt: eq. 2.22 on-term with the drawn L, op fit over hand 0.749 (NMOS), outside 25 %}}

test size-miss-ratio-high {a ratio just over 1.25 is a miss} -body {
    abers::size::misses [check 1.0 1.251 6.0]
} -result {{tt: eq. 2.22 on-term with the drawn L, op fit over hand 1.251 (PMOS), outside 25 %}}

test size-miss-k {k just under 5 is a miss} -body {
    abers::size::misses [check 1.0 1.0 4.999]
} -result {{tt: k of the drawn Cc is 4.999, under 5}}

test size-miss-corners {misses are listed per corner in the order given} -body {
    abers::size::misses [dict create ss {nmos 1.0 pmos 1.0 k 4.0} tt {nmos 0.3 pmos 1.0 k 5.0}]
} -result {{ss: k of the drawn Cc is 4, under 5} {tt: eq. 2.22 on-term with the drawn L, op fit over hand 0.3 (NMOS), outside 25 %}}

test size-miss-garbled {a garbled figure is an error} -body {
    abers::size::misses [check 1.0 abc 5.0]
} -returnCodes error -result {misses: corner tt, pmos 'abc' is not a number}

test size-miss-missing {a missing figure is an error} -body {
    abers::size::misses [dict create tt {nmos 1.0 pmos 1.0}]
} -returnCodes error -result {misses: corner tt has no figure k}

test size-miss-fixture {the fixture at every corner: the two eq. 2.22 ratios of the listed miss} -body {
    set D [abers::size::design [dict create tt $F ss $F ff $F]]
    set C [abers::size::checks [dict create tt $F ss $F ff $F] $D]
    list [format %.3f [dict get $C tt nmos]] [format %.3f [dict get $C tt pmos]] \
         [llength [abers::size::misses $C]]
} -result {0.334 0.259 3}

# --- summary ------------------------------------------------------------------

# the summary's Cc line for fixtures at tt, ss and ff
proc cc_line {Ft Fs Ff} {
    lassign [abers::size::options {}] tokens parsed
    set report [abers::size::figures [dict create tt $Ft ss $Fs ff $Ff] {tt /r/tt ss /r/ss ff /r/ff} $tokens $parsed]
    lappend report misses 0
    lsearch -inline -regexp [split [abers::size::summary $report {}] \n] {^Cc }
}

test size-summary-thesis {Cc at the thesis value names the k C_X under it} -body {
    cc_line $F $F $F
} -result {Cc 600 fF, the thesis value, above k C_X = 556.3 fF (tt), a 19.95 um square}

test size-summary-k-rule {Cc set by k C_X names the corner that set it} -body {
    cc_line $F [scaled $F 1.2] $F
} -match glob -result {Cc 6*.* fF, k C_X at ss, above the thesis 600 fF, a * um square}

# --- cell text ----------------------------------------------------------------

test size-chain-3 {three stages a rail: VSS N2 N1 VMID P1 P2 VDD} -body {
    abers::size::chain 3
} -result {VSS N2 N1 VMID P1 P2 VDD}

test size-chain-1 {one stage a rail: VSS VMID VDD} -body {
    abers::size::chain 1
} -result {VSS VMID VDD}

test size-block-2 {-stages 2: four stage cells and eight Cc} -body {
    set text [abers::size::block_text {-f 953e6 -rl 10k -stages 2 -bias ldcf} ldcf]
    list [llength [regexp -all -inline -line {^XS[0-9]+ .*$} $text]] \
         [llength [regexp -all -inline -line {^XC[XY][0-9]+ .*$} $text]] \
         [regexp -inline -line {^XS4 .*$} $text]
} -result {4 8 {{XS4 X4 Y4 P1 VDD stage_ldcf}}}

test size-stage-sb-text {stage_sb: PMOS body on HI, its own -bias in the header} -body {
    set text [abers::size::stage_text {-f 953e6 -rl 10k -stages 3 -bias ldcf} sb]
    lrange [split $text \n] 0 1
} -result {{* stage_sb: one DDCCB stage cell, SB PMOS body bias (BODY = HI)} {* generated by: abers size rect -f 953e6 -rl 10k -stages 3 -bias sb}}

cleanupTests
