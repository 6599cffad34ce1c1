# Steady oscillation measurement tests
package require tcltest 2
namespace import -force tcltest::*

namespace eval steady_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1.0)}]
    variable written {}

    # Series resonance of the locked crystal at an 8 pF load
    variable frequency 15.9976e6
    variable r1 150.0
    variable motional 0.6e-3
    variable vdd 1.8
}
source [file join $steady_test::root tcl steady.tcl]

# Write a steady run sampled every 62.5 ns / 32, which does not lock to the oscillation
#
# swing and supply are lambdas of the time, and halves scales the positive and
# negative half waves. The motional current is 0.6 mA peak in quadrature with
# xi. clk follows the sine through 10 ns edges, so its duty is 50%.
#
# With -disable, en falls after the first sample past the first rise of clk
# after -stop, as the bench drops it after the step that stops on the rise,
# and the run goes on 2 us. The gate then closes as clk next falls (gated), cuts the
# pulse at the fall (cut), never closes (open), or closes but leaves ready
# high (ready). With low, en falls a quarter period before that rise and clk
# stays low from the fall.
proc steady_test::write {name args} {
    variable pi
    variable frequency
    variable motional
    variable written
    variable vdd
    set options [dict merge {
        -stop 30e-6
        -swing {{time} {expr {0.4}}}
        -supply {{time} {expr {180e-6}}}
        -halves {1 1}
        -disable ""
    } $args]
    lassign [dict get $options -halves] positive negative
    set disable [dict get $options -disable]
    set step [expr {62.5e-9 / 32}]
    set stop [dict get $options -stop]

    # Find the fall of en and the close of the gate
    set fall Inf
    set close Inf
    set last $stop
    if {$disable ne ""} {
        set rise [expr {ceil($stop * $frequency) / $frequency}]
        if {$disable eq "low"} {
            set rise [expr {$rise - 0.25 / $frequency}]
        }
        set fall [expr {(floor($rise / $step) + 1) * $step}]
        set close [expr {$rise + 0.5 / $frequency}]
        set last [expr {$fall + 2e-6}]
    }

    set rows {}
    for {set index 0} {$index * $step <= $last} {incr index} {
        set time [expr {$index * $step}]
        set phase [expr {2 * $pi * $frequency * $time}]
        set sine [expr {sin($phase)}]
        set swing [apply [dict get $options -swing] $time]
        set xi [expr {0.9 + $swing * $sine * ($sine > 0 ? $positive : $negative)}]
        set supply [expr {[apply [dict get $options -supply] $time] + 20e-6 * sin(2 * $phase)}]
        set clk [expr {$vdd * min(1.0, max(0.0, 0.5 + $sine))}]
        set ready $vdd
        set en $vdd
        if {$time > $fall + 0.5 * $step} {
            set en 0.0
            switch -- $disable {
                gated {
                    if {$time > $close + 0.25 / $frequency} {
                        set clk 0.0
                    }
                    set ready 0.0
                }
                cut - low {
                    set clk 0.0
                    set ready 0.0
                }
                open {
                    set ready 0.0
                }
                ready {
                    if {$time > $close + 0.25 / $frequency} {
                        set clk 0.0
                    }
                }
            }
        }
        lappend rows [list $time $xi $supply [expr {$motional * cos($phase)}] $clk $ready $en]
    }
    set path [file join [temporaryDirectory] $name]
    lappend written $path
    return [waveform::write $path $rows]
}

# Read and measure a file, then show the figures
proc steady_test::measure {path args} {
    variable r1
    variable vdd
    set figures [steady::measure [waveform::read $path 7] [dict merge [list span 20e-6 r1 $r1 vdd $vdd] $args]]
    puts "  [file tail $path]: [join [lmap {name value} $figures {format "%s %.9g" $name $value}] {, }]"
    return $figures
}

# Measure and return the error, or fail when there is none
proc steady_test::refuse {path args} {
    variable r1
    variable vdd
    if {![catch {steady::measure [waveform::read $path 7] [dict merge [list span 20e-6 r1 $r1 vdd $vdd] $args]} message]} {
        return "no error"
    }
    puts "  [file tail $path]: $message"
    return $message
}

