# datasheet.test: the datasheet generator on a real sign-off run and broken copies

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require abers
package require abers::testkit
namespace import ::abers::testkit::*
if {![namespace exists ::abers::datasheet]} {
    source [root tcl abers datasheet.tcl]
}

set tmp [scratch datasheet]
set commit 52a74ff
set config tests/fixtures/datasheet/rect.toml
set run "signoff run $config, commit $commit"

# Read a case without the line that names its generator
proc case {name} {
    set text [slurp [root tests cases datasheet $name]]
    if {![regsub {^# written by tests/cases/datasheet/make_cases.tcl\n} $text {} body]} {
        error "tests/cases/datasheet/$name does not name its generator"
    }
    return $body
}

# Fill a sign-off folder from the fixtures
# changes maps a file of the folder to the case that replaces it, or to "" to leave it out.
proc signoff_folder {name {changes {}}} {
    global tmp
    set dir [file join $tmp $name signoff]
    file delete -force $dir
    foreach {file fixture} {report.json report.json spec/values.csv values.csv spec/table.md table.md} {
        set path [file join $dir $file]
        file mkdir [file dirname $path]
        if {![dict exists $changes $file]} {
            file copy [root tests fixtures datasheet $fixture] $path
        } elseif {[dict get $changes $file] ne ""} {
            spit $path [case [dict get $changes $file]]
        }
    }
    return $dir
}

# Make an empty runs folder, with the short study of the fixture where asked
proc runs_folder {name {study 1}} {
    global tmp commit
    set dir [file join $tmp $name runs]
    file delete -force $dir
    file mkdir $dir
    if {$study} {
        file mkdir [file join $dir rect-pce-study-1-$commit]
        file copy [root tests fixtures datasheet results.csv] [file join $dir rect-pce-study-1-$commit results.csv]
    }
    return $dir
}

# Write a run folder that printed the text; an empty code leaves rc out, as in a run not finished
proc run_folder {runs folder text {code 0}} {
    set dir [file join $runs $folder]
    file mkdir $dir
    spit [file join $dir stdout.log] $text
    spit [file join $dir stderr.log] ""
    if {$code ne ""} {
        spit [file join $dir rc] $code\n
    }
    return $dir
}

# Write the datasheet of a case without plots; returns its text
proc sheet {name args} {
    global tmp commit config
    set cell rect
    if {[lindex $args 0] in {rect rect_sb}} {
        set args [lassign $args cell]
    }
    set path [::abers::datasheet::main $cell [list -signoff [file join $tmp $name signoff] \
        -runs [file join $tmp $name runs] -commit $commit -out [file join $tmp $name datasheet-$cell.md] \
        -img [file join $tmp $name img] -lef /nonexistent -config $config {*}$args -noplot]]
    return [slurp $path]
}

# Give the lines of a section (## or ### heading) that start with a prefix
proc lines {text heading prefix} {
    set start [string first "\n$heading\n" $text]
    if {$start < 0} {
        error "no section '$heading'"
    }
    set found {}
    set inside 0
    foreach line [split [string range $text $start+1 end] \n] {
        if {$inside && [string index $line 0] eq "#"} {
            break
        }
        set inside 1
        if {[string first $prefix $line] == 0} {
            lappend found $line
        }
    }
    return $found
}

# Write the datasheet of a broken sign-off folder; returns the error
proc refused {name changes} {
    signoff_folder $name $changes
    runs_folder $name
    if {![catch {sheet $name} message]} {
        return "no error"
    }
    return $message
}

puts "datasheet.test: scratch folder $tmp"

# --- the cases against their generator ---------------------------------------------

test datasheet-cases-generator {the committed cases are what the generator writes} -body {
    set dir [file join $tmp generated]
    file mkdir $dir
    exec [info nameofexecutable] [root tests cases datasheet make_cases.tcl] $dir
    set names [lsort [glob -tails -directory $dir *]]
    set committed [lsort [lsearch -all -inline -not [glob -tails -directory [root tests cases datasheet] *] make_cases.tcl]]
    set unlike [lmap name $names {
        if {[slurp [file join $dir $name]] eq [slurp [root tests cases datasheet $name]]} continue
        set name
    }]
    list [llength $names] [expr {$names eq $committed}] $unlike
} -result {30 1 {}}

# --- worst, least and greatest by hand ----------------------------------------------

set lower {name pce min 30.0 unit %}
set upper {name leak max 200.0 unit nA}

test datasheet-spread-lower-rising {under a lower limit the worst is the least, first corner} -body {
    dict get [::abers::datasheet::spread {{tt 31} {ss 32} {ff 33}} $lower] worst_at
} -result tt

test datasheet-spread-lower-falling {under a lower limit the worst is the least, last corner} -body {
    set result [::abers::datasheet::spread {{tt 33} {ss 32} {ff 31}} $lower]
    list [dict get $result worst_at] [dict get $result worst] [dict get $result least_at] [dict get $result greatest_at]
} -result {ff 31 ff tt}

test datasheet-spread-upper-rising {under an upper limit the worst is the greatest, last corner} -body {
    set result [::abers::datasheet::spread {{tt 10} {ss 1} {ff 100}} $upper]
    list [dict get $result worst_at] [dict get $result worst] [dict get $result least_at] [dict get $result least]
} -result {ff 100 ss 1}

test datasheet-spread-upper-falling {under an upper limit the worst is the greatest, first corner} -body {
    dict get [::abers::datasheet::spread {{tt 100} {ss 1} {ff 10}} $upper] worst_at
} -result tt

test datasheet-spread-tie {of equal figures the first keeps the place} -body {
    set result [::abers::datasheet::spread {{tt 5} {ss 5} {ff 5}} $upper]
    list [dict get $result worst_at] [dict get $result least_at] [dict get $result greatest_at]
} -result {tt tt tt}

test datasheet-spread-none {no figure is an error} -body {
    ::abers::datasheet::spread {} $upper
} -returnCodes error -result {spread: no figures}

test datasheet-judge-edges {each limit just past, on it and inside} -body {
    list [::abers::datasheet::judge $lower 29.999] [::abers::datasheet::judge $lower 30] \
        [::abers::datasheet::judge $lower 30.001] [::abers::datasheet::judge $upper 200.001] \
        [::abers::datasheet::judge $upper 200] [::abers::datasheet::judge [dict merge $upper {stretch 1}] 200.001]
} -result {missed met met missed met {missed (stretch)}}

test datasheet-judge-both-bounds {a row with both bounds has no worst} -body {
    ::abers::datasheet::judge {name window min 1.0 max 2.0 unit V} 1.5
} -returnCodes error -result {row window needs exactly one of min and max for a worst figure}

test datasheet-printed {a figure agrees with a printed number to its last digit} -body {
    lmap pair {{73.167 73.16706064} {73.167 73.1675001} {73.167 73.1664999} {20551 20551.168} {20551 20551.6}
        {1.2346e+05 123456} {1.2346e+05 123470} {-0.78229 -0.7822909846} {0.7914 0.79139737498} {7x3 73}} {
        ::abers::datasheet::printed {*}$pair
    }
} -result {1 0 0 1 0 1 0 1 1 0}

# --- the real run -------------------------------------------------------------------

signoff_folder fixture
runs_folder fixture
set fixture [sheet fixture]

test datasheet-first-line {the first line names the command and the generator} -body {
    lindex [split $fixture \n] 0
} -result "<!-- generated by abers views rect -datasheet -signoff [file join $tmp fixture signoff] -runs [file join $tmp fixture runs]\
-commit 52a74ff -out [file join $tmp fixture datasheet-rect.md] -img [file join $tmp fixture img] -lef /nonexistent\
-config $config -noplot (tcl/abers/datasheet.tcl); do not edit -->"

test datasheet-opening {the sheet opens with the design and the thesis} -body {
    list [lindex [split $fixture \n] 1] [string match "*with its PMOS bodies on LDCF bias (thesis \"Ultra low power CMOS*sections 3.2 and 3.4)*" $fixture]
} -result {{# Datasheet of `rect`} 1}

test datasheet-ports {the ports in the order of the .subckt line, with direction and use} -body {
    lines $fixture "## Ports" "| "
} -result {{| port | direction | use | function |} {| RFP | input | signal | RF input, differential with RFN |} {| RFN | input | signal | RF input, differential with RFP |} {| VDD | output | power | DC output |} {| VMID | output | power | mid-point output, between the third and fourth stage |} {| VSS | inout | ground | ground, the lowest node of the chain |}}

test datasheet-conditions {the locked corners and each row's own conditions} -body {
    concat [lines $fixture "## Conditions" "| t"] [lines $fixture "## Conditions" "| s"] [lines $fixture "## Conditions" "| f"] \
        [lines $fixture "## Conditions" "| discharge_1v0"]
} -result {{| tt | tt | not set | 27 |} {| ss | ss | wcs | 27 |} {| stress | binding | tt, ss, ff | largest voltage between two terminals of any transistor, P_rcv up to +10 dBm, 953 MHz, 10 kOhm; the kit's sg13_lv limit |} {| self_limit | stretch | tt, ss, ff | rise of VDC from P_rcv = +5 dBm to +10 dBm, 953 MHz, 10 kOhm |} {| ff | ff | bcs | 27 |} {| discharge_1v0 | binding | tt, ss, ff | current drawn from the output held at VDC = 1.0 V, RF off |} {| discharge_1v0_mc | binding | tt, 30 mismatch samples | discharge current over 30 mismatch samples at tt |} {| discharge_1v0_ff_85c | stretch | ff temp=85 | current drawn from the output held at VDC = 1.0 V, RF off, ff at 85 C |}}

test datasheet-summary {every row of the limits and of the configuration, worst of each netlist} -body {
    lrange [lines $fixture "## Rows" "| "] 1 end
} -result {{| pce_953m_10k | binding | at least 30 % | not measured | 73.167 % at ff, met |} {| pce_2g_2k | binding | at least 25 % | not measured | 61.053 % at ss, met |} {| vdc_953m_10k_m5dbm | binding | at least 0.8 V | not measured | 0.97062 V at ss, met |} {| prcv_0v6_953m_50k | binding | at most 100 uW | not measured | 31.828 uW at ss, met |} {| discharge_1v0 | binding | at most 200 nA | not measured | 103.12 nA at ff, met |} {| discharge_1v0_mc | binding | at most 200 nA | not measured | 15.463 nA at tt sample 29, met |} {| area | binding | at most 40000 um2 | does not apply | 20551 um2, met |} {| stress | binding | at most 1.6 V | not measured | 1.3015 V at ss, met |} {| ldcf_gain | stretch | at least 2 points | not measured | -0.78229 points at ff, missed (stretch) |} {| self_limit | stretch | at most 0.35 V | not measured | 0.7914 V at ff, missed (stretch) |} {| discharge_1v0_ff_85c | stretch | at most 200 nA | not measured | 749.69 nA at ff temp=85, missed (stretch) |}}

test datasheet-row-corners {a row per corner with its source, then worst, least, greatest and status} -body {
    lines $fixture "### prcv_0v6_953m_50k" "| "
} -result [list {| | schematic (uW) | source | extracted (uW) | source |} \
    "| tt | not measured | no run folder rect-sens50k-sch-tt-0-52a74ff | 27.209 | $run, bench sens50k, corner tt |" \
    "| ss | not measured | no run folder rect-sens50k-sch-ss-0-52a74ff | 31.828 | $run, bench sens50k, corner ss |" \
    "| ff | not measured | no run folder rect-sens50k-sch-ff-0-52a74ff | 23.272 | $run, bench sens50k, corner ff |" \
    {| worst | not measured |  | 31.828 | ss |} {| least | not measured |  | 23.272 | ff |} \
    {| greatest | not measured |  | 31.828 | ss |} {| status | not measured |  | met |  |}]

test datasheet-row-samples {the mismatch row gives its samples' extremes} -body {
    lines $fixture "### discharge_1v0_mc" "| "
} -result [list {| | schematic (nA) | source | extracted (nA) | source |} \
    "| samples | not measured | no abers mc draw rect-leak-sch-tt-sNNn30-52a74ff | 30 | $run, bench leak |" \
    {| worst | not measured |  | 15.463 | tt sample 29 |} {| least | not measured |  | 14.766 | tt sample 10 |} \
    {| greatest | not measured |  | 15.463 | tt sample 29 |} {| status | not measured |  | met |  |}]

test datasheet-row-area {the area row has no schematic figure} -body {
    lrange [lines $fixture "### area" "| "] 1 2
} -result [list "| layout | does not apply | a schematic has no layout | 20551 | $run, figure rect.area_um2 (the bounding box of rect) |" \
    {| worst | does not apply |  | 20551 | layout |}]

test datasheet-row-own-conditions {the row at 85 C is labelled as signoff labels it} -body {
    lindex [lines $fixture "### discharge_1v0_ff_85c" "| "] 1
} -result "| ff temp=85 | not measured | no run folder rect-leak-sch-ff_85-0-52a74ff | 749.69 | $run, bench leak, corner ff temp=85 |"

test datasheet-curves {the greatest settled PCE of each curve from the short study} -body {
    concat [lines $fixture "## PCE and VDC against received power" "The figures"] \
        [lrange [lines $fixture "## PCE and VDC against received power" "| "] 1 end] \
        [lines $fixture "## PCE and VDC against received power" "The plots"]
} -result {{The figures come from `results.csv` of run folder rect-pce-study-1-52a74ff (the short study), commit 52a74ff.} {| 953 MHz, 10 kOhm | 74.277 | not measured | not measured | 74.014 | not measured | not measured |} {| 953 MHz, 50 kOhm | not measured | not measured | not measured | not measured | not measured | not measured |} {| 953 MHz, 2 kOhm | not measured | not measured | not measured | not measured | not measured | not measured |} {| 2 GHz, 2 kOhm | 65.191 | not measured | not measured | 65.178 | not measured | not measured |} {| 2 GHz, 10 kOhm | not measured | not measured | not measured | not measured | not measured | not measured |} {| 2 GHz, 50 kOhm | not measured | not measured | not measured | not measured | not measured | not measured |} {The plots were not drawn (-noplot).}}

test datasheet-not-measured-elsewhere {mismatch, crossings, LEF and model without runs} -body {
    concat [lines $fixture "## Mismatch" "Not"] [lines $fixture "## Crossed corners" "Not"] \
        [lines $fixture "## Area" "| LEF"] [lines $fixture "## Model of the DC port" "Not"]
} -result {{Not measured in this run set; see doc/mc-rect.md.} {Not measured; see doc/crossings-rect.md.} {| LEF size | not measured | no file /nonexistent |} {Not measured: no run folder rect-vacheck-ext-tt-0-52a74ff.}}

test datasheet-area {area and wiring capacitance from report.json} -body {
    lrange [lines $fixture "## Area" "| "] 1 2
} -result [list "| layout area | 20551 um2 | $run, report.json figure rect.area_um2 |" \
    "| wiring capacitance | 766.45 fF | $run, report.json figure rect.wiring_fF |"]

test datasheet-no-number-unmeasured {a figure beside a missing run folder is printed as not measured} -body {
    lsort -unique [lmap {- figure} [regexp -all -inline {\| ([^|]*) \| no run folder} $fixture] {set figure}]
} -result {{not measured}}

# --- limits, extremes and places in the sign-off run --------------------------------

test datasheet-past-limit {PCE just under its lower limit prints missed} -body {
    signoff_folder past {spec/values.csv values_past_limit.csv spec/table.md table_past_limit.md report.json ""}
    spit [file join $tmp past signoff report.json] [string map {73.16706064 29.999} [slurp [root tests fixtures datasheet report.json]]]
    runs_folder past
    set text [sheet past]
    concat [lines $text "## Rows" "| pce_953m_10k"] [lrange [lines $text "### pce_953m_10k" "| "] 3 end]
} -result {{| pce_953m_10k | binding | at least 30 % | not measured | 29.999 % at ff, missed |} {| ff | not measured | no run folder rect-pce953-sch-ff-0-52a74ff | 29.999 | signoff run tests/fixtures/datasheet/rect.toml, commit 52a74ff, bench pce953, corner ff |} {| worst | not measured |  | 29.999 | ff |} {| least | not measured |  | 29.999 | ff |} {| greatest | not measured |  | 75.928 | ss |} {| status | not measured |  | missed |  |}}

test datasheet-at-limit {PCE on its lower limit prints met} -body {
    signoff_folder at {spec/values.csv values_at_limit.csv spec/table.md table_at_limit.md report.json ""}
    spit [file join $tmp at signoff report.json] [string map {73.16706064 30} [slurp [root tests fixtures datasheet report.json]]]
    runs_folder at
    lines [sheet at] "## Rows" "| pce_953m_10k"
} -result {{| pce_953m_10k | binding | at least 30 % | not measured | 30 % at ff, met |}}

test datasheet-swapped {the extremes of a lower and an upper row at the other corner} -body {
    signoff_folder swapped {spec/values.csv values_swapped.csv spec/table.md table_swapped.md}
    runs_folder swapped
    set text [sheet swapped]
    concat [lines $text "## Rows" "| pce_953m_10k"] [lines $text "## Rows" "| prcv_0v6"] \
        [lrange [lines $text "### prcv_0v6_953m_50k" "| "] 4 6]
} -result {{| pce_953m_10k | binding | at least 30 % | not measured | 73.167 % at ss, met |} {| prcv_0v6_953m_50k | binding | at most 100 uW | not measured | 31.828 uW at ff, met |} {| worst | not measured |  | 31.828 | ff |} {| least | not measured |  | 23.272 | ss |} {| greatest | not measured |  | 31.828 | ff |}}

# --- refusals of a broken sign-off run ----------------------------------------------

test datasheet-row-missing {a values.csv without a row is refused} -body {
    refused row_missing {spec/values.csv values_row_missing.csv}
} -match glob -result {*/spec/values.csv has no figure of row vdc_953m_10k_m5dbm (a run with --only, or one cut short)}

test datasheet-corner-missing {a values.csv without one corner of a row is refused} -body {
    refused corner_missing {spec/values.csv values_corner_missing.csv}
} -match glob -result {*/spec/values.csv has no figure of row pce_2g_2k at ss (a run with --only, or one cut short)}

test datasheet-sample-missing {a values.csv short of a sample is refused} -body {
    refused sample_missing {spec/values.csv values_sample_missing.csv}
} -match glob -result {*/spec/values.csv holds 29 of the 30 samples of row discharge_1v0_mc (a run cut short)}

test datasheet-garbled-value {a value that is not a number is refused} -body {
    refused garbled_value {spec/values.csv values_garbled_value.csv}
} -match glob -result {*/spec/values.csv line 2: value '74.66x3928899' of row pce_953m_10k is not a number}

test datasheet-garbled-fields {a line of six fields is refused} -body {
    refused garbled_fields {spec/values.csv values_garbled_fields.csv}
} -match glob -result {*/spec/values.csv line 49: 6 fields, not 5: 'stress,ss,1.3015067838,V,layout,layout'}

test datasheet-garbled-unit {a unit unlike the row's is refused} -body {
    refused garbled_unit {spec/values.csv values_garbled_unit.csv}
} -match glob -result {*/spec/values.csv line 14: unit 'pA' of row discharge_1v0 is not the row's unit 'nA'}

test datasheet-schematic {a figure that signoff took on the schematic is refused} -body {
    refused schematic {spec/values.csv values_schematic.csv}
} -match glob -result {*line 16: row discharge_1v0 ran on the 'schematic' netlist, where the datasheet takes the extracted one (layout)}

test datasheet-unknown-row {a row that the configuration does not hold is refused} -body {
    refused unknown_row {spec/values.csv values_unknown_row.csv}
} -match glob -result {*line 2: row 'pce_953m_50k' is no row of the configuration}

test datasheet-twice {a figure written twice is refused} -body {
    refused twice {spec/values.csv values_twice.csv}
} -match glob -result {*line 3: row pce_953m_10k at 'tt' is written twice}

test datasheet-no-values {a run without values.csv is refused} -body {
    refused no_values {spec/values.csv ""}
} -match glob -result {no file */no_values/signoff/spec/values.csv}

test datasheet-no-table {a run without table.md is refused} -body {
    refused no_table {spec/table.md ""}
} -match glob -result {no file */no_table/signoff/spec/table.md}

test datasheet-no-report {a run without report.json is refused} -body {
    refused no_report {report.json ""}
} -match glob -result {no file */no_report/signoff/report.json}

test datasheet-table-worst {a worst in table.md one digit off is refused} -body {
    refused table_worst {spec/table.md table_disagrees.md}
} -match glob -result {*table.md line 4 (row pce_2g_2k): worst '61.054' disagrees with values.csv, which gives 61.05322002}

test datasheet-table-least {a least in table.md one digit off is refused} -body {
    refused table_least {spec/table.md table_least.md}
} -match glob -result {*table.md line 4 (row pce_2g_2k): least '61.052' disagrees with values.csv, which gives 61.05322002}

test datasheet-table-where {a worst at another corner in table.md is refused} -body {
    refused table_where {spec/table.md table_where.md}
} -match glob -result {*table.md line 5 (row vdc_953m_10k_m5dbm): the worst lies at 'tt', where values.csv puts it at ss}

test datasheet-table-status {a status unlike the worst's is refused} -body {
    refused table_status {spec/table.md table_status.md}
} -match glob -result {*table.md line 9 (row area): status 'missed', where values.csv gives met}

test datasheet-table-limit {a limit unlike the row's is refused} -body {
    refused table_limit {spec/table.md table_limit.md}
} -match glob -result {*table.md line 9 (row area): limit 'at most 45000' is not the row's at most 40000}

test datasheet-table-row-missing {a table.md without a row is refused} -body {
    refused table_row_missing {spec/table.md table_row_missing.md}
} -match glob -result {*/spec/table.md has no line of row stress}

test datasheet-table-garbled {a table line of seven cells is refused} -body {
    refused table_garbled {spec/table.md table_garbled.md}
} -match glob -result {*/spec/table.md line 7: 7 cells, not 8: *}

test datasheet-table-past-alone {values.csv past the limit beside the healthy table is refused} -body {
    refused past_alone {spec/values.csv values_past_limit.csv}
} -match glob -result {*table.md line 3 (row pce_953m_10k): worst '73.167' disagrees with values.csv, which gives 29.999}

test datasheet-report-garbled {a report.json cut short is refused} -body {
    refused report_garbled {report.json report_garbled.json}
} -match glob -result {*/report.json is not a JSON object}

test datasheet-report-not-run {a report.json that names a check not run is refused} -body {
    refused report_not_run {report.json report_not_run.json}
} -match glob -result {*/report.json: signoff did not run spec, so the run is not a full one}

test datasheet-report-worst {a report.json whose figure is not the worst is refused} -body {
    refused report_worst {report.json report_worst.json}
} -match glob -result {*/report.json: spec.pce_953m_10k is 73.2, where values.csv gives the worst 73.16706064}

# --- abers run folders --------------------------------------------------------------

test datasheet-schematic-corner-missing {a schematic corner without a run is not measured, and so is its worst} -body {
    signoff_folder leak
    set runs [runs_folder leak]
    run_folder $runs rect-leak-sch-tt-0-52a74ff "discharge_na = 15.5\n"
    run_folder $runs rect-leak-sch-ff-0-52a74ff "discharge_na = 101\n"
    lrange [lines [sheet leak] "### discharge_1v0" "| "] 1 end
} -result [list "| tt | 15.5 | rect-leak-sch-tt-0-52a74ff | 15.042 | $run, bench leak, corner tt |" \
    "| ss | not measured | no run folder rect-leak-sch-ss-0-52a74ff | 1.1129 | $run, bench leak, corner ss |" \
    "| ff | 101 | rect-leak-sch-ff-0-52a74ff | 103.12 | $run, bench leak, corner ff |" \
    {| worst | not measured | 1 of 3 places not measured | 103.12 | ff |} {| least | not measured |  | 1.1129 | ss |} \
    {| greatest | not measured |  | 103.12 | ff |} {| status | not measured |  | met |  |}]

test datasheet-schematic-every-corner {schematic figures at every corner, unequal, with their worst} -body {
    set runs [runs_folder leak]
    run_folder $runs rect-leak-sch-tt-0-52a74ff "discharge_na = 201\n"
    run_folder $runs rect-leak-sch-ss-0-52a74ff "discharge_na = 0.5\n"
    run_folder $runs rect-leak-sch-ff-0-52a74ff "discharge_na = 101\n"
    set text [sheet leak]
    concat [lines $text "## Rows" "| discharge_1v0 "] [lrange [lines $text "### discharge_1v0" "| "] 4 end]
} -result {{| discharge_1v0 | binding | at most 200 nA | 201 nA at tt, missed | 103.12 nA at ff, met |} {| worst | 201 | tt | 103.12 | ff |} {| least | 0.5 | ss | 1.1129 | ss |} {| greatest | 201 | tt | 103.12 | ff |} {| status | missed |  | met |  |}}

test datasheet-run-unfinished {a run without an exit code or with a failure has made no figure} -body {
    set runs [runs_folder leak]
    run_folder $runs rect-leak-sch-tt-0-52a74ff "discharge_na = 15.5\n" ""
    run_folder $runs rect-leak-sch-ss-0-52a74ff "discharge_na = 0.5\n" 1
    run_folder $runs rect-leak-sch-ff-0-52a74ff "Error: no such vector x\ndischarge_na = 101\n"
    lrange [lines [sheet leak] "### discharge_1v0" "| "] 1 3
} -result [list "| tt | not measured | run rect-leak-sch-tt-0-52a74ff did not finish | 15.042 | $run, bench leak, corner tt |" \
    "| ss | not measured | run rect-leak-sch-ss-0-52a74ff failed: ngspice in [file join $tmp leak runs rect-leak-sch-ss-0-52a74ff] exited 1 (see stderr.log there) | 1.1129 | $run, bench leak, corner ss |" \
    "| ff | not measured | run rect-leak-sch-ff-0-52a74ff failed: ngspice in [file join $tmp leak runs rect-leak-sch-ff-0-52a74ff], stdout.log: Error: no such vector x | 103.12 | $run, bench leak, corner ff |"]

test datasheet-run-garbled {a finished run with a garbled figure is refused} -body {
    set runs [runs_folder leak]
    run_folder $runs rect-leak-sch-ss-0-52a74ff "discharge_na = 1.1x3\n"
    sheet leak
} -returnCodes error -result {rect-leak-sch-ss-0-52a74ff/stdout.log line 1: figure discharge_na does not parse: 'discharge_na = 1.1x3'}

test datasheet-run-without-figure {a finished run without its figure is not measured, with the deck's reason where it gives one} -body {
    set runs [runs_folder leak]
    run_folder $runs rect-leak-sch-tt-0-52a74ff "discharge_na = 15.5\n"
    run_folder $runs rect-leak-sch-ss-0-52a74ff "c_vdd_pf = 3\n"
    run_folder $runs rect-leak-sch-ff-0-52a74ff "curve 0: a point of the bracket search did not settle, so no figure\nc_vdd_pf = 3\n"
    lrange [lines [sheet leak] "### discharge_1v0" "| "] 2 3
} -result [list "| ss | not measured | run rect-leak-sch-ss-0-52a74ff printed no discharge_na | 1.1129 | $run, bench leak, corner ss |" \
    "| ff | not measured | run rect-leak-sch-ff-0-52a74ff printed no discharge_na (curve 0: a point of the bracket search did not settle, so no figure) | 103.12 | $run, bench leak, corner ff |"]

test datasheet-draw {the schematic draw of 30 samples gives the mismatch row, and the draw of 3 its table} -body {
    set runs [runs_folder draw]
    signoff_folder draw
    set csv "seed,index,label,status,discharge_na,reason\n"
    for {set k 1} {$k <= 30} {incr k} {
        append csv "11,$k,[expr {110000 + $k}],ran,[expr {$k == 7 ? 16.5 : 15 + $k / 100.0}],\n"
    }
    file mkdir [file join $runs rect-leak-sch-tt-s11n30-52a74ff]
    spit [file join $runs rect-leak-sch-tt-s11n30-52a74ff mc.csv] $csv
    file mkdir [file join $runs rect-leak-sch-tt-s11n3-52a74ff]
    spit [file join $runs rect-leak-sch-tt-s11n3-52a74ff mc.csv] [case mc_draw3.csv]
    set text [sheet draw]
    concat [lrange [lines $text "### discharge_1v0_mc" "| "] 1 end] [lrange [lines $text "## Mismatch" "| "] 1 end]
} -result [list "| samples | 30 | rect-leak-sch-tt-s11n30-52a74ff | 30 | $run, bench leak |" \
    {| worst | 16.5 | tt sample 7 | 15.463 | tt sample 29 |} {| least | 15.01 | tt sample 1 | 14.766 | tt sample 10 |} \
    {| greatest | 16.5 | tt sample 7 | 15.463 | tt sample 29 |} {| status | met |  | met |  |} \
    {| schematic | tt | seed 11, 3 samples | discharge_na | 3 of 3 | 15.333 | 1.5275 | 14 | 17 | rect-leak-sch-tt-s11n3-52a74ff |} \
    {| schematic | tt | seed 11, 30 samples | discharge_na | 30 of 30 | 15.203 | 0.25987 | 15.01 | 16.5 | rect-leak-sch-tt-s11n30-52a74ff |}]

test datasheet-draw-failed {a draw with a failed sample gives the mismatch row no figure} -body {
    set runs [runs_folder draw]
    set csv "seed,index,label,status,discharge_na,reason\n"
    for {set k 1} {$k <= 30} {incr k} {
        append csv [expr {$k == 4 ? "11,4,110004,failed,,no figure\n" : "11,$k,[expr {110000 + $k}],ran,15,\n"}]
    }
    file mkdir [file join $runs rect-leak-sch-tt-s11n30-52a74ff]
    spit [file join $runs rect-leak-sch-tt-s11n30-52a74ff mc.csv] $csv
    lindex [lines [sheet draw] "### discharge_1v0_mc" "| "] 1
} -result "| samples | not measured | 1 of 30 samples failed in rect-leak-sch-tt-s11n30-52a74ff | 30 | $run, bench leak |"

test datasheet-crossings {the crossed corners, and ff at 85 C as the schematic figure of its row} -body {
    set runs [runs_folder cross]
    signoff_folder cross
    run_folder $runs rect-leak-sch-ff_85-0-52a74ff "discharge_na = 740.5\n"
    run_folder $runs rect-pce953-ext-ss_m40-0-52a74ff "pce_peak_pct = 70.25\nvdc_m5dbm_v = 0.79\n"
    set text [sheet cross]
    concat [lrange [lines $text "### discharge_1v0_ff_85c" "| "] 1 1] [lrange [lines $text "## Crossed corners" "| "] 5 end]
} -result [list "| ff temp=85 | 740.5 | rect-leak-sch-ff_85-0-52a74ff | 749.69 | $run, bench leak, corner ff temp=85 |" \
    {| bench | crossing | netlist | figure | value | unit | row | status | run folder |} \
    {| leak | ff_85 | schematic | discharge_na | 740.5 | nA | discharge_1v0 | missed | rect-leak-sch-ff_85-0-52a74ff |} \
    {| pce953 | ss_m40 | extracted | pce_peak_pct | 70.25 | % | pce_953m_10k | met | rect-pce953-ext-ss_m40-0-52a74ff |} \
    {| pce953 | ss_m40 | extracted | vdc_m5dbm_v | 0.79 | V | vdc_953m_10k_m5dbm | missed | rect-pce953-ext-ss_m40-0-52a74ff |}]

set vacheck "prcv_p953_dbm = -3.5\nrl_p953_ohm = 20000\nvdc_deck_p953_v = 1.234\nvdc_model_p953_v = 1.25\nerr_p953_pct = 1.2966\n\
prcv_p2g_dbm = 8.5\nrl_p2g_ohm = 5000\nvdc_deck_p2g_v = 2.5\nvdc_model_p2g_v = 2.45\nerr_p2g_pct = -2\n"

test datasheet-model {the model check at its two points} -body {
    set runs [runs_folder model]
    signoff_folder model
    file mkdir [file join $runs rect-vacheck-ext-tt-0-52a74ff]
    spit [file join $runs rect-vacheck-ext-tt-0-52a74ff vacheck.txt] $vacheck
    lrange [lines [sheet model] "## Model of the DC port" "| "] 1 end
} -result {{| p953 | 953 MHz | -3.5 | 20000 | 1.234 | 1.25 | 1.2966 |} {| p2g | 2 GHz | 8.5 | 5000 | 2.5 | 2.45 | -2 |}}

test datasheet-model-missing-figure {a model check without a figure is refused} -body {
    spit [file join $tmp model runs rect-vacheck-ext-tt-0-52a74ff vacheck.txt] [string map {"err_p2g_pct = -2\n" ""} $vacheck]
    sheet model
} -returnCodes error -result {rect-vacheck-ext-tt-0-52a74ff/vacheck.txt: figure err_p2g_pct missing}

test datasheet-model-garbled {a garbled model check is refused} -body {
    spit [file join $tmp model runs rect-vacheck-ext-tt-0-52a74ff vacheck.txt] [string map {2.45 2.4x5} $vacheck]
    sheet model
} -returnCodes error -result {rect-vacheck-ext-tt-0-52a74ff/vacheck.txt line 9: figure vdc_model_p2g_v does not parse: 'vdc_model_p2g_v = 2.4x5'}

test datasheet-model-no-file {a model run without vacheck.txt is not measured} -body {
    file delete [file join $tmp model runs rect-vacheck-ext-tt-0-52a74ff vacheck.txt]
    lines [sheet model] "## Model of the DC port" "Not"
} -result {{Not measured: run folder rect-vacheck-ext-tt-0-52a74ff holds no vacheck.txt.}}

test datasheet-lef {the size of the LEF macro} -body {
    lines [sheet fixture -lef [root tests cases datasheet rect.lef]] "## Area" "| LEF"
} -result {{| LEF size | 140.4 um by 146.27 um | tests/cases/datasheet/rect.lef, commit 52a74ff |}}

test datasheet-lef-garbled {a garbled SIZE line is refused} -body {
    sheet fixture -lef [root tests cases datasheet rect_garbled.lef]
} -returnCodes error -result {tests/cases/datasheet/rect_garbled.lef line 6: SIZE line does not parse: 'SIZE 140.4 BY ;'}

# --- the study ----------------------------------------------------------------------

test datasheet-study-missing {no study is not measured} -body {
    runs_folder nostudy 0
    signoff_folder nostudy
    lines [sheet nostudy] "## PCE and VDC against received power" "Not"
} -result {{Not measured: no run folder rect-pce-study-0-52a74ff or rect-pce-study-1-52a74ff holds a results.csv.}}

test datasheet-study-whole {the whole study goes before the short one} -body {
    set runs [runs_folder whole]
    signoff_folder whole
    file mkdir [file join $runs rect-pce-study-0-52a74ff]
    spit [file join $runs rect-pce-study-0-52a74ff results.csv] \
        [string map {,74.2767, ,75.5, ,26.3607,240,1 ,26.3607,240,0} [slurp [root tests fixtures datasheet results.csv]]]
    set text [sheet whole]
    list [lines $text "## PCE and VDC against received power" "The figures"] \
        [lindex [lines $text "## PCE and VDC against received power" "| "] 1]
} -result {{{The figures come from `results.csv` of run folder rect-pce-study-0-52a74ff (the whole study), commit 52a74ff.}} {| 953 MHz, 10 kOhm | 75.5 | not measured | not measured | 74.014 | not measured | not measured |}}

test datasheet-study-named {a study of another commit named by -study, one that is not there and one of another block} -body {
    set runs [runs_folder named]
    signoff_folder named
    file mkdir [file join $runs rect-pce-study-0-1234abc]
    spit [file join $runs rect-pce-study-0-1234abc results.csv] \
        [string map {,74.2767, ,75.5,} [slurp [root tests fixtures datasheet results.csv]]]
    set text [sheet named -study rect-pce-study-0-1234abc]
    list [lines $text "## PCE and VDC against received power" "The figures"] \
        [catch {sheet named -study rect-pce-study-0-5678def} message] $message \
        [catch {sheet named -study rect_sb-pce-study-0-1234abc} message] $message
} -result [list {{The figures come from `results.csv` of run folder rect-pce-study-0-1234abc (the whole study), commit 1234abc.}} 1 "-study rect-pce-study-0-5678def holds no results.csv in [::abers::relative [file join $tmp named runs]]" 1 {-study rect_sb-pce-study-0-1234abc is no study folder of rect}]

test datasheet-study-garbled {a results.csv with a garbled value is refused} -body {
    set runs [runs_folder study_garbled 0]
    signoff_folder study_garbled
    file mkdir [file join $runs rect-pce-study-1-52a74ff]
    spit [file join $runs rect-pce-study-1-52a74ff results.csv] [case results_garbled.csv]
    sheet study_garbled
} -returnCodes error -match glob -result {*rect-pce-study-1-52a74ff/results.csv line 3: '48.72x81' is not a number}

test datasheet-study-fields {a results.csv with a short line is refused} -body {
    spit [file join $tmp study_garbled runs rect-pce-study-1-52a74ff results.csv] [case results_fields.csv]
    sheet study_garbled
} -returnCodes error -match glob -result {*rect-pce-study-1-52a74ff/results.csv line 3: 11 fields, not 12: *}

test datasheet-plots {gnuplot draws PCE and VDC, and the sheet links them} -setup {
    set build [expr {[info exists env(ABERS_BUILD)] ? $env(ABERS_BUILD) : ""}]
} -body {
    set env(ABERS_BUILD) [file join $tmp plots build]
    signoff_folder plots
    runs_folder plots
    set out [file join $tmp plots doc datasheet-rect.md]
    set img [file join $tmp plots doc img]
    ::abers::datasheet::main rect [list -signoff [file join $tmp plots signoff] -runs [file join $tmp plots runs] \
        -commit 52a74ff -out $out -img $img -lef /nonexistent -config $config]
    set heads [lmap figure {pce vdc} {
        set fd [open [file join $img datasheet-rect-$figure.png] rb]
        set head [read $fd 4]
        close $fd
        expr {$head eq "\x89PNG"}
    }]
    list $heads [lines [slurp $out] "## PCE and VDC against received power" "!"]
} -cleanup {
    if {$build eq ""} {
        unset -nocomplain env(ABERS_BUILD)
    } else {
        set env(ABERS_BUILD) $build
    }
} -result {{1 1} {{![PCE against P_rcv](img/datasheet-rect-pce.png)} {![VDC against P_rcv](img/datasheet-rect-vdc.png)}}}

test datasheet-noplot-removes {a sheet without plots removes those of an earlier one} -body {
    signoff_folder plots
    runs_folder plots
    sheet plots -img [file join $tmp plots doc img]
    glob -nocomplain -tails -directory [file join $tmp plots doc img] *
} -result {}

test datasheet-no-gnuplot {a missing gnuplot fails} -setup {
    set path $env(PATH)
    file mkdir [file join $tmp empty]
    set build [expr {[info exists env(ABERS_BUILD)] ? $env(ABERS_BUILD) : ""}]
} -body {
    set env(PATH) [file join $tmp empty]
    set env(ABERS_BUILD) [file join $tmp plots build]
    unset -nocomplain ::auto_execs
    ::abers::datasheet::main rect [list -signoff [file join $tmp plots signoff] -runs [file join $tmp plots runs] \
        -commit 52a74ff -out [file join $tmp plots doc datasheet-rect.md] -img [file join $tmp plots doc img] \
        -lef /nonexistent -config $config]
} -cleanup {
    set env(PATH) $path
    unset -nocomplain ::auto_execs
    if {$build eq ""} {
        unset -nocomplain env(ABERS_BUILD)
    } else {
        set env(ABERS_BUILD) $build
    }
} -returnCodes error -result {gnuplot is not on PATH; the datasheet plots with it (make deps installs it)}

# --- rect_sb ------------------------------------------------------------------------

test datasheet-rect-sb {both netlists of rect_sb from run folders, the area from report.json} -body {
    set runs [runs_folder sb 0]
    signoff_folder sb
    foreach {corner value} {tt 12 ss 1.5 ff 90} {
        run_folder $runs rect_sb-leak-ext-$corner-0-52a74ff "discharge_na = $value\n"
    }
    run_folder $runs rect_sb-leak-sch-tt-0-52a74ff "discharge_na = 11\n"
    set text [sheet sb rect_sb]
    list [string match "<!-- generated by abers views rect -bias sb -datasheet -signoff *" $text] \
        [string match "*`rect_sb` is a three-stage*with source-to-body (SB) PMOS bias*" $text] \
        [lindex [lines $text "### ldcf_gain" "| "] 1] \
        [lrange [lines $text "### discharge_1v0" "| "] 1 end] [lindex [lines $text "### area" "| "] 1] \
        [lrange [lines $text "## Area" "| "] 1 2]
} -result [list 1 1 {| tt | not measured | no run folder rect-sbgain-sch-tt-0-52a74ff | not measured | no run folder rect-sbgain-ext-tt-0-52a74ff |} \
    [list {| tt | 11 | rect_sb-leak-sch-tt-0-52a74ff | 12 | rect_sb-leak-ext-tt-0-52a74ff |} \
    {| ss | not measured | no run folder rect_sb-leak-sch-ss-0-52a74ff | 1.5 | rect_sb-leak-ext-ss-0-52a74ff |} \
    {| ff | not measured | no run folder rect_sb-leak-sch-ff-0-52a74ff | 90 | rect_sb-leak-ext-ff-0-52a74ff |} \
    {| worst | not measured | 2 of 3 places not measured | 90 | ff |} {| least | not measured |  | 1.5 | ss |} \
    {| greatest | not measured |  | 90 | ff |} {| status | not measured |  | met |  |}] \
    "| layout | does not apply | a schematic has no layout | 20551 | $run, report.json figure rect_sb.area_um2 |" \
    [list "| layout area | 20551 um2 | $run, report.json figure rect_sb.area_um2 |" \
        "| wiring capacitance | 721.09 fF | $run, report.json figure rect_sb.wiring_fF |"]]

# --- options ------------------------------------------------------------------------

test datasheet-default-commit {without -commit the runs are named by the commit of the tree} -body {
    set path [::abers::datasheet::main rect [list -signoff [file join $tmp fixture signoff] -runs [file join $tmp fixture runs] \
        -out [file join $tmp fixture default.md] -img [file join $tmp fixture img] -lef /nonexistent -config $config -noplot]]
    string match "*, commit [::abers::spice::commit], bench pce953, corner tt |*" [slurp $path]
} -result 1

test datasheet-unknown-cell {a block without a datasheet is refused} -body {
    ::abers::datasheet::main por {}
} -returnCodes error -result {abers views: the datasheet is written for rect and rect_sb, not 'por'}

test datasheet-unknown-option {an unknown option is refused} -body {
    ::abers::datasheet::main rect {-bogus 1}
} -returnCodes error -match glob -result {abers views rect -datasheet: unknown option '-bogus' (takes *)}

test datasheet-bad-commit {a commit that is no short hash is refused} -body {
    ::abers::datasheet::main rect {-commit 52a74fg}
} -returnCodes error -result {abers views rect -datasheet: commit '52a74fg' is not a short hash or nocommit}

test datasheet-no-config {a missing configuration is refused} -body {
    ::abers::datasheet::main rect {-commit 52a74ff -config signoff/none.toml}
} -returnCodes error -result {no signoff configuration signoff/none.toml}

cleanupTests
