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

    # POR corners: resistors and bipolars move with the MOS corner
    # The hv MOS sections share their names with the lv ones.
    variable por_table {
        tt {mos mos_tt cap cap_typ res res_typ hbt hbt_typ temp_c 27}
        ss {mos mos_ss cap cap_wcs res res_wcs hbt hbt_wcs temp_c 27}
        ff {mos mos_ff cap cap_bcs res res_bcs hbt hbt_bcs temp_c 27}
    }
    # POR crossings, run by name only (doc/por.md)
    variable por_crossed {
        tt_m40 {mos mos_tt cap cap_typ res res_typ hbt hbt_typ temp_c -40}
        tt_85  {mos mos_tt cap cap_typ res res_typ hbt hbt_typ temp_c 85}
        ss_m40 {mos mos_ss cap cap_wcs res res_wcs hbt hbt_wcs temp_c -40}
        ss_85  {mos mos_ss cap cap_wcs res res_wcs hbt hbt_wcs temp_c 85}
        ff_m40 {mos mos_ff cap cap_bcs res res_bcs hbt hbt_bcs temp_c -40}
        ff_85  {mos mos_ff cap cap_bcs res res_bcs hbt hbt_bcs temp_c 85}
        ss_rbcs {mos mos_ss cap cap_wcs res res_bcs hbt hbt_bcs temp_c 27}
        ff_rwcs {mos mos_ff cap cap_bcs res res_wcs hbt hbt_wcs temp_c 27}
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

# Look up one POR corner
proc ::abers::corners::por_get {corner} {
    variable por_table
    variable por_crossed
    foreach known [list $por_table $por_crossed] {
        if {[dict exists $known $corner]} {
            return [dict get $known $corner]
        }
    }
    ::abers::fail "unknown POR corner '$corner'; abers knows [join [dict keys $por_table] {, }] and the crossings [join [dict keys $por_crossed] {, }]"
}

# List the locked POR corners
proc ::abers::corners::por_names {} {
    variable por_table
    return [dict keys $por_table]
}

# List the crossed POR corners
proc ::abers::corners::por_crossings {} {
    variable por_crossed
    return [dict keys $por_crossed]
}

# Tell whether any table holds a corner
proc ::abers::corners::known {corner} {
    variable table
    variable crossed
    variable por_table
    variable por_crossed
    foreach known [list $table $crossed $por_table $por_crossed] {
        if {[dict exists $known $corner]} {
            return 1
        }
    }
    return 0
}

# Write the deck lines that load a POR corner's models
proc ::abers::corners::por_lines {corner} {
    set c [por_get $corner]
    return [join [list \
        "* corner $corner: MOS [dict get $c mos], MIM [dict get $c cap], resistors [dict get $c res], bipolars [dict get $c hbt], [dict get $c temp_c] C" \
        ".lib cornerMOSlv.lib [dict get $c mos]" \
        ".lib cornerMOShv.lib [dict get $c mos]" \
        ".lib cornerCAP.lib [dict get $c cap]" \
        ".lib cornerRES.lib [dict get $c res]" \
        ".lib cornerHBT.lib [dict get $c hbt]" \
        ".temp [dict get $c temp_c]"] \n]
}

# Check that the kit holds every section a POR corner names
proc ::abers::corners::por_check {models corner} {
    set c [por_get $corner]
    foreach {file key} {cornerMOSlv.lib mos cornerMOShv.lib mos cornerCAP.lib cap cornerRES.lib res cornerHBT.lib hbt} {
        section $models $corner $file [dict get $c $key]
    }
    return
}

# Check one section of one model file
proc ::abers::corners::section {models corner file section} {
    set path [file join $models $file]
    if {![file readable $path]} {
        ::abers::fail "no $file at $path"
    }
    set text [::abers::slurp $path]
    if {![regexp -nocase -line "^\\s*\\.lib\\s+$section\\s*\$" $text]} {
        ::abers::fail "corner $corner: no section '.LIB $section' in $path"
    }
    return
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
    section $models $corner cornerMOSlv.lib [dict get $c mos]
    section $models $corner cornerCAP.lib [dict get $c cap]
    return
}
