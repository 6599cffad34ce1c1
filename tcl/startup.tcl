# Start-up measurement

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval startup {
    variable defaults {
        en_time 1e-6
        period 62.5e-9
        average 2e-6
        tolerance 0.005
        untripped_stop 1.51e-3
        limit 2.5e-3
        band {80 90}
        overshoot_limit 10
    }
    variable required {trip_level window}
    variable positive {period window average tolerance untripped_stop limit overshoot_limit}

    # Boost current is averaged from 5 us to 1 us before the trip, clear of the latch edge
    variable boost_from 5e-6
    variable boost_to 1e-6
}

# Measure a start-up run from rows of time, v(xi), tripped and supply current
proc startup::measure {rows options} {
    variable defaults
    variable required
    variable positive
    variable boost_from
    variable boost_to
    set options [waveform::options $options $defaults $required $positive]
    dict with options {}
    lassign $band band_low band_high
    if {$band_low >= $band_high} {
        error "option band must run from low to high, not '$band'"
    }
    if {![llength $rows] || [llength [lindex $rows 0]] != 4} {
        error "start-up rows must hold time, v(xi), tripped and supply current"
    }
    set first_time [lindex $rows 0 0]
    set last_time [lindex $rows end 0]
    if {$first_time > $en_time} {
        error [format "the run starts at %.6g us, after en rises at %.6g us" \
            [expr {$first_time * 1e6}] [expr {$en_time * 1e6}]]
    }

    # Find the trip
    set trip_time ""
    foreach row [lrange $rows [waveform::index $rows $en_time] end] {
        lassign $row time xi tripped
        if {$time > $en_time && $tripped > $trip_level} {
            set trip_time $time
            break
        }
    }

    # Report a run without a trip only when it went the full length
    if {$trip_time eq ""} {
        if {$last_time >= $untripped_stop - $period} {
            return [dict create t_start_us [Microseconds $untripped_stop] tripped 0]
        }
        error [format "tripped never rose above %g V, and the run ended at %.6g us,\
            short of the %.6g us that an untripped run must reach" \
            $trip_level [expr {$last_time * 1e6}] [expr {$untripped_stop * 1e6}]]
    }

    # Judge settling from the cycle envelopes
    set settling [waveform::settling $rows $en_time $period $window $average " after en"]
    dict with settling {}
    set count [llength $envelopes]
    set movement [expr {abs($late - $early) / $late}]
    if {$movement >= $tolerance} {
        if {$last_time >= $limit - $period} {
            set reach [format "the run reached the %.6g us limit" [expr {$limit * 1e6}]]
        } else {
            set reach [format "the run stopped at %.6g us, before the %.6g us limit" \
                [expr {$last_time * 1e6}] [expr {$limit * 1e6}]]
        }
        error [format "the xi envelope has not settled: it moved %.3g%% (%.4g mV to %.4g mV)\
            over the last %.6g us, against a tolerance of %.3g%%, and %s" \
            [expr {100 * $movement}] [expr {$early * 1e3}] [expr {$late * 1e3}] \
            [expr {$window * 1e6}] [expr {100 * $tolerance}] $reach]
    }

    # Take the settled amplitude and the first cycle within 10% of it
    set settled [waveform::average [lrange $envelopes end-[expr {$window_cycles - 1}] end]]
    set threshold [expr {0.9 * $settled}]
    set start_cycle 0
    foreach envelope $envelopes {
        if {$envelope >= $threshold} {
            break
        }
        incr start_cycle
    }

    # Compare the amplitude at the trip with the settled one. The trip switches
    # the boost off, and the bias step that follows swells the peak-to-peak of the
    # cycle it falls in, so the amplitude is read from the last whole cycle before it.
    set trip_cycle [expr {int(($trip_time - $en_time) / $period)}]
    if {$trip_cycle >= $count} {
        error [format "the trip at %.6g us falls in the last, unfinished cycle" \
            [expr {$trip_time * 1e6}]]
    }
    if {$trip_cycle < 1} {
        error [format "the trip at %.6g us falls in the first cycle after en" \
            [expr {$trip_time * 1e6}]]
    }
    set trip_pct [expr {100 * [lindex $envelopes [expr {$trip_cycle - 1}]] / $settled}]
    if {$trip_pct < $band_low || $trip_pct > $band_high} {
        error [format "the trip came at %.4g%% of the settled amplitude, outside %g%% to %g%%" \
            $trip_pct $band_low $band_high]
    }

    # Take the largest envelope from the first whole cycle after the trip
    if {$trip_cycle + 1 >= $count} {
        error [format "the trip at %.6g us falls in the last whole cycle, so the overshoot is not known" \
            [expr {$trip_time * 1e6}]]
    }
    set peak_cycle [expr {$trip_cycle + 1}]
    for {set cycle $peak_cycle} {$cycle < $count} {incr cycle} {
        if {[lindex $envelopes $cycle] > [lindex $envelopes $peak_cycle]} {
            set peak_cycle $cycle
        }
    }
    set overshoot_pct [expr {100 * ([lindex $envelopes $peak_cycle] / $settled - 1)}]
    if {$overshoot_pct > $overshoot_limit} {
        set peak_time [expr {$en_time + $peak_cycle * $period}]
        error [format "the envelope overshot the settled amplitude by %.4g%% in the cycle that starts\
            %.6g us after the trip, above the %g%% limit" \
            $overshoot_pct [Microseconds [expr {$peak_time - $trip_time}]] $overshoot_limit]
    }

    # Average the supply current while the boost is on
    if {$trip_time - $boost_from < $en_time} {
        error [format "the trip at %.6g us after en leaves no %.6g us of boost to average" \
            [Microseconds [expr {$trip_time - $en_time}]] [Microseconds $boost_from]]
    }
    set boost [waveform::mean $rows 3 [expr {$trip_time - $boost_from}] [expr {$trip_time - $boost_to}]]
    if {$boost <= 0} {
        error [format "the supply current before the trip is %.4g uA, and must flow into the block" \
            [expr {$boost * 1e6}]]
    }

    return [dict create \
        t_start_us [expr {$start_cycle * $period * 1e6}] \
        amp_mv [expr {$settled * 1e3}] \
        amp_trip_pct $trip_pct \
        overshoot_pct $overshoot_pct \
        t_trip_us [expr {($trip_time - $en_time) * 1e6}] \
        i_boost_ua [expr {$boost * 1e6}] \
        tripped 1 \
        settle_pct [expr {100 * $movement}]]
}

# Give the deck's lines for the settle constants that the measurement uses
#
# The control section reads them as vectors, and the enable source reads
# en_time as a parameter.
proc startup::deck_lines {options} {
    variable defaults
    set options [waveform::options $options [dict filter $defaults key en_time period average] window \
        {period window average}]
    dict with options {}
    return [list \
        [format ".param en_time=%.10g" $en_time] \
        ".csparam en_time={en_time}" \
        [format ".csparam period=%.10g" $period] \
        [format ".csparam window=%.10g" $window] \
        ".csparam window_cycles=[waveform::periods $window $period]" \
        ".csparam average_cycles=[waveform::periods $average $period]"]
}

# Convert seconds to microseconds, dropping the rounding noise
proc startup::Microseconds {time} {
    return [expr {double([format %.9g [expr {$time * 1e6}]])}]
}

proc startup::print {figures} {
    waveform::print $figures
}
