# por.test: abers size por and abers sim por

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require abers
package require abers::testkit
namespace import ::abers::testkit::*
testConstraint knownMiss 1

set tmp [scratch por]
set kit PDK=ihp-sg13g2
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set cases [root tests cases por]

# Return {code stderr} of a failing run; stdout must be empty
proc refused {r} {
    if {[dict get $r out] ne ""} {
        return -code error "stdout not empty: [dict get $r out]"
    }
    list [dict get $r code] [string trim [dict get $r err]]
}

# Run abers size por into its own build and cell folders under the scratch
proc size_por {name args} {
    global tmp kit
    set dir [file join $tmp size $name]
    file mkdir $dir
    run $dir [list $kit ABERS_BUILD=[file join $dir build]] size por -out [file join $dir cells] {*}$args
}

# Run abers sim por into a build folder under the scratch
proc sim_por {name args} {
    global tmp kit
    set dir [file join $tmp sim $name]
    file mkdir $dir
    run $dir [list $kit ABERS_BUILD=[file join $dir build]] sim por {*}$args
}

# Make a models folder of the kit's corner files, with some replaced by cases
proc models_copy {name replaced} {
    global tmp models cases
    set dir [file join $tmp models $name]
    file mkdir $dir
    foreach file {cornerMOSlv.lib cornerMOShv.lib cornerCAP.lib cornerRES.lib cornerHBT.lib} {
        if {[dict exists $replaced $file]} {
            set source [dict get $replaced $file]
            if {$source eq ""} {
                continue
            }
            file copy [file join $cases $source] [file join $dir $file]
        } else {
            file copy [file join $models $file] [file join $dir $file]
        }
    }
    return $dir
}

# Write a configuration in the scratch whose rows come from the given text
proc config_of {name text} {
    global tmp
    return [spit [file join $tmp config $name.toml] $text]
}

# Round each value of a dict to six significant digits
proc rounded {figures} {
    dict map {name value} $figures {format %.6g $value}
}

# --- the cases against their generator -------------------------------------------

test por-cases-generator {the committed cases are what the generator writes from the kit and the limits} -body {
    set dir [file join $tmp generated]
    file mkdir $dir
    exec [info nameofexecutable] [root tests cases por make_por_cases.tcl] $dir
    set names [lsort [lmap path [glob -directory $dir por_*] {file tail $path}]]
    set committed [lsort [lmap path [glob -directory $cases por_*] {file tail $path}]]
    set unlike [lmap name $names {
        if {[slurp [file join $dir $name]] eq [slurp [file join $cases $name]]} continue
        set name
    }]
    list $names [expr {$names eq $committed}] $unlike
} -result {{por_hbt_nobcs.lib por_limits_garbled.toml por_res_norsh.lib por_res_nowcs.lib} 1 {}}

# --- options of abers size por ------------------------------------------------------

test por-size-trip-zero {a trip of 0 V is refused} -body {
    refused [size_por options -trip 0]
} -result {1 {abers: abers size por: trip 0 V is out of range: needs 0.8 to 1.4 V}}

test por-size-trip-five {a trip of 5 V is refused} -body {
    refused [size_por options -trip 5]
} -result {1 {abers: abers size por: trip 5 V is out of range: needs 0.8 to 1.4 V}}

test por-size-trip-low-past {a trip of 0.799 V, just under 0.8 V, is refused} -body {
    refused [size_por options -trip 0.799]
} -result {1 {abers: abers size por: trip 0.799 V is out of range: needs 0.8 to 1.4 V}}

test por-size-trip-high-past {a trip of 1.401 V, just over 1.4 V, is refused} -body {
    refused [size_por options -trip 1.401]
} -result {1 {abers: abers size por: trip 1.401 V is out of range: needs 0.8 to 1.4 V}}

test por-size-trip-inside {trips of 0.8, 0.801, 1.399 and 1.4 V pass the option check} -body {
    lmap trip {0.8 0.801 1.399 1.4} {
        dict get [abers::por::size_options [list -trip $trip -out [file join $tmp inside]]] trip
    }
} -result {0.8 0.801 1.399 1.4}

# The options take 0.8 to 1.4 V, but by the hand figures the widest trip PMOS
# (200 um) gives about 0.91 V and the narrowest (2 um) about 1.09 V, so choose
# refuses both trips.
test por-size-trip-inside-sized {trips of 0.801 and 1.399 V, inside the option range, are sized} -constraints knownMiss -body {
    puts "por.test: abers size por -trip 0.801 and -trip 1.399 -noproof"
    lmap trip {0.801 1.399} {
        set r [size_por trip_$trip -trip $trip -noproof]
        list [dict get $r code] [string trim [dict get $r err]]
    }
} -result {{0 {}} {0 {}}}

test por-size-iq-negative {a negative current is refused} -body {
    refused [size_por options -iq -100n]
} -result {1 {abers: abers size por: iq -100n must be a positive current}}

test por-size-iq-zero {a zero current is refused} -body {
    refused [size_por options -iq 0]
} -result {1 {abers: abers size por: iq 0 must be a positive current}}

test por-size-iq-low-past {an iq of 19.9 nA, just under 20 nA, is refused} -body {
    refused [size_por options -iq 19.9n]
} -result {1 {abers: abers size por: iq 19.9n is out of range: needs 2e-08 to 1e-06 A}}

test por-size-iq-high-past {an iq of 1.01 uA, just over 1 uA, is refused} -body {
    refused [size_por options -iq 1.01u]
} -result {1 {abers: abers size por: iq 1.01u is out of range: needs 2e-08 to 1e-06 A}}

test por-size-iq-inside {iq of 20 nA, 20.1 nA, 0.99 uA and 1 uA pass the option check} -body {
    lmap iq {20n 20.1n 0.99u 1u} {
        format %.4g [dict get [abers::por::size_options [list -iq $iq -out [file join $tmp inside]]] iq]
    }
} -result {2e-08 2.01e-08 9.9e-07 1e-06}

# At 20 nA the trips fall with I0 and the trip PMOS would be 1 um; at 1 uA
# they rise and it would be 933 um.
test por-size-iq-inside-sized {iq of 20 nA and 1 uA, inside the option range, are sized at the default trip} -constraints knownMiss -body {
    puts "por.test: abers size por -iq 20n and -iq 1u -noproof"
    lmap iq {20n 1u} {
        set r [size_por iq_$iq -iq $iq -noproof]
        list [dict get $r code] [string trim [dict get $r err]]
    }
} -result {{0 {}} {0 {}}}

