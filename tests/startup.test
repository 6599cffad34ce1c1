# Start-up measurement tests
package require tcltest 2
namespace import -force tcltest::*

namespace eval startup_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1.0)}]
    variable final 0.4
    variable written {}

    # Exponential build-up with a 10 us time constant, tripped at 85% of the final swing
    variable tau 10e-6
    variable trip [expr {1e-6 + 10e-6 * log(1 / 0.15)}]
}
source [file join $startup_test::root tcl startup.tcl]

# Write a start-up run sampled 16 times a period
#
# envelope is a lambda of the time after en, and halves scales the positive and
# negative half waves. shift moves xi's mean over the two periods after the trip. The supply draws 420 uA until the trip and 160 uA after,
# with a ripple at twice the oscillation frequency.
proc startup_test::write {name stop envelope args} {
    variable pi
    variable final
    variable written
    set options [dict merge {-period 62.5e-9 -trip "" -halves {1 1} -shift 0.0} $args]
    set period [dict get $options -period]
    set trip [dict get $options -trip]
    set shift [dict get $options -shift]
    lassign [dict get $options -halves] positive negative
    set rows {}
    for {set step 0} {$step * $period / 16 <= $stop} {incr step} {
        set time [expr {$step * $period / 16}]
        set swing [expr {$time < 1e-6 ? 0.0 : [apply $envelope [expr {$time - 1e-6}]]}]
        set sine [expr {sin(2 * $pi * $step / 16.0)}]
        set xi [expr {0.9 - 0.25 * $swing / $final + $swing * $sine * ($sine > 0 ? $positive : $negative)}]
        if {$trip ne "" && $time >= $trip} {
            set xi [expr {$xi + $shift * min(1.0, ($time - $trip) / (2 * $period))}]
        }
        set tripped [expr {$trip ne "" && $time >= $trip ? 1.8 : 0.0}]
        set supply [expr {($tripped > 0 ? 160e-6 : 420e-6) + 30e-6 * sin(4 * $pi * $step / 16.0)}]
        lappend rows [list $time $xi $tripped $supply]
    }
    set path [file join [temporaryDirectory] $name]
    lappend written $path
    return [waveform::write $path $rows]
}

# Read and measure a file, then show the figures
#
# The window is 100 us unless given, which the older cases were written for.
proc startup_test::measure {path args} {
    set figures [startup::measure [waveform::read $path 4] [dict merge {trip_level 0.9 window 100e-6} $args]]
    puts "  [file tail $path]: [join [lmap {name value} $figures {format "%s %.6g" $name $value}] {, }]"
    return $figures
}

# Measure and return the error, or fail when there is none
proc startup_test::refuse {path args} {
    if {![catch {startup::measure [waveform::read $path 4] [dict merge {trip_level 0.9 window 100e-6} $args]} message]} {
        return "no error"
    }
    puts "  [file tail $path]: $message"
    return $message
}

proc startup_test::near {figures name expected tolerance} {
    set actual [dict get $figures $name]
    if {abs($actual - $expected) <= $tolerance} {
        return ""
    }
    return [format "%s is %.6g, expected %.6g within %.3g" $name $actual $expected $tolerance]
}

# Build up exponentially towards 0.4 V
set startup_test::rising {{time} {
    expr {$startup_test::final * (1 - exp(-$time / $startup_test::tau))}
}}

# Hold at a share of 0.4 V from 10 us to 14 us around the trip, then rise to 0.4 V at 20 us
proc startup_test::plateau {share time} {
    variable final
    if {$time < 9e-6} {
        return [expr {$share * $final * $time / 9e-6}]
    }
    if {$time < 13e-6} {
        return [expr {$share * $final}]
    }
    if {$time < 19e-6} {
        return [expr {$final * ($share + (1 - $share) * ($time - 13e-6) / 6e-6)}]
    }
    return $final
}

