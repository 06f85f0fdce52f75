# testkit.tcl: helpers of the tcltest files (tests/*.test).
#
# Not part of the `abers` command: only the tests load it. Scratch folders go
# under build/tests/ in the repository, one per test file and process.

package require Tcl 8.6
package require abers

namespace eval ::abers::testkit {
    namespace export root scratch slurp spit run magic figures
    variable root [file dirname [file dirname [file dirname \
        [file normalize [info script]]]]]
}

# root: a path under the repository root.
proc ::abers::testkit::root {args} {
    variable root
    return [file join $root {*}$args]
}

# scratch: a new empty folder build/tests/<name>-<pid>.
proc ::abers::testkit::scratch {name} {
    set dir [root build tests $name-[pid]]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# slurp, spit: read and write a whole file.
proc ::abers::testkit::slurp {path} {
    return [::abers::slurp $path]
}
proc ::abers::testkit::spit {path text} {
    return [::abers::spit $path $text]
}

# run: bin/abers as a subprocess under `env ENV_ARGS` (e.g. -u PDK
# PDK_ROOT=...); stdout and stderr go to files in `dir`. Returns a dict
# code out err.
proc ::abers::testkit::run {dir env_args args} {
    set out [file join $dir abers.out]
    set err [file join $dir abers.err]
    set code 0
    set cmd [list env {*}$env_args [info nameofexecutable] [root bin abers] {*}$args]
    if {[catch {exec {*}$cmd >$out 2>$err} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} {
            return -code error "running bin/abers: $msg"
        }
        set code [lindex $ec 2]
    }
    return [dict create code $code out [slurp $out] err [slurp $err]]
}

# magic: run a Tcl script in headless Magic with the kit's magicrc, under
# `env ENV_ARGS`, with a count of seconds as the last guard. Returns a dict
# code out (stdout and stderr together).
proc ::abers::testkit::magic {dir env_args script} {
    global env
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set path [spit [file join $dir script.tcl] $script]
    set out [file join $dir magic.out]
    set code 0
    set cmd [list env {*}$env_args timeout 300 magic -dnull -noconsole -rcfile $rc $path]
    if {[catch {exec {*}$cmd </dev/null >$out 2>@1} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} {
            return -code error "running magic: $msg"
        }
        set code [lindex $ec 2]
    }
    return [dict create code $code out [slurp $out]]
}

# figures: `name = value` lines of a report -> dict. With strict 1 every
# non-empty line must be one; with strict 0 other lines are left out.
proc ::abers::testkit::figures {text {strict 1}} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_.]*) = (.+)$} $line -> name value]} {
            if {[dict exists $found $name]} {
                return -code error "figure $name printed twice"
            }
            dict set found $name $value
        } elseif {$strict && [string trim $line] ne ""} {
            return -code error "not a figure line: '$line'"
        }
    }
    return $found
}

package provide abers::testkit 0.1