test por-size-trip-garbled {a trip that is not a number is refused} -body {
    refused [size_por options -trip 1x]
} -result {1 {abers: trip '1x' is not a number: unknown suffix 'x' (t g meg k m u n p f)}}

test por-size-rail {an unknown rail is refused} -body {
    refused [size_por options -rail vdd]
} -result {1 {abers: abers size por: unknown rail 'vdd'; the POR watches vdc}}

test por-size-name {a name with a capital or a leading digit is refused} -body {
    list [refused [size_por options -name Por]] [refused [size_por options -name 1por]]
} -result {{1 {abers: abers size por: name 'Por' is not a cell name (a-z, 0-9, _)}} {1 {abers: abers size por: name '1por' is not a cell name (a-z, 0-9, _)}}}

test por-size-out-empty {an empty -out is refused} -body {
    refused [size_por options -out ""]
} -result {1 {abers: abers size por: -out needs a folder}}

test por-size-option {an unknown option is refused with the list of options} -body {
    refused [size_por options -speed 2]
} -result {1 {abers: abers size por: unknown option '-speed' (takes -rail -trip -iq -name -out -noproof)}}

test por-size-option-value {an option without its value is refused} -body {
    refused [size_por options -iq]
} -result {1 {abers: abers size por: option -iq needs a value}}

test por-size-options-no-run {none of the refused commands wrote a run folder or a cell} -body {
    list [file exists [file join $tmp size options build]] [file exists [file join $tmp size options cells]]
} -result {0 0}

# --- hand figures ---------------------------------------------------------------

# UT = k/q (T + 273.15) = 8.617333262e-5 * 300.15 = 0.0258649258 V at 27 C,
# and 8.617333262e-5 * 233.15 = 0.0200913125 V at -40 C.
test por-ut {the thermal voltage at 27 and -40 C by hand} -body {
    lmap temp {27 -40} {format %.9g [abers::por::ut $temp]}
} -result {0.0258649258 0.0200913125}

# R = rsh L / (W - 0.04 um) + 2 * 80 Ohm um / W
#   = 1360 * 1820 / 0.46 + 2 * 80 / 0.5 = 5380869.565 + 320 = 5381189.565 Ohm
test por-rhigh {the rhigh bar of 1820 um by 0.5 um on 1360 Ohm/sq by hand} -body {
    list [format %.3f [abers::por::rhigh 1360 0.5e-6 1820e-6]] [format %.3f [abers::por::rhigh 1360 0.5e-6 0]]
} -result {5381189.565 320.000}

set hand_facts {pnp_veb_v 0.55 pnp_veb_tenth_v 0.49 sw_vsg_v 0.45 sw_vsg_fall_v 0.37}

# Made-up facts, 1000 Ohm/sq, L = 1840 um, W = 40 um, 27 C:
#   R = 1000 * 1840 / 0.46 + 320 = 4000320 Ohm
#   I0 = UT ln 4 / R = 0.0258649258 * 1.38629436 / 4000320 = 0.0358564008 / 4000320 = 8.96338 nA
#   Iq at 3.0 V = 3.25 I0 = 29.1310 nA, largest Iq = 5 I0 = 44.8169 nA
#   VEB slope = (0.55 - 0.49) / ln 10 = 0.0260577 V
#   VEB = 0.55 + 0.0260577 ln(4.48169 / 3.33) = 0.55 + 0.0260577 * 0.297028 = 0.557740 V
#   VSG slope s = (0.45 - 0.37) / ln(13.3 / 1.67) = 0.08 / 2.07494 = 0.0385553 V
#   VSG rising = 0.45 + s ln(17.9268 / 13.3 * 20 / 40) = 0.45 - 0.0385553 * 0.394616 = 0.434785 V
#   VSG falling = 0.45 + s ln(2.24085 / 13.3 * 20 / 40) = 0.45 - 0.0385553 * 2.47406 = 0.354612 V
#   drop rising = UT ln 2 = 0.0179282 V, falling = UT ln(16 / 15) = 0.00166928 V
#   rising trip = 0.557740 + 0.434785 + 0.0179282 = 1.01045 V
#   falling trip = 0.557740 + 0.354612 + 0.00166928 = 0.914021 V
#   hysteresis = 1000 * (1.01045 - 0.914021) = 96.4325 mV
test por-hand {I0, both trips and Iq of made-up facts and sizes by hand} -body {
    rounded [abers::por::hand $hand_facts {r_l 1840e-6 sw_w 40e-6} 1000 {temp_c 27}]
} -result {r_ohm 4.00032e+06 i0_na 8.96338 iq_top_na 29.131 iq_max_na 44.8169 veb_v 0.55774 vsg_rise_v 0.434785 vsg_fall_v 0.354612 trip_dc_rise_v 1.01045 trip_dc_fall_v 0.914021 hyst_dc_mv 96.4325}

# Twice the width halves the density, so both VSG and both trips fall by
# s ln 2 = 0.0385553 * 0.693147 = 0.0267245 V and the hysteresis stays.
test por-hand-width {twice the trip PMOS lowers both trips by s ln 2} -body {
    set narrow [abers::por::hand $hand_facts {r_l 1840e-6 sw_w 40e-6} 1000 {temp_c 27}]
    set wide [abers::por::hand $hand_facts {r_l 1840e-6 sw_w 80e-6} 1000 {temp_c 27}]
    lmap name {trip_dc_rise_v trip_dc_fall_v hyst_dc_mv} {
        format %.6f [expr {[dict get $narrow $name] - [dict get $wide $name]}]
    }
} -result {0.026725 0.026725 0.000000}

test por-hand-missing {facts without the falling VSG are an error} -body {
    abers::por::hand [dict remove $hand_facts sw_vsg_fall_v] {r_l 1840e-6 sw_w 40e-6} 1000 {temp_c 27}
} -returnCodes error -result {key "sw_vsg_fall_v" not known in dictionary}

test por-hand-garbled {a garbled fact is an error} -body {
    abers::por::hand [dict replace $hand_facts pnp_veb_v 0.5x5] {r_l 1840e-6 sw_w 40e-6} 1000 {temp_c 27}
} -returnCodes error -match glob -result {*non-numeric*}

# --- sheet resistance ---------------------------------------------------------------

test por-sheet-kit {the kit's rhigh sheet: res_typ 1360, res_wcs 1700, res_bcs 1020} -body {
    lmap corner {tt ss ff} {abers::por::sheet $models $corner}
} -result {1360.0 1700.0 1020.0}

test por-sheet-crossing {the crossings with their own resistor corner read it} -body {
    lmap corner {ss_rbcs ff_rwcs} {abers::por::sheet $models $corner}
} -result {1020.0 1700.0}