# Settled build-up
test startup-settled "an exponential build-up gives the hand figures" -body {
    set path [startup_test::write startup_settled.txt 200e-6 $startup_test::rising -trip $startup_test::trip]
    set figures [startup_test::measure $path]
    set misses {}
    foreach {name expected tolerance} [list \
            t_start_us [expr {$startup_test::tau * log(10) * 1e6}] 0.2 \
            amp_mv 400.0 2.0 \
            amp_trip_pct 85.0 0.5 \
            t_trip_us [expr {($startup_test::trip - 1e-6) * 1e6}] 0.01 \
            i_boost_ua 420.0 1.0] {
        lappend misses {*}[startup_test::near $figures $name $expected $tolerance]
    }
    list [dict keys $figures] [dict get $figures tripped] [expr {[dict get $figures settle_pct] < 0.5}] $misses
} -result {{t_start_us amp_mv amp_trip_pct overshoot_pct t_trip_us i_boost_ua tripped settle_pct} 1 1 {}}

# Unequal half waves
foreach {name halves} {positive {1.5 0.5} negative {0.5 1.5}} {
    test startup-halves-$name "a larger $name half wave gives the same envelope" -body {
        set path [startup_test::write startup_$name.txt 200e-6 $startup_test::rising \
            -trip $startup_test::trip -halves $halves]
        set figures [startup_test::measure $path]
        list {*}[startup_test::near $figures amp_mv 400.0 2.0] \
            {*}[startup_test::near $figures t_start_us [expr {$startup_test::tau * log(10) * 1e6}] 0.2] \
            {*}[startup_test::near $figures amp_trip_pct 85.0 0.5]
    } -result {}
}

# Slow settling on a 1 MHz time base
set startup_test::slow {{time} {
    expr {$startup_test::final * (1 - 0.19 * exp(-($time + 1e-6 - 1.2e-3) / 0.88e-3))}
}}

test startup-slow "an envelope at 81% at 1.2 ms with a 0.88 ms time constant has not settled" -body {
    set path [startup_test::write startup_slow.txt 1.2e-3 $startup_test::slow -period 1e-6 -trip 0.6e-3]
    set message [startup_test::refuse $path period 1e-6]
    list [regexp {has not settled: it moved ([0-9.]+)%} $message -> moved] \
        [expr {$moved > 2.5 && $moved < 3.1}] [string match "*stopped at 1200 us, before the 2500 us limit" $message]
} -result {1 1 1}

test startup-slow-limit "the same envelope still creeping at 2.5 ms reports the limit" -body {
    set path [startup_test::write startup_slow_limit.txt 2.5e-3 $startup_test::slow -period 1e-6 -trip 0.6e-3]
    set message [startup_test::refuse $path period 1e-6]
    list [regexp {has not settled: it moved ([0-9.]+)%} $message -> moved] \
        [expr {$moved > 0.5 && $moved < 0.6}] [string match "*the run reached the 2500 us limit" $message]
} -result {1 1 1}

# A late trip that settles after 1.51 ms: the run must go on and give the true start-up
set startup_test::late {{time} {
    set tau 123e-6
    set offset [expr {1150e-6 - $tau * log(10)}]
    expr {$time < $offset ? 0.0 : $startup_test::final * (1 - exp(-($time - $offset) / $tau))}
}}

test startup-late-trip "a trip at 85% at 1.10 ms that settles by 1.7 ms gives 1150 us, never 1510" -body {
    set trip [expr {1e-6 + 1150e-6 - 123e-6 * log(10) + 123e-6 * log(1 / 0.15)}]
    set path [startup_test::write startup_late.txt 1.7e-3 $startup_test::late -period 1e-6 -trip $trip]
    set figures [startup_test::measure $path period 1e-6]
    list {*}[startup_test::near $figures t_start_us 1150.0 2.0] \
        {*}[startup_test::near $figures amp_trip_pct 85.0 1.0] [dict get $figures tripped]
} -result {1}

# A slow residual on a 1 MHz time base, 0.2% below the end value at 800 us after en
set startup_test::residual_tau 200e-6
set startup_test::residual {{time} {
    expr {$startup_test::final * (1 - exp(-$time / $startup_test::tau))
        * (1 - 0.002 * exp((800e-6 - $time) / $startup_test::residual_tau))}
}}

# Trip where the envelope first reaches 85% of its value at the end
proc startup_test::residual_trip {} {
    set end [apply $startup_test::residual 800e-6]
    for {set step 0} {[apply $startup_test::residual [expr {$step * 1e-8}]] < 0.85 * $end} {incr step} {}
    return [expr {1e-6 + $step * 1e-8}]
}

