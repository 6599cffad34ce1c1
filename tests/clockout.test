# Buffered clock measurement tests
package require tcltest 2
namespace import -force tcltest::*

namespace eval clockout_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable period 62.5e-9
    variable vdd 1.8

    # First rising crossing of every generated clock
    variable start 20e-9
}
source [file join $clockout_test::root tcl clockout.tcl]

# Make rows of time, a dummy column and clk from a list of crossing times
#
# The crossings alternate from -first, and each is the middle of a straight
# 4 ns edge. The 1.5 ns step does not lock to the period and puts at least two
# samples on every edge, so interpolation finds each crossing exactly.
proc clockout_test::rows {crossings args} {
    variable vdd
    set options [dict merge {-first rise -step 1.5e-9 -edge 4e-9 -stop ""} $args]
    dict with options {}
    if {${-stop} eq ""} {
        set -stop [expr {[lindex $crossings end] + 500e-9}]
    }
    set initial [expr {${-first} eq "rise" ? 0 : 1}]
    set count [llength $crossings]
    set half [expr {${-edge} / 2.0}]
    set rows {}
    set next 0
    for {set index 0} {$index * ${-step} <= ${-stop}} {incr index} {
        set time [expr {$index * ${-step}}]
        while {$next < $count && [lindex $crossings $next] + $half <= $time} {
            incr next
        }
        set state [expr {($initial + $next) % 2}]
        set value $state
        if {$next < $count && $time > [lindex $crossings $next] - $half} {
            set ramp [expr {0.5 + ($time - [lindex $crossings $next]) / ${-edge}}]
            set value [expr {$state ? 1.0 - $ramp : $ramp}]
        }
        lappend rows [list $time [expr {sin($time * 1e7)}] [expr {$vdd * $value}]]
    }
    return $rows
}

# Give the crossings of a clock with one high time a cycle, as fractions of the period
#
# The last rise closes the last cycle, and the clock falls again half a period later.
proc clockout_test::crossings {highs} {
    variable period
    variable start
    set crossings {}
    set cycle 0
    foreach high $highs {
        set rise [expr {$start + $cycle * $period}]
        lappend crossings $rise [expr {$rise + $high * $period}]
        incr cycle
    }
    set rise [expr {$start + $cycle * $period}]
    return [list {*}$crossings $rise [expr {$rise + 0.5 * $period}]]
}

# Measure the duty over all the rows and show the result
proc clockout_test::duty {rows args} {
    variable period
    variable vdd
    set options [dict merge [list level [expr {$vdd / 2}] from 0 to [lindex $rows end 0] period $period] $args]
    set result [clockout::duty $rows 2 $options]
    puts [format "  duty %.6f%% over %d cycles, high %.4f to %.4f ns" [dict get $result duty_pct] \
        [dict get $result cycles] [expr {[dict get $result least_high] * 1e9}] \
        [expr {[dict get $result greatest_high] * 1e9}]]
    return $result
}

# Return the error of a call, or fail when there is none
proc clockout_test::refuse {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    puts "  $message"
    return $message
}

# Make a clock that stops after en falls, with the widths of the pulses after the fall
#
# The clock runs 20 cycles at 50% from 20 ns, en falls 2 ns after the next
# rise, that pulse and any further ones take the given widths (fractions of
# the period) a period apart, and the rows end 2 us after the fall.
proc clockout_test::stopping {widths args} {
    variable period
    variable start
    set crossings [lrange [crossings [lrepeat 20 0.5]] 0 end-2]
    set rise [expr {$start + 20 * $period}]
    set fall [expr {$rise + 2e-9}]
    foreach width $widths {
        lappend crossings $rise [expr {$rise + $width * $period}]
        set rise [expr {$rise + $period}]
    }
    return [list [rows $crossings -stop [expr {$fall + 2e-6}] {*}$args] $fall]
}

# Run the runt check on a stopping clock and show the result
proc clockout_test::runt {rows fall} {
    variable period
    variable vdd
    set result [clockout::runt $rows 2 [expr {$vdd / 2}] $fall $period]
    set least [dict get $result least]
    puts [format "  least pulse %s of %d after en falls, in progress %d" \
        [expr {$least eq "" ? "none" : [format %.4f%% [expr {100 * $least}]]}] \
        [dict get $result pulses] [dict get $result in_progress]]
    return $result
}

