# spice.test: the figure reader, run folders, corners and the pool
# (tcl/abers/spice.tcl, corners.tcl, pool.tcl).

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require abers
package require abers::testkit
namespace import ::abers::testkit::*

# The kit these tests need; the machine's default PDK may name another kit.
# Restored at the end.
set pdk_before [expr {[info exists env(PDK)] ? [list $env(PDK)] : {}}]
set env(PDK) ihp-sg13g2
set tmp [scratch spice]
set fixture [slurp [root tests fixtures devop-tt.stdout.txt]]
set expected [abers::size::expected]

# --- figure reader on real ngspice output ------------------------------------

test spice-fixture-reads {the devop fixture gives every expected figure} -body {
    set F [abers::spice::figures $fixture $expected fixture]
    llength [lmap n $expected {dict exists $F $n}]
} -result [llength $expected]

test spice-fixture-values {the fixture's values, as printed by ngspice (fF, nm)} -body {
    set F [abers::spice::figures $fixture $expected fixture]
    lmap n {nmos_on_cgs_ff nmos_on_cgsol_ff nmos_off_cgs_ff nmos_off_cgsol_ff
            pmos_on_cgs_ff pmos_off_cgsol_ff pmos_on_cgd_ff nmos_tox_nm mim10_ff} {
        dict get $F $n
    }
} -result {11.14525 11.93338 0.005316517 11.13262 15.7526 16.18074 -0.295243 2.2404 151.6}

test spice-fixture-no-error {the fixture holds no ngspice error line} -body {
    abers::spice::errors $fixture
} -result {}

test spice-garbled {a figure line whose value does not parse is an error} -body {
    abers::spice::figures [slurp [root tests cases devop-tt-garbled.stdout.txt]] $expected garbled
} -returnCodes error -match glob -result {garbled line *: figure nmos_on_cgs_ff does not parse: 'nmos_on_cgs_ff = 1.11x525e+01'}

test spice-missing {a missing expected figure is an error} -body {
    abers::spice::figures [slurp [root tests cases devop-tt-missing.stdout.txt]] $expected missing
} -returnCodes error -result {missing: figure nmos_off_cgsol_ff missing}

test spice-twice {a figure printed twice is an error} -body {
    abers::spice::figures [slurp [root tests cases devop-tt-twice.stdout.txt]] $expected twice
} -returnCodes error -match glob -result {twice line *: figure pmos_on_cgs_ff printed twice}

test spice-error-line {an ngspice error line is found} -body {
    abers::spice::errors [slurp [root tests cases devop-tt-error.stdout.txt]]
} -result {Error: no such vector @n.xmn_on.nsg13_lv_nmos[cgs]}

test spice-empty-value {`name =` with nothing after it is an error} -body {
    abers::spice::figures "x_ff = \n" {} text
} -returnCodes error -result {text line 1: figure x_ff does not parse: 'x_ff ='}

test spice-nan {nan is not a figure} -body {
    abers::spice::figures "x_ff = nan\n" {} text
} -returnCodes error -result {text line 1: figure x_ff does not parse: 'x_ff = nan'}

# --- run folders --------------------------------------------------------------

test spice-run-name {a run folder name holds cell, bench, netlist, corner, index, commit} -body {
    list [abers::spice::run_name rect devop sch tt 0 nocommit] \
         [abers::spice::run_name rect_sb pce953 ext ss 12 1a2b3c4-dirty]
} -result {rect-devop-sch-tt-0-nocommit rect_sb-pce953-ext-ss-12-1a2b3c4-dirty}

test spice-run-name-bad {a bad part of a run name is an error} -body {
    list [catch {abers::spice::run_name rect devop lay tt 0 nocommit}] \
         [catch {abers::spice::run_name rect devop sch xx 0 nocommit}] \
         [catch {abers::spice::run_name rect devop sch tt -1 nocommit}] \
         [catch {abers::spice::run_name Rect devop sch tt 0 nocommit}] \
         [catch {abers::spice::run_name rect devop sch tt 0 HEAD}]
} -result {1 1 1 1 1}

test spice-commit {the commit part is a short hash (maybe -dirty) or nocommit} -body {
    regexp {^(nocommit|[0-9a-f]{4,40}(-dirty)?)$} [abers::spice::commit]
} -result 1

