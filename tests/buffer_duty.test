# Squaring buffer duty cycle against the hand figure
package require tcltest 2
namespace import -force tcltest::*

namespace eval buffer_duty_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root tests cases buffer_duty.sp]
    variable build [file join $root build ngspice]
    variable scratch [file join $root build tests]
    variable period 62.5e-9
    variable amplitudes {0.10 0.20}

    # clk is high while s1 is low, that is while bin is above the trip point
    variable sense above
    variable runs [dict create]
}
source [file join $buffer_duty_test::root tcl corners.tcl]
source [file join $buffer_duty_test::root tcl ngspice.tcl]
source [file join $buffer_duty_test::root tcl sine_duty.tcl]

# Make rows of time, clk, bin and s1 for a sine at bin and an ideal chain
#
# s1 is a steep inverted copy of bin about the trip point, taken -delay after
# bin, and clk is s1 with -sense below or its inverse with -sense above. The
# 0.37 ns step does not lock to the period.
proc buffer_duty_test::rows {amplitude mean trip args} {
    variable period
    set options [dict merge {-delay 0 -cycles 40 -step 0.37e-9 -gain 50 -vdd 1.8 -sense below} $args]
    dict with options {}
    set omega [expr {2 * acos(-1.0) / $period}]
    set rows {}
    for {set index 0} {$index * ${-step} <= ${-cycles} * $period} {incr index} {
        set time [expr {$index * ${-step}}]
        set bin [expr {$mean + $amplitude * sin($omega * $time)}]
        set seen [expr {$mean + $amplitude * sin($omega * ($time - ${-delay}))}]
        set s1 [expr {min(${-vdd}, max(0.0, ${-vdd} / 2 - ${-gain} * ($seen - $trip)))}]
        set clk [expr {${-sense} eq "below" ? $s1 : ${-vdd} - $s1}]
        lappend rows [list $time $clk $bin $s1]
    }
    return $rows
}

# Return the error of a call, or fail when there is none
proc buffer_duty_test::refuse {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    puts "  $message"
    return $message
}

# Run the deck once per amplitude and keep its rows
proc buffer_duty_test::run {amplitude} {
    variable deck
    variable build
    variable runs
    if {[dict exists $runs $amplitude]} {
        return [dict get $runs $amplitude]
    }
    set name buffer_duty_tt_a$amplitude
    set vdd [dict get [corners::lookup tt] vdd]
    puts [format "  running buffer_duty.sp at tt, A = %.2f V at xo" $amplitude]
    set header [corners::named tt]
    lappend header ".param amplitude=$amplitude"
    set start [clock milliseconds]
    set figures [ngspice::run $deck -name $name -header $header -build $build -figures {points ready_v}]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # Check the run wrote every point and the gate opened
    set rows [waveform::read [file join $build $name buffer_duty.txt] 4]
    if {[llength $rows] != [dict get $figures points]} {
        error "run $name printed points = [dict get $figures points] but wrote [llength $rows]"
    }
    if {[dict get $figures ready_v] < $vdd / 2} {
        error "run $name ends with ready at [dict get $figures ready_v] V, so the gate never opened"
    }
    puts [format "  %s: %d points from %.4f us to %.4f us, run %.1f s" $name [llength $rows] \
        [expr {[lindex $rows 0 0] * 1e6}] [expr {[lindex $rows end 0] * 1e6}] $seconds]
    dict set runs $amplitude [list $rows $vdd]
    return [list $rows $vdd]
}

# Measure clk and work out the hand figure from bin at clk's crossings
proc buffer_duty_test::figures {rows vdd {sense ""}} {
    variable period
    if {$sense eq ""} {
        set sense $buffer_duty_test::sense
    }
    set level [expr {$vdd / 2.0}]
    set from [lindex $rows 0 0]
    set to [lindex $rows end 0]
    set measured [clockout::duty $rows 1 [list level $level from $from to $to period $period least_cycles 30]]
    set hand [sine_duty::hand $rows 2 1 $level $from $period $sense]
    return [dict create measured [dict get $measured duty_pct] cycles [dict get $measured cycles] {*}$hand]
}