test startup-residual-old-window "a residual of 200 us time constant passes the old 150 us window" -body {
    set path [startup_test::write startup_residual.txt 801e-6 $startup_test::residual -period 1e-6 \
        -trip [startup_test::residual_trip]]
    set figures [startup_test::measure $path period 1e-6 window 150e-6]
    list [expr {[dict get $figures settle_pct] < 0.5}] [expr {abs([dict get $figures amp_trip_pct] - 85) < 2}] \
        [expr {[dict get $figures overshoot_pct] < 1}]
} -result {1 1 1}

test startup-residual-window "the same residual fails a window of three times its time constant" -body {
    set path [startup_test::write startup_residual_long.txt 801e-6 $startup_test::residual -period 1e-6 \
        -trip [startup_test::residual_trip]]
    set message [startup_test::refuse $path period 1e-6 window [expr {3 * $startup_test::residual_tau}]]
    list [regexp {has not settled: it moved ([0-9.]+)% .* over the last 600 us} $message -> moved] \
        [expr {$moved > 2 && $moved < 6}]
} -result {1 1}

# Trip at 85% at 11 us after en, then a flat peak of 1 us that starts at a given time and falls back over 4 us
proc startup_test::overshoot {over start time} {
    variable final
    if {$time < 9e-6} {
        return [expr {0.85 * $final * $time / 9e-6}]
    }
    if {$time < 11.5e-6} {
        return [expr {0.85 * $final}]
    }
    if {$time < $start} {
        return [expr {$final * (0.85 + (0.15 + $over) * ($time - 11.5e-6) / ($start - 11.5e-6))}]
    }
    if {$time < $start + 1e-6} {
        return [expr {$final * (1 + $over)}]
    }
    if {$time < $start + 5e-6} {
        return [expr {$final * (1 + $over * (1 - ($time - $start - 1e-6) / 4e-6))}]
    }
    return $final
}

# Overshoot just inside and just past 10%, with the peak early and late after the trip
foreach {name start} {early 12.5e-6 late 80e-6} {
    set after [format %g [expr {($start - 11e-6) * 1e6}]]
    test startup-overshoot-$name-inside "an overshoot of 9.9% $after us after the trip passes" -body {
        set path [startup_test::write startup_overshoot_${name}_inside.txt 200e-6 \
            [list time "startup_test::overshoot 0.099 $start \$time"] -trip 12e-6]
        set figures [startup_test::measure $path]
        list {*}[startup_test::near $figures overshoot_pct 9.9 0.001] \
            {*}[startup_test::near $figures amp_trip_pct 85.0 0.001] \
            {*}[startup_test::near $figures amp_mv 400.0 0.001]
    } -result {}

    test startup-overshoot-$name-outside "an overshoot of 10.1% $after us after the trip is an error" -body {
        set path [startup_test::write startup_overshoot_${name}_outside.txt 200e-6 \
            [list time "startup_test::overshoot 0.101 $start \$time"] -trip 12e-6]
        startup_test::refuse $path
    } -result "the envelope overshot the settled amplitude by 10.1% in the cycle that starts $after us\
        after the trip, above the 10% limit"
}

test startup-overshoot-limit "the overshoot limit is an option" -body {
    set path [startup_test::write startup_overshoot_limit.txt 200e-6 \
        [list time "startup_test::overshoot 0.101 12.5e-6 \$time"] -trip 12e-6]
    set figures [startup_test::measure $path overshoot_limit 10.2]
    list {*}[startup_test::near $figures overshoot_pct 10.1 0.001] \
        [startup_test::refuse $path overshoot_limit 10.0]
} -match glob -result {{the envelope overshot the settled amplitude by 10.1% *}}

test startup-overshoot-last-cycle "a trip in the last whole cycle leaves no overshoot and is an error" -body {
    set path [startup_test::write startup_trip_last.txt 200e-6 $startup_test::rising -trip 199.95e-6]
    startup_test::refuse $path band {80 101}
} -match glob -result "the trip at 199.95* us falls in the last whole cycle, so the overshoot is not known"