test spice-folder-exists {an existing run folder is refused, and left as it was} -setup {
    set dir [file join $tmp runs rect-devop-sch-tt-0-nocommit]
    file mkdir $dir
    spit [file join $dir deck.sp] "* earlier run\n"
} -body {
    set kit [dict create spiceinit [root tcl abers abers.tcl]]
    set r [catch {abers::spice::prepare $dir "* new deck\n.end\n" $kit} msg]
    list $r $msg [slurp [file join $dir deck.sp]] [lsort [glob -tails -directory $dir *]]
} -result [list 1 "run folder [file join $tmp runs rect-devop-sch-tt-0-nocommit] exists; abers does not write into it (remove it, or commit for a new name)" "* earlier run\n" deck.sp]

test spice-folder-new {a new run folder gets the deck and the .spiceinit} -body {
    set dir [file join $tmp runs rect-devop-sch-ss-0-nocommit]
    set kit [abers::spice::kit]
    abers::spice::prepare $dir "* deck\n.end\n" $kit
    list [slurp [file join $dir deck.sp]] \
         [expr {[slurp [file join $dir .spiceinit]] eq [slurp [dict get $kit spiceinit]]}]
} -result [list "* deck\n.end\n" 1]

# --- corners ------------------------------------------------------------------

test corners-lines {tt, ss, ff load mos_tt/cap_typ, mos_ss/cap_wcs, mos_ff/cap_bcs at 27 C} -body {
    lmap c {tt ss ff} {lrange [split [abers::corners::lines $c] \n] 1 end}
} -result {{{.lib cornerMOSlv.lib mos_tt} {.lib cornerCAP.lib cap_typ} {.temp 27}} {{.lib cornerMOSlv.lib mos_ss} {.lib cornerCAP.lib cap_wcs} {.temp 27}} {{.lib cornerMOSlv.lib mos_ff} {.lib cornerCAP.lib cap_bcs} {.temp 27}}}

test corners-unknown {an unknown corner is an error} -body {
    abers::corners::lines sf
} -returnCodes error -result {unknown corner 'sf'; abers knows tt, ss, ff and the crossings ss_bcs, ff_wcs, ss_m40, ff_85}

test corners-kit {every section that a corner names is in the kit's files} -body {
    set models [dict get [abers::spice::kit] models]
    lmap c {tt ss ff} {abers::corners::check $models $c}
} -result {{} {} {}}

test corners-crossed {the crossings: ss with cap_bcs, ff with cap_wcs, ss at -40 C, ff at 85 C} -body {
    lmap c [abers::corners::crossings] {lrange [split [abers::corners::lines $c] \n] 1 end}
} -result {{{.lib cornerMOSlv.lib mos_ss} {.lib cornerCAP.lib cap_bcs} {.temp 27}} {{.lib cornerMOSlv.lib mos_ff} {.lib cornerCAP.lib cap_wcs} {.temp 27}} {{.lib cornerMOSlv.lib mos_ss} {.lib cornerCAP.lib cap_wcs} {.temp -40}} {{.lib cornerMOSlv.lib mos_ff} {.lib cornerCAP.lib cap_bcs} {.temp 85}}}

test corners-default {abers sim runs the locked corners unless told otherwise} -body {
    abers::corners::names
} -result {tt ss ff}

test corners-crossed-kit {every section that a crossing names is in the kit's files} -body {
    set models [dict get [abers::spice::kit] models]
    lmap c [abers::corners::crossings] {abers::corners::check $models $c}
} -result {{} {} {} {}}

test corners-kit-missing-section {a kit file without the corner's section is an error} -setup {
    set models [file join $tmp models]
    spit [file join $models cornerMOSlv.lib] ".LIB mos_tt\n.ENDL mos_tt\n"
    spit [file join $models cornerCAP.lib] ".LIB cap_typ\n.ENDL cap_typ\n"
} -body {
    list [abers::corners::check $models tt] [catch {abers::corners::check $models ss} msg] $msg
} -result [list {} 1 "corner ss: no section '.LIB mos_ss' in [file join $tmp models cornerMOSlv.lib]"]

# --- pool ---------------------------------------------------------------------

test pool-codes {the pool returns each job's exit code, in order} -body {
    set env(ABERS_JOBS) 2
    set jobs {}
    foreach k {0 3 0 1} {
        set dir [file join $tmp pool job[llength $jobs]-exit$k]
        file mkdir $dir
        lappend jobs [list $dir [list sh -c "echo job; exit $k"]]
    }
    set codes [abers::pool::run $jobs 60]
    list $codes [slurp [file join [lindex $jobs 0 0] stdout.log]]
} -cleanup {
    unset env(ABERS_JOBS)
} -result [list {0 3 0 1} "job\n"]

