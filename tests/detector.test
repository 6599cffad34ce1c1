# Amplitude detector against the mean at xi
package require tcltest 2
namespace import -force tcltest::*

namespace eval detector_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root tests cases detector_bias.sp]
    variable high 0.69
    variable low 0.50
    variable runs [dict create]
}
source [file join $detector_test::root tcl corners.tcl]
source [file join $detector_test::root tcl ngspice.tcl]
source [file join $detector_test::root tcl detector.tcl]

# Run the deck once per name and keep its readings
proc detector_test::reading {name amplitude low_first {mean_high ""} {mean_low ""}} {
    variable deck
    variable runs
    if {[dict exists $runs $name]} {
        return [dict get $runs $name]
    }
    if {$mean_high eq ""} { set mean_high $detector_test::high }
    if {$mean_low eq ""} { set mean_low $detector_test::low }
    set high $mean_high
    set low $mean_low
    set means [expr {$low_first ? [list $low $high] : [list $high $low]}]

    puts [format "  running detector_bias.sp at tt, A = %.2f V, mean %.2f V then %.2f V" \
        $amplitude {*}$means]
    set header [corners::named tt]
    lappend header ".param mean_high=$high mean_low=$low low_first=$low_first amplitude=$amplitude"
    set start [clock milliseconds]
    set figures [ngspice::run $deck -name $name -header $header \
        -figures {first_mv second_mv first_mean_v second_mean_v}]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # Check the run put the means asked for on xi
    foreach half {first second} mean $means {
        set used [dict get $figures ${half}_mean_v]
        if {abs($used - $mean) > 1e-3} {
            error "run $name had a mean of $used V at xi in its $half half, not $mean V"
        }
    }

    puts [format "  %s: %.3f mV at %.2f V, then %.3f mV at %.2f V, run %.1f s" $name \
        [dict get $figures first_mv] [lindex $means 0] \
        [dict get $figures second_mv] [lindex $means 1] $seconds]
    dict set runs $name $figures
    return $figures
}

# Judge with equal, near and far readings
test detector-judge-equal "equal readings agree" -body {
    detector::judge 44.0 44.0
} -result ok
test detector-judge-inside "readings 4.99 mV apart agree" -body {
    detector::judge 44.0 48.99
} -result ok
test detector-judge-past "readings 5.01 mV apart differ" -body {
    detector::judge 44.0 49.01
} -match glob -result {readings differ by +5.01 mV*}
test detector-judge-falling "readings 5.01 mV apart differ, second lower" -body {
    detector::judge 49.01 44.0
} -match glob -result {readings differ by -5.01 mV*}
test detector-judge-tolerance "a wider tolerance passes the same readings" -body {
    detector::judge 44.0 49.01 6
} -result ok
test detector-judge-garbled "a garbled reading is an error" -body {
    detector::judge 44.0 4x.1
} -returnCodes error -result {second must be a number in mV, not '4x.1'}
test detector-judge-empty "an empty reading is an error" -body {
    detector::judge "" 44.0
} -returnCodes error -match glob -result {first must be a number*}
test detector-judge-nan "a reading of nan is an error" -body {
    detector::judge 44.0 nan
} -returnCodes error -match glob -result {second must be a number*}
test detector-judge-negative "a negative tolerance is an error" -body {
    detector::judge 44.0 44.0 -1
} -returnCodes error -match glob -result {tolerance_mv must not be below zero*}

# Separation with rising, flat and falling readings
test detector-separates-rising "a 20.01 mV rise separates" -body {
    detector::separates 30.0 50.01
} -result ok
test detector-separates-short "a 19.99 mV rise does not" -body {
    detector::separates 30.0 49.99
} -match glob -result {reading rises by +19.99 mV*}
test detector-separates-falling "a reading that falls with the amplitude does not" -body {
    detector::separates 50.01 30.0
} -match glob -result {reading rises by -20.01 mV*}
test detector-separates-garbled "a garbled reading is an error" -body {
    detector::separates 30.0 fifty
} -returnCodes error -result {high must be a number in mV, not 'fifty'}

# Step the mean each way at A = 0.20 V
foreach {order low_first} {high_low 0 low_high 1} {
    test detector-bias-$order "reading holds across a $order step of the mean" -body {
        set figures [detector_test::reading detector_bias_tt_$order 0.20 $low_first]
        set verdict [detector::judge [dict get $figures first_mv] [dict get $figures second_mv]]
        puts "  $order: $verdict"
        set verdict
    } -result ok
}

# Compare the two orders
test detector-bias-orders "every reading of both orders within 5 mV" -body {
    set readings {}
    foreach {order low_first} {high_low 0 low_high 1} {
        set figures [detector_test::reading detector_bias_tt_$order 0.20 $low_first]
        lappend readings [dict get $figures first_mv] [dict get $figures second_mv]
    }
    set readings [lsort -real $readings]
    set verdict [detector::judge [lindex $readings 0] [lindex $readings end]]
    puts [format "  both orders: %s mV, %s" [join [lmap value $readings {format %.3f $value}] {, }] $verdict]
    set verdict
} -result ok

# Follow the amplitude at a fixed mean
test detector-amplitude "reading rises at least 20 mV from A = 0.16 V to 0.24 V" -body {
    set mean $detector_test::high
    set readings {}
    foreach amplitude {0.16 0.24} {
        set figures [detector_test::reading detector_bias_tt_a$amplitude $amplitude 0 $mean $mean]
        lappend readings [dict get $figures second_mv]
    }
    set verdict [detector::separates {*}$readings]
    puts [format "  amplitude: %.2f mV at 0.16 V, %.2f mV at 0.24 V, %s" {*}$readings $verdict]
    set verdict
} -result ok

cleanupTests