# Crossings
test clockout-edges-rising {the rises match waveform::rising and alternate with the falls} -body {
    set rows [clockout_test::rows [clockout_test::crossings [lrepeat 5 0.5]]]
    set edges [waveform::edges $rows 2 0.9 0 1e-6]
    set rises {}
    foreach edge $edges {
        if {[lindex $edge 1]} {
            lappend rises [lindex $edge 0]
        }
    }
    list [expr {$rises eq [waveform::rising $rows 2 0.9 0 1e-6]}] [join [lmap edge $edges {lindex $edge 1}] ""]
} -result {1 101010101010}

# Duty just past each limit of the row, read to 0.001%
foreach high {0.449 0.451 0.549 0.551} {
    test clockout-duty-$high "a clock high for $high of each period gives [format %g [expr {$high * 100}]]%" -body {
        set result [clockout_test::duty [clockout_test::rows [clockout_test::crossings [lrepeat 150 $high]]]]
        list [format %.3f [dict get $result duty_pct]] [dict get $result cycles] \
            [format %.4f [expr {[dict get $result period] * 1e9}]]
    } -result [list [format %.3f [expr {$high * 100}]] 150 62.5000]
}

# Least and greatest high time, in both orders
foreach {name highs} [list \
        short-first [list 0.42 {*}[lrepeat 148 0.5] 0.58] \
        short-last [list 0.58 {*}[lrepeat 148 0.5] 0.42]] {
    test clockout-duty-$name "a short and a long pulse at either end give the least and greatest high time ($name)" -body {
        set result [clockout_test::duty [clockout_test::rows [clockout_test::crossings $highs]]]
        list [format %.3f [dict get $result duty_pct]] [format %.4f [expr {[dict get $result least_high] * 1e9}]] \
            [format %.4f [expr {[dict get $result greatest_high] * 1e9}]]
    } -result {50.000 26.2500 36.2500}
}

test clockout-duty-window {only the whole cycles inside the window count} -body {
    set highs [list {*}[lrepeat 20 0.3] {*}[lrepeat 120 0.5] {*}[lrepeat 20 0.7]]
    set rows [clockout_test::rows [clockout_test::crossings $highs]]
    set from [expr {20e-9 + 19.5 * 62.5e-9}]
    set to [expr {20e-9 + 140.5 * 62.5e-9}]
    set result [clockout_test::duty $rows from $from to $to]
    list [format %.3f [dict get $result duty_pct]] [dict get $result cycles]
} -result {50.000 120}

# Cycle count
test clockout-duty-cycles {99 whole cycles are refused and 100 pass} -body {
    set few [clockout_test::refuse {clockout_test::duty [clockout_test::rows [clockout_test::crossings [lrepeat 99 0.5]]]}]
    set enough [clockout_test::duty [clockout_test::rows [clockout_test::crossings [lrepeat 100 0.5]]]]
    list $few [dict get $enough cycles]
} -match glob -result {{the clock rises through 0.9 V 100 times from 0 us to *, and the duty cycle needs at least 100 whole cycles} 100}

test clockout-duty-least-cycles {the least cycle count is an option and must be whole} -body {
    set rows [clockout_test::rows [clockout_test::crossings [lrepeat 10 0.5]]]
    list [dict get [clockout_test::duty $rows least_cycles 10] cycles] \
        [clockout_test::refuse {clockout_test::duty $rows least_cycles 10.5}]
} -result {10 {option least_cycles must be a whole number, not 10.5}}

test clockout-duty-low {a clock that stays low never crosses} -body {
    clockout_test::refuse {clockout_test::duty [clockout_test::rows {} -stop 10e-6] to 10e-6}
} -result {the clock never rises through 0.9 V from 0 us to 10 us}

test clockout-duty-high {a clock that stays high never crosses} -body {
    clockout_test::refuse {clockout_test::duty [clockout_test::rows {} -first fall -stop 10e-6] to 10e-6}
} -result {the clock never rises through 0.9 V from 0 us to 10 us}

test clockout-duty-one-rise {a clock that rises once has no whole cycle} -body {
    clockout_test::refuse {clockout_test::duty [clockout_test::rows {1e-6} -stop 10e-6] to 10e-6}
} -result {the clock rises through 0.9 V 1 times from 0 us to 10 us, and the duty cycle needs at least 100 whole cycles}

# Glitches: crossings a quarter of a period apart or closer
foreach {name high} {narrow 0.24 wide 0.26} {
    test clockout-duty-glitch-$name "a pulse of $high of a period among 150 at 50%" -body {
        set highs [list {*}[lrepeat 75 0.5] $high {*}[lrepeat 74 0.5]]
        clockout_test::refuse {clockout_test::duty [clockout_test::rows [clockout_test::crossings $highs]]}
    } -match glob -result [expr {$high < 0.25
        ? "the clock crosses 0.9 V twice within 15 ns near 4.7* us, closer than 0.25 of the 62.5 ns period"
        : "no error"}]
}

