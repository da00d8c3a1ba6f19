# Pixel model

package provide pixelmodel 1.0

namespace eval pixelmodel {
    variable charge 1.602176634e-19
    variable boltzmann 1.380649e-23

    # Parameter names and units
    variable units {
        t_int s
        q_ef e
        c_pd F
        v_reset V
        v_trip V
        swing V
        i_d A
        read_noise e
        t_min s
        i_max A
        v_min V
        dv2 V
        sigma_v2 V
        c_hold F
        gain_sf2 1
        sigma_sf2 V
        temperature K
        calibration_frames 1
    }

    # Guards on each parameter
    variable guards {
        t_int positive
        q_ef positive
        c_pd positive
        v_reset any
        v_trip any
        swing positive
        i_d any
        read_noise not_negative
        t_min positive
        i_max positive
        v_min any
        dv2 positive
        sigma_v2 not_negative
        c_hold positive
        gain_sf2 positive
        sigma_sf2 not_negative
        temperature positive
        calibration_frames positive
    }

    # Bisection steps for the low end read on OUT2
    variable steps 200
}

proc pixelmodel::fail {name reason} {
    error "parameter $name: $reason"
}

proc pixelmodel::number {name value} {
    set decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $decimal $value] || abs(double($value)) == Inf} {
        fail $name "'$value' is not a finite decimal number"
    }
    return [expr {double($value)}]
}

# Check every given parameter against its guard
proc pixelmodel::check {parameters} {
    variable guards
    dict for {name value} $parameters {
        if {![dict exists $guards $name]} {
            fail $name "unknown"
        }
        set value [number $name $value]
        switch [dict get $guards $name] {
            positive {
                if {$value <= 0} {fail $name "must be above zero, got $value"}
            }
            not_negative {
                if {$value < 0} {fail $name "must not be negative, got $value"}
            }
        }
    }
}

proc pixelmodel::require {parameters args} {
    foreach name $args {
        if {![dict exists $parameters $name]} {
            fail $name "missing"
        }
    }
}

# Count of the names given
proc pixelmodel::given {parameters names} {
    set count 0
    foreach name $names {
        incr count [dict exists $parameters $name]
    }
    return $count
}

# Decibels of an amplitude ratio
proc pixelmodel::db {ratio} {
    return [expr {20.0 * log10($ratio)}]
}

# Shot noise variance of a current over a time, C^2 (section 2.2.1, equation (3))
proc pixelmodel::shot_variance {current time} {
    variable charge
    return [expr {2.0 * $charge * abs($current) * $time}]
}

# Input-referred noise of the integrating output, A (equation (7))
proc pixelmodel::noise_aps {parameters iph} {
    variable charge
    set t_int [dict get $parameters t_int]
    set read [expr {[dict get $parameters read_noise] * $charge}]
    set i_d [dict get $parameters i_d]
    set variance [expr {[shot_variance [expr {abs($iph) + abs($i_d)}] $t_int] + $read * $read}]
    return [expr {sqrt($variance) / $t_int}]
}

# SNR of the integrating output, dB (equation (8))
proc pixelmodel::snr_aps {parameters iph} {
    return [db [expr {$iph / [noise_aps $parameters $iph]}]]
}

# Brightest current of the integrating output, A (equation (9))
proc pixelmodel::i_max_aps {parameters} {
    variable charge
    dict with parameters {
        return [expr {$q_ef * $charge / $t_int - $i_d}]
    }
}

# Dimmest current, A (equation (10))
proc pixelmodel::i_min {parameters} {
    return [noise_aps $parameters 0.0]
}

# Dynamic range of the integrating output, dB (equation (11))
proc pixelmodel::dynamic_range_aps {parameters} {
    return [db [expr {[i_max_aps $parameters] / [i_min $parameters]}]]
}

# Time to reach the trip, s (equation (16))
proc pixelmodel::saturation_time {parameters iph} {
    variable charge
    set total [expr {$iph + [dict get $parameters i_d]}]
    if {$total <= 0} {
        error "saturation time: the pixel never trips with a total current of $total A"
    }
    return [expr {[dict get $parameters q_ef] * $charge / $total}]
}

