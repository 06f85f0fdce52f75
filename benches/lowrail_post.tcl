# lowrail_post.tcl: low-rail figures of a run of benches/lowrail.sp

lappend auto_path tcl
package require abers

# Judge both sweeps against the corner's rail and the three rises
# The sweeps' top is SIGNOFF_VDD, the vdd of the deck's header, not the
# waveform's own highest point, so a sweep cut short cannot set its own top.
if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            ::abers::fail "$name is not set"
        }
    }
    set lines [::abers::lowrail::lines $env(SIGNOFF_DIR) $env(SIGNOFF_VDD)]
} message]} {
    puts stderr "lowrail_post: $message"
    exit 1
}
puts [join $lines \n]