test por-sheet-no-section {a cornerRES.lib without res_wcs fails at ss and still reads tt} -body {
    set dir [models_copy nowcs {cornerRES.lib por_res_nowcs.lib}]
    list [catch {abers::por::sheet $dir ss} message] $message [abers::por::sheet $dir tt]
} -result [list 1 "corner ss: no section res_wcs in [file join $tmp models nowcs cornerRES.lib]" 1360.0]

# The next section, res_typ_mismatch, sets its own rsh_rhigh, which must not
# be read. Tcl takes the greed of the whole pattern from its first quantifier
# (the leading \s*), so the lazy body of sheet runs to the last .ENDL of the
# file and finds that line.
test por-sheet-no-rsh {a section without rsh_rhigh fails} -body {
    abers::por::sheet [models_copy norsh {cornerRES.lib por_res_norsh.lib}] tt
} -returnCodes error -result "corner tt: section res_typ of [file join $tmp models norsh cornerRES.lib] sets no rsh_rhigh"

test por-sheet-missing {a models folder without cornerRES.lib fails} -body {
    abers::por::sheet [models_copy nores {cornerRES.lib {}}] tt
} -returnCodes error -result "no file [file join $tmp models nores cornerRES.lib]"

# --- choice of the resistor and the trip PMOS ---------------------------------------

set choose_facts {
    tt {pnp_veb_v 0.53 pnp_veb_tenth_v 0.47 sw_vsg_v 0.45 sw_vsg_fall_v 0.37}
    ss {pnp_veb_v 0.53 pnp_veb_tenth_v 0.47 sw_vsg_v 0.50 sw_vsg_fall_v 0.42}
    ff {pnp_veb_v 0.53 pnp_veb_tenth_v 0.47 sw_vsg_v 0.40 sw_vsg_fall_v 0.32}
}

# Give the mean of the ss and ff hand rising trips at some sizes
proc mean_trip {sizes} {
    global choose_facts models
    set sum 0.0
    foreach corner {ss ff} {
        set figures [abers::por::hand [dict get $choose_facts $corner] $sizes \
            [abers::por::sheet $models $corner] [abers::corners::por_get $corner]]
        set sum [expr {$sum + [dict get $figures trip_dc_rise_v]}]
    }
    expr {$sum / 2.0}
}

# I0 = 100 nA / 15 = 6.6667 nA, R = UT ln 4 / I0 = 0.0358564 / 6.6667e-9
# = 5378460 Ohm, L = (5378460 - 320) * 0.46 um / 1360 = 1819.08 um, which
# rounds to 182 steps of 10 um.
test por-choose-resistor {the resistor of a 100 nA budget is 1820 um by hand} -body {
    set sizes [abers::por::choose {iq 100e-9 trip 1.0} $choose_facts $models]
    format %.6g [expr {[dict get $sizes r_l] * 1e6}]
} -result 1820

# The width is rounded to 1 um, so the mean can miss the target by as much
# as a shift of half a micron, s ln((W + 0.5 um) / W), with s the mean slope
# of ss and ff: (0.08 + 0.08) / 2 / ln(13.3 / 1.67) = 0.0385553 V.
test por-choose-centred {the width that choose picks puts the mean of the ss and ff trips on the target} -body {
    set slope [expr {0.08 / log(13.3 / 1.67)}]
    lmap trip {0.95 1.0 1.05} {
        set sizes [abers::por::choose [list iq 100e-9 trip $trip] $choose_facts $models]
        set width [dict get $sizes sw_w]
        set off [expr {abs([mean_trip $sizes] - $trip)}]
        list [format %g [expr {$width * 1e6}]] [expr {$off <= $slope * log(($width + 0.5e-6) / $width)}]
    }
} -result {{73 1} {20 1} {5 1}}

# Mean of the trips at 20 um = 1.000103 V; W = 20 um exp((1.000103 - 0.85) / 0.0385553)
# = 981.3 um, and at 1.1 V W = 1.50 um, which rounds to 1 um.
test por-choose-wide {a trip that needs a trip PMOS over 200 um is an error} -body {
    abers::por::choose {iq 100e-9 trip 0.85} $choose_facts $models
} -returnCodes error -result {abers size por: trip 0.85 V needs a trip PMOS of 0.000981 m, outside 2e-06 to 0.0002 m}

test por-choose-narrow {a trip that needs a trip PMOS under 2 um is an error} -body {
    abers::por::choose {iq 100e-9 trip 1.1} $choose_facts $models
} -returnCodes error -result {abers size por: trip 1.1 V needs a trip PMOS of 1e-06 m, outside 2e-06 to 0.0002 m}

# W = 20 um exp((1.000103 - trip) / 0.0385553): 0.9113 V gives 200.14 um and
# 0.9112 V 200.66 um, which round to 200 and 201 um; 1.0975 V gives 1.60 um
# and 1.1026 V 1.40 um, which round to 2 and 1 um.
test por-choose-edges {widths that round to 200 and 2 um are taken, 201 and 1 um refused} -body {
    lmap trip {0.9113 0.9112 1.0975 1.1026} {
        if {[catch {abers::por::choose [list iq 100e-9 trip $trip] $choose_facts $models} sizes]} {
            set sizes
        } else {
            format %g [expr {[dict get $sizes sw_w] * 1e6}]
        }
    }
} -result {200 {abers size por: trip 0.9112 V needs a trip PMOS of 0.000201 m, outside 2e-06 to 0.0002 m} 2 {abers size por: trip 1.1026 V needs a trip PMOS of 1e-06 m, outside 2e-06 to 0.0002 m}}

# I0 = 100 uA / 15 gives R = 5378 Ohm, under one step of 10 um (29.6 kOhm).
test por-choose-short {a budget whose resistor is under one step is an error} -body {
    abers::por::choose {iq 1e-4 trip 1.0} $choose_facts $models
} -returnCodes error -result {abers size por: iq 1e-4 A needs a resistor under one step of 1e-05 m}

# --- hand against simulated --------------------------------------------------------------

test por-within-rel-inside {10 % relative, just inside on either side, is met} -body {
    lmap figure {i0_na iq_top_na} {
        list [abers::por::within $figure 10.99 10.0] [abers::por::within $figure 9.01 10.0]
    }
} -result {{met met} {met met}}

test por-within-rel-past {10 % relative, just past on either side, is a miss} -body {
    lmap figure {i0_na iq_top_na} {
        list [abers::por::within $figure 11.01 10.0] [abers::por::within $figure 8.99 10.0]
    }
} -result {{MISS MISS} {MISS MISS}}

