# Duty cycle of a sine against a trip point

source [file join [file dirname [file normalize [info script]]] clockout.tcl]

namespace eval sine_duty {
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}

    # Largest difference of the hand figure from the measured duty, in points of duty
    variable bound_pct 1.0

    # Least distance of the hand figure from its swap, in bounds
    variable least_bounds 5.0

    # Fewest whole cycles, and fewest clock rises and falls each, that give a fair figure
    variable least_cycles 10
    variable least_edges 10
}

# Stop on anything but plain decimal numbers
proc sine_duty::Check {names values} {
    variable number
    foreach name $names value $values {
        if {![regexp $number $value] || abs([scan $value %g]) > 1e300} {
            error "$name must be a number, not '$value'"
        }
    }
}

# Interpolate a column at a time inside the rows
proc sine_duty::Value {rows column time} {
    set index [waveform::index $rows $time]
    set after_time [lindex $rows $index 0]
    set after [lindex $rows $index $column]
    if {$index == 0 || $after_time == $time} {
        return $after
    }
    set before_time [lindex $rows $index-1 0]
    set before [lindex $rows $index-1 $column]
    return [expr {$before + ($after - $before) * ($time - $before_time) / ($after_time - $before_time)}]
}

# Give the amplitude and the mean of a column over the whole periods from start
#
# The amplitude is the mean of half the peak-to-peak of each cycle, and the
# mean is taken over the same cycles.
proc sine_duty::swing {rows column start period} {
    variable least_cycles
    Check {start period} [list $start $period]
    if {$period <= 0} {
        error "period must be above zero, not $period"
    }
    clockout::Column $rows $column
    set envelopes [waveform::cycles $rows $column $start $period]
    set cycles [llength $envelopes]
    if {$cycles < $least_cycles} {
        error [format "the rows hold %d whole cycles from %.6g us, and the swing needs at least %d" \
            $cycles [expr {$start * 1e6}] $least_cycles]
    }
    set amplitude [waveform::average $envelopes]
    set mean [waveform::mean $rows $column $start [expr {$start + $cycles * $period}]]
    return [dict create amplitude $amplitude mean $mean cycles $cycles]
}

# Give the mean of the input at the clock's rising and at its falling crossings of a level
proc sine_duty::levels {rows input clock level from to} {
    variable least_edges
    Check {level from to} [list $level $from $to]
    clockout::Column $rows $input
    clockout::Column $rows $clock

    # Sort the input's values by the direction of each clock edge
    set rising {}
    set falling {}
    foreach edge [waveform::edges $rows $clock $level $from $to] {
        lassign $edge time direction
        if {$direction} {
            lappend rising [Value $rows $input $time]
        } else {
            lappend falling [Value $rows $input $time]
        }
    }
    if {[llength $rising] < $least_edges || [llength $falling] < $least_edges} {
        error [format "the clock rises through %g V %d times and falls %d times from %.6g us to %.6g us,\
            and the trip point needs at least %d of each" $level [llength $rising] [llength $falling] \
            [expr {$from * 1e6}] [expr {$to * 1e6}] $least_edges]
    }
    return [dict create rising [waveform::average $rising] falling [waveform::average $falling] \
        rises [llength $rising] falls [llength $falling]]
}