test pool-jobs-garbled {ABERS_JOBS must be a worker count} -body {
    set env(ABERS_JOBS) 0
    abers::pool::jobs
} -cleanup {
    unset env(ABERS_JOBS)
} -returnCodes error -result {ABERS_JOBS '0' is not a worker count (1 to 1024)}

if {[llength $pdk_before]} {
    set env(PDK) [lindex $pdk_before 0]
} else {
    unset env(PDK)
}
# --- joining resistor bodies in series -----------------------------------------
# a - n1 - n2 - b on body 0, three rhigh bodies of 10, 20 and 15 um; the
# capacitors on n1 and n2 move to a, and the one from n1 to a is dropped.

set bodies {.subckt chain a b vss
X1 a n1 vss rhigh l=10u w=0.5u b=0
X2 n2 n1 vss rhigh l=20u w=0.5u b=0
X3 n2 b vss rhigh l=15u w=0.5u b=0
C1 n1 a 1e-17
C2 n2 vss 2e-17
C3 a b 3e-17
.ends
}

proc chained {text} {
    lsearch -all -inline -regexp [split [abers::spice::chain $text chain.spice] \n] {^[XC]}
}

test spice-chain-hand {three bodies become one of 45 um between a and b, with the capacitors moved} -body {
    chained $bodies
} -result {{X1 a b vss rhigh w=0.5u l=45u b=0} {C2 a vss 2e-17} {C3 a b 3e-17}}

test spice-chain-reversed {the bodies join in the reverse order too} -body {
    chained {.subckt chain a b vss
X3 n2 b vss rhigh l=15u w=0.5u b=0
X2 n2 n1 vss rhigh l=20u w=0.5u b=0
X1 a n1 vss rhigh l=10u w=0.5u b=0
C2 n2 vss 2e-17
.ends
}
} -result {{X3 b a vss rhigh w=0.5u l=45u b=0} {C2 b vss 2e-17}}

test spice-chain-tapped {a node that a transistor also touches is kept} -body {
    set text [string map [list ".ends" "XM n1 a vss vss sg13_hv_nmos w=1u l=1u\n.ends"] $bodies]
    llength [lsearch -all -regexp [chained $text] {rhigh}]
} -result 2

test spice-chain-port {a port between two bodies is kept} -body {
    llength [lsearch -all -regexp [chained [string map [list ".subckt chain a b vss" ".subckt chain a b vss n2"] $bodies]] {rhigh}]
} -result 2

test spice-chain-width {bodies of another width stay apart} -body {
    llength [lsearch -all -regexp [chained [string map [list "l=15u w=0.5u" "l=15u w=1u"] $bodies]] {rhigh}]
} -result 2

test spice-chain-body {bodies on another body net stay apart} -body {
    llength [lsearch -all -regexp [chained [string map [list "X3 n2 b vss" "X3 n2 b b"] $bodies]] {rhigh}]
} -result 2

test spice-chain-no-length {a body without l is an error} -body {
    chained [string map [list "l=20u " ""] $bodies]
} -returnCodes error -result {chain.spice line 3: X2 has no l}

test spice-chain-garbled {a garbled length is an error} -body {
    chained [string map [list "l=20u" "l=2x0u"] $bodies]
} -returnCodes error -match glob -result {*X2 l*}

test spice-chain-none {a netlist without resistors comes back unchanged} -body {
    set text [slurp [root tests cases fingers.spice]]
    expr {[abers::spice::chain $text f] eq "[string trimright $text \n]\n"}
} -result 1

# --- merging the fingers of an extracted netlist ------------------------------
# By hand, tests/cases/fingers.spice: on D the fingers put 0.95 p each (X1, X3
# and X5 by ad, X2 and X4 by as), 4.75 p and 26.9 u in all; on S 1.7 + 0.95 +
# 0.95 + 0.95 + 1.7 = 6.25 p and 37.5 u. Over m = 5 that is 0.95 p and 5.38 u
# on D, 1.25 p and 7.5 u on S.

set fingers [slurp [root tests cases fingers.spice]]