test por-within-trip-inside {30 mV on a trip, just inside on either side, is met} -body {
    lmap figure {trip_dc_rise_v trip_dc_fall_v} {
        list [abers::por::within $figure 1.0299 1.0] [abers::por::within $figure 0.9701 1.0]
    }
} -result {{met met} {met met}}

test por-within-trip-past {30 mV on a trip, just past on either side, is a miss} -body {
    lmap figure {trip_dc_rise_v trip_dc_fall_v} {
        list [abers::por::within $figure 1.0301 1.0] [abers::por::within $figure 0.9699 1.0]
    }
} -result {{MISS MISS} {MISS MISS}}

test por-within-hyst {20 mV on the hysteresis, just inside and just past on either side} -body {
    lmap hand {119.9 80.1 120.1 79.9} {abers::por::within hyst_dc_mv $hand 100.0}
} -result {met met MISS MISS}

test por-within-factor-2 {a factor of 2 either way misses on every figure} -body {
    lmap {figure simulated} {i0_na 6.5 iq_top_na 21.0 trip_dc_rise_v 1.0 trip_dc_fall_v 0.9 hyst_dc_mv 100.0} {
        list [abers::por::within $figure [expr {2 * $simulated}] $simulated] \
            [abers::por::within $figure [expr {$simulated / 2}] $simulated]
    }
} -result {{MISS MISS} {MISS MISS} {MISS MISS} {MISS MISS} {MISS MISS}}

test por-within-zero {a simulated zero gives no ratio and misses} -body {
    list [abers::por::within i0_na 6.5 0] [abers::por::within i0_na 0 0] [abers::por::within iq_top_na 21.0 0.0]
} -result {MISS MISS MISS}

test por-within-unknown {a figure without a tolerance is an error} -body {
    abers::por::within veb_v 0.52 0.52
} -returnCodes error -result {no tolerance for veb_v}

test por-within-garbled {a hand or simulated figure that is not a number is an error} -body {
    list [catch {abers::por::within i0_na 6.5x 6.5} message] $message \
        [catch {abers::por::within trip_dc_rise_v 1.0 {}} message] $message
} -result {1 {i0_na: '6.5x' is not a number} 1 {trip_dc_rise_v: '' is not a number}}

# --- report of abers size por ---------------------------------------------------------

set report_options {tokens {-rail vdc -trip 1.0 -iq 100n}}
set report_sizes {r_l 1840e-6 sw_w 40e-6}
set report_hand [dict create tt [abers::por::hand $hand_facts $report_sizes 1000 {temp_c 27}]]

test por-report-noproof {without the proof every figure says not run} -body {
    set text [abers::por::report $report_options $report_sizes $report_hand {}]
    list [llength [regexp -all -line -inline {^\S+ +tt +\S+ +- +\S+ (?:%|mV) +not run \(-noproof\)$} $text]] \
        [regexp -line {^i0_na +tt +8\.963 +- +10 % +not run \(-noproof\)$} $text] \
        [regexp {misses beyond} $text] [lindex [split $text \n] 1]
} -result {5 1 0 {resistor: rhigh 1840 um long; trip PMOS: 40 um wide}}

test por-report-miss {a simulated I0 12 % away is listed as a miss} -body {
    set simulated [dict get $report_hand tt]
    dict set simulated i0_na [expr {[dict get $simulated i0_na] / 1.12}]
    set text [abers::por::report $report_options $report_sizes $report_hand [dict create tt $simulated]]
    list [lindex [regexp -line -inline {^i0_na .*$} $text] 0] \
        [lindex [regexp -line -inline {^misses beyond tolerance: .*$} $text] 0] \
        [regexp -all -line -inline {^  miss: .*$} $text] [regexp -all -line {^\S+ +tt .* met$} $text]
} -result {{i0_na            tt             8.963        8.003 10 %         MISS} {misses beyond tolerance: 1} {{  miss: i0_na at tt: hand 8.963, simulated 8.003, tolerance 10 %}} 4}

# --- printed figures ---------------------------------------------------------------------

test por-values-repeat {a name printed twice keeps both values in order} -body {
    abers::por::values "a_v = 1\nb_na = 2.5e-3\na_v = 3\n" run
} -result {a_v {1.0 3.0} b_na 0.0025}

test por-values-meas {a meas line with at= or with= gives its value alone} -body {
    abers::por::values "trip_rise_meas_1ms_v=  1.019975e+00\nrise_v              =  9.950000e-01 at=  4.975000e-02\nwidth_v = 3.08e-01 with= 30.8\n" run
} -result {trip_rise_meas_1ms_v 1.019975 rise_v 0.995 width_v 0.308}

test por-values-garbled {a garbled value is an error naming its line} -body {
    abers::por::values "ramp 1ms: RSTN switches once each way\ntrip_rise_v = 1.01x9\n" run
} -returnCodes error -result {run line 2: figure trip_rise_v does not parse: 'trip_rise_v = 1.01x9'}

test por-values-meas-garbled {a meas line whose point is cut is an error} -body {
    abers::por::values "rise_v = 9.95e-01 at=\n" run
} -returnCodes error -result {run line 1: figure rise_v does not parse: 'rise_v = 9.95e-01 at='}

test por-values-words {lines that are not figures are left out} -body {
    abers::por::values "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nramp 1ms: RSTN switches once each way\n  No. of Data Rows : 601\n\n" run
} -result {}

# --- half spread ---------------------------------------------------------------------

# 1.0, 1.1, 1.2: half of 0.2 over the middle 1.1 is 9.0909 %.
test por-spread-hand {half the spread over the middle by hand, in three orders} -body {
    lmap values {{1.0 1.1 1.2} {1.2 1.0 1.1} {1.1 1.2 1.0}} {format %.4f [abers::por::spread $values]}
} -result {9.0909 9.0909 9.0909}

# 0.9 and 1.1: half of 0.2 over 1.0 is 10 %; -1.2 and -1.0 take the size of the middle.
test por-spread-two {two unequal values in both orders, and negative values} -body {
    lmap values {{0.9 1.1} {1.1 0.9} {-1.2 -1.0}} {format %.4f [abers::por::spread $values]}
} -result {10.0000 10.0000 9.0909}

test por-spread-one {one value has no spread} -body {
    abers::por::spread {0.53}
} -result 0.0

test por-spread-none {no value is an error} -body {
    abers::por::spread {}
} -returnCodes error -result {spread: no values}

test por-spread-zero {values centred on zero are an error} -body {
    abers::por::spread {-0.1 0.1}
} -returnCodes error -result {spread: values centred on zero}

# --- rows of the limits ------------------------------------------------------------------