# Compare a figure with a hand value to a relative tolerance
proc steady_test::near {figures name expected tolerance} {
    set actual [dict get $figures $name]
    if {abs($actual - $expected) <= $tolerance * abs($expected)} {
        return ""
    }
    return [format "%s is %.9g, expected %.9g within %.3g" $name $actual $expected $tolerance]
}

# Check every figure of a settled run against its hand value
proc steady_test::hand {figures} {
    variable frequency
    variable r1
    variable motional
    set misses {}
    foreach {name expected tolerance} [list \
            i_supply_ua 180.0 0.002 \
            duty_pct 50.0 0.0002 \
            amp_mv 400.0 0.006 \
            fosc_mhz [expr {$frequency / 1e6}] 1e-5 \
            drive_uw [expr {$r1 * $motional ** 2 / 2 * 1e6}] 0.002] {
        lappend misses {*}[near $figures $name $expected $tolerance]
    }
    return $misses
}

# Settled runs
test steady-settled "a settled sine gives the hand figures" -body {
    set figures [steady_test::measure [steady_test::write steady_settled.txt]]
    list [dict keys $figures] [steady_test::hand $figures]
} -result {{i_supply_ua duty_pct amp_mv fosc_mhz drive_uw} {}}

foreach {name halves} {positive {1.5 0.5} negative {0.5 1.5}} {
    test steady-halves-$name "a larger $name half wave gives the same figures" -body {
        steady_test::hand [steady_test::measure [steady_test::write steady_$name.txt -halves $halves]]
    } -result {}
}

# Runs that have not settled
foreach {name sign} {rising + falling -} {
    test steady-envelope-$name "a $name envelope is not settled" -body {
        set path [steady_test::write steady_envelope_$name.txt -swing [list time "expr {0.4 * (1 $sign \$time / 1e-3)}"]]
        set message [steady_test::refuse $path]
        list [regexp {the xi envelope moved ([0-9.]+)%} $message -> moved] [expr {$moved > 1.8 && $moved < 2.2}] \
            [string match "*supply*" $message]
    } -result {1 1 0}

    test steady-supply-$name "a $name supply current is not settled" -body {
        set path [steady_test::write steady_supply_$name.txt -supply [list time "expr {180e-6 * (1 $sign \$time / 1e-3)}"]]
        set message [steady_test::refuse $path]
        list [regexp {the supply current moved ([0-9.]+)%} $message -> moved] [expr {$moved > 1.8 && $moved < 2.2}] \
            [string match "*envelope*" $message]
    } -result {1 1 0}
}

test steady-both "an envelope and a supply that both move are named together" -body {
    set path [steady_test::write steady_both.txt -swing {{time} {expr {0.4 * (1 + $time / 1e-3)}}} \
        -supply {{time} {expr {180e-6 * (1 - $time / 1e-3)}}}]
    steady_test::refuse $path
} -match glob -result "the run has not settled: the xi envelope moved *% * and the supply current moved *%*"

# A slow residual of the loop: 2% decaying with 40 us
test steady-slow-residual "a 2% residual of 40 us fails a 120 us window and passes the old 20 us one" -body {
    set path [steady_test::write steady_slow_residual.txt -stop 130e-6 \
        -swing {{time} {expr {0.4 * (1 + 0.02 * exp(-$time / 40e-6))}}}]
    set message [steady_test::refuse $path span 120e-6]
    set figures [steady_test::measure $path span 20e-6]
    list [regexp {the xi envelope moved ([0-9.]+)% .* over the last 120 us} $message -> moved] \
        [expr {$moved > 1.6 && $moved < 1.8}] [format %.0f [dict get $figures amp_mv]]
} -result {1 1 400}

# Runs that give no figure
test steady-few-cycles "a 5 us span has too few cycles for the frequency" -body {
    steady_test::refuse [steady_test::write steady_few.txt] span 5e-6
} -match glob -result "xi rises through its mean * times over the last 5 us, and the frequency needs at least 100 cycles"

test steady-short-run "a 15 us run is too short to judge" -body {
    steady_test::refuse [steady_test::write steady_short_run.txt -stop 15e-6]
} -match glob -result "the run holds * whole cycles, and settling is judged over 480"