test clockout-duty-dip {a dip in a high phase is refused as a glitch} -body {
    set crossings [clockout_test::crossings [lrepeat 150 0.5]]
    set rise [lindex $crossings 100]
    set crossings [lreplace $crossings 100 100 $rise [expr {$rise + 17e-9}] [expr {$rise + 25e-9}]]
    clockout_test::refuse {clockout_test::duty [clockout_test::rows $crossings]}
} -match glob -result {the clock crosses 0.9 V twice within 8 ns near *}

# Inputs
test clockout-duty-no-rows {no rows fail} -body {
    clockout_test::refuse {clockout::duty {} 1 {level 0.9 from 0 to 1e-6 period 62.5e-9}}
} -result {no clock samples}

test clockout-duty-column {a column of the time or past the rows fails} -body {
    set rows {{0 0 0} {1e-9 0 1}}
    lmap column {0 3 x} {
        clockout_test::refuse {clockout::duty $rows $column {level 0.9 from 0 to 1e-6 period 62.5e-9}}
    }
} -result [lrepeat 3 {clock column must be a whole number from 1 to 2, not '*'}] -match glob

test clockout-duty-options {a missing level, a word for a time and an empty window fail} -body {
    set rows {{0 0 0} {1e-9 0 1}}
    list [clockout_test::refuse {clockout::duty $rows 2 {from 0 to 1e-6 period 62.5e-9}}] \
        [clockout_test::refuse {clockout::duty $rows 2 {level 0.9 from start to 1e-6 period 62.5e-9}}] \
        [clockout_test::refuse {clockout::duty $rows 2 {level 0.9 from 1e-6 to 1e-6 period 62.5e-9}}]
} -result {{option level must be given} {option from must be a number, not 'start'} {cannot measure a duty cycle from 1 us to 1 us}}

# Damaged files, read as the bench reads its waveform
test clockout-file-missing {a missing waveform fails} -body {
    clockout_test::refuse {waveform::read [file join $clockout_test::cases clockout_no_such_file.txt] 3}
} -match glob -result {no waveform file *clockout_no_such_file.txt}

test clockout-file-empty {an empty waveform fails} -body {
    clockout_test::refuse {waveform::read [file join $clockout_test::cases clockout_empty.txt] 3}
} -match glob -result {no samples in *clockout_empty.txt}

test clockout-file-garbled {a garbled waveform fails before any duty} -body {
    clockout_test::refuse {
        clockout::duty [waveform::read [file join $clockout_test::cases clockout_garbled.txt] 3] 2 \
            {level 0.9 from 0 to 1e-6 period 62.5e-9}
    }
} -match glob -result {*clockout_garbled.txt:4: '1.8.0' is not a number in '4.5e-9 0.1 1.8.0'}

# Runt check: the pulse in progress at the fall, just past 40%
foreach {name width} {runt 0.399 pulse 0.401} {
    test clockout-runt-$name "a pulse in progress at the fall of [format %g [expr {$width * 100}]]% of a period" -body {
        lassign [clockout_test::stopping [list $width]] rows fall
        if {$width < 0.4} {
            clockout_test::refuse {clockout_test::runt $rows $fall}
        } else {
            set result [clockout_test::runt $rows $fall]
            list [format %.4f [dict get $result least]] [dict get $result pulses] [dict get $result in_progress]
        }
    } -result [expr {$width < 0.4
        ? "clk has a runt after en falls: the pulse at 1.27 us is 24.94 ns wide, 39.9% of the 62.5 ns period, short of 40%"
        : "0.4010 1 1"}]
}

test clockout-runt-full {a whole pulse at the fall passes} -body {
    lassign [clockout_test::stopping {0.5}] rows fall
    set result [clockout_test::runt $rows $fall]
    list [format %.4f [dict get $result least]] [dict get $result pulses]
} -result {0.5000 1}

# Least pulse and narrowest runt, in both orders
foreach {name widths} {short-last {0.45 0.42} short-first {0.42 0.45}} {
    test clockout-runt-least-$name "the least of two pulses after the fall ($name)" -body {
        lassign [clockout_test::stopping $widths] rows fall
        set result [clockout_test::runt $rows $fall]
        list [format %.4f [dict get $result least]] [dict get $result pulses]
    } -result {0.4200 2}
}