# Ramp current, the total current that trips at t_min, A
proc pixelmodel::ramp_current {parameters} {
    variable charge
    return [expr {[dict get $parameters q_ef] * $charge / [dict get $parameters t_min]}]
}

# Ramp voltage at a time, V (equation (35), or logarithmic in t)
proc pixelmodel::ramp {parameters time {shape linear}} {
    dict with parameters {
        set v_max [expr {$v_min + $dv2}]
        if {$time <= $t_min} {
            return $v_max
        }
        switch $shape {
            linear {
                return [expr {$v_min + $dv2 * $t_min / $time}]
            }
            log {
                if {$time >= $t_int} {
                    return $v_min
                }
                return [expr {$v_min + $dv2 * log($t_int / $time) / log($t_int / $t_min)}]
            }
            default {
                error "ramp: unknown shape '$shape', use linear or log"
            }
        }
    }
}

# Held ramp voltage for a photocurrent, V (equations (18) and (20) without noise)
proc pixelmodel::vout2 {parameters iph {shape linear}} {
    return [ramp $parameters [saturation_time $parameters $iph] $shape]
}

# Slope of the held voltage against photocurrent, V/A (f0' of equation (22))
proc pixelmodel::vout2_slope {parameters iph {shape linear}} {
    set t_sat [saturation_time $parameters $iph]
    dict with parameters {
        if {$t_sat < $t_min * (1.0 - 1e-9)} {
            return 0.0
        }
        switch $shape {
            linear {
                return [expr {$dv2 / [ramp_current $parameters]}]
            }
            log {
                return [expr {$dv2 / (($iph + $i_d) * log($t_int / $t_min))}]
            }
            default {
                error "ramp: unknown shape '$shape', use linear or log"
            }
        }
    }
}

# Input-referred noise of the held output, A (equations (21) to (23))
proc pixelmodel::noise_ts {parameters iph {shape linear}} {
    variable charge
    set t_sat [saturation_time $parameters $iph]
    set slope [vout2_slope $parameters $iph $shape]
    if {$slope <= 0} {
        return Inf
    }
    set read [expr {[dict get $parameters read_noise] * $charge}]
    set total [expr {abs($iph) + abs([dict get $parameters i_d])}]
    set charge_variance [expr {[shot_variance $total $t_sat] + $read * $read}]
    set held [expr {[dict get $parameters sigma_v2] / $slope}]
    return [expr {sqrt($charge_variance / ($t_sat * $t_sat) + $held * $held)}]
}

# SNR of the held output, dB (equation (23))
proc pixelmodel::snr_ts {parameters iph {shape linear}} {
    set noise [noise_ts $parameters $iph $shape]
    if {$noise == Inf} {
        return -Inf
    }
    return [db [expr {$iph / $noise}]]
}

# SNR of the pixel, dB, from the output that reads the photocurrent (equation (24))
proc pixelmodel::snr {parameters iph {shape linear}} {
    variable charge
    dict with parameters {
        set trips [expr {($iph + $i_d) * $t_int >= $q_ef * $charge}]
    }
    if {$trips} {
        return [snr_ts $parameters $iph $shape]
    }
    return [snr_aps $parameters $iph]
}

# Effective charge from the reset level to the trip, e (equation (37))
proc pixelmodel::effective_charge {c_pd v_reset v_trip} {
    variable charge
    return [expr {$c_pd * ($v_reset - $v_trip) / $charge}]
}

# Noise of the held output, V (equation (36), with kT/C of equation (1))
proc pixelmodel::vout2_noise {gain c_hold temperature sigma_sf} {
    variable boltzmann
    set ktc [expr {$boltzmann * $temperature / $c_hold}]
    return [expr {sqrt($gain * $gain * $ktc + $sigma_sf * $sigma_sf)}]
}