test spice-merge-hand {five fingers become one device of m = 5 with the mean areas of each side} -body {
    lsearch -all -inline -regexp [split [abers::spice::merge $fingers fingers.spice] \n] {^X}
} -result {{X6 D B cap_cmim l=10u w=10u} {XM0 D G S B sg13_lv_nmos w=5u l=0.13u m=5 ad=0.95p as=1.25p pd=5.38u ps=7.5u pre_layout=0}}

test spice-merge-keeps {the other lines stay, in order, and .ends comes last} -body {
    set lines [split [string trim [abers::spice::merge $fingers fingers.spice]] \n]
    list [lindex $lines 2] [lsearch -inline -regexp $lines {^C1 }] [lindex $lines end]
} -result {{.subckt fingers D G S B} {C1 D G 1.5e-15} {.ends fingers}}

test spice-merge-width {fingers of other widths stay apart} -body {
    set text [string map {"X5 D G S B sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u" "X5 D G S B sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=4u"} $fingers]
    lmap line [lsearch -all -inline -regexp [split [abers::spice::merge $text f] \n] {^XM}] {lindex $line 8}
} -result {m=4 m=1}

test spice-merge-gate {fingers with another gate stay apart} -body {
    set text [string map {"X4 S G D B" "X4 S D G B"} $fingers]
    llength [lsearch -all -regexp [split [abers::spice::merge $text f] \n] {^XM}]
} -result 2

test spice-merge-missing {a finger without its source area is an error} -body {
    abers::spice::merge [string map {" as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0\nX3" " ps=5.38u w=5u l=0.13u pre_layout=0\nX3"} $fingers] f
} -returnCodes error -result {f line 5: X2 has no as}

test spice-merge-garbled {a word that is not key=value is an error} -body {
    abers::spice::merge [string map {"w=5u l=0.13u pre_layout=0\nX3" "w=5u l=0.13u pre_layout\nX3"} $fingers] f
} -returnCodes error -result {f line 5: 'pre_layout' is not key=value}

test spice-merge-number {a garbled size is an error} -body {
    abers::spice::merge [string map {"X3 D G S B sg13_lv_nmos ad=0.95p" "X3 D G S B sg13_lv_nmos ad=0.9x5p"} $fingers] f
} -returnCodes error -match glob -result {X3 ad '0.9x5p' is not a number*}

test spice-merge-m {a finger that already has m is an error} -body {
    abers::spice::merge [string map {"w=5u l=0.13u pre_layout=0\nX3" "w=5u l=0.13u m=2 pre_layout=0\nX3"} $fingers] f
} -returnCodes error -result {f line 5: X2 already has ng or m}

test spice-merge-ends {a netlist without .ends is an error} -body {
    abers::spice::merge [string map {".ends fingers" ""} $fingers] f
} -returnCodes error -result {f: no .ends}

# The merged device against its fingers in ngspice: drain current at an
# operating point and the drain admittance at 1 GHz, each to 1e-9.
test spice-merge-ngspice {the merged device draws the fingers' current and admittance} -body {
    set dir [file join $tmp merge]
    file mkdir $dir
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set merged [abers::spice::merge [string map {"subckt fingers" "subckt merged" "ends fingers" "ends merged"} $fingers] f]
    spit [file join $dir deck.sp] [join [list "* fingers against merged" \
        ".lib cornerMOSlv.lib mos_tt" ".lib cornerCAP.lib cap_typ" \
        [string trim $fingers] [string trim $merged] \
        "X1 d1 g 0 0 fingers" "X2 d2 g 0 0 merged" \
        "VG g 0 0.5" "VD1 d1 0 dc 0.6 ac 1" "VD2 d2 0 dc 0.6 ac 1" \
        ".control" "op" "let id_ratio = i(vd2)/i(vd1)" "print id_ratio" \
        "ac lin 1 1e9 1e9" "let y_ratio = abs(i(vd2)/i(vd1))" "print y_ratio" ".endc" ".end"] \n]\n
    set here [pwd]
    cd $dir
    set out [exec env PDK=ihp-sg13g2 timeout 60 ngspice -b deck.sp 2>@1]
    cd $here
    set F [abers::spice::figures $out {id_ratio y_ratio}]
    list [expr {abs([dict get $F id_ratio] - 1) < 1e-9}] [expr {abs([dict get $F y_ratio] - 1) < 1e-9}]
} -result {1 1}

file delete -force $tmp
cleanupTests
