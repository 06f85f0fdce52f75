# limits.tcl: rows of the locked specification

namespace eval ::abers::limits {
    variable file signoff/rect.limits.toml
}

# Read the [[spec]] rows of a limits file into a dict name -> row
# The file is TOML as the specification writes it: tables, arrays of tables
# and one key = value a line with a string, number, boolean, or one-line array
# or inline table.
proc ::abers::limits::rows {path} {
    set source [::abers::relative $path]
    set text [::abers::slurp $path]
    set rows [dict create]
    set table ""
    set row {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # Close a row at the next table
        if {[regexp {^\[\[?\s*([A-Za-z_.]+)\s*\]\]?$} $line -> name]} {
            set rows [finish $rows $table $row $source]
            set table $name
            set row [dict create line $n]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            ::abers::fail "$source line $n: not a TOML line: '$line'"
        }
        dict set row $key [value $value "$source line $n"]
    }
    return [finish $rows $table $row $source]
}

# Take one value: a string, a number, a boolean, or a one-line array or table
proc ::abers::limits::value {text where} {
    set text [string trim [regsub {\s+#[^\"]*$} $text ""]]
    if {[regexp {^"([^"]*)"$} $text -> inner]} {
        return $inner
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[regexp $::abers::units::number_re $text]} {
        return [expr {double($text)}]
    }
    if {[regexp {^\[.*\]$} $text] || [regexp {^\{.*\}$} $text]} {
        return $text
    }
    ::abers::fail "$where: value '$text' is neither a string, a number, a boolean nor an array"
}

# Add a finished [[spec]] row to the dict
proc ::abers::limits::finish {rows table row source} {
    if {$table ne "spec"} {
        return $rows
    }
    set where "$source line [dict get $row line]"
    foreach key {name figure} {
        if {![dict exists $row $key]} {
            ::abers::fail "$where: a spec row without $key"
        }
    }
    set name [dict get $row name]
    if {![dict exists $row min] && ![dict exists $row max]} {
        ::abers::fail "$where: row $name has neither min nor max"
    }
    foreach key {min max} {
        if {[dict exists $row $key] && ![string is double -strict [dict get $row $key]]} {
            ::abers::fail "$where: row $name has $key '[dict get $row $key]', not a number"
        }
    }
    if {[dict exists $rows $name]} {
        ::abers::fail "$where: row $name written twice"
    }
    dict set rows $name [dict remove $row line]
    return $rows
}

# Read the rows of a configuration and of the files that it includes
proc ::abers::limits::config_rows {config} {
    set path [file join [::abers::path] $config]
    if {![file isfile $path]} {
        ::abers::fail "no signoff configuration $config"
    }
    set rows [rows $path]
    foreach {- include} [regexp -all -line -inline {^\s*include\s*=\s*"([^"]+)"} [::abers::slurp $path]] {
        set rows [dict merge $rows [rows [file join [::abers::path] $include]]]
    }
    return $rows
}

# Look up one row of the rectifier's limits: figure, min or max, unit
proc ::abers::limits::row {name {path ""}} {
    variable file
    if {$path eq ""} {
        set path [::abers::path $file]
    }
    set rows [rows $path]
    if {![dict exists $rows $name]} {
        ::abers::fail "[::abers::relative $path] has no spec row $name"
    }
    return [dict get $rows $name]
}

# Judge a figure against a row: met or MISS; a negative figure never meets a bound
proc ::abers::limits::judge {row value} {
    if {![string is double -strict $value]} {
        ::abers::fail "judge: figure '$value' is not a number"
    }
    if {$value < 0} {
        return MISS
    }
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return MISS
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return MISS
    }
    return met
}

# Margin of a figure over its bound, as a fraction of the bound (negative when missed)
# A row with both bounds takes the nearer one.
# A bound of zero has no fraction, so its margin is in the figure's own unit.
proc ::abers::limits::margin {row value} {
    set margins {}
    foreach {key sense} {min 1 max -1} {
        if {![dict exists $row $key]} {
            continue
        }
        set bound [dict get $row $key]
        set scale [expr {$bound == 0 ? 1.0 : abs(double($bound))}]
        lappend margins [expr {$sense * ($value - $bound) / $scale}]
    }
    return [tcl::mathfunc::min {*}$margins]
}