# Runs without a trip
test startup-untripped "a run that never trips and ends at 1.51 ms gives 1510" -body {
    set path [startup_test::write startup_untripped.txt 1.51e-3 $startup_test::rising -period 1e-6]
    set figures [startup_test::measure $path period 1e-6]
    list [dict keys $figures] [expr {[dict get $figures t_start_us] == 1510}] [dict get $figures tripped]
} -result {{t_start_us tripped} 1 0}

test startup-untripped-short "a run that never trips and ends at 1.2 ms is an error" -body {
    set path [startup_test::write startup_untripped_short.txt 1.2e-3 $startup_test::rising -period 1e-6]
    startup_test::refuse $path period 1e-6
} -match glob -result "tripped never rose above 0.9 V, and the run ended at 1200 us, short of the 1510 us*"

# Trip band
foreach {name share} {low 0.798 high 0.902} {
    set percent [format %g [expr {100 * $share}]]
    test startup-band-$name "a trip at $percent% is outside the band" -body {
        set path [startup_test::write startup_band_$name.txt 130e-6 [list time "startup_test::plateau $share \$time"] -trip 12e-6]
        startup_test::refuse $path
    } -match glob -result "the trip came at $percent% of the settled amplitude, outside 80% to 90%"
}
foreach {name share} {inside_low 0.802 inside_high 0.898} {
    test startup-band-$name "a trip at [format %g [expr {100 * $share}]]% passes" -body {
        set path [startup_test::write startup_band_$name.txt 130e-6 [list time "startup_test::plateau $share \$time"] -trip 12e-6]
        set figures [startup_test::measure $path]
        list {*}[startup_test::near $figures amp_trip_pct [expr {100 * $share}] 0.01] \
            {*}[startup_test::near $figures amp_mv 400.0 0.01] \
            {*}[startup_test::near $figures t_trip_us 11.0 0.01]
    } -result {}
}

# A bias step at the trip swells the cycle it falls in, in either sense
foreach {name shift} {fall -0.06 rise 0.06} {
    test startup-trip-step-$name "a mean step of [format %g [expr {1e3 * $shift}]] mV at a trip at 85% still reads 85%" -body {
        set path [startup_test::write startup_trip_step_$name.txt 130e-6 [list time "startup_test::plateau 0.85 \$time"] \
            -trip 12.03e-6 -shift $shift]
        set figures [startup_test::measure $path]
        startup_test::near $figures amp_trip_pct 85.0 0.01
    } -result {}
}

test startup-trip-first-cycle "a trip within the first cycle after en is an error" -body {
    set path [startup_test::write startup_trip_first.txt 130e-6 [list time "startup_test::plateau 0.85 \$time"] -trip 1.03e-6]
    startup_test::refuse $path
} -match glob -result "the trip at 1.03* us falls in the first cycle after en"

# Runs that give no figure
test startup-cut-short "a run that trips and stops 50 us after en is an error" -body {
    set path [startup_test::write startup_cut.txt 51e-6 $startup_test::rising -trip $startup_test::trip]
    startup_test::refuse $path
} -match glob -result "the run holds * whole cycles after en, and settling is judged over 1632"

test startup-sparse "a run sampled 3 times a period is an error" -body {
    set rows {}
    for {set step 0} {$step <= 10000} {incr step} {
        set time [expr {$step * 20e-9}]
        lappend rows [list $time [expr {0.9 + 0.4 * sin(2e8 * $time)}] [expr {$time > 100e-6 ? 1.8 : 0}] 1e-4]
    }
    set path [waveform::write [file join [temporaryDirectory] startup_sparse.txt] $rows]
    lappend startup_test::written $path
    startup_test::refuse $path
} -match glob -result "the cycle at 1 us holds * samples, and the envelope needs at least 8 in every period"

# Damaged files
test startup-missing "a missing file is an error" -body {
    startup_test::refuse [file join [temporaryDirectory] startup_no_such_file.txt]
} -match glob -result "no waveform file *startup_no_such_file.txt"

test startup-empty "an empty file is an error" -body {
    startup_test::refuse [makeFile "" startup_empty.txt]
} -match glob -result "no samples in *startup_empty.txt"