# Hand figure of a sine against a trip point
test sine_duty-duty-centre {a trip point on the mean gives 50%} -body {
    format %.3f [sine_duty::duty 0.1 0.7 0.7]
} -result 50.000

foreach {name trip sense expected} {
    above-below 0.75 below 66.667 below-below 0.65 below 33.333
    above-above 0.75 above 33.333 below-above 0.65 above 66.667
} {
    test sine_duty-duty-$name "a trip point half the amplitude [lindex [split $name -] 0] the mean, clk high $sense it" -body {
        format %.3f [sine_duty::duty 0.1 0.7 $trip $sense]
    } -result $expected
}

foreach {name trip} {crest 0.7999 trough 0.6001} {
    test sine_duty-duty-inside-$name "a trip point just inside the $name is kept" -body {
        format %.3f [sine_duty::duty 0.1 0.7 $trip]
    } -result [format %.3f [expr {50 + 100 / acos(-1.0) * asin(($trip - 0.7) / 0.1)}]]
}

foreach {name trip} {crest 0.8001 trough 0.5999 on-crest 0.8} {
    test sine_duty-duty-outside-$name "a trip point past or on the $name fails" -body {
        buffer_duty_test::refuse {sine_duty::duty 0.1 0.7 $trip}
    } -result [format "the trip point %.4f V is outside the swing of 0.1000 V about 0.7000 V" $trip]
}

test sine_duty-duty-inputs {a garbled or zero amplitude fails} -body {
    list [buffer_duty_test::refuse {sine_duty::duty 0.1x 0.7 0.7}] \
        [buffer_duty_test::refuse {sine_duty::duty 0 0.7 0.7}] \
        [buffer_duty_test::refuse {sine_duty::duty 0.1 0.7 nan}] \
        [buffer_duty_test::refuse {sine_duty::duty 0.1 0.7 0.7 high}]
} -result {{amplitude must be a number, not '0.1x'} {amplitude must be above zero, not 0} {trip must be a number, not 'nan'} {sense must be below or above, not 'high'}}

# Agreement just inside and past the bound, each side
foreach {name measured} {inside-high 55.449 inside-low 53.451 past-high 55.451 past-low 53.449} {
    test sine_duty-judge-$name "a measured duty of $measured against a hand figure of 54.45" -body {
        sine_duty::judge $measured 54.45
    } -result [expr {[string match inside* $name] ? "ok" : [format "measured duty %.3f%% is %+.3f points\
        from the hand figure 54.450%% (swapped 45.550%%), more than 1" $measured [expr {$measured - 54.45}]]}]
}

test sine_duty-judge-inputs {a garbled reading or a negative bound fails} -body {
    list [buffer_duty_test::refuse {sine_duty::judge 5x.0 54.45}] \
        [buffer_duty_test::refuse {sine_duty::judge 54.0 ""}] \
        [buffer_duty_test::refuse {sine_duty::judge 54.0 54.45 -1}]
} -result {{measured must be a number, not '5x.0'} {hand must be a number, not ''} {bound must not be below zero, not -1}}

# Separation from the swap just inside and past five bounds, each side of 50%
foreach {name hand} {high-far 52.501 high-near 52.499 low-far 47.499 low-near 47.501} {
    test sine_duty-separates-$name "a hand figure of $hand against its swap" -body {
        sine_duty::separates $hand
    } -result [expr {[string match *far $name] ? "ok" : [format "the hand figure %.3f%% is 4.998 points\
        from its swap %.3f%%, less than 5 bounds of 1" $hand [expr {100 - $hand}]]}]
}

test sine_duty-separates-inputs {a garbled hand figure or a zero bound fails} -body {
    list [buffer_duty_test::refuse {sine_duty::separates fifty}] \
        [buffer_duty_test::refuse {sine_duty::separates 54.45 0}]
} -result {{hand must be a number, not 'fifty'} {bound must be above zero, not 0}}

# Swing and trip point of made rows
test sine_duty-swing {a sine of 0.1 V about 0.7 V over whole cycles} -body {
    set result [sine_duty::swing [buffer_duty_test::rows 0.1 0.7 0.71] 2 0 62.5e-9]
    list [format %.4f [dict get $result amplitude]] [format %.5f [dict get $result mean]] [dict get $result cycles]
} -result {0.1000 0.70000 39}

