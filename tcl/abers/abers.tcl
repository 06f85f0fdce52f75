# abers: the flow's verbs

package require Tcl 8.6

# Everything lives in ::abers with the one global command `abers`, because
# Magic replaces Tcl's array, flush, load and clock and adds units, so the
# package uses dicts and none of those commands.
namespace eval ::abers {
    variable version 0.1
    # Repository root: tcl/abers/abers.tcl -> three levels up.
    variable root [file dirname [file dirname [file dirname \
        [file normalize [info script]]]]]
    variable here [file dirname [file normalize [info script]]]

    # map the verbs
    variable verbs {
        size ::abers::size::main
        sim  ::abers::sim::main
        mc   ::abers::mc::main
        tile ::abers::tile::main
        extract ::abers::sim::extract_main
        signoff ::abers::signoff::main
        views ::abers::views::main
    }
}

# fail: raise an abers error. bin/abers prints it as one line `abers: MSG`.
proc ::abers::fail {msg} {
    return -code error -errorcode {ABERS} $msg
}

# path: a path under the repository root.
proc ::abers::path {args} {
    variable root
    return [file join $root {*}$args]
}

# block: check the block of a verb; returns the arguments after it
proc ::abers::block {verb argv {known rect} {hint ""}} {
    if {![llength $argv]} {
        fail "abers $verb needs a block: [join $known {, }]"
    }
    set argv [lassign $argv name]
    if {$name ni $known} {
        fail [string trim "abers $verb: unknown block '$name'; abers $verb knows [join $known {, }] $hint"]
    }
    return $argv
}

# options: parse `-key value` pairs and bare flags against their defaults;
# returns the dict of values, each flag 0 or 1
proc ::abers::options {usage defaults argv {flags {}}} {
    set values $defaults
    foreach flag $flags {
        dict set values $flag 0
    }
    set takes [join [list {*}[dict keys $defaults] {*}$flags]]
    while {[llength $argv]} {
        set argv [lassign $argv key]
        if {$key in $flags} {
            dict set values $key 1
            continue
        }
        if {![dict exists $defaults $key]} {
            fail "$usage: unknown option '$key' (takes $takes)"
        }
        if {![llength $argv]} {
            fail "$usage: option $key needs a value"
        }
        set argv [lassign $argv value]
        dict set values $key $value
    }
    return $values
}

# relative: a path under the repository root as a relative path; any other
# path unchanged.
proc ::abers::relative {path} {
    variable root
    set parts [file split [file normalize $path]]
    set top [file split $root]
    if {[lrange $parts 0 [llength $top]-1] eq $top && [llength $parts] > [llength $top]} {
        return [file join {*}[lrange $parts [llength $top] end]]
    }
    return $path
}

# build: the build folder, $ABERS_BUILD if set, else build/ in the repository.
proc ::abers::build {args} {
    global env
    if {[info exists env(ABERS_BUILD)] && $env(ABERS_BUILD) ne ""} {
        return [file join [file normalize $env(ABERS_BUILD)] {*}$args]
    }
    return [path build {*}$args]
}

# slurp: read a whole file; a missing file is an abers error.
proc ::abers::slurp {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

# spit: write a whole file with LF line ends, making its folder; returns the path.
proc ::abers::spit {path text} {
    file mkdir [file dirname $path]
    set fd [open $path w]
    fconfigure $fd -translation lf
    puts -nonewline $fd $text
    close $fd
    return $path
}

namespace eval ::abers {
    foreach file {units.tcl corners.tcl limits.tcl pool.tcl spice.tcl size.tcl proof.tcl sim.tcl mc.tcl study.tcl stress.tcl tile.tcl signoff.tcl por.tcl trip.tcl lowrail.tcl dip.tcl iq.tcl porstress.tcl views.tcl symbol.tcl datasheet.tcl zin.tcl pnp.tcl} {
        source [file join $here $file]
    }
    unset file
    namespace ensemble create -command ::abers -map $verbs
}

package provide abers $::abers::version