# Read noise at the photodiode from the chain noise at the output, e
# The factor sqrt(2) counts the two correlated double samples.
proc pixelmodel::read_noise {sigma_out gain c_pd} {
    variable charge
    return [expr {sqrt(2.0) * $sigma_out / $gain * $c_pd / $charge}]
}

# Resolve the alternative forms of the well, the ramp and the held noise
proc pixelmodel::resolve {parameters} {
    check $parameters
    require $parameters t_int i_d read_noise dv2

    # well from q_ef or from the trip
    set trip {c_pd v_reset v_trip}
    set given_trip [given $parameters $trip]
    if {[dict exists $parameters q_ef]} {
        if {$given_trip > 0} {
            fail q_ef "give either q_ef or c_pd, v_reset and v_trip, not both"
        }
        if {[dict exists $parameters swing]} {
            fail swing "needs c_pd, v_reset and v_trip to place the trip"
        }
    } else {
        if {$given_trip == 0} {
            fail q_ef "missing, give q_ef or c_pd, v_reset and v_trip"
        }
        require $parameters {*}$trip
        dict with parameters {
            if {$v_reset <= $v_trip} {
                fail v_trip "must lie below v_reset, got $v_trip against $v_reset"
            }
        }
        dict set parameters q_ef [effective_charge [dict get $parameters c_pd] \
            [dict get $parameters v_reset] [dict get $parameters v_trip]]
    }

    # ramp from t_min or i_max
    variable charge
    set q_ef [dict get $parameters q_ef]
    set t_int [dict get $parameters t_int]
    if {[dict exists $parameters t_min] == [dict exists $parameters i_max]} {
        fail t_min "give exactly one of t_min and i_max"
    }
    if {[dict exists $parameters i_max]} {
        dict set parameters t_min [expr {$q_ef * $charge / [dict get $parameters i_max]}]
    }
    if {[dict get $parameters t_min] >= $t_int} {
        fail t_min "the ramp must reach its foot before t_int, got [dict get $parameters t_min] s against $t_int s"
    }
    if {![dict exists $parameters v_min]} {
        dict set parameters v_min 0.0
    }

    # held noise from sigma_v2 or from CHOLD
    set hold {c_hold gain_sf2 sigma_sf2 temperature}
    set given_hold [given $parameters $hold]
    if {[dict exists $parameters sigma_v2]} {
        if {$given_hold > 0} {
            fail sigma_v2 "give either sigma_v2 or c_hold, gain_sf2, sigma_sf2 and temperature, not both"
        }
    } else {
        if {$given_hold == 0} {
            fail sigma_v2 "missing, give sigma_v2 or c_hold, gain_sf2, sigma_sf2 and temperature"
        }
        require $parameters {*}$hold
        dict with parameters {}
        dict set parameters sigma_v2 [vout2_noise $gain_sf2 $c_hold $temperature $sigma_sf2]
    }
    dict set parameters sigma_v2 [calibrated $parameters [dict get $parameters sigma_v2]]
    return $parameters
}

# Held noise with the stored calibration's own noise, V
# A calibration averaged over N frames adds sigma_v2 / sqrt(N) to every reading.
proc pixelmodel::calibrated {parameters sigma} {
    if {![dict exists $parameters calibration_frames]} {
        return $sigma
    }
    return [expr {$sigma * sqrt(1.0 + 1.0 / [dict get $parameters calibration_frames])}]
}