test sine_duty-swing-few {nine whole cycles are too few} -body {
    buffer_duty_test::refuse {sine_duty::swing [buffer_duty_test::rows 0.1 0.7 0.71 -cycles 10] 2 0 62.5e-9}
} -result {the rows hold 9 whole cycles from 0 us, and the swing needs at least 10}

# Input at the crossings of a chain without delay and 3 ns late, clk high each side
#
# A 3 ns delay is 0.3016 rad of the period. With clk high below the trip
# point it rises as bin falls, so bin is sin(phi - d) there and sin(phi + d)
# at the falls, and the two swap with clk high above.
foreach {name delay sense} {prompt 0 below delayed-below 3e-9 below delayed-above 3e-9 above} {
    test sine_duty-levels-$name "bin at clk's crossings, [expr {$delay ? "3 ns late" : "without delay"}], clk high $sense the trip point" -body {
        set rows [buffer_duty_test::rows 0.1 0.7 0.71 -delay $delay -sense $sense]
        set result [sine_duty::levels $rows 2 1 0.9 0 2.5e-6]
        set phase [expr {asin(0.1)}]
        set shift [expr {2 * acos(-1.0) * $delay / 62.5e-9 * ($sense eq "below" ? -1 : 1)}]
        set rising [expr {0.7 + 0.1 * sin($phase + $shift)}]
        set falling [expr {0.7 + 0.1 * sin($phase - $shift)}]
        puts [format "  rises %.6f V, %.6f V expected, falls %.6f V, %.6f V expected" \
            [dict get $result rising] $rising [dict get $result falling] $falling]
        list [expr {abs([dict get $result rising] - $rising) < 5e-6}] \
            [expr {abs([dict get $result falling] - $falling) < 5e-6}] \
            [dict get $result rises] [dict get $result falls]
    } -result {1 1 40 40}
}

# Ten rises and ten falls just do, and nine of either do not
#
# With clk high below 0.71 V and no delay, clk falls 1.00 ns into each period
# and rises at 30.25 ns.
foreach {name from to result} {
    enough 0 625e-9 {10 10}
    few-rises 0 587.5e-9 {the clock rises through 0.9 V 9 times and falls 10 times from 0 us to 0.5875 us, and the trip point needs at least 10 of each}
    few-falls 2e-9 624e-9 {the clock rises through 0.9 V 10 times and falls 9 times from 0.002 us to 0.624 us, and the trip point needs at least 10 of each}
} {
    test sine_duty-levels-$name "crossings of clk from [expr {$from * 1e9}] ns to [expr {$to * 1e9}] ns" -body {
        set rows [buffer_duty_test::rows 0.1 0.7 0.71 -cycles 12]
        if {[catch {sine_duty::levels $rows 2 1 0.9 $from $to} result]} {
            puts "  $result"
            set result
        } else {
            list [dict get $result rises] [dict get $result falls]
        }
    } -result $result
}

test sine_duty-levels-flat {a chain whose trip point is past the crest never switches} -body {
    buffer_duty_test::refuse {sine_duty::levels [buffer_duty_test::rows 0.1 0.7 0.9] 2 1 0.9 0 2.5e-6}
} -result {the clock rises through 0.9 V 0 times and falls 0 times from 0 us to 2.5 us, and the trip point needs at least 10 of each}

