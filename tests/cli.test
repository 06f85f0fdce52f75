# cli.test: bin/abers as a subprocess: the kit check and its error lines.
#
# Each case runs bin/abers under a changed environment and checks the exit
# code (1) and the one line on stderr. The wrong kit name is the made-up
# `nokit`.

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require abers
package require abers::testkit
namespace import ::abers::testkit::*

set tmp [scratch cli]
set size {size rect -f 953e6 -rl 10k -stages 3 -bias ldcf}
set build ABERS_BUILD=[file join $tmp build]

# result: {code stderr} of one run, stderr trimmed; stdout must be empty.
proc result {r} {
    if {[dict get $r out] ne ""} {
        return -code error "stdout not empty: [dict get $r out]"
    }
    list [dict get $r code] [string trim [dict get $r err]]
}

test cli-pdk-unset {PDK unset: a clear error} -body {
    result [run $tmp [list -u PDK $build] {*}$size]
} -result {1 {abers: PDK is not set; abers needs PDK=ihp-sg13g2}}

test cli-pdk-nokit {PDK=nokit: a clear error naming it} -body {
    result [run $tmp [list PDK=nokit $build] {*}$size]
} -result {1 {abers: PDK is 'nokit'; abers needs PDK=ihp-sg13g2}}

test cli-pdk-root-unset {PDK_ROOT unset: a clear error} -body {
    result [run $tmp [list -u PDK_ROOT PDK=ihp-sg13g2 $build] {*}$size]
} -result {1 {abers: PDK_ROOT is not set; abers needs the folder that holds ihp-sg13g2}}

test cli-pdk-root-empty {PDK_ROOT an empty folder: no kit folder} -setup {
    set empty [file join $tmp empty]
    file mkdir $empty
} -body {
    result [run $tmp [list PDK=ihp-sg13g2 PDK_ROOT=$empty $build] {*}$size]
} -result [list 1 "abers: no kit folder [file join $tmp empty ihp-sg13g2] (PDK_ROOT is '[file join $tmp empty]')"]

test cli-pdk-root-missing {PDK_ROOT a folder that does not exist} -body {
    result [run $tmp [list PDK=ihp-sg13g2 PDK_ROOT=[file join $tmp nowhere] $build] {*}$size]
} -result [list 1 "abers: PDK_ROOT '[file join $tmp nowhere]' is not a folder"]

test cli-no-spiceinit {a kit folder without .spiceinit} -setup {
    set fake [file join $tmp fake]
    file mkdir [file join $fake ihp-sg13g2 libs.tech ngspice models]
} -body {
    result [run $tmp [list PDK=ihp-sg13g2 PDK_ROOT=$fake $build] {*}$size]
} -result [list 1 "abers: no .spiceinit at [file join $tmp fake ihp-sg13g2 libs.tech ngspice .spiceinit]"]

test cli-bad-bias {an unknown bias: one line, exit 1} -body {
    result [run $tmp [list PDK=ihp-sg13g2 $build] size rect -bias ldcf2]
} -result {1 {abers: bias 'ldcf2' is neither ldcf nor sb}}

test cli-bad-stages {-stages 0: one line, exit 1} -body {
    result [run $tmp [list PDK=ihp-sg13g2 $build] size rect -stages 0]
} -result {1 {abers: stages '0' is out of range: needs 1 <= stages <= 8}}

test cli-bad-f {a garbled -f: one line, exit 1} -body {
    result [run $tmp [list PDK=ihp-sg13g2 $build] size rect -f 1e]
} -result {1 {abers: frequency '1e' is not a number: unknown suffix 'e' (t g meg k m u n p f)}}

test cli-no-verb {no verb: the ensemble's usage line} -body {
    result [run $tmp [list PDK=ihp-sg13g2 $build]]
} -result {1 {abers: wrong # args: should be "abers subcommand ?arg ...?"}}

test cli-bad-verb {an unknown verb names the known ones} -body {
    result [run $tmp [list PDK=ihp-sg13g2 $build] weld rect]
} -match glob -result {1 {abers: unknown or ambiguous subcommand "weld": must be *size*}}

test cli-no-run-written {none of the failing runs wrote a run folder} -body {
    file exists [file join $tmp build runs]
} -result 0

# --- abers signoff passes signoff through -------------------------------------

test cli-signoff-through {abers signoff: signoff's stdout, stderr and exit code, untouched} -setup {
    set bad [spit [file join $tmp signoff bad.toml] "include = \"nowhere.toml\"\n"]
} -body {
    set mine [run $tmp [list $build] signoff rect -config $bad]
    set here [pwd]
    cd [root]
    set code [catch {exec signoff run $bad >[file join $tmp signoff out.txt] 2>[file join $tmp signoff err.txt]} msg opts]
    cd $here
    set theirs [lindex [dict get $opts -errorcode] 2]
    list [dict get $mine code] $theirs [expr {[dict get $mine out] eq [slurp [file join $tmp signoff out.txt]]}] \
        [expr {[string trim [dict get $mine err]] eq [string trim [slurp [file join $tmp signoff err.txt]]]}] \
        [string match {SIGNOFF ERROR*} [string trim [dict get $mine out]]]
} -result {2 2 1 1 1}

test cli-signoff-block {abers signoff of an unknown block: one line, exit 1} -body {
    result [run $tmp [list $build] signoff ldo]
} -result {1 {abers: abers signoff: unknown block 'ldo'; abers signoff knows rect, por}}

test cli-signoff-option {abers signoff with an unknown option: one line, exit 1} -body {
    result [run $tmp [list $build] signoff rect -only lvs]
} -result {1 {abers: abers signoff rect: unknown option '-only' (takes -config)}}

file delete -force $tmp
cleanupTests
