# make_cases.tcl: broken copies of a sign-off run for the datasheet
#
#   tclsh tests/cases/datasheet/make_cases.tcl ?FOLDER?
#
# Writes the cases into FOLDER (by default the folder of this script) from
# the real run in tests/fixtures/datasheet/.

set here [file dirname [file normalize [info script]]]
set folder [expr {$argc ? [lindex $argv 0] : $here}]
set fixtures [file join [file dirname [file dirname $here]] fixtures datasheet]

# Read a fixture as a list of lines
proc fixture {name} {
    global fixtures
    set fd [open [file join $fixtures $name] r]
    set text [read $fd]
    close $fd
    return [split [string trimright $text \n] \n]
}

# Write a case with the line that names its generator
proc write {name lines} {
    global folder
    set fd [open [file join $folder $name] w]
    fconfigure $fd -translation lf
    puts $fd "# written by tests/cases/datasheet/make_cases.tcl"
    puts $fd [join $lines \n]
    close $fd
}

# Find the one line that starts with a prefix
proc find {lines prefix} {
    set found {}
    set index 0
    foreach line $lines {
        if {[string first $prefix $line] == 0} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] != 1} {
        error "[llength $found] lines start with '$prefix'"
    }
    return [lindex $found 0]
}

# Replace the one line that starts with a prefix
proc change {lines prefix line} {
    return [lreplace $lines [find $lines $prefix] [find $lines $prefix] $line]
}

# Drop the one line that starts with a prefix
proc drop {lines prefix} {
    return [lreplace $lines [find $lines $prefix] [find $lines $prefix]]
}

# Replace a part of a line, which must hold it
proc garble {line from to} {
    if {[string first $from $line] < 0} {
        error "'$line' holds no '$from'"
    }
    return [string map [list $from $to] $line]
}

# Set one cell of a line of table.md
proc cell {lines prefix index text} {
    set line [lindex $lines [find $lines $prefix]]
    set cells [split $line |]
    lset cells $index " $text "
    return [change $lines $prefix [join $cells |]]
}

set values [fixture values.csv]
set table [fixture table.md]
set report [fixture report.json]
set results [fixture results.csv]
set pce953 "| peak PCE over P_rcv, 953 MHz"
set prcv "| P_rcv giving VDC"

# Rows and places missing
write values_row_missing.csv [lsearch -all -inline -not -glob $values vdc_953m_10k_m5dbm,*]
write values_corner_missing.csv [drop $values pce_2g_2k,ss,]
write values_sample_missing.csv [drop $values "discharge_1v0_mc,tt sample 17,"]

# Garbled lines
write values_garbled_value.csv [change $values pce_953m_10k,tt, pce_953m_10k,tt,74.66x3928899,%,layout]
write values_garbled_fields.csv [change $values stress,ss, stress,ss,1.3015067838,V,layout,layout]
write values_garbled_unit.csv [change $values discharge_1v0,tt, discharge_1v0,tt,15.042318931,pA,layout]
write values_schematic.csv [change $values discharge_1v0,ff, discharge_1v0,ff,103.11992064,nA,schematic]
write values_unknown_row.csv [linsert $values 1 pce_953m_50k,tt,70.1,%,layout]
write values_twice.csv [linsert $values 2 [lindex $values 1]]

# PCE at 953 MHz just past its lower limit of 30 %, and on it
write values_past_limit.csv [change $values pce_953m_10k,ff, pce_953m_10k,ff,29.999,%,layout]
set past [cell [cell [cell $table $pce953 3 29.999] $pce953 6 29.999] $pce953 8 missed]
write table_past_limit.md $past
write values_at_limit.csv [change $values pce_953m_10k,ff, pce_953m_10k,ff,30,%,layout]
write table_at_limit.md [cell [cell $table $pce953 3 30] $pce953 6 30]

# The extremes of a lower and an upper row moved to the other corner
set swapped [change $values pce_953m_10k,ss, pce_953m_10k,ss,73.16706064,%,layout]
set swapped [change $swapped pce_953m_10k,ff, pce_953m_10k,ff,75.92753845,%,layout]
set swapped [change $swapped prcv_0v6_953m_50k,ss, prcv_0v6_953m_50k,ss,23.271566699,uW,layout]
set swapped [change $swapped prcv_0v6_953m_50k,ff, prcv_0v6_953m_50k,ff,31.828200247,uW,layout]
write values_swapped.csv $swapped
write table_swapped.md [cell [cell $table $pce953 5 ss] $prcv 5 ff]

# table.md against values.csv
write table_disagrees.md [cell $table "| peak PCE over P_rcv, 2 GHz" 3 61.054]
write table_least.md [cell $table "| peak PCE over P_rcv, 2 GHz" 6 61.052]
write table_where.md [cell $table "| VDC at P_rcv" 5 tt]
write table_status.md [cell $table "| layout area of rect" 8 "missed"]
write table_limit.md [cell $table "| layout area of rect" 2 "at most 45000"]
write table_row_missing.md [drop $table "| largest voltage"]
write table_garbled.md [change $table "| current drawn from the output held at VDC = 1.0 V, RF off |" \
    "| current drawn from the output held at VDC = 1.0 V, RF off | at most 200 | 103.12 | nA | ff | 1.1129 | met |"]

# report.json, cut short, with a check not run, and with a worst unlike values.csv
write report_garbled.json [lrange $report 0 [expr {[llength $report] / 2}]]
write report_not_run.json [change $report " \"not_run\": \[\]," " \"not_run\": \[\"spec\"\],"]
set line [lindex $report [find $report "  \"spec.pce_953m_10k\""]]
write report_worst.json [change $report "  \"spec.pce_953m_10k\"" [garble $line 73.16706064 73.2]]

# The study's results.csv with a garbled value and a short line
set line [lindex $results 2]
write results_garbled.csv [lreplace $results 2 2 [garble $line ,48.7281, ,48.72x81,]]
write results_fields.csv [lreplace $results 2 2 [join [lrange [split $line ,] 0 end-1] ,]]

# A LEF macro, and one with a garbled size
set lef {"VERSION 5.7 ;" "MACRO rect" "  CLASS BLOCK ;" "  ORIGIN 0 0 ;" "  SIZE 140.4 BY 146.27 ;" \
    "  PIN VDD" "    DIRECTION OUTPUT ;" "    USE POWER ;" "  END VDD" "END rect" "END LIBRARY"}
write rect.lef $lef
write rect_garbled.lef [change $lef "  SIZE" "  SIZE 140.4 BY ;"]

# A draw of three samples at 14, 15 and 17 nA
write mc_draw3.csv {seed,index,label,status,discharge_na,reason 11,1,110001,ran,14,
    11,2,110002,ran,15, 11,3,110003,ran,17,}
