# corners.tcl: process corner -> model lines of the kit.
#
# Corners of the plan (architecture, section 2): tt (cap typ), ss (cap wcs),
# ff (cap bcs), all at 27 C, one model load per corner from the kit's
# cornerMOSlv.lib and cornerCAP.lib (section names as in
# $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models).

namespace eval ::abers::corners {
    variable table {
        tt {mos mos_tt cap cap_typ temp_c 27}
        ss {mos mos_ss cap cap_wcs temp_c 27}
        ff {mos mos_ff cap cap_bcs temp_c 27}
    }
}

# names: the known corners, in order.
proc ::abers::corners::names {} {
    variable table
    return [dict keys $table]
}

# get: one corner's record; an unknown corner is an error.
proc ::abers::corners::get {corner} {
    variable table
    if {![dict exists $table $corner]} {
        ::abers::fail "unknown corner '$corner'; abers knows [join [names] {, }]"
    }
    return [dict get $table $corner]
}

# lines: the deck lines that load one corner's models.
proc ::abers::corners::lines {corner} {
    set c [get $corner]
    return [join [list \
        "* corner $corner: low-voltage MOS [dict get $c mos], MIM [dict get $c cap], [dict get $c temp_c] C" \
        ".lib cornerMOSlv.lib [dict get $c mos]" \
        ".lib cornerCAP.lib [dict get $c cap]" \
        ".temp [dict get $c temp_c]"] \n]
}

# check: every section that a corner names exists in the kit's files.
# models: the kit's libs.tech/ngspice/models folder.
proc ::abers::corners::check {models corner} {
    set c [get $corner]
    foreach {file section} [list cornerMOSlv.lib [dict get $c mos] \
                                 cornerCAP.lib [dict get $c cap]] {
        set path [file join $models $file]
        if {![file readable $path]} {
            ::abers::fail "no $file at $path"
        }
        set fd [open $path r]
        set text [read $fd]
        close $fd
        if {![regexp -nocase -line "^\\s*\\.lib\\s+$section\\s*\$" $text]} {
            ::abers::fail "corner $corner: no section '.LIB $section' in $path"
        }
    }
    return
}
