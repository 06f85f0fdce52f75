# signoff.tcl: abers signoff

namespace eval ::abers::signoff {}

# Run signoff on the block as it is
# signoff's output goes straight to this process's own, and its exit code
# leaves through an ABERS EXIT error, which bin/abers turns into its own exit.
proc ::abers::signoff::main {args} {
    set argv [::abers::block signoff $args {rect por}]
    set block [lindex $args 0]
    set tokens [::abers::options "abers signoff $block" [dict create -config signoff/$block.toml] $argv]
    if {[auto_execok signoff] eq ""} {
        ::abers::fail "signoff is not on PATH"
    }
    set here [pwd]
    cd [::abers::path]
    set failed [catch {exec signoff run [dict get $tokens -config] >@ stdout 2>@ stderr} out opts]
    cd $here
    if {!$failed} {
        return
    }
    set code [dict get $opts -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        ::abers::fail "signoff run could not start: $out"
    }
    return -code error -errorcode [list ABERS EXIT [lindex $code 2]] "signoff run exited [lindex $code 2]"
}