test steady-supply-sign "a supply current out of the block is an error" -body {
    steady_test::refuse [steady_test::write steady_sign.txt -supply {{time} {expr {-180e-6}}}]
} -match glob -result "the supply current at the end of the run is -1*uA, and must flow into the block"

test steady-no-span "the span must be given, since the driver sets it for the deck too" -body {
    steady::measure {{0 0.9 1e-4 0 0 1.8 1.8} {1e-9 0.9 1e-4 0 0 1.8 1.8}} {r1 150 vdd 1.8}
} -returnCodes error -result "option span must be given"

test steady-no-r1 "r1 must be given" -body {
    steady::measure {{0 0.9 1e-4 0 0 1.8 1.8} {1e-9 0.9 1e-4 0 0 1.8 1.8}} {span 20e-6 vdd 1.8}
} -returnCodes error -result "option r1 must be given"

test steady-no-vdd "vdd must be given" -body {
    steady::measure {{0 0.9 1e-4 0 0 1.8 1.8} {1e-9 0.9 1e-4 0 0 1.8 1.8}} {span 20e-6 r1 150}
} -returnCodes error -result "option vdd must be given"

test steady-four-columns "rows without clk, ready and en are refused" -body {
    steady::measure {{0 0.9 1e-4 0} {1e-9 0.9 1e-4 0}} {span 20e-6 r1 150 vdd 1.8}
} -returnCodes error -result "steady rows must hold time, v(xi), supply current, motional current, v(clk), v(ready) and v(en)"

# Damaged files
test steady-missing "a missing file is an error" -body {
    steady_test::refuse [file join [temporaryDirectory] steady_no_such_file.txt]
} -match glob -result "no waveform file *steady_no_such_file.txt"

test steady-empty "an empty file is an error" -body {
    steady_test::refuse [makeFile "\n\n" steady_empty.txt]
} -match glob -result "no samples in *steady_empty.txt"

test steady-garbled "a garbled line is an error" -body {
    steady_test::refuse [makeFile "0 0.9 1e-4 0 0 1.8 1.8\n1e-9 0.9 1e-4 0 0 1.8 1.8\n2e-9 0.9 1e-4 0 0 1.8 1.8 # end" steady_garbled.txt]
} -match glob -result "*steady_garbled.txt:3: expected 7 columns, found 9 in '2e-9 0.9 1e-4 0 0 1.8 1.8 # end'"

test steady-short-line "a line cut off in the last column is an error" -body {
    steady_test::refuse [makeFile "0 0.9 1e-4 0 0 1.8 1.8\n1e-9 0.9 1e-4 0 0 1.8 1.8e-" steady_short_line.txt]
} -match glob -result "*steady_short_line.txt:2: '1.8e-' is not a number in '1e-9 0.9 1e-4 0 0 1.8 1.8e-'"

test steady-nan "NaN in a column is an error" -body {
    steady_test::refuse [makeFile "0 0.9 1e-4 0 0 1.8 1.8\n1e-9 0.9 1e-4 0 NaN 1.8 1.8" steady_nan.txt]
} -match glob -result "*steady_nan.txt:2: 'NaN' is not a number *"

test steady-inf "Inf in a column is an error" -body {
    steady_test::refuse [makeFile "0 0.9 1e-4 0 0 1.8 1.8\n1e-9 Inf 1e-4 0 0 1.8 1.8" steady_inf.txt]
} -match glob -result "*steady_inf.txt:2: 'Inf' is not a number *"

test steady-backward "a time before the previous one is an error" -body {
    steady_test::refuse [makeFile "0 0.9 1e-4 0 0 1.8 1.8\n2e-9 0.9 1e-4 0 0 1.8 1.8\n1.5e-9 0.9 1e-4 0 0 1.8 1.8" steady_backward.txt]
} -match glob -result "*steady_backward.txt:3: time 1.5e-9 is before the previous 2e-9"

# Disable case after the settled run
proc steady_test::disable {path} {
    variable frequency
    variable vdd
    set figures [steady::disable [waveform::read $path 7] [list vdd $vdd period [expr {1.0 / $frequency}]]]
    puts "  [file tail $path]: [join [lmap {name value} $figures {format "%s %.6g" $name $value}] {, }]"
    return $figures
}

