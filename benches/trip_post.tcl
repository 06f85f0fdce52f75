# trip_post.tcl: trip figures of a run of benches/trip.sp

lappend auto_path tcl
package require abers

# Judge both ramps against the corner's rail
# The top is SIGNOFF_VDD, the vdd of the deck's header, not the waveform's own
# highest point, so a ramp cut short cannot set its own top.
if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            ::abers::fail "$name is not set"
        }
    }
    set lines [::abers::trip::lines $env(SIGNOFF_DIR) $env(SIGNOFF_VDD)]
} message]} {
    puts stderr "trip_post: $message"
    exit 1
}
puts [join $lines \n]
