# dip_post.tcl: fast-fall figures of a run of benches/dip.sp

lappend auto_path tcl
package require abers

# Judge every case against the corner's rail
# The top is SIGNOFF_VDD, the vdd of the deck's header, so a waveform cut
# short cannot set its own top.
if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            ::abers::fail "$name is not set"
        }
    }
    set lines [::abers::dip::lines $env(SIGNOFF_DIR) $env(SIGNOFF_VDD)]
} message]} {
    puts stderr "dip_post: $message"
    exit 1
}
puts [join $lines \n]