proc steady_test::stops {path} {
    if {![catch {steady_test::disable $path} message]} {
        return "no error"
    }
    puts "  [file tail $path]: $message"
    return $message
}

test steady-disable-gated "a gate that closes as clk falls gives a whole last pulse" -body {
    set path [steady_test::write steady_disable_gated.txt -disable gated]
    set settled [steady_test::hand [steady_test::measure $path]]
    set figures [steady_test::disable $path]
    list $settled [format %.1f [dict get $figures clk_least_pct]] [dict get $figures clk_pulses]
} -result {{} 50.0 1}

test steady-disable-cut "a gate that cuts the pulse in progress is a runt" -body {
    steady_test::stops [steady_test::write steady_disable_cut.txt -disable cut]
} -match glob -result "clk has a runt after en falls: the pulse at 30.0* us is * ns wide, *% of the 62.5* ns period, short of 40%"

test steady-disable-open "a gate that never closes fails" -body {
    steady_test::stops [steady_test::write steady_disable_open.txt -disable open]
} -match glob -result "clk is still high at the end of the run at 32.0* us, 2 us after en falls, so the gate does not close"

test steady-disable-ready "ready that stays high fails" -body {
    steady_test::stops [steady_test::write steady_disable_ready.txt -disable ready]
} -match glob -result "ready is 1.8 V at the end of the run, 2* us after en falls, and must be low"

test steady-disable-low "en that falls while clk is low leaves no pulse to judge" -body {
    steady_test::stops [steady_test::write steady_disable_low.txt -disable low]
} -match glob -result "clk is low when en falls at 29.9* us, so the disable case holds no pulse in progress"

test steady-disable-none "en that never falls fails" -body {
    steady_test::stops [steady_test::write steady_disable_none.txt]
} -result "en never falls through 0.9 V, so the disable case did not run"

test steady-disable-options "vdd and the period must be given" -body {
    list [catch {steady::disable {{0 0.9 1e-4 0 0 1.8 1.8}} {vdd 1.8}} message] $message
} -result {1 {option period must be given}}

test steady-print "figures print as name = value lines" -body {
    steady::print {i_supply_ua 180.25 fosc_mhz 15.99760012}
} -output "i_supply_ua = 180.25\nfosc_mhz = 15.99760012\n"

# Recovery after a kick at 2 us
#
# xi swings at exactly 16 MHz, 16 samples a cycle, with the samples placed so
# that two of them fall on the crest and the trough. swing is a lambda of the
# time since the kick, held at its value at the kick before it.
proc steady_test::kicked {name swing length} {
    variable pi
    variable vdd
    variable written
    set kick 2e-6
    set period 62.5e-9
    set step [expr {$period / 16}]
    set rows {}
    for {set index 0} {($index + 0.5) * $step < $kick + $length + $period / 2} {incr index} {
        set time [expr {($index + 0.5) * $step}]
        set phase [expr {2 * $pi * ($time - $kick) / $period + $pi / 16}]
        set since [expr {max(0.0, $time - $kick)}]
        set xi [expr {0.9 + [apply $swing $since] * sin($phase)}]
        lappend rows [list $time $xi 180e-6 [expr {0.6e-3 * cos($phase)}] $vdd $vdd $vdd]
    }
    set path [file join [temporaryDirectory] $name]
    lappend written $path
    return [waveform::write $path $rows]
}

# Fit a recovery file, then show the figures
proc steady_test::recovery {path args} {
    variable vdd
    set figures [steady::recovery [waveform::read $path 7] [dict merge [list kick 2e-6 vdd $vdd] $args]]
    puts "  [file tail $path]: [join [lmap {name value} $figures {format "%s %.6g" $name $value}] {, }]"
    return $figures
}

proc steady_test::unfit {path args} {
    if {![catch {steady_test::recovery $path {*}$args} message]} {
        return "no error"
    }
    puts "  [file tail $path]: $message"
    return $message
}

