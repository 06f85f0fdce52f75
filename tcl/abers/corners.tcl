# corners.tcl: process corners and their model lines

namespace eval ::abers::corners {
    # Locked corners, which abers sim runs unless told otherwise
    # Sections are those of the kit's cornerMOSlv.lib and cornerCAP.lib.
    variable table {
        tt {mos mos_tt cap cap_typ temp_c 27}
        ss {mos mos_ss cap cap_wcs temp_c 27}
        ff {mos mos_ff cap cap_bcs temp_c 27}
    }
    # Crossings, run by name only (doc/crossings-rect.md)
    variable crossed {
        ss_bcs {mos mos_ss cap cap_bcs temp_c 27}
        ff_wcs {mos mos_ff cap cap_wcs temp_c 27}
        ss_m40 {mos mos_ss cap cap_wcs temp_c -40}
        ff_85  {mos mos_ff cap cap_bcs temp_c 85}
    }
}

# List the locked corners
proc ::abers::corners::names {} {
    variable table
    return [dict keys $table]
}

# List the crossed corners
proc ::abers::corners::crossings {} {
    variable crossed
    return [dict keys $crossed]
}

# Look up one corner
proc ::abers::corners::get {corner} {
    variable table
    variable crossed
    foreach known [list $table $crossed] {
        if {[dict exists $known $corner]} {
            return [dict get $known $corner]
        }
    }
    ::abers::fail "unknown corner '$corner'; abers knows [join [names] {, }] and the crossings [join [crossings] {, }]"
}

# Write the deck lines that load a corner's models
proc ::abers::corners::lines {corner} {
    set c [get $corner]
    return [join [list \
        "* corner $corner: low-voltage MOS [dict get $c mos], MIM [dict get $c cap], [dict get $c temp_c] C" \
        ".lib cornerMOSlv.lib [dict get $c mos]" \
        ".lib cornerCAP.lib [dict get $c cap]" \
        ".temp [dict get $c temp_c]"] \n]
}

# Check that the kit holds every section a corner names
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
