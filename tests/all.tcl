# all.tcl: run every tests/*.test, each in a child interpreter.
#
#   tclsh tests/all.tcl
#   tclsh tests/all.tcl -file por.test
#
# The last line printed is `N passed, N failed` with the totals; the exit
# code is 1 when a case failed, 0 otherwise. A case marked as a known miss
# (tcltest constraint knownMiss) runs like any other; if it fails it is
# listed as `miss: ...` above the totals and counted in neither. A skipped
# case counts as failed (a check that can't run fails), and so does a test
# file that stops with an error.

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set totals [dict create passed 0 failed 0]
set misses {}
set notes {}

# In each child: tcltest, the knownMiss constraint switched on, and a wrapper
# of `test` that takes a failed known miss out of the failed count.
set prelude {
    set ::argv {}
    package require tcltest 2.5
    tcltest::testConstraint knownMiss 1
    namespace eval ::tcltest {
        variable abersMiss {}
        variable abersMissPassed {}
    }
    rename ::tcltest::test ::tcltest::AbersTest
    proc ::tcltest::test {name description args} {
        variable numTests
        variable abersMiss
        variable abersMissPassed
        set i [lsearch -exact $args -constraints]
        set miss [expr {$i >= 0 && "knownMiss" in [lindex $args $i+1]}]
        set before $numTests(Failed)
        uplevel 1 [list ::tcltest::AbersTest $name $description {*}$args]
        if {$miss} {
            if {$numTests(Failed) > $before} {
                incr numTests(Failed) -1
                lappend abersMiss "$name: [string trim $description]"
            } else {
                lappend abersMissPassed $name
            }
        }
        return
    }
    proc ::tcltest::ReportToParent {total passed skipped failed because newfiles} {
        abersReport $total $passed $skipped $failed
    }
}

proc report {file total passed skipped failed} {
    dict set ::counts $file [list $total $passed $skipped $failed]
}

# Take -file PATTERNS, as tcltest does, to run some files alone
set patterns *.test
foreach {key value} $argv {
    if {$key ne "-file" || $value eq ""} {
        puts "all.tcl takes -file PATTERNS only, not '$key $value'"
        exit 1
    }
    set patterns $value
}
set files {}
foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    foreach pattern $patterns {
        if {[string match $pattern [file tail $path]]} {
            lappend files $path
            break
        }
    }
}
if {![llength $files]} {
    puts "no tests/$patterns found in $here"
    dict incr totals failed
}
foreach file $files {
    set name [file tail $file]
    set child [interp create]
    interp alias $child abersReport {} report $name
    $child eval $prelude
    set ::counts [dict create]
    if {[catch {$child eval [list source $file]} msg]} {
        puts "$name: stopped with an error: $msg"
        dict incr totals failed
    } elseif {![dict exists $::counts $name]} {
        puts "$name: no tcltest summary (cleanupTests not reached)"
        dict incr totals failed
    } else {
        lassign [dict get $::counts $name] total passed skipped failed
        set n_miss [llength [$child eval {set ::tcltest::abersMiss}]]
        puts "$name: $passed passed, $failed failed, $skipped skipped, $n_miss known misses"
        dict incr totals passed $passed
        dict incr totals failed [expr {$failed + $skipped}]
        foreach m [$child eval {set ::tcltest::abersMiss}] {
            lappend misses "$name $m"
        }
        foreach m [$child eval {set ::tcltest::abersMissPassed}] {
            lappend notes "$name $m: marked knownMiss but passes now; remove the mark"
        }
    }
    interp delete $child
}

foreach note $notes {
    puts "note: $note"
}
foreach m $misses {
    puts "miss: $m"
}
puts "[llength $misses] known misses"
puts "[dict get $totals passed] passed, [dict get $totals failed] failed"
exit [expr {[dict get $totals failed] > 0}]
