# Crystal swing envelope tests
package require tcltest 2
namespace import -force tcltest::*

namespace eval envelope_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable period 62.5e-9
    variable start 0.5e-6

    # Envelope 0.01 exp(t / 2 us), so twice the envelope reaches 0.9 V at 2 us ln(45)
    variable expected [expr {2e-6 * log(45.0)}]
}
source [file join $envelope_test::root tcl envelope.tcl]

# Write a 16 MHz waveform with 1 ns steps; shape gives the value at t and a sine phase
proc envelope_test::write {name stop shape} {
    variable period
    set pi [expr {acos(-1.0)}]
    set lines {}
    for {set step 0} {$step * 1e-9 <= $stop} {incr step} {
        set time [expr {$step * 1e-9}]
        set sine [expr {sin(2 * $pi * $time / $period)}]
        lappend lines [format "%.10e %.10e" $time [apply $shape $time $sine]]
    }
    return [makeFile [join $lines "\n"] $name]
}

# Report a result and return its time, or the word for a miss
proc envelope_test::show {name result} {
    if {[dict get $result reached]} {
        set time [dict get $result time]
        puts [format "  %s: 0.9 V at %.4f us, expected %.4f us" $name [expr {$time * 1e6}] \
            [expr {$envelope_test::expected * 1e6}]]
        return $time
    }
    puts [format "  %s: not reached, largest swing %.3f V" $name [dict get $result largest]]
    return "not reached"
}

proc envelope_test::near {time} {
    variable expected
    variable period
    expr {abs($time - $expected) <= $period}
}

# Check growing sines with equal and unequal halves, an offset and a fast ripple
set envelope_test::cases {
    equal    {{time sine} {expr {0.01 * exp($time / 2e-6) * $sine}}}
    positive {{time sine} {expr {0.01 * exp($time / 2e-6) * $sine * ($sine > 0 ? 1.5 : 0.5)}}}
    negative {{time sine} {expr {0.01 * exp($time / 2e-6) * $sine * ($sine > 0 ? 0.5 : 1.5)}}}
    offset   {{time sine} {expr {0.3 + 0.01 * exp($time / 2e-6) * $sine}}}
    ripple   {{time sine} {expr {0.01 * exp($time / 2e-6) * $sine + 0.005 * sin(2 * acos(-1.0) * 160e6 * $time)}}}
}
foreach {name shape} $envelope_test::cases {
    test envelope-growing-$name "growing sine, $name halves, crosses within one cycle" -body {
        set path [envelope_test::write growing_$name.txt 10e-6 $shape]
        set result [envelope::reach $path $envelope_test::start]
        envelope_test::near [envelope_test::show $name $result]
    } -result 1
}

test envelope-never "a swing held at 0.8 V is not reached, and a spike before start is ignored" -body {
    set path [envelope_test::write never.txt 4e-6 {{time sine} {
        expr {$time < 0.2e-6 ? 2.0 * $sine : 0.4 * $sine}
    }}]
    set result [envelope::reach $path $envelope_test::start]
    envelope_test::show never $result
    list [dict get $result reached] [dict exists $result time] \
        [expr {abs([dict get $result largest] - 0.8) < 0.01}]
} -result {0 0 1}

# Bias steps of xi - xo at enable, before the real growth
#
# The step is a ramp of size volts over rise seconds from start, which then
# decays with the 18 us of R_F and the load at xi.
proc envelope_test::stepped {size rise} {
    variable start
    return [list {time sine} [format {
        set since [expr {$time - %g}]
        set bias [expr {$since < 0 ? 0.0 : %g * min(1.0, $since / %g) * exp(-$since / 18e-6)}]
        expr {$bias + 0.01 * exp($time / 2e-6) * $sine}
    } $start $size $rise]]
}

foreach {name size rise} {
    falling_step -1.2 10e-9
    rising_step   1.2 10e-9
    slow_ramp    -3.0 150e-9
} {
    test envelope-$name "growing sine after a $size V step over [expr {$rise * 1e9}] ns at start crosses within one cycle" -body {
        set path [envelope_test::write $name.txt 10e-6 [envelope_test::stepped $size $rise]]
        set result [envelope::reach $path $envelope_test::start]
        envelope_test::near [envelope_test::show $name $result]
    } -result 1
}

test envelope-step-alone "a 1.2 V step at start with a 0.3 V swing is not reached" -body {
    set path [envelope_test::write step_alone.txt 4e-6 {{time sine} {
        expr {($time < 0.5e-6 ? 0.0 : -1.2 * min(1.0, ($time - 0.5e-6) / 10e-9)) + 0.15 * $sine}
    }}]
    set result [envelope::reach $path $envelope_test::start]
    envelope_test::show step_alone $result
    list [dict get $result reached] [expr {abs([dict get $result largest] - 0.3) < 0.01}]
} -result {0 1}

# Swings held just either side of the threshold
foreach {name swing reached} {below 0.89 0 above 0.91 1} {
    test envelope-held-$name "a swing held at $swing V gives reached = $reached" -body {
        set path [envelope_test::write held_$name.txt 2e-6 [list {time sine} "expr {$swing / 2 * \$sine}"]]
        set result [envelope::reach $path $envelope_test::start]
        envelope_test::show held_$name $result
        dict get $result reached
    } -result $reached
}

test envelope-zero-threshold "a threshold of zero is an error" -body {
    envelope::reach [makeFile "0 0.1\n1e-9 0.2" zero.txt] 0 0
} -returnCodes error -result "threshold must be above zero, not 0"

test envelope-missing "a missing file is an error" -body {
    envelope::reach [file join [temporaryDirectory] no_such_swing.txt] 0
} -returnCodes error -match glob -result "no waveform file *"

test envelope-empty "an empty file is an error" -body {
    envelope::reach [makeFile "" empty.txt] 0
} -returnCodes error -match glob -result "no samples in *"

test envelope-garbled "a garbled line is an error" -body {
    envelope::reach [makeFile "0 0.1\n1e-9 0.2\n2e-9 0.3 x\n3e-9 0.4" garbled.txt] 0
} -returnCodes error -match glob -result "*garbled.txt:3: expected a time and a value, not '2e-9 0.3 x'"

test envelope-nan "a value that is not a number is an error" -body {
    envelope::reach [makeFile "0 0.1\n1e-9 nan" nan.txt] 0
} -returnCodes error -match glob -result "*nan.txt:2: *"

test envelope-late "a file that ends before start is an error" -body {
    envelope::reach [makeFile "0 0.1\n1e-9 0.2" late.txt] 1e-6
} -returnCodes error -match glob -result "no sample at or after 1e-06 s in *"

cleanupTests
