# por_stress_post: device stress of the POR against the kit and the process specification

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require abers

# Read the run folder and the rail
foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "por_stress_post: $name is not set"
        exit 1
    }
}

# Print the figures, or fail with one line
if {[catch {abers::porstress::post $env(SIGNOFF_DIR) $env(SIGNOFF_VDD) [file join $root benches por_stress.sp]} text]} {
    puts stderr "por_stress_post: $text"
    exit 1
}
puts $text