# Trip point and delay from levels worked out by hand
#
# s = 0.3 and a 5 ns delay (0.5027 rad) give sin(phi + d) = 0.7225 and
# sin(phi - d) = -0.1967, with the rising and falling levels swapped by the
# sense. The chain whose trip phase and delay pass a quarter period has
# s = 0.8 and d = 8.5 ns (0.8545 rad, cos d = 0.6566), so the solution
# returns the other root, s = cos d and cos d = s.
foreach {name trip delay sense} {
    above-above 0.73 5e-9 above above-below 0.73 5e-9 below
    below-above 0.67 5e-9 above below-below 0.67 5e-9 below
    centre-above 0.7 5e-9 above
    late-above 0.78 8.5e-9 above late-below 0.62 8.5e-9 below
} {
    test sine_duty-trip-$name "levels of a trip point at $trip V, [expr {$delay * 1e9}] ns late, clk high $sense it" -body {
        set phase [expr {asin(($trip - 0.7) / 0.1)}]
        set shift [expr {2 * acos(-1.0) * $delay / 62.5e-9}]
        set leading [expr {0.7 + 0.1 * sin($phase + $shift)}]
        set trailing [expr {0.7 + 0.1 * sin($phase - $shift)}]
        if {$sense eq "above"} {
            set result [sine_duty::trip 0.1 0.7 $leading $trailing 62.5e-9 $sense]
        } else {
            set result [sine_duty::trip 0.1 0.7 $trailing $leading 62.5e-9 $sense]
        }
        puts [format "  trip %.6f V, delay %.4f ns" [dict get $result trip] [dict get $result delay_ns]]
        list [format %.6f [dict get $result trip]] [format %.4f [dict get $result delay_ns]]
    } -result [if {[string match late-* $name]} {
        set cosine [expr {cos(2 * acos(-1.0) * $delay / 62.5e-9)}]
        set swapped [expr {acos(abs($trip - 0.7) / 0.1)}]
        list [format %.6f [expr {0.7 + ($trip > 0.7 ? 0.1 : -0.1) * $cosine}]] \
            [format %.4f [expr {$swapped / (2 * acos(-1.0)) * 62.5}]]
    } else {
        list [format %.6f $trip] [format %.4f [expr {$delay * 1e9}]]
    }]
}

# Levels just inside and past the crest and the trough, at each kind of crossing
foreach {name rising falling} {
    rising-inside 0.7999 0.75 rising-past 0.8001 0.75 falling-inside 0.75 0.7999 falling-past 0.75 0.8001
    trough-inside 0.6001 0.65 trough-past 0.5999 0.65
} {
    test sine_duty-trip-$name "levels of $rising V at the rises and $falling V at the falls" -body {
        if {[catch {sine_duty::trip 0.1 0.7 $rising $falling 62.5e-9 above} result]} {
            puts "  $result"
            set result
        } else {
            string is double -strict [dict get $result trip]
        }
    } -result [expr {[string match *inside $name] ? 1 : [format "the input at the clock's rises (%.4f V)\
        and falls (%.4f V) fits no trip point inside the swing of 0.1000 V about 0.7000 V" $rising $falling]}]
}

# Levels exactly on the crest, in figures that binary holds exactly
test sine_duty-trip-crest {a trip point on the crest has no duty cycle} -body {
    buffer_duty_test::refuse {
        set result [sine_duty::trip 0.25 0.75 1.0 1.0 62.5e-9 above]
        sine_duty::duty 0.25 0.75 [dict get $result trip] above
    }
} -result {the trip point 1.0000 V is outside the swing of 0.2500 V about 0.7500 V}

test sine_duty-trip-inputs {a garbled level, a zero amplitude or period or an unknown sense fails} -body {
    list [buffer_duty_test::refuse {sine_duty::trip 0.1 0.7 0.7,5 0.7 62.5e-9}] \
        [buffer_duty_test::refuse {sine_duty::trip 0.1 0.7 0.75 "" 62.5e-9}] \
        [buffer_duty_test::refuse {sine_duty::trip 0 0.7 0.75 0.7 62.5e-9}] \
        [buffer_duty_test::refuse {sine_duty::trip 0.1 0.7 0.75 0.7 0}] \
        [buffer_duty_test::refuse {sine_duty::trip 0.1 0.7 0.75 0.7 62.5e-9 high}]
} -result {{rising must be a number, not '0.7,5'} {falling must be a number, not ''} {amplitude must be above zero, not 0} {period must be above zero, not 0} {sense must be below or above, not 'high'}}

foreach sense {below above} {
    test sine_duty-hand-made-$sense "the hand figure of made rows matches the duty of a clock high $sense the trip point" -body {
        set result [buffer_duty_test::figures [buffer_duty_test::rows 0.1 0.7 0.71 -sense $sense] 1.8 $sense]
        puts [format "  measured %.4f%%, hand %.4f%%" [dict get $result measured] [dict get $result duty_pct]]
        list [format %.2f [dict get $result measured]] [format %.2f [dict get $result duty_pct]]
    } -result [lrepeat 2 [format %.2f [expr {50 + ($sense eq "below" ? 1 : -1) * 100 / acos(-1.0) * asin(0.1)}]]]
}