test steady-recovery-single "a recovery of 10 us over six time constants gives 10 us within 2%" -body {
    set figures [steady_test::recovery [steady_test::kicked steady_recovery_single.txt \
        {{time} {expr {0.4 * (1 + 0.05 * exp(-$time / 10e-6))}}} 60e-6]]
    list [expr {abs([dict get $figures recovery_tau_us] / 10.0 - 1) < 0.02}] \
        [format %.1f [dict get $figures kick_pct]]
} -result {1 4.7}

# The hand values come from the same bins worked out from the two terms apart
# from this code: per cycle the mean of the swing at the crest and the trough,
# 16 cycles a bin, the settled value from the last 5 bins, and the least
# squares over the 15 (fast share larger) or 34 (slow share larger) bins in the span.
foreach {name fast slow expected} {fast 0.04 0.01 8.8095 slow 0.01 0.04 19.1901} {
    test steady-recovery-sum-$name "two terms of 5 us and 20 us, the larger share on the $name one, give the fit's figure" -body {
        set figures [steady_test::recovery [steady_test::kicked steady_recovery_sum_$name.txt \
            [list time "expr {0.4 * (1 + $fast * exp(-\$time / 5e-6) + $slow * exp(-\$time / 20e-6))}"] 120e-6]]
        expr {abs([dict get $figures recovery_tau_us] / $expected - 1) < 1e-3}
    } -result 1
}

test steady-recovery-three-bins "a recovery of 1.5 us leaves three bins in the span and fits" -body {
    set figures [steady_test::recovery [steady_test::kicked steady_recovery_three.txt \
        {{time} {expr {0.4 * (1 + 0.05 * exp(-$time / 1.5e-6))}}} 20e-6]]
    format %.3f [dict get $figures recovery_tau_us]
} -result 1.500

test steady-recovery-two-bins "a recovery of 1.3 us leaves two bins in the span and fails" -body {
    steady_test::unfit [steady_test::kicked steady_recovery_two.txt \
        {{time} {expr {0.4 * (1 + 0.05 * exp(-$time / 1.3e-6))}}} 20e-6]
} -result "2 bins lie between 60% and 10% of the first bin's gap before it falls through, and the fit needs at least 3"

test steady-recovery-squegging "an envelope that keeps swinging never falls through the span" -body {
    steady_test::unfit [steady_test::kicked steady_recovery_squegging.txt \
        {{time} {expr {0.4 * (1 + 0.05 * cos(2 * acos(-1) * $time / 8e-6))}}} 60e-6]
} -match glob -result "the gap never falls below 10% of the first bin's gap of * mV before the last 5 us, whose mean is the settled value"

test steady-recovery-slow "a recovery of 100 us over a 60 us run fails" -body {
    steady_test::unfit [steady_test::kicked steady_recovery_slow.txt \
        {{time} {expr {0.4 * (1 + 0.12 * exp(-$time / 100e-6))}}} 60e-6]
} -match glob -result "the run holds 60 us after the kick, 3.* fitted time constants of 18.* us, and its settled value needs at least 4"

test steady-recovery-flat "a kick that leaves the envelope where it was fails" -body {
    steady_test::unfit [steady_test::kicked steady_recovery_flat.txt {{time} {expr {0.4}}} 20e-6]
} -result "the first bin after the kick lies 0% above the settled envelope, short of 2.5%"

test steady-recovery-small "a kick that raises the first bin 2.56% fits and one of 2.47% fails" -body {
    set large [steady_test::recovery [steady_test::kicked steady_recovery_large.txt \
        {{time} {expr {0.4 * (1 + 0.027 * exp(-$time / 10e-6))}}} 60e-6]]
    set small [steady_test::unfit [steady_test::kicked steady_recovery_small.txt \
        {{time} {expr {0.4 * (1 + 0.026 * exp(-$time / 10e-6))}}} 60e-6]]
    list [format %.2f [dict get $large kick_pct]] $small
} -result {2.56 {the first bin after the kick lies 2.47% above the settled envelope, short of 2.5%}}

test steady-recovery-lowered "a kick that lowers the envelope fails" -body {
    steady_test::unfit [steady_test::kicked steady_recovery_lowered.txt \
        {{time} {expr {0.4 * (1 - 0.05 * exp(-$time / 10e-6))}}} 60e-6]
} -result "the first bin after the kick lies -4.74% above the settled envelope, short of 2.5%"

