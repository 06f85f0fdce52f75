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
} -returnCodes error -result {unknown corner 'sf'; abers knows tt, ss, ff}

test corners-kit {every section that a corner names is in the kit's files} -body {
    set models [dict get [abers::spice::kit] models]
    lmap c {tt ss ff} {abers::corners::check $models $c}
} -result {{} {} {}}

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
file delete -force $tmp
cleanupTests
