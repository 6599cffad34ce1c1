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

# Check growing sines with equal and unequal halves and an offset
set envelope_test::cases {
    equal    {{time sine} {expr {0.01 * exp($time / 2e-6) * $sine}}}
    positive {{time sine} {expr {0.01 * exp($time / 2e-6) * $sine * ($sine > 0 ? 1.5 : 0.5)}}}
    negative {{time sine} {expr {0.01 * exp($time / 2e-6) * $sine * ($sine > 0 ? 0.5 : 1.5)}}}
    offset   {{time sine} {expr {0.3 + 0.01 * exp($time / 2e-6) * $sine}}}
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
