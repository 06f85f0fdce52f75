# units.tcl: engineering numbers, ranges and dBm.
#
# Numbers use the SPICE suffixes, case-insensitive as in SPICE:
#   t 1e12   g 1e9   meg 1e6   k 1e3   m 1e-3   u 1e-6   n 1e-9   p 1e-12   f 1e-15
# So 10k = 10000, 2G = 2e9, 2.5meg = 2.5e6, 600f = 6e-13.
# Decisions:
#   - A bare upper-case M is refused: SPICE reads it as milli, a designer often
#     means mega. Write m (milli) or meg (mega).
#   - Nothing may follow the suffix (no 10kOhm, no 10kk): SPICE would drop the
#     trailing letters silently, abers refuses them.
#   - No space, no sign after the mantissa, no inf or nan; a result that is
#     not finite is refused.

namespace eval ::abers::units {
    variable scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    # A plain decimal number, as ngspice prints it: 1.114525e-14, -3, .5
    variable number_re {^[-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    # Ranges of the options. Frequency: the benches run 953 MHz and 2 GHz;
    # the upper end is a sanity bound of the tool, not a property of the kit.
    variable f_max_hz 100e9
    variable rl_max_ohm 1e9
    variable stages_max 8
}

# parse: an engineering number -> double. `what` names it in the error.
proc ::abers::units::parse {text {what value}} {
    variable scale
    set re {^([-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([A-Za-z]*)$}
    if {![regexp $re $text -> mantissa suffix]} {
        ::abers::fail "$what '$text' is not a number (write e.g. 10k, 953e6, 100n, 2.5meg)"
    }
    if {$suffix eq "M"} {
        ::abers::fail "$what '$text': M is ambiguous; write m (milli) or meg (mega)"
    }
    set key [string tolower $suffix]
    if {$key eq ""} {
        set mult 1.0
    } elseif {[dict exists $scale $key]} {
        set mult [dict get $scale $key]
    } else {
        ::abers::fail "$what '$text' is not a number: unknown suffix '$suffix' (t g meg k m u n p f)"
    }
    set value [expr {double($mantissa) * $mult}]
    if {$value != $value || abs($value) > 1e300} {
        ::abers::fail "$what '$text' is not a finite number"
    }
    return $value
}

# range: check lo < v (or lo <= v when lo_closed) and v <= hi.
proc ::abers::units::range {what text value lo hi {lo_closed 0} {unit ""}} {
    set low_ok [expr {$lo_closed ? $value >= $lo : $value > $lo}]
    if {!$low_ok || $value > $hi} {
        set op [expr {$lo_closed ? "<=" : "<"}]
        ::abers::fail [string trim "$what '$text' is out of range: needs $lo $op $what <= $hi $unit"]
    }
    return $value
}

# freq: frequency in Hz, 0 < f <= 100 GHz.
proc ::abers::units::freq {text} {
    variable f_max_hz
    set f [parse $text frequency]
    range frequency $text $f 0 $f_max_hz 0 Hz
}

# ohm: load resistance, 0 < R_L <= 1 GOhm.
proc ::abers::units::ohm {text} {
    variable rl_max_ohm
    set r [parse $text load]
    range load $text $r 0 $rl_max_ohm 0 Ohm
}

# stages: stage count of one rail, an integer 1..8 (no suffix, no sign).
proc ::abers::units::stages {text} {
    variable stages_max
    if {![regexp {^[0-9]+$} $text]} {
        ::abers::fail "stages '$text' is not a whole number (1 to $stages_max)"
    }
    scan $text %d n
    range stages $text $n 1 $stages_max 1
}

# ratio: a factor k >= 1 (e.g. Cc over the parasitic capacitance of its node).
proc ::abers::units::ratio {text {what k}} {
    set k [parse $text $what]
    range $what $text $k 1 1e6 1
}

# dbm2w: power in dBm -> W. 0 dBm = 1 mW.
proc ::abers::units::dbm2w {dbm} {
    variable number_re
    if {![regexp $number_re $dbm]} {
        ::abers::fail "power '$dbm' dBm is not a number"
    }
    return [expr {1e-3 * pow(10.0, $dbm / 10.0)}]
}

# w2dbm: power in W -> dBm; needs P > 0.
proc ::abers::units::w2dbm {w} {
    variable number_re
    if {![regexp $number_re $w]} {
        ::abers::fail "power '$w' W is not a number"
    }
    if {!($w > 0)} {
        ::abers::fail "power '$w' W has no dBm: needs P > 0"
    }
    return [expr {10.0 * log10($w / 1e-3)}]
}

# fmt: a figure for a report, 4 significant digits, the same on every run.
proc ::abers::units::fmt {value} {
    return [format %.4g $value]
}