# Give the trip point and the delay of a clock from the input's mean at its rises and falls
#
# The input is mean + amplitude sin(wt) and the clock switches a delay d after
# the input passes the trip point at phase phi, with s = sin phi. Then
# rising + falling - 2 mean = 2 amplitude s cos d, and rising - falling is
# 2 amplitude cos(phi) sin d, positive when the clock is high above the trip
# point and negative when it is high below it. The result holds trip (V) and
# delay_ns.
proc sine_duty::trip {amplitude mean rising falling period {sense below}} {
    Check {amplitude mean rising falling period} [list $amplitude $mean $rising $falling $period]
    if {$sense ni {below above}} {
        error "sense must be below or above, not '$sense'"
    }
    if {$amplitude <= 0} {
        error "amplitude must be above zero, not $amplitude"
    }
    if {$period <= 0} {
        error "period must be above zero, not $period"
    }
    set sign [expr {$sense eq "above" ? 1.0 : -1.0}]
    set p [expr {($rising + $falling - 2.0 * $mean) / (2.0 * $amplitude)}]
    set q [expr {$sign * ($rising - $falling) / (2.0 * $amplitude)}]

    # Refuse levels that no sine of this swing reaches
    set margin [expr {1.0 - abs($p) - abs($q)}]
    if {$margin < 0} {
        error [format "the input at the clock's rises (%.4f V) and falls (%.4f V) fits no trip point\
            inside the swing of %.4f V about %.4f V" $rising $falling $amplitude $mean]
    }

    # Solve p^2/s^2 + q^2/(1 - s^2) = 1, a quadratic in s^2
    #
    # The equations do not change when s and cos d swap, so the two roots are
    # s^2 and cos^2 d and both lie from 0 to 1. The larger is taken as cos^2 d,
    # which is right while the trip phase and the delay add to less than a
    # quarter period. cos d is taken positive, as for any delay under a quarter
    # period, so s has the sign of p. The discriminant is written as a product
    # to keep it exact when q is near zero.
    set b [expr {1.0 + $p * $p - $q * $q}]
    set root [expr {sqrt($margin * (1.0 - abs($p) + abs($q)) * (1.0 + abs($p) - abs($q))
        * (1.0 + abs($p) + abs($q)))}]
    set cosine [expr {sqrt(0.5 * ($b + $root))}]
    set s [expr {$cosine > 0 ? $p / $cosine : 0.0}]
    set phase [expr {atan2($q, $cosine * sqrt(max(0.0, 1.0 - $s * $s)))}]
    return [dict create trip [expr {$mean + $amplitude * $s}] \
        delay_ns [expr {$phase / (2.0 * acos(-1.0)) * $period * 1e9}]]
}

# Give the duty cycle in percent of a clock that is high while a sine is below or above a trip point
proc sine_duty::duty {amplitude mean trip {sense below}} {
    Check {amplitude mean trip} [list $amplitude $mean $trip]
    if {$sense ni {below above}} {
        error "sense must be below or above, not '$sense'"
    }
    if {$amplitude <= 0} {
        error "amplitude must be above zero, not $amplitude"
    }
    set offset [expr {$trip - $mean}]
    if {abs($offset) >= $amplitude} {
        error [format "the trip point %.4f V is outside the swing of %.4f V about %.4f V" \
            $trip $amplitude $mean]
    }
    set sign [expr {$sense eq "below" ? 1.0 : -1.0}]
    return [expr {50.0 + $sign * 100.0 / acos(-1.0) * asin($offset / $amplitude)}]
}

# Give the hand figure of a buffer from its input and its clock
#
# sense says whether the clock is high while the input is below or above the
# trip point. The result holds amplitude, mean, rising, falling and trip (V),
# the cycle, rise and fall counts, delay_ns and duty_pct.
proc sine_duty::hand {rows input clock level start period {sense below}} {
    clockout::Column $rows $input
    clockout::Column $rows $clock
    set result [swing $rows $input $start $period]
    set stop [expr {$start + [dict get $result cycles] * $period}]
    set result [dict merge $result [levels $rows $input $clock $level $start $stop]]
    foreach name {amplitude mean rising falling} {
        set $name [dict get $result $name]
    }
    set result [dict merge $result [trip $amplitude $mean $rising $falling $period $sense]]
    dict set result duty_pct [duty $amplitude $mean [dict get $result trip] $sense]
    return $result
}

# Return ok when the measured duty is within the bound of the hand figure, else the reason
proc sine_duty::judge {measured hand {bound ""}} {
    variable bound_pct
    if {$bound eq ""} {
        set bound $bound_pct
    }
    Check {measured hand bound} [list $measured $hand $bound]
    if {$bound < 0} {
        error "bound must not be below zero, not $bound"
    }
    set difference [expr {$measured - $hand}]
    if {abs($difference) > $bound} {
        return [format "measured duty %.3f%% is %+.3f points from the hand figure %.3f%%\
            (swapped %.3f%%), more than %g" $measured $difference $hand [expr {100.0 - $hand}] $bound]
    }
    return ok
}

# Return ok when the hand figure is far enough from its swap for the bound to tell them apart
proc sine_duty::separates {hand {bound ""}} {
    variable bound_pct
    variable least_bounds
    if {$bound eq ""} {
        set bound $bound_pct
    }
    Check {hand bound} [list $hand $bound]
    if {$bound <= 0} {
        error "bound must be above zero, not $bound"
    }
    set separation [expr {abs(2.0 * $hand - 100.0)}]
    if {$separation < $least_bounds * $bound} {
        return [format "the hand figure %.3f%% is %.3f points from its swap %.3f%%, less than\
            %g bounds of %g" $hand $separation [expr {100.0 - $hand}] $least_bounds $bound]
    }
    return ok
}