foreach {name widths start} {short-last {0.35 0.3} 1.3325 short-first {0.3 0.35} 1.27} {
    test clockout-runt-narrowest-$name "the narrower of two runts is named ($name)" -body {
        lassign [clockout_test::stopping $widths] rows fall
        clockout_test::refuse {clockout_test::runt $rows $fall}
    } -result "clk has a runt after en falls: the pulse at $start us is 18.75 ns wide, 30% of the 62.5 ns period, short of 40% (2 runts in all)"
}

test clockout-runt-before {a runt before en falls is not judged} -body {
    set crossings [clockout_test::crossings [list 0.1 {*}[lrepeat 19 0.5]]]
    set crossings [lrange $crossings 0 end-2]
    set rise [expr {20e-9 + 20 * 62.5e-9}]
    lappend crossings $rise [expr {$rise + 0.5 * 62.5e-9}]
    set result [clockout_test::runt [clockout_test::rows $crossings -stop 3.3e-6] [expr {$rise + 2e-9}]]
    list [format %.4f [dict get $result least]] [dict get $result pulses]
} -result {0.5000 1}

test clockout-runt-low {a clock that is low at the fall and stays low has no pulse to judge} -body {
    set crossings [clockout_test::crossings [lrepeat 20 0.5]]
    set result [clockout_test::runt [clockout_test::rows $crossings -stop 3.3e-6] [expr {[lindex $crossings end] + 5e-9}]]
    list [dict get $result least] [dict get $result pulses] [dict get $result in_progress]
} -result {{} 0 0}

# Gates that do not close
test clockout-runt-never-stops {a clock that runs on after en falls fails} -body {
    set rows [clockout_test::rows [clockout_test::crossings [lrepeat 80 0.5]] -stop 5.06e-6]
    clockout_test::refuse {clockout_test::runt $rows 1.3e-6}
} -match glob -result {clk is low for only * ns at the end of the run, from 5.0* us, and must stay low for 4 periods after en falls to show that the gate has closed}

test clockout-runt-high-end {a clock still high at the end fails} -body {
    set rows [clockout_test::rows [lrange [clockout_test::crossings [lrepeat 20 0.5]] 0 end-1] -stop 3e-6]
    clockout_test::refuse {clockout_test::runt $rows 1.272e-6}
} -result {clk is still high at the end of the run at 3 us, 1.728 us after en falls, so the gate does not close}

test clockout-runt-short-run {rows that end three periods after a clean stop fail} -body {
    set crossings [clockout_test::crossings [lrepeat 20 0.5]]
    set fall [expr {[lindex $crossings end] + 5e-9}]
    set rows [clockout_test::rows $crossings -stop [expr {$fall + 3 * 62.5e-9}]]
    clockout_test::refuse {clockout_test::runt $rows $fall}
} -match glob -result {clk is low for only 18* ns at the end of the run, from 1.3* us, and must stay low for 4 periods*}

test clockout-runt-no-start {a pulse high from the first sample has no known start} -body {
    set rows [clockout_test::rows {1.5e-6} -first fall -stop 3e-6]
    clockout_test::refuse {clockout_test::runt $rows 1e-6}
} -result {clk is high from the start of the run to 1.5 us, so the pulse that ends after en falls has no known start}

# Inputs
test clockout-runt-no-rows {no rows fail} -body {
    clockout_test::refuse {clockout::runt {} 1 0.9 1e-6 62.5e-9}
} -result {no clock samples}

test clockout-runt-outside {a fall outside the rows fails} -body {
    lassign [clockout_test::stopping {0.5}] rows fall
    clockout_test::refuse {clockout::runt $rows 2 0.9 5e-6 62.5e-9}
} -match glob -result {en falls at 5 us, outside the run from 0 us to 3.* us}

test clockout-runt-arguments {a word for the level and a zero period fail} -body {
    set rows {{0 0 0} {1e-6 0 0}}
    list [clockout_test::refuse {clockout::runt $rows 2 half 0.5e-6 62.5e-9}] \
        [clockout_test::refuse {clockout::runt $rows 2 0.9 0.5e-6 0}]
} -result {{level must be a number, not 'half'} {period must be above zero, not 0}}

test clockout-runt-garbled {a garbled waveform fails before the runt check} -body {
    clockout_test::refuse {
        clockout::runt [waveform::read [file join $clockout_test::cases clockout_garbled.txt] 3] 2 0.9 1e-9 62.5e-9
    }
} -match glob -result {*clockout_garbled.txt:4: '1.8.0' is not a number*}

cleanupTests