# Lowest photocurrent that OUT2 reads at 0 dB, A, or 0 when none is readable
proc pixelmodel::floor_out2 {parameters high {shape linear}} {
    variable steps
    if {$high <= 0 || [snr_ts $parameters $high $shape] < 0} {
        return 0.0
    }
    set low [expr {$high * 1e-12}]
    if {[snr_ts $parameters $low $shape] >= 0} {
        return $low
    }

    # bisect on a log scale, SNR rises with the photocurrent
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[snr_ts $parameters $middle $shape] >= 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# Every figure of the pixel from its parameters
# The edges of the range come back as flags, and a failing stand-in is marked by one.
proc pixelmodel::evaluate {parameters {shape linear}} {
    variable charge
    if {$shape ni {linear log}} {
        error "ramp: unknown shape '$shape', use linear or log"
    }
    set parameters [resolve $parameters]
    dict with parameters {}
    set well_charge [expr {$q_ef * $charge}]

    set result [dict create]
    dict set result well_e $q_ef
    dict set result dark_charge_e [expr {$i_d * $t_int / $charge}]
    dict set result read_noise_e $read_noise
    dict set result dark_floor_e [expr {[i_min $parameters] * $t_int / $charge}]
    dict set result i_min_a [i_min $parameters]
    dict set result t_min_s $t_min
    dict set result i_max_a [ramp_current $parameters]
    dict set result i_photo_max_a [expr {[ramp_current $parameters] - $i_d}]
    dict set result i_handover_a [expr {$well_charge / $t_int - $i_d}]
    dict set result sigma_v2_v $sigma_v2

    # flags at the edges of the range
    set dark_saturated [expr {$i_d * $t_int >= $well_charge}]
    dict set result dark_saturated $dark_saturated
    dict set result negative_dark_current [expr {$i_d < 0}]
    set outside 0
    if {[info exists swing] && $swing < $v_reset - $v_trip} {
        set outside 1
    }
    dict set result trip_outside_swing $outside

    # low end, from OUT1, or from OUT2 when the pixel saturates in the dark
    set i_photo_max [dict get $result i_photo_max_a]
    if {$dark_saturated} {
        set low [floor_out2 $parameters $i_photo_max $shape]
        dict set result dr1_db 0.0
    } else {
        set low [i_min $parameters]
        dict set result dr1_db [db [expr {[i_max_aps $parameters] / $low}]]
    }
    dict set result i_low_a $low
    dict set result no_readable_range [expr {$low <= 0}]
    if {$low > 0} {
        dict set result dynamic_range_db [db [expr {$i_photo_max / $low}]]
    } else {
        dict set result dynamic_range_db 0.0
    }

    # handover, with a failing stand-in where there is none
    set i_h [dict get $result i_handover_a]
    set handover [expr {$i_h > 0 && !$outside}]
    if {$i_h <= 0} {
        set substitute [expr {$well_charge / $t_int}]
        dict set result handover_snr_substitute_db [snr_ts $parameters $substitute $shape]
    }
    set snr_h [expr {$handover ? [snr_ts $parameters $i_h $shape] : 0.0}]
    dict set result handover_snr_db $snr_h
    dict set result handover_below_floor [expr {$handover && $snr_h < 0}]

    # handover with CHOLD halved
    if {[info exists c_hold] && $handover} {
        set half $parameters
        dict set half sigma_v2 [calibrated $parameters [vout2_noise $gain_sf2 [expr {$c_hold / 2.0}] $temperature $sigma_sf2]]
        dict set result handover_snr_half_hold_db [snr_ts $half $i_h $shape]
    }

    dict set result budget_sum_db [expr {[dict get $result dr1_db] + [db [expr {$dv2 / $sigma_v2}]]}]
    return $result
}

# Read a parameter file of name = number lines, against the model's names or others
proc pixelmodel::read_parameters {path {names {}}} {
    variable units
    if {[llength $names] == 0} {
        set names [dict keys $units]
    }
    if {![file readable $path]} {
        error "parameter file $path: not readable"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set parameters [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([a-z_0-9]+)\s*=\s*(\S+)$} $line -> name value]} {
            error "parameter file $path line $number: not of the form name = number: '$line'"
        }
        if {$name ni $names} {
            error "parameter file $path line $number: unknown parameter '$name'"
        }
        if {[dict exists $parameters $name]} {
            error "parameter file $path line $number: '$name' given twice"
        }
        dict set parameters $name [number $name $value]
    }
    if {[dict size $parameters] == 0} {
        error "parameter file $path: no parameters"
    }
    return $parameters
}
