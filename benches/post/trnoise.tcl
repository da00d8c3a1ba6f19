# Trnoise source sizing

namespace eval trnoise {
    variable charge 1.602176634e-19 ;# elementary charge, C
    variable boltzmann 1.380649e-23 ;# Boltzmann constant, J/K
}

proc trnoise::fail {reason} {
    error "trnoise: $reason"
}

# Refuse anything but one finite decimal number
proc trnoise::number {what text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        fail "$what is '$text', not a number"
    }
    if {!(abs(double($text)) < Inf)} {
        fail "$what is '$text', not a finite number"
    }
    return [expr {double($text)}]
}

proc trnoise::positive {what text} {
    set value [number $what $text]
    if {$value <= 0} {
        fail "$what is $text, not above zero"
    }
    return $value
}

proc trnoise::not_negative {what text} {
    set value [number $what $text]
    if {$value < 0} {
        fail "$what is $text, below zero"
    }
    return $value
}

# One-sided shot noise density 2q|I|, A^2/Hz
# Default each argument of the sizing procs to an empty text, so that one left out is refused like an empty one.
proc trnoise::shot_density {{current ""}} {
    variable charge
    set current [number current $current]
    return [expr {2.0 * $charge * abs($current)}]
}

# One-sided thermal noise density 4kTR, V^2/Hz
proc trnoise::thermal_density {{resistance ""} {temperature ""}} {
    variable boltzmann
    set resistance [not_negative resistance $resistance]
    set temperature [not_negative temperature $temperature]
    return [expr {4.0 * $boltzmann * $temperature * $resistance}]
}

# Rms amplitude NA of a trnoise source for a one-sided density, sampled every NT
# Take NA from the density 2 NA^2 NT, which the white part of trnoise, NA sampled every NT and joined by
# straight lines, has well below 1/NT.
proc trnoise::amplitude {{density ""} {step ""}} {
    set density [not_negative density $density]
    set step [positive step $step]
    return [expr {sqrt($density / (2.0 * $step))}]
}

proc trnoise::source_value {{density ""} {step ""}} {
    set amplitude [amplitude $density $step]
    return [format "trnoise(%.6g %.6g 0 0)" $amplitude [expr {double($step)}]]
}