test startup-garbled "a garbled field is an error" -body {
    startup_test::refuse [makeFile "0 0.9 0 1e-4\n1e-9 0.91 0 1e-4\n2e-9 0.9x 0 1e-4" startup_garbled.txt]
} -match glob -result "*startup_garbled.txt:3: '0.9x' is not a number in '2e-9 0.9x 0 1e-4'"

test startup-short-line "a line with a missing column is an error" -body {
    startup_test::refuse [makeFile "0 0.9 0 1e-4\n1e-9 0.91 1e-4\n2e-9 0.9 0 1e-4" startup_short_line.txt]
} -match glob -result "*startup_short_line.txt:2: expected 4 columns, found 3 in '1e-9 0.91 1e-4'"

test startup-long-line "a line with an extra column is an error" -body {
    startup_test::refuse [makeFile "0 0.9 0 1e-4\n1e-9 0.91 0 1e-4 5" startup_long_line.txt]
} -match glob -result "*startup_long_line.txt:2: expected 4 columns, found 5 *"

test startup-nan "nan in a column is an error" -body {
    startup_test::refuse [makeFile "0 0.9 0 1e-4\n1e-9 nan 0 1e-4" startup_nan.txt]
} -match glob -result "*startup_nan.txt:2: 'nan' is not a number *"

test startup-inf "inf and an overflowing exponent are errors" -body {
    list [startup_test::refuse [makeFile "0 0.9 0 1e-4\n1e-9 0.9 0 -inf" startup_inf.txt]] \
        [startup_test::refuse [makeFile "0 0.9 0 1e-4\n1e-9 0.9 0 1e999" startup_overflow.txt]]
} -match glob -result "{*startup_inf.txt:2: '-inf' is not a number *} {*startup_overflow.txt:2: '1e999' is out of range *}"

test startup-backward "a time before the previous one is an error" -body {
    startup_test::refuse [makeFile "0 0.9 0 1e-4\n2e-9 0.91 0 1e-4\n1e-9 0.9 0 1e-4" startup_backward.txt]
} -match glob -result "*startup_backward.txt:3: time 1e-9 is before the previous 2e-9"

# Options and printing
test startup-options "a missing trip level and an unknown option are errors" -body {
    set rows {{0 0.9 0 1e-4} {1e-9 0.9 0 1e-4}}
    list [catch {startup::measure $rows {}} missing] $missing \
        [catch {startup::measure $rows {trip_level 0.9 windw 1e-4}} unknown] [string range $unknown 0 22]
} -result {1 {option trip_level must be given} 1 {unknown option windw, e}}

test startup-window-option "a missing, garbled or zero window is an error" -body {
    set rows {{0 0.9 0 1e-4} {1e-9 0.9 0 1e-4}}
    lmap options {{trip_level 0.9} {trip_level 0.9 window 150us} {trip_level 0.9 window 0} {trip_level 0.9 window 1e-4 overshoot_limit ten}} {
        catch {startup::measure $rows $options} message
        set message
    }
} -result {{option window must be given} {option window must be a number, not '150us'} {option window must be above zero, not 0} {option overshoot_limit must be a number, not 'ten'}}

# Deck lines
test startup-deck-lines "the settle constants reach the deck as parameters and vectors" -body {
    startup::deck_lines {en_time 1e-6 period 62.5e-9 average 2e-6 window 64.5e-6}
} -result {{.param en_time=1e-06} {.csparam en_time={en_time}} {.csparam period=6.25e-08} {.csparam window=6.45e-05} {.csparam window_cycles=1032} {.csparam average_cycles=32}}

test startup-deck-lines-refused "deck lines need a window that is a positive number" -body {
    lmap options {{period 62.5e-9} {window abc} {window -1e-4} {window 1e-4 step 1e-9}} {
        catch {startup::deck_lines $options} message
        set message
    }
} -match glob -result {{option window must be given} {option window must be a number, not 'abc'} {option window must be above zero, not -1e-4} {unknown option step, *}}

test startup-print "figures print as name = value lines" -body {
    startup::print {t_start_us 1510.0 tripped 0}
} -output "t_start_us = 1510\ntripped = 0\n"

foreach path $startup_test::written {
    file delete $path
}
cleanupTests