# Delayed chains against their exact duty
foreach delay {0 3e-9 8e-9} {
    foreach trip {0.73 0.67} {
        foreach sense {below above} {
            set exact [expr {50 + ($sense eq "below" ? 1 : -1) * 100 / acos(-1.0) * asin(($trip - 0.7) / 0.1)}]
            test sine_duty-hand-delayed-[expr {$delay * 1e9}]ns-$trip-$sense "a chain [expr {$delay * 1e9}] ns late,\
                clk high $sense $trip V, within 0.05 points of [format %.3f $exact]%" -body {
                set rows [buffer_duty_test::rows 0.1 0.7 $trip -delay $delay -sense $sense]
                set result [buffer_duty_test::figures $rows 1.8 $sense]
                puts [format "  measured %.4f%%, hand %.4f%%, exact %.4f%%, delay %.4f ns" \
                    [dict get $result measured] [dict get $result duty_pct] $exact [dict get $result delay_ns]]
                list [expr {abs([dict get $result duty_pct] - $exact) < 0.05}] \
                    [expr {abs([dict get $result measured] - $exact) < 0.05}] \
                    [expr {abs([dict get $result delay_ns] - $delay * 1e9) < 0.05}]
            } -result {1 1 1}
        }
    }
}

# Damaged and missing waveforms
test sine_duty-file-missing {a missing waveform fails} -body {
    buffer_duty_test::refuse {
        buffer_duty_test::figures [waveform::read [file join $buffer_duty_test::scratch buffer_duty_no_such_file.txt] 4] 1.8
    }
} -match glob -result {no waveform file *buffer_duty_no_such_file.txt}

test sine_duty-file-garbled {a garbled waveform fails before any figure} -setup {
    file mkdir $buffer_duty_test::scratch
    set path [makeFile "0 0 0.7 0.9\n1e-9 0 0.71 0.9\n2e-9 0 0.7l 0.9\n" buffer_duty_garbled.txt \
        $buffer_duty_test::scratch]
} -body {
    buffer_duty_test::refuse {buffer_duty_test::figures [waveform::read $path 4] 1.8}
} -cleanup {
    removeFile buffer_duty_garbled.txt $buffer_duty_test::scratch
} -match glob -result {*buffer_duty_garbled.txt:3: '0.7l' is not a number in '2e-9 0 0.7l 0.9'}

test sine_duty-rows-short {rows without a clock column fail} -body {
    buffer_duty_test::refuse {sine_duty::hand {{0 0.7} {1e-9 0.71}} 1 2 0.9 0 62.5e-9}
} -result {clock column must be a whole number from 1 to 1, not '2'}

# Simulated buffer at tt against the hand figure
foreach drive $buffer_duty_test::amplitudes {
    test buffer_duty-tt-$drive "clk duty within 1 point of the hand figure at A = $drive V" -body {
        set result [buffer_duty_test::figures {*}[buffer_duty_test::run $drive]]
        dict with result {
            puts [format "  A = %s V at xo: bin %.4f V about %.4f V, %.4f V at %d rises of clk and %.4f V\
                at %d falls, trip point %.4f V" $drive $amplitude $mean $rising $rises $falling $falls $trip]
            puts [format "  A = %s V at xo: measured %.3f%% over %d cycles, hand %.3f%%, swapped %.3f%%,\
                delay %.3f ns" $drive $measured $cycles $duty_pct [expr {100 - $duty_pct}] $delay_ns]
        }
        set verdict [sine_duty::judge [dict get $result measured] [dict get $result duty_pct]]
        puts "  A = $drive V: $verdict"
        set verdict
    } -result ok
}

test buffer_duty-tt-separates "the hand figure at A = [lindex $buffer_duty_test::amplitudes 0] V is five bounds from its swap" -body {
    set result [buffer_duty_test::figures {*}[buffer_duty_test::run [lindex $buffer_duty_test::amplitudes 0]]]
    set verdict [sine_duty::separates [dict get $result duty_pct]]
    puts "  separation: $verdict"
    set verdict
} -result ok

cleanupTests
