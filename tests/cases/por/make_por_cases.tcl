# make_por_cases.tcl: faulty copies for tests/por.test

# Write into the folder given, or beside this script
set here [expr {$argc ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
set generator tests/cases/por/make_por_cases.tcl
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

# Read a whole file
proc slurp {path} {
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

# Write a file whose first line names the generator and the source
proc write {name first source text} {
    global here generator
    puts "make_por_cases: $name"
    set fd [open [file join $here $name] w]
    fconfigure $fd -translation lf
    puts $fd "$first written by $generator from $source"
    puts -nonewline $fd $text
    close $fd
}

# Cut the lines from one line to another, both included
proc cut {text from to} {
    set lines [split $text \n]
    set first [lsearch -exact $lines $from]
    set last [lsearch -exact $lines $to]
    if {$first < 0 || $last < $first} {
        error "no lines '$from' to '$to'"
    }
    join [lreplace $lines $first $last] \n
}

# Replace the first line that equals a line after another line
proc replace {text after from to} {
    set lines [split $text \n]
    set start [lsearch -exact $lines $after]
    if {$start < 0} {
        error "no line '$after'"
    }
    set at [lsearch -exact -start $start $lines $from]
    if {$at < 0} {
        error "no line '$from' after '$after'"
    }
    join [lreplace $lines $at $at {*}$to] \n
}

# Resistor corners without the section res_wcs, and res_typ without its sheet
set res [slurp [file join $models cornerRES.lib]]
write por_res_nowcs.lib * "the kit's cornerRES.lib, without the section res_wcs" \
    [cut $res ".LIB res_wcs" ".ENDL res_wcs"]
write por_res_norsh.lib * "the kit's cornerRES.lib, with the line rsh_rhigh of res_typ removed" \
    [replace $res ".LIB res_typ" "  .param rsh_rhigh = 1360" {}]

# Bipolar corners without the section hbt_bcs
write por_hbt_nobcs.lib * "the kit's cornerHBT.lib, without the section hbt_bcs" \
    [cut [slurp [file join $models cornerHBT.lib]] ".LIB hbt_bcs" ".ENDL hbt_bcs"]

# Limits with one line that is not TOML
write por_limits_garbled.toml # "signoff/por.limits.toml, with the line max = 100 of por_iq garbled to max 100" \
    [replace [slurp [file join $root signoff por.limits.toml]] {name = "por_iq"} "max = 100" [list "max 100"]]
