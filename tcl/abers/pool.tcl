# pool.tcl: run independent jobs, N at a time.
#
# N is $ABERS_JOBS if set, else the core count (`nproc`). Each job is a
# command run in its own folder with stdout.log and stderr.log there; when it
# ends, a small shell wrapper writes its exit code to the file `rc`. The pool
# polls for those files with `after` (no event loop, so it runs the same in
# tclsh and in the Magic console).

namespace eval ::abers::pool {
    variable poll_ms 100
}

# jobs: the number of workers.
proc ::abers::pool::jobs {} {
    global env
    if {[info exists env(ABERS_JOBS)]} {
        set n $env(ABERS_JOBS)
        if {![regexp {^[0-9]+$} $n] || $n < 1 || $n > 1024} {
            ::abers::fail "ABERS_JOBS '$n' is not a worker count (1 to 1024)"
        }
        return [expr {$n}]
    }
    set n [string trim [exec nproc]]
    if {![regexp {^[0-9]+$} $n] || $n < 1} {
        ::abers::fail "nproc printed '$n', not a core count"
    }
    return $n
}

# start: launch one job in the background; its wrapper writes the CPU time
# of the job (the second line of `times`) to times.txt and then `rc`.
proc ::abers::pool::start {dir argv} {
    set wrapper {cd "$1" || exit 1; shift
"$@" </dev/null >stdout.log 2>stderr.log
echo $? >rc.part && times >times.txt && mv rc.part rc}
    exec sh -c $wrapper sh $dir {*}$argv &
}

# run: jobs is a list of {dir argv} pairs. Runs them, N at a time, and returns
# their exit codes in order. limit_s bounds the wait for one job (a last
# guard; the jobs carry their own limits).
proc ::abers::pool::run {jobs limit_s} {
    variable poll_ms
    set n [jobs]
    set queue {}
    set i 0
    foreach job $jobs {
        lassign $job dir argv
        if {[file exists [file join $dir rc]]} {
            ::abers::fail "pool: $dir already holds an exit code"
        }
        lappend queue $i
        incr i
    }
    set codes [lrepeat [llength $jobs] {}]
    set running [dict create]   ;# job index -> polls waited
    set max_polls [expr {int(ceil($limit_s * 1000.0 / $poll_ms))}]
    while {[llength $queue] || [dict size $running]} {
        while {[dict size $running] < $n && [llength $queue]} {
            set queue [lassign $queue k]
            lassign [lindex $jobs $k] dir argv
            start $dir $argv
            dict set running $k 0
        }
        after $poll_ms
        foreach k [dict keys $running] {
            set dir [lindex $jobs $k 0]
            set rc_file [file join $dir rc]
            if {[file exists $rc_file]} {
                set fd [open $rc_file r]
                set code [string trim [read $fd]]
                close $fd
                if {![regexp {^[0-9]+$} $code]} {
                    ::abers::fail "pool: $rc_file holds '$code', not an exit code"
                }
                lset codes $k $code
                dict unset running $k
            } else {
                dict incr running $k
                if {[dict get $running $k] > $max_polls} {
                    ::abers::fail "pool: no exit code from the job in $dir after $limit_s s"
                }
            }
        }
    }
    return $codes
}

# cpu: the CPU seconds, user and system, of the job that ran in a folder
proc ::abers::pool::cpu {dir} {
    set path [file join $dir times.txt]
    set lines [split [string trim [::abers::slurp $path]] \n]
    set re {^\s*([0-9]+)m([0-9.]+)s\s+([0-9]+)m([0-9.]+)s\s*$}
    if {[llength $lines] != 2 || ![regexp $re [lindex $lines 1] -> um us sm ss]} {
        ::abers::fail "pool: [::abers::relative $path] does not hold the two lines of times"
    }
    return [expr {60 * $um + $us + 60 * $sm + $ss}]
}