test steady-recovery-short "a run of 8 us after the kick holds too few bins" -body {
    steady_test::unfit [steady_test::kicked steady_recovery_short.txt \
        {{time} {expr {0.4 * (1 + 0.05 * exp(-$time / 1.5e-6))}}} 8e-6]
} -result "the run holds 8 bins of 1 us after the kick, and the fit needs at least 9"

test steady-recovery-outside "a kick after the end of the run fails" -body {
    steady_test::unfit [steady_test::kicked steady_recovery_outside.txt {{time} {expr {0.4}}} 20e-6] kick 30e-6
} -match glob -result "the kick at 30 us lies outside the run, which spans * us to 22.0* us"

test steady-recovery-options "the kick time and vdd must be given as numbers" -body {
    set rows {{0 0.9 1e-4 0 0 1.8 1.8} {1e-9 0.9 1e-4 0 0 1.8 1.8}}
    list [catch {steady::recovery $rows {vdd 1.8}} one] $one \
        [catch {steady::recovery $rows {kick 2e-6}} two] $two \
        [catch {steady::recovery $rows {kick late vdd 1.8}} three] $three
} -result {1 {option kick must be given} 1 {option vdd must be given} 1 {option kick must be a number, not 'late'}}

test steady-recovery-missing "a missing file fails" -body {
    steady_test::unfit [file join [temporaryDirectory] steady_no_recovery.txt]
} -match glob -result "no waveform file *steady_no_recovery.txt"

test steady-recovery-garbled "a garbled line in the recovery fails" -body {
    set path [steady_test::kicked steady_recovery_garbled.txt {{time} {expr {0.4 * (1 + 0.05 * exp(-$time / 10e-6))}}} 60e-6]
    set handle [open $path a]
    puts $handle " 6.2e-05 0.91 1.8e-04 0 1.8 1.8"
    close $handle
    steady_test::unfit $path
} -match glob -result "*steady_recovery_garbled.txt:*: expected 7 columns, found 6 in '6.2e-05 0.91 1.8e-04 0 1.8 1.8'"

test steady-recovery-four-columns "rows without clk, ready and en are refused" -body {
    steady::recovery {{0 0.9 1e-4 0} {1e-9 0.9 1e-4 0}} {kick 0 vdd 1.8}
} -returnCodes error -result "steady rows must hold time, v(xi), supply current, motional current, v(clk), v(ready) and v(en)"

# Rows up to the kick
test steady-until "rows up to a time keep a row at that time and none after" -body {
    set rows {{0 a} {1e-9 b} {2e-9 c} {3e-9 d}}
    list [steady::until $rows 2e-9] [steady::until $rows 2.5e-9] [steady::until $rows 5e-9]
} -result {{{0 a} {1e-9 b} {2e-9 c}} {{0 a} {1e-9 b} {2e-9 c}} {{0 a} {1e-9 b} {2e-9 c} {3e-9 d}}}

# Deck constants
test steady-deck-lines "the deck gets the span, the mean, a limit of one mean and eight spans, and the run length" -body {
    list [steady::deck_lines {span 120e-6 average 10e-6}] \
        [lrange [steady::deck_lines {span 60e-6 average 10e-6 kick 1 kick_current 1.6e-4 kick_length 60e-6}] 2 end]
} -result {{{.csparam settle_span=0.00012} {.csparam settle_average=1e-05} {.csparam settle_limit=0.001}\
{.csparam kick_on=0} {.csparam kick_current=0} {.csparam kick_length=0} {.param run_length=0.001015}}\
{{.csparam settle_limit=0.001} {.csparam kick_on=1} {.csparam kick_current=0.00016} {.csparam kick_length=6e-05}\
{.param run_length=0.001075}}}

test steady-deck-lines-bad "a kick without its size, a kick of 2 and a missing span fail" -body {
    lmap options {{span 60e-6 average 10e-6 kick 1} {span 60e-6 average 10e-6 kick 2} {average 10e-6}} {
        catch {steady::deck_lines $options} message
        set message
    }
} -result {{a kick needs a kick_current and a kick_length above zero} {option kick must be 0 or 1, not 2.0} {option span must be given}}

