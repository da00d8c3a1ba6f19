# Limits file reader

namespace eval limits {
    variable pixel [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
        signoff pixel.limits.toml] ;# limits file of the pixel specification
}

proc limits::fail {reason} {
    error "limits: $reason"
}

# Lines of a TOML file as {number text}, without comments and blank lines
proc limits::lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: no such readable file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# Keys of every [[spec]] table in a limits file, as a list of dicts of key to {number text}
# Refuse a value that runs over several lines, because the limits files write every value on one.
proc limits::specs {path} {
    set specs {}
    set inside 0
    foreach entry [lines $path] {
        lassign $entry number line
        if {[regexp {^\[\[\s*([A-Za-z_]+)\s*\]\]\s*(#.*)?$} $line -> table]
                || [regexp {^\[\s*([A-Za-z_.]+)\s*\]\s*(#.*)?$} $line -> table]} {
            if {$inside} {
                lappend specs $keys
            }
            set inside [expr {$table eq "spec"}]
            set keys [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*)$} $line -> key value]} {
            fail "$path line $number: '$line' is not a table header or a key = value line"
        }
        if {!$inside} {
            continue
        }
        if {[dict exists $keys $key]} {
            fail "$path line $number: the key $key appears twice in one \[\[spec\]\]"
        }
        dict set keys $key [list $number $value]
    }
    if {$inside} {
        lappend specs $keys
    }
    return $specs
}

# Text of a basic TOML string, or a failure
proc limits::string_value {path number text} {
    if {![regexp {^"([^"\\]*)"\s*(#.*)?$} $text -> value]} {
        fail "$path line $number: '$text' is not a plain quoted string"
    }
    return $value
}

# Number of a TOML integer or float, or a failure
proc limits::number_value {path number text} {
    if {![regexp {^([-+]?[0-9][0-9_]*(\.[0-9_]+)?([eE][-+]?[0-9_]+)?)\s*(#.*)?$} $text -> value]
            || [string match *__* $value] || [regexp {_($|[.eE])|[.eE]_} $value]} {
        fail "$path line $number: '$text' is not a number"
    }
    set value [string map {_ {}} $value]
    if {![string is double -strict $value] || abs(double($value)) == Inf} {
        fail "$path line $number: '$text' is not a finite number"
    }
    return [expr {double($value)}]
}

# Minimum or maximum of the [[spec]] of a name
proc limits::bound {path name side} {
    if {$side ni {min max}} {
        fail "unknown side '$side', use min or max"
    }
    set found {}
    foreach keys [specs $path] {
        if {![dict exists $keys name]} {
            fail "$path: a \[\[spec\]\] without a name"
        }
        lassign [dict get $keys name] number text
        if {[string_value $path $number $text] eq $name} {
            lappend found $keys
        }
    }
    if {[llength $found] == 0} {
        fail "$path: no \[\[spec\]\] named $name"
    }
    if {[llength $found] > 1} {
        fail "$path: [llength $found] \[\[spec\]\] rows named $name"
    }
    set keys [lindex $found 0]
    if {![dict exists $keys $side]} {
        fail "$path: the \[\[spec\]\] $name has no $side"
    }
    lassign [dict get $keys $side] number text
    return [number_value $path $number $text]
}
