# units.test: engineering numbers, ranges, dBm (tcl/abers/units.tcl).

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require abers

# close: |a - b| <= 1e-9 |b|, as 1 or 0.
proc close_to {a b} {
    expr {abs($a - $b) <= 1e-9 * abs($b)}
}

test units-parse-10k {10k is 10000} -body {
    abers::units::parse 10k
} -result 10000.0

test units-parse-953e6 {953e6 is 9.53e8} -body {
    close_to [abers::units::parse 953e6] 9.53e8
} -result 1

test units-parse-100n {100n is 1e-7} -body {
    close_to [abers::units::parse 100n] 1e-7
} -result 1

test units-parse-suffixes {every SPICE suffix, upper and lower case} -body {
    set out {}
    foreach {text value} {600f 600e-15 3.2p 3.2e-12 1.5u 1.5e-6 2.5meg 2.5e6
                          2.5MEG 2.5e6 2G 2e9 2g 2e9 1T 1e12 3m 3e-3 4K 4e3
                          .5k 500 -10 -10 +7 7} {
        lappend out [close_to [abers::units::parse $text] $value]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test units-garbled-10kk {10kk is refused} -body {
    abers::units::parse 10kk
} -returnCodes error -match glob -result {value '10kk' is not a number: unknown suffix 'kk'*}

test units-garbled-abc {abc is refused} -body {
    abers::units::parse abc
} -returnCodes error -match glob -result {value 'abc' is not a number*}

test units-garbled-empty {an empty string is refused} -body {
    abers::units::parse {}
} -returnCodes error -match glob -result {value '' is not a number*}

test units-garbled-1e {1e (no exponent) is refused} -body {
    abers::units::parse 1e
} -returnCodes error -match glob -result {value '1e' is not a number*}

test units-garbled-more {spaces, units after the suffix, inf and nan are refused} -body {
    set out {}
    foreach text {{10 k} { 10k} 10kOhm 1e400 inf nan 1..2 0x10 1e+ k} {
        lappend out [catch {abers::units::parse $text}]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1}

test units-bare-M {a bare M is ambiguous and refused} -body {
    abers::units::parse 2M
} -returnCodes error -match glob -result {*M is ambiguous; write m (milli) or meg (mega)}

test units-dbm-0 {0 dBm is 1 mW} -body {
    close_to [abers::units::dbm2w 0] 1e-3
} -result 1

test units-dbm-m10 {-10 dBm is 100 uW} -body {
    close_to [abers::units::dbm2w -10] 1e-4
} -result 1

test units-dbm-back {1 mW is 0 dBm, 100 uW is -10 dBm, and round trips} -body {
    list [expr {abs([abers::units::w2dbm 1e-3]) < 1e-12}] \
         [expr {abs([abers::units::w2dbm 1e-4] + 10) < 1e-12}] \
         [expr {abs([abers::units::w2dbm [abers::units::dbm2w 13.5]] - 13.5) < 1e-12}]
} -result {1 1 1}

test units-dbm-zero-watt {0 W has no dBm (just past P > 0)} -body {
    abers::units::w2dbm 0
} -returnCodes error -result {power '0' W has no dBm: needs P > 0}

test units-dbm-garbled {a garbled dBm figure is refused} -body {
    abers::units::dbm2w -10dB
} -returnCodes error -result {power '-10dB' dBm is not a number}

test units-freq-range {frequency: 0 and 100.001G are just past; 1 Hz and 100G pass} -body {
    list [catch {abers::units::freq 0}] [catch {abers::units::freq -1}] \
         [catch {abers::units::freq 100.001G}] \
         [abers::units::freq 1] [abers::units::freq 100G]
} -result {1 1 1 1.0 100000000000.0}

test units-freq-message {frequency 0 names its range} -body {
    abers::units::freq 0
} -returnCodes error -result {frequency '0' is out of range: needs 0 < frequency <= 100e9 Hz}

test units-ohm-range {load: 0 and 1.001G are just past; 1 Ohm and 1G pass} -body {
    list [catch {abers::units::ohm 0}] [catch {abers::units::ohm 1.001G}] \
         [abers::units::ohm 1] [abers::units::ohm 1G]
} -result {1 1 1.0 1000000000.0}

test units-stages-range {stages: 0 and 9 are just past; 1 and 8 pass} -body {
    list [catch {abers::units::stages 0}] [catch {abers::units::stages 9}] \
         [abers::units::stages 1] [abers::units::stages 8]
} -result {1 1 1 8}

test units-stages-garbled {stages must be a whole number} -body {
    list [catch {abers::units::stages 2.5}] [catch {abers::units::stages 3x}] \
         [catch {abers::units::stages -3}] [catch {abers::units::stages {}}] \
         [catch {abers::units::stages 3k}]
} -result {1 1 1 1 1}

test units-k-range {k: 0.999 is just past; 1 passes} -body {
    list [catch {abers::units::ratio 0.999}] [abers::units::ratio 1] [abers::units::ratio 5]
} -result {1 1.0 5.0}

cleanupTests