# Kick time from the deck's log
test steady-logged "the kick time is read from its one line in the log" -body {
    expr {[steady::logged [makeFile "points = 12\nkick_time = 7.0012345E-05\n" steady_log_good.txt] kick_time] == 7.0012345e-05}
} -result 1

test steady-logged-bad "a missing log, a missing or doubled line and a word fail" -body {
    set results [list [catch {steady::logged [file join [temporaryDirectory] steady_no_log.txt] kick_time} message] $message]
    foreach {name text} {none "points = 12\n" twice "kick_time = 1e-5\nkick_time = 2e-5\n" word "kick_time = soon\n"} {
        lappend results [catch {steady::logged [makeFile $text steady_log_$name.txt] kick_time} message] \
            [regsub {^.*/} $message {}]
    }
    set results
} -match glob -result {1 {no log *steady_no_log.txt} 1 {steady_log_none.txt holds 0 lines of kick_time, not one}\
1 {steady_log_twice.txt holds 2 lines of kick_time, not one} 1 {steady_log_word.txt gives kick_time as 'soon', which is not a number}}

foreach path $steady_test::written {
    file delete $path
}
# Frequency warping of the trapezoidal rule
test steady-unwarp-known {15.7895 MHz seen at a 4 ns step is 16.0000 MHz, as tan(0.198416) = 0.201061 gives} -body {
    format %.4f [expr {[steady::unwarp 15.7895e6 4e-9] / 1e6}]
} -result 16.0000

test steady-unwarp-fine {a step far below the period changes the frequency by its square, both ways} -body {
    set coarse [expr {[steady::unwarp 16e6 1e-9] / 16e6 - 1}]
    set fine [expr {[steady::unwarp 16e6 0.5e-9] / 16e6 - 1}]
    list [expr {$coarse > 0}] [format %.2f [expr {$coarse / $fine}]]
} -result {1 4.00}

test steady-unwarp-bad {a step that cannot resolve the frequency, a zero step and a word fail} -body {
    lmap arguments {{16e6 40e-9} {16e6 0} {abc 4e-9}} { catch {steady::unwarp {*}$arguments} }
} -result {1 1 1}

test steady-warp-step {a fixed step warps as itself} -body {
    set rows {}
    for {set k 0} {$k <= 100} {incr k} { lappend rows [list [expr {$k * 4e-9}] 0.0] }
    format %.3g [steady::warp_step $rows 200e-9]
} -result 4e-09

test steady-warp-step-mixed {steps of 1 ns and 4 ns in turn weigh as sqrt(13) ns} -body {
    set rows {}
    set time 0.0
    for {set k 0} {$k < 100} {incr k} {
        lappend rows [list $time 0.0]
        set time [expr {$time + ($k % 2 ? 4e-9 : 1e-9)}]
    }
    lappend rows [list $time 0.0]
    format %.4g [expr {[steady::warp_step $rows 1e-6] * 1e9}]
} -result 3.606

test steady-warp-step-short {a span with one sample fails} -body {
    steady::warp_step {{0.0 0.0} {1e-6 0.0}} 0.5e-6
} -returnCodes error -match glob -result {fewer than two samples*}

# Least-squares slope shared by the recovery fits
test steady-slope-hand "the slope of ln(gap) of a 10 us decay is -1e5 per second, and points off the line pull it as by hand" -body {
    set times {0 1e-6 2e-6 3e-6}
    list [format %.6g [waveform::slope $times [lmap t $times {expr {-$t / 10e-6}}]]] \
        [format %.6g [waveform::slope {0 1 2} {0 1 4}]] [format %.6g [waveform::slope {0 1 2} {4 1 0}]]
} -result {-100000 2 -2}

test steady-slope-refused "a slope needs two points, as many x as y, and distinct x" -body {
    list [catch {waveform::slope {1} {2}} a] [catch {waveform::slope {1 2} {2}} b] [catch {waveform::slope {1 1} {2 3}} c] $c
} -result {1 1 1 {a slope needs two or more distinct x values}}

cleanupTests