# Read the [[spec]] rows of TOML files by hand: name -> {figure min max unit}
proc spec_rows {paths} {
    set found [dict create]
    foreach path $paths {
        set lines [split [slurp $path] \n]
        lappend lines {[end]}
        set inside 0
        foreach line $lines {
            set line [string trim $line]
            if {[string index $line 0] eq "\["} {
                if {$inside} {
                    dict set found [dict get $row name] $row
                }
                set inside [expr {$line eq "\[\[spec\]\]"}]
                set row [dict create]
                continue
            }
            if {$inside && [regexp {^(name|figure|min|max|unit)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
                dict set row $key $value
            }
        }
    }
    return $found
}

test por-rows-every {every row of the limits and of signoff/por.toml reaches its deck with its bound} -body {
    set paths [list [root signoff por.limits.toml] [root signoff por.toml]]
    set expected [spec_rows $paths]
    set headers 0
    foreach path $paths {
        incr headers [llength [regexp -all -line -inline {^\[\[spec\]\]$} [slurp $path]]]
    }
    set wrong {}
    dict for {name row} $expected {
        lassign [split [dict get $row figure] .] deck figure
        set found {}
        set gathered [abers::por::rows $deck signoff/por.toml]
        if {[dict exists $gathered $figure]} {
            foreach candidate [dict get $gathered $figure] {
                if {[dict get $candidate row] eq $name} {
                    set found $candidate
                }
            }
        }
        if {$found eq ""} {
            lappend wrong "$name: not among the rows of $deck"
            continue
        }
        foreach key {min max} {
            set here [dict exists $row $key]
            if {$here != [dict exists $found $key]
                || ($here && [dict get $row $key] != [dict get $found $key])} {
                lappend wrong "$name: $key differs"
            }
        }
        if {[dict get $row unit] ne [dict get $found unit]} {
            lappend wrong "$name: unit differs"
        }
    }
    list [expr {[dict size $expected] == $headers && $headers > 0}] $wrong
} -result {1 {}}

test por-rows-locked {the locked rows reach trip and iq with their bounds} -body {
    set config [config_of locked "include = \"[root signoff por.limits.toml]\"\n"]
    list [abers::por::rows trip $config] [abers::por::rows iq $config] [abers::por::rows por_stress $config]
} -result {{trip_rise_v {{name por_trip figure trip.trip_rise_v min 0.9 max 1.1 unit V cell por stretch 1 about {rail at which RSTN rises on a slow rising ramp} row por_trip} {name por_trip_mc figure trip.trip_rise_v min 0.9 max 1.1 unit V cell por samples 30.0 stretch 1 about {rising trip over 30 mismatch samples at tt} row por_trip_mc}} hyst_mv {{name por_hyst figure trip.hyst_mv min 50.0 unit mV cell por stretch 1 about {rising trip minus falling trip} row por_hyst} {name por_hyst_mc figure trip.hyst_mv min 50.0 unit mV cell por samples 30.0 stretch 1 about {hysteresis over 30 mismatch samples at tt} row por_hyst_mc}}} {iq_max_na {{name por_iq figure iq.iq_max_na max 100.0 unit nA cell por stretch 1 about {largest DC current from the rail, rail swept 0 to 3.0 V} row por_iq}}} {}}

test por-rows-garbled {a configuration that includes a garbled copy of the limits fails, naming the line} -body {
    set text [slurp [root signoff por.toml]]
    if {![regsub -line {^include = .*$} $text "include = \"[file join $cases por_limits_garbled.toml]\"" text]} {
        error "signoff/por.toml has no include line"
    }
    abers::por::rows trip [config_of garbled $text]
} -returnCodes error -result {tests/cases/por/por_limits_garbled.toml line 37: not a TOML line: 'max 100'}

test por-rows-no-include {a configuration whose limits file is missing fails} -body {
    abers::por::rows trip [config_of noinclude "include = \"[file join $tmp nowhere.toml]\"\n"]
} -returnCodes error -result "no file [file join $tmp nowhere.toml]"

test por-rows-no-config {a missing configuration fails} -body {
    abers::por::rows trip [file join $tmp none.toml]
} -returnCodes error -result "no signoff configuration [file join $tmp none.toml]"

test por-rows-no-deck {a figure that names no deck is an error} -body {
    set config [config_of nodeck "\[\[spec\]\]\nname = \"bare\"\nfigure = \"iq_max_na\"\nmax = 100\nunit = \"nA\"\n"]
    abers::por::rows iq $config
} -returnCodes error -result "[file join $tmp config nodeck.toml]: row bare: figure 'iq_max_na' is not DECK.NAME"

test por-rows-no-unit {a row of the deck without a unit is an error} -body {
    set config [config_of nounit "\[\[spec\]\]\nname = \"plain\"\nfigure = \"iq.iq_max_na\"\nmax = 100\n"]
    list [abers::por::rows trip $config] [catch {abers::por::rows iq $config} message] $message
} -result [list {} 1 "[file join $tmp config nounit.toml]: row plain has no unit"]

# --- table of a bench ----------------------------------------------------------------

set trip_spec [dict get $abers::por::benches trip]
set locked [config_of table "include = \"[root signoff por.limits.toml]\"\n"]

# Tabulate made-up trip figures over corners on the locked rows
proc trip_table {corners figures {config ""}} {
    global trip_spec locked
    if {$config eq ""} {
        set config $locked
    }
    set options [dict create bench trip corners $corners config $config]
    set by_run [dict create]
    dict for {corner values} $figures {
        dict set by_run [list trip.sp $corner] $values
    }
    abers::por::table $options $trip_spec $by_run
}

# Give the least margin lines of a table
proc least {text} {
    regexp -all -line -inline {^least margin: .*$} $text
}

test por-table-least-corners {the least margin over two corners, in both orders} -body {
    list [least [trip_table {tt ss} {tt {trip_rise_v 1.0 hyst_mv 100} ss {trip_rise_v 1.08 hyst_mv 60}}]] \
        [least [trip_table {tt ss} {tt {trip_rise_v 1.08 hyst_mv 60} ss {trip_rise_v 1.0 hyst_mv 100}}]]
} -result {{{least margin: ss 1.08 V} {least margin: ss 60 mV}} {{least margin: tt 1.08 V} {least margin: tt 60 mV}}}

test por-table-least-ramps {the least margin over the two ramps of one corner, in both orders} -body {
    list [least [trip_table {tt} {tt {trip_rise_v {1.0 1.08} hyst_mv {100 60}}}]] \
        [least [trip_table {tt} {tt {trip_rise_v {1.08 1.0} hyst_mv {60 100}}}]]
} -result {{{least margin: tt 1.08 V} {least margin: tt 60 mV}} {{least margin: tt 1.08 V} {least margin: tt 60 mV}}}

# 0.93 V is 0.03 V over 0.9 (3.3 %) and 1.08 V 0.02 V under 1.1 (1.8 %), so
# 1.08 V leads, which the lower bound alone would not give. 0.91 V is 0.01 V
# over 0.9 (1.1 %), so it leads 1.08 V, which the upper bound alone would not give.
test por-table-nearer {a row with both bounds is judged on the nearer one} -body {
    list [lindex [least [trip_table {tt ss} {tt {trip_rise_v 0.93 hyst_mv 100} ss {trip_rise_v 1.08 hyst_mv 100}}]] 0] \
        [lindex [least [trip_table {tt ss} {tt {trip_rise_v 0.91 hyst_mv 100} ss {trip_rise_v 1.08 hyst_mv 100}}]] 0]
} -result {{least margin: ss 1.08 V} {least margin: tt 0.91 V}}

test por-table-verdicts {values inside are met, one past either bound is a MISS} -body {
    set text [trip_table {tt ss ff} {tt {trip_rise_v 1.0 hyst_mv 100} ss {trip_rise_v {1.0 1.101} hyst_mv 100} ff {trip_rise_v 0.899 hyst_mv 49.9}}]
    regexp -all -line -inline {^(?:tt|ss|ff) .*$} $text
} -result {{tt      1                        >= 0.9 and <= 1.1        met} {ss      1, 1.101                 >= 0.9 and <= 1.1       MISS} {ff      0.899                    >= 0.9 and <= 1.1       MISS} {tt      100                             >= 50        met} {ss      100                             >= 50        met} {ff      49.9                            >= 50       MISS}}

test por-table-none {a corner with no value printed is a MISS and the least margin, first or last} -body {
    set last [trip_table {tt ss} {tt {trip_rise_v 1.0 hyst_mv 100} ss {hyst_mv 100}}]
    set first [trip_table {tt ss} {tt {hyst_mv 100} ss {trip_rise_v 1.08 hyst_mv 100}}]
    list [regexp -line -inline {^ss +none printed .*$} $last] [lindex [least $last] 0] [lindex [least $first] 0]
} -result {{{ss      none printed             >= 0.9 and <= 1.1       MISS}} {least margin: ss none printed V} {least margin: tt none printed V}}

test por-table-samples {a row over samples is left to signoff run} -body {
    regexp -all -line -inline {^row .*$} [trip_table {tt} {tt {trip_rise_v 1.0 hyst_mv 100}}]
} -result {{row por_trip_mc (trip.trip_rise_v over 30 samples): judged by signoff run} {row por_hyst_mc (trip.hyst_mv over 30 samples): judged by signoff run}}

test por-table-no-row {a deck that no row reads is an error} -body {
    set options [dict create bench por_stress corners {tt} config $locked]
    abers::por::table $options [dict get $abers::por::benches por_stress] {}
} -returnCodes error -result "$locked: no row of the specification reads por_stress"

# A row at another temperature is not met by the 27 C runs that abers sim por
# makes: signoff runs it at its own temperature.
test por-table-at {a row at -40 C gets no verdict from the 27 C figures} -body {
    set config [config_of at "include = \"[root signoff por.limits.toml]\"\n\n\[\[spec\]\]\nname = \"cold\"\nfigure = \"trip.trip_rise_v\"\nmin = 0.9\nmax = 1.1\nunit = \"V\"\nat = {temp = -40}\n"]
    set text [trip_table {tt} {tt {trip_rise_v 1.0 hyst_mv 100}} $config]
    set block [lsearch -inline [split [string map {"\n\n" "\x01"} $text] "\x01"] "*row cold*"]
    list [expr {$block ne ""}] [regexp -line {^tt .*(met|MISS)$} $block]
} -result {1 0}

# --- table of a study ----------------------------------------------------------------

set refs_spec [dict get $abers::por::benches refs]

# Tabulate made-up study figures over corners
proc study_table {spec corners figures} {
    set options [dict create bench [file rootname [dict get $spec deck]] corners $corners config unused]
    set by_run [dict create]
    dict for {corner values} $figures {
        dict set by_run [list [dict get $spec deck] $corner] $values
    }
    abers::por::study $options $spec $by_run
}

test por-study-hand {each figure at each corner with its half spread} -body {
    study_table $refs_spec {tt ss ff} {tt {a_v 1.0 b_v 0.9} ss {a_v 1.1 b_v 1.1} ff {a_v 1.2 b_v 1.0}}
} -result {abers sim por -bench refs -corners {tt ss ff}: candidate trip references, each diode-connected at its planned current (a study bench)
figure                     tt         ss         ff  half spread
a_v                    1.0000     1.1000     1.2000       9.09 %
b_v                    0.9000     1.1000     1.0000      10.00 %
}

test por-study-twice {a figure printed twice at a corner is an error} -body {
    study_table $refs_spec {tt ss ff} {tt {a_v 1.0} ss {a_v {1.1 1.2}} ff {a_v 1.2}}
} -returnCodes error -result {refs.sp at ss: figure a_v printed 2 times}

test por-study-missing {a figure missing at a later corner is an error} -body {
    study_table $refs_spec {tt ss ff} {tt {a_v 1.0 b_v 0.9} ss {a_v 1.1 b_v 1.1} ff {a_v 1.2}}
} -returnCodes error -result {refs.sp at ff: figure b_v printed 0 times}

test por-study-listed {a listed figure missing at the first corner is an error} -body {
    study_table [dict merge $refs_spec {figures {c_v a_v}}] {tt ss} {tt {a_v 1.0} ss {a_v 1.1 c_v 1.0}}
} -returnCodes error -result {refs.sp at tt: figure c_v printed 0 times}

# --- the floor study ---------------------------------------------------------------------

# Tabulate made-up figures of the floor bench: run -> {figure value ...}
# The deck's runs are keyed by lowrail.sp, the variants' by floor_step and floor_gmin.
set floor_spec [dict get $abers::por::benches floor]
proc floor_rows {figures} {
    global floor_spec
    set options [dict create bench floor corners {tt ss_85} config unused]
    set by_run [dict create]
    dict for {run values} $figures {
        dict set by_run $run $values
    }
    set text [abers::por::floor_table $options [dict merge $floor_spec {figures {a_v}}] $by_run]
    lmap line [lrange [split [string trim $text] \n] 2 end-1] {lindex $line end}
}

# tt moves by 9.999 mV in the step variant (met); ss_85 by 10.001 mV (MISS).
test por-floor-just-inside-past {a change of 9.999 mV is met and one of 10.001 mV is a MISS} -body {
    floor_rows {
        {lowrail.sp tt} {a_v 0.100000} {floor_step tt} {a_v 0.109999} {floor_gmin tt} {a_v 0.100000}
        {lowrail.sp ss_85} {a_v 0.200000} {floor_step ss_85} {a_v 0.189999} {floor_gmin ss_85} {a_v 0.200000}
    }
} -result {met MISS}

# The gmin variant of ss_85 prints nothing.
test por-floor-missing {a variant that prints no figure is a MISS} -body {
    floor_rows {
        {lowrail.sp tt} {a_v 0.1} {floor_step tt} {a_v 0.1} {floor_gmin tt} {a_v 0.1}
        {lowrail.sp ss_85} {a_v 0.2} {floor_step ss_85} {a_v 0.2} {floor_gmin ss_85} {}
    }
} -result {met MISS}

test por-floor-deck-missing {a deck that prints no figure is a MISS even where its variants agree} -body {
    floor_rows {
        {lowrail.sp tt} {} {floor_step tt} {a_v 0.1} {floor_gmin tt} {a_v 0.1}
        {lowrail.sp ss_85} {a_v 0.2} {floor_step ss_85} {a_v 0.2} {floor_gmin ss_85} {a_v 0.2}
    }
} -result {MISS met}

test por-floor-twice {a figure printed twice in a run is an error} -body {
    floor_rows {
        {lowrail.sp tt} {a_v {0.1 0.1}} {floor_step tt} {a_v 0.1} {floor_gmin tt} {a_v 0.1}
        {lowrail.sp ss_85} {a_v 0.2} {floor_step ss_85} {a_v 0.2} {floor_gmin ss_85} {a_v 0.2}
    }
} -returnCodes error -result {lowrail.sp at tt: figure a_v printed 2 times}

# --- corners ---------------------------------------------------------------------------

test por-corners-lines {the model lines of tt, ss, ff and the crossing ff_rwcs} -body {
    join [lmap corner {tt ss ff ff_rwcs} {abers::corners::por_lines $corner}] \n
} -result {* corner tt: MOS mos_tt, MIM cap_typ, resistors res_typ, bipolars hbt_typ, 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerHBT.lib hbt_typ
.temp 27
* corner ss: MOS mos_ss, MIM cap_wcs, resistors res_wcs, bipolars hbt_wcs, 27 C
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.lib cornerHBT.lib hbt_wcs
.temp 27
* corner ff: MOS mos_ff, MIM cap_bcs, resistors res_bcs, bipolars hbt_bcs, 27 C
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
.lib cornerHBT.lib hbt_bcs
.temp 27
* corner ff_rwcs: MOS mos_ff, MIM cap_bcs, resistors res_wcs, bipolars hbt_wcs, 27 C
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_wcs
.lib cornerHBT.lib hbt_wcs
.temp 27}

test por-corners-names {the locked POR corners and the crossings} -body {
    list [abers::corners::por_names] [abers::corners::por_crossings]
} -result {{tt ss ff} {tt_m40 tt_85 ss_m40 ss_85 ff_m40 ff_85 ss_rbcs ff_rwcs}}

test por-corners-unknown {an unknown corner is an error that lists the corners} -body {
    abers::corners::por_lines sf
} -returnCodes error -result {unknown POR corner 'sf'; abers knows tt, ss, ff and the crossings tt_m40, tt_85, ss_m40, ss_85, ff_m40, ff_85, ss_rbcs, ff_rwcs}

test por-corners-rect-only {a crossing of the rectifier alone is no POR corner} -body {
    abers::corners::por_get ss_bcs
} -returnCodes error -match glob -result {unknown POR corner 'ss_bcs'; *}

test por-corners-known {known: a rectifier crossing, a POR crossing, a locked corner, and nokit} -body {
    lmap corner {ss_bcs tt_m40 ss_rbcs tt nokit} {abers::corners::known $corner}
} -result {1 1 1 1 0}

test por-check-kit {the kit holds every section of every POR corner} -body {
    lmap corner [concat [abers::corners::por_names] [abers::corners::por_crossings]] {
        abers::corners::por_check $models $corner
    }
} -result {{} {} {} {} {} {} {} {} {} {} {}}

test por-check-no-section {a models copy without hbt_bcs fails at ff and passes at tt} -body {
    set dir [models_copy nobcs {cornerHBT.lib por_hbt_nobcs.lib}]
    list [catch {abers::corners::por_check $dir ff} message] $message [abers::corners::por_check $dir tt]
} -result [list 1 "corner ff: no section '.LIB hbt_bcs' in [file join $tmp models nobcs cornerHBT.lib]" {}]

test por-check-no-file {a models copy without cornerHBT.lib fails} -body {
    abers::corners::por_check [models_copy nohbt {cornerHBT.lib {}}] tt
} -returnCodes error -result "no cornerHBT.lib at [file join $tmp models nohbt cornerHBT.lib]"

# --- decks and the post ---------------------------------------------------------------

test por-deck-head {a run deck: title, corner, rail, include, then the bench without its title} -body {
    set lines [split [abers::por::deck trip.sp ss {cells.spice}] \n]
    list [lindex $lines 0] [lrange $lines 7 9] [lrange $lines 11 13] \
        [llength [lsearch -all -regexp $lines {^\* trip: }]]
} -result {{* por trip, corner ss: written by abers from benches/trip.sp} {{.temp 27} {.param vdd=3.0} {.include cells.spice}} {{} {* Ramp time, one way} {.param tramp=1m}} 0}

test por-deck-edit {an edit of a line that the bench does not hold is an error} -body {
    abers::por::deck refs.sp tt {} {"XDUT vdd 0 rstn pot" "* left out"}
} -returnCodes error -result {benches/refs.sp holds no line 'XDUT vdd 0 rstn pot' to set}

test por-post-fails {a post script that exits 1 is an error naming it and the folder} -body {
    set dir [file join $tmp post empty]
    file mkdir $dir
    abers::por::post benches/trip_post.tcl $dir tt
} -returnCodes error -result "benches/trip_post.tcl in empty: trip_post: no file [abers::relative [file join $tmp post empty trip_1ms.txt]] child process exited abnormally"

# --- options of abers sim por ------------------------------------------------------------

set benches "trip, iq, por_stress, lowrail, floor, refs"

test por-sim-no-bench {no -bench is refused with the list of benches} -body {
    refused [sim_por options -corners tt]
} -result [list 1 "abers: abers sim por needs -bench ($benches)"]

test por-sim-bench-unknown {an unknown bench is refused} -body {
    refused [sim_por options -bench weld]
} -result [list 1 "abers: unknown bench 'weld'; abers sim por runs $benches"]

test por-sim-corners-none {an empty corner list is refused} -body {
    refused [sim_por options -bench trip -corners ""]
} -result {1 {abers: abers sim por: -corners needs at least one corner}}

test por-sim-corner-twice {a corner listed twice is refused} -body {
    refused [sim_por options -bench trip -corners {tt tt}]
} -result {1 {abers: abers sim por: corner 'tt' is listed twice}}

test por-sim-corner-unknown {an unknown corner is refused with the list} -body {
    refused [sim_por options -bench trip -corners {tt sf}]
} -result {1 {abers: unknown POR corner 'sf'; abers knows tt, ss, ff and the crossings tt_m40, tt_85, ss_m40, ss_85, ff_m40, ff_85, ss_rbcs, ff_rwcs}}

test por-sim-netlist {an extracted netlist is refused} -body {
    refused [sim_por options -bench trip -netlist ext]
} -result {1 {abers: abers sim por: -netlist ext: the POR has no layout yet, so only sch}}

test por-sim-no-cell {a -cells folder without por.spice is refused} -body {
    refused [sim_por options -bench trip -corners tt -cells [file join $tmp nocells]]
} -result [list 1 "abers: no schematic netlist [file join $tmp nocells por.spice] (abers size por writes it)"]

test por-sim-option {an unknown option is refused with the list of options} -body {
    refused [sim_por options -bench trip -long 1]
} -result {1 {abers: abers sim por: unknown option '-long' (takes -bench -corners -netlist -cells -config)}}

test por-sim-options-no-run {none of the refused commands wrote a run folder} -body {
    file exists [file join $tmp sim options build runs]
} -result 0

# The rows come from the configuration, so a missing one must stop the
# command before its runs, as abers sim rect does.
test por-sim-no-config {a missing configuration is refused before any run} -body {
    set r [sim_por noconfig -bench trip -corners tt -config [file join $tmp none.toml]]
    list [dict get $r code] [string trim [dict get $r err]] [file exists [file join $tmp sim noconfig build runs]]
} -result [list 1 "abers: no signoff configuration [file join $tmp none.toml]" 0]

# --- end to end with ngspice ------------------------------------------------------------

set e2e [file join $tmp e2e]
file mkdir $e2e
set e2e_env [list $kit ABERS_BUILD=[file join $e2e build]]
set commit {([0-9a-f]{4,40}(-dirty)?|nocommit)}

test por-e2e-size {abers size por writes cells/por.spice byte for byte and meets every hand figure} -body {
    puts "por.test: abers size por -rail vdc -trip 1.0 -iq 100n"
    set r [run $e2e $e2e_env size por -rail vdc -trip 1.0 -iq 100n -out [file join $e2e cells]]
    set out [dict get $r out]
    set verdicts [regexp -all -line -inline {^(i0_na|iq_top_na|trip_dc_rise_v|trip_dc_fall_v|hyst_dc_mv) +(tt|ss|ff) +\S+ +\S+ +\S+ (%|mV) +(\S+)$} $out]
    set met [llength [lsearch -all -exact [lmap {line figure corner unit verdict} $verdicts {set verdict}] met]]
    set report [string range $out [string first "abers size por -rail" $out] end]
    list [dict get $r code] [dict get $r err] \
        [expr {[slurp [file join $e2e cells por.spice]] eq [slurp [root cells por.spice]]}] \
        [expr {[llength $verdicts] / 5}] $met [regexp -line {^misses beyond tolerance: 0$} $out] \
        [expr {[slurp [file join $e2e build size por.txt]] eq $report}]
} -result {0 {} 1 15 15 1 1}

# The DC hysteresis is about 100 mV, so a rising trip swapped with the falling
# one would miss by ten times the tolerance of 10 mV.
test por-e2e-trip {the 100 ms ramp gives the DC trips of the size proof at tt within 10 mV} -body {
    puts "por.test: abers sim por -bench trip -corners tt"
    set r [run $e2e $e2e_env sim por -bench trip -corners tt -cells [file join $e2e cells]]
    set runs [glob -directory [file join $e2e build runs] por-trip-sch-tt-0-*]
    set ramp [abers::por::values [slurp [file join [lindex $runs 0] post.log]] post.log]
    set proof [glob -directory [file join $e2e build runs] por-sizeproof-sch-tt-0-*]
    set dc [abers::spice::read_run [lindex $proof 0] {trip_dc_rise_v trip_dc_fall_v hyst_dc_mv}]
    set rise [lindex [dict get $ramp trip_rise_100ms_v] 0]
    set fall [lindex [dict get $ramp trip_fall_100ms_v] 0]
    puts [format "por.test: 100 ms ramp %.4f and %.4f V, DC %.4f and %.4f V" $rise $fall \
        [dict get $dc trip_dc_rise_v] [dict get $dc trip_dc_fall_v]]
    list [dict get $r code] [dict get $r err] [llength $runs] \
        [regexp "^por-trip-sch-tt-0-$commit\$" [file tail [lindex $runs 0]]] \
        [expr {abs($rise - [dict get $dc trip_dc_rise_v]) <= 0.010}] \
        [expr {abs($fall - [dict get $dc trip_dc_fall_v]) <= 0.010}] \
        [expr {[dict get $dc hyst_dc_mv] > 50}]
} -result {0 {} 1 1 1 1 1}

test por-e2e-trip-refused {a second abers sim into the same folder is refused by name} -body {
    puts "por.test: abers sim por -bench trip -corners tt again"
    refused [run $e2e $e2e_env sim por -bench trip -corners tt -cells [file join $e2e cells]]
} -match glob -result [list 1 "abers: run folder [file join $e2e build runs por-trip-sch-tt-0-]* exists; abers does not write into it (remove it, or commit for a new name)"]

test por-e2e-iq {abers sim por -bench iq at tt: a met row and a met twin} -body {
    puts "por.test: abers sim por -bench iq -corners tt"
    set r [sim_por iq -bench iq -corners tt]
    set out [dict get $r out]
    list [dict get $r code] [dict get $r err] [regexp -line {^tt +\S+ +<= 100 +met$} $out] \
        [regexp -all -line {^iq twin (up|down): ramp .* met$} $out] \
        [regexp -line {^iq_twin_met = 1$} $out] [regexp {twin MISS} $out]
} -result {0 {} 1 2 1 0}

file delete -force $tmp
cleanupTests
