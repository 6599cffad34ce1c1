# Solver against the yin and loop benches
package require tcltest 2
namespace import -force tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] sizing sizing.tcl]

namespace eval sizing_test {
    variable tolerance 0.05
}

# Compare two figures of one kind and say how far apart they are
proc sizing_test::near {what solver bench {names {solver bench}}} {
    variable tolerance
    set error [expr {$solver / $bench - 1.0}]
    lassign $names first second
    puts [format "  %s: %s %.5g, %s %.5g (%+.2f%%)" $what $first $solver $second $bench [expr {100 * $error}]]
    if {$solver * $bench <= 0} {
        return "$what has a different sign in the two ($solver and $bench)"
    }
    if {abs($error) > $tolerance} {
        return "$what differs by more than [expr {round(100 * $tolerance)}]%"
    }
    return ok
}

test sizing-run-tt {solver and benches run at tt on the same bias} -body {
    puts "  running the sizing decks and the yin and loop benches at tt"
    set on [sizing::admittances tt 1]
    set arrays [sizing::arrays tt]
    set crystal [spec::crystal "" tt]
    set circuit [sizing::circuit [sizing::extras $on] $arrays $crystal [dict get $crystal trim_code]]
    set sizing_test::solver [sizing::solve [sizing::device $on] $circuit $crystal]
    set sizing_test::yin [sizing::run benches/yin.sp tt sizing_test_yin -figures {rneg_ohm gin_us bin_us boost_pct}]
    set sizing_test::loop [sizing::run benches/loop.sp tt sizing_test_loop -figures {fosc_mhz sv_mag sv_deg ql_ratio boost_pct}]
    return done
} -result done

test sizing-rneg-tt {solver rneg against the yin bench} -body {
    sizing_test::near rneg [dict get $sizing_test::solver rneg] [dict get $sizing_test::yin rneg_ohm]
} -result ok

test sizing-gin-tt {solver input conductance against the yin bench} -body {
    sizing_test::near gin [expr {1e6 * [dict get $sizing_test::solver gin]}] [dict get $sizing_test::yin gin_us]
} -result ok

test sizing-bin-tt {solver input susceptance against the yin bench} -body {
    sizing_test::near bin [expr {1e6 * [dict get $sizing_test::solver bin]}] [dict get $sizing_test::yin bin_us]
} -result ok

test sizing-ql-tt {solver Q_L/Q against the loop bench} -body {
    sizing_test::near ql_ratio [dict get $sizing_test::solver ratio] [dict get $sizing_test::loop ql_ratio]
} -result ok

test sizing-sv-tt {solver |Sv| against the loop bench} -body {
    sizing_test::near sv_mag [dict get $sizing_test::solver sv_mag] [dict get $sizing_test::loop sv_mag]
} -result ok

test sizing-fosc-tt {solver and bench oscillation frequencies within 1 ppm} -body {
    set solver [expr {[dict get $sizing_test::solver fosc] / 1e6}]
    set bench [dict get $sizing_test::loop fosc_mhz]
    puts [format "  fosc: solver %.6f MHz, bench %.6f MHz" $solver $bench]
    expr {abs($solver / $bench - 1) < 1e-6}
} -result 1

test sizing-boost-tt {both benches see the boost at the rail} -body {
    list [expr {[dict get $sizing_test::yin boost_pct] > 90}] [expr {[dict get $sizing_test::loop boost_pct] > 90}]
} -result {1 1}

# Array capacitance against the area of its MIM devices
test sizing-arrays-tt {C_XI at code 15 and code 0 against 2 fF/um^2 times the MIM area} -body {
    set arrays [sizing::arrays tt]
    set all 0.0
    set fixed 0.0
    set netlist [exec [info nameofexecutable] [file join $sizing::root cells c_xi.tcl]]
    foreach line [split $netlist \n] {
        if {[regexp {^X(\S+) \S+ (\S+) sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)} $line -> name bottom w l]} {
            set area [expr {$w * $l}]
            set all [expr {$all + $area}]
            if {$bottom eq "vss"} { set fixed [expr {$fixed + $area}] }
        }
    }
    set hand15 [expr {2e-3 * $all}]
    set hand0 [expr {2e-3 * $fixed}]
    list [sizing_test::near "C_XI code 15 (pF)" [dict get $arrays c_xi15_pf] $hand15 {simulated hand}] \
        [expr {[dict get $arrays c_xi0_pf] > $hand0}] [expr {[dict get $arrays c_xi0_pf] < $hand15}]
} -result {ok 1 1}

# Envelope model against a time-domain step of the same loop
proc sizing_test::loop_model {k} {
    set crystal [spec::crystal "" tt]
    set r1 [dict get $crystal xtal_r1]
    set rate [expr {$r1 / (2 * [dict get $crystal xtal_l1])}]
    return [sizing::envelope 1.0 $crystal [expr {$k * $r1 / ($rate * $sizing::amplitude)}]]
}

# Integrate tau_d y'' + y' + K y = 0 from y = 1 and return y every step
proc sizing_test::loop_step {k step count} {
    set y 1.0
    set v 0.0
    set values {}
    for {set n 1} {$n <= $count} {incr n} {
        set a [expr {-($v + $k * $y) / $sizing::detector_tau}]
        set v [expr {$v + $a * $step}]
        set y [expr {$y + $v * $step}]
        lappend values $y
    }
    return $values
}

test sizing-envelope-step {overdamped closed-loop time constant against the tail of a step} -body {
    set k 5e4
    set model [sizing_test::loop_model $k]
    set values [sizing_test::loop_step $k 1e-8 15000]

    # Fit the tail once the detector's pole has died
    set fitted [expr {50e-6 / log([lindex $values 9999] / [lindex $values 14999])}]
    puts [format "  K %.0f 1/s: model tau %.2f us, damping %.2f, step tail %.2f us" $k \
        [expr {1e6 * [dict get $model tau]}] [dict get $model zeta] [expr {1e6 * $fitted}]]
    list [expr {abs([dict get $model k] / $k - 1) < 1e-9}] [expr {[dict get $model zeta] > 1}] \
        [expr {abs($fitted / [dict get $model tau] - 1) < 0.01}]
} -result {1 1 1}

test sizing-envelope-ringing {underdamped decay against the peaks of a step} -body {
    set k 1e7
    set model [sizing_test::loop_model $k]
    set values [sizing_test::loop_step $k 1e-9 12000]

    # Take the first and last peaks of the ringing
    set peaks {}
    for {set n 1} {$n < [llength $values] - 1} {incr n} {
        set y [lindex $values $n]
        if {$y > [lindex $values $n-1] && $y >= [lindex $values $n+1]} {
            lappend peaks [list [expr {($n + 1) * 1e-9}] $y]
        }
    }
    lassign [lindex $peaks 0] t0 y0
    lassign [lindex $peaks end] t1 y1
    set fitted [expr {($t1 - $t0) / log($y0 / $y1)}]
    puts [format "  K %.0f 1/s: model tau %.2f us, damping %.2f, %d peaks decay in %.2f us" $k \
        [expr {1e6 * [dict get $model tau]}] [dict get $model zeta] [llength $peaks] [expr {1e6 * $fitted}]]
    list [expr {[dict get $model zeta] < 1}] [expr {[llength $peaks] >= 3}] \
        [expr {abs($fitted / [dict get $model tau] - 1) < 0.01}]
} -result {1 1 1}

test sizing-envelope-critical {time constant just either side of critical damping} -body {
    set critical [expr {0.25 / $sizing::detector_tau}]
    set result {}
    foreach k [list [expr {0.999 * $critical}] [expr {1.001 * $critical}]] {
        set model [sizing_test::loop_model $k]
        puts [format "  K %.0f 1/s: tau %.3f us, damping %.4f" $k [expr {1e6 * [dict get $model tau]}] [dict get $model zeta]]
        lappend result [expr {abs([dict get $model tau] / (2 * $sizing::detector_tau) - 1) < 0.05}] \
            [expr {[dict get $model zeta] > 1}]
    }
    set result
} -result {1 1 1 0}

test sizing-envelope-negative {a slope of rneg that falls with the current fails} -body {
    sizing::envelope -1e5 [spec::crystal "" tt] 5e-3
} -returnCodes error -match glob -result {the loop gain K is -* 1/s, so the loop does not regulate (dRn/dI -0.1 ohm/uA, G 5000 uA/V)}

# Pair gain from a sweep
proc sizing_test::sweep {shape {from -0.1} {to 0.1} {step 1e-3}} {
    set curve {}
    for {set n 0} {$from + $n * $step <= $to + 1e-12} {incr n} {
        set vd [expr {$from + $n * $step}]
        lappend curve [list $vd [apply $shape $vd]]
    }
    return $curve
}

test sizing-gain-linear {gain and operating point of a straight sweep} -body {
    set curve [sizing_test::sweep {{vd} {expr {100e-6 - 5e-4 * $vd}}}]
    set pair [sizing::pair_gain $curve 120e-6]
    puts [format "  vd %.4f mV, G %.6g uA/V" [expr {1e3 * [dict get $pair vd]}] [expr {1e6 * [dict get $pair gain]}]]
    list [expr {abs([dict get $pair vd] + 0.04) < 1e-12}] [expr {abs([dict get $pair gain] / 5e-4 - 1) < 1e-9}]
} -result {1 1}

test sizing-gain-curved {central difference on a curved sweep} -body {
    set curve [sizing_test::sweep {{vd} {expr {100e-6 * exp(-20 * $vd)}}} -0.1 0.1 1e-4]
    set pair [sizing::pair_gain $curve 100e-6]
    puts [format "  vd %.4f mV, G %.6g uA/V against 2000 uA/V" [expr {1e3 * [dict get $pair vd]}] [expr {1e6 * [dict get $pair gain]}]]
    list [expr {abs([dict get $pair vd]) < 1e-6}] [expr {abs([dict get $pair gain] / 2e-3 - 1) < 0.005}]
} -result {1 1}

test sizing-gain-above {a current just above the sweep's largest fails} -body {
    sizing::pair_gain [sizing_test::sweep {{vd} {expr {100e-6 - 5e-4 * $vd}}}] 150.1e-6
} -returnCodes error -result {the regulated output spans 50 uA to 150 uA, which misses 150.1 uA}

test sizing-gain-below {a current just below the sweep's least fails} -body {
    sizing::pair_gain [sizing_test::sweep {{vd} {expr {100e-6 - 5e-4 * $vd}}}] 49.9e-6
} -returnCodes error -result {the regulated output spans 50 uA to 150 uA, which misses 49.9 uA}

test sizing-gain-ends {a point just inside the central difference's reach of either end fails, just outside passes} -body {
    set curve [sizing_test::sweep {{vd} {expr {100e-6 - 5e-4 * $vd}}}]
    set step $sizing::gain_step
    set result {}
    foreach vd [list [expr {-0.1 + 0.9 * $step}] [expr {-0.1 + 1.1 * $step}] \
            [expr {0.1 - 1.1 * $step}] [expr {0.1 - 0.9 * $step}]] {
        set code [catch {sizing::pair_gain $curve [expr {100e-6 - 5e-4 * $vd}]} message]
        if {$code} { puts "  vd = [format %.2f [expr {1e3 * $vd}]] mV: $message" }
        lappend result $code
    }
    set result
} -result {1 0 0 1}

test sizing-gain-rise {a rise just past rounding fails, one just within passes} -body {
    set result {}
    foreach factor {1.1 0.9} {
        set curve [sizing_test::sweep {{vd} {expr {100e-6 - 5e-4 * $vd}}}]

        # Make the step into vd = 50 mV a rise of factor times the rounding
        set rise [expr {$factor * $sizing::gain_rise * 150e-6}]
        set index 150
        set shift [expr {[lindex $curve $index-1 1] + $rise - [lindex $curve $index 1]}]
        for {set n $index} {$n < [llength $curve]} {incr n} {
            lset curve $n 1 [expr {[lindex $curve $n 1] + $shift}]
        }
        set code [catch {sizing::pair_gain $curve 100e-6} message]
        if {$code} { puts "  rise of $factor times the rounding: $message" }
        lappend result $code
    }
    set result
} -result {1 0}

test sizing-gain-order {a sweep whose vd goes back fails} -body {
    set curve [sizing_test::sweep {{vd} {expr {100e-6 - 5e-4 * $vd}}}]
    sizing::pair_gain [lreplace $curve 10 11 [lindex $curve 11] [lindex $curve 10]] 100e-6
} -returnCodes error -match glob -result {the pair's sweep goes from vd = * V back to * V}

test sizing-gain-garbled {a garbled point fails} -body {
    set curve [sizing_test::sweep {{vd} {expr {100e-6 - 5e-4 * $vd}}}]
    sizing::pair_gain [lreplace $curve 5 5 {-0.095 abc}] 100e-6
} -returnCodes error -result {the pair's sweep holds '-0.095 abc', not a vd and a current}

test sizing-gain-short {a sweep of two points fails} -body {
    sizing::pair_gain {{0.0 2e-6} {0.1 1e-6}} 1.5e-6
} -returnCodes error -result {the pair's sweep holds 2 points, and needs at least 3}

test sizing-gain-missing {a missing pair sweep fails} -body {
    sizing::read_transfer [file join $sizing::root build ngspice no_such_run gain.txt] 601
} -returnCodes error -match glob -result {no transfer curve *gain.txt}

test sizing-gain-tt {the pair's sweep at tt falls and gives a gain at 150 uA} -body {
    puts "  running sizing/gain.sp at tt"
    set curve [sizing::steering tt]
    set pair [sizing::pair_gain $curve 150e-6]
    puts [format "  tt: %d points, %.1f uA to %.3g uA, vd %+.1f mV and G %.0f uA/V at 150 uA" [llength $curve] \
        [expr {1e6 * [lindex $curve 0 1]}] [expr {1e6 * [lindex $curve end 1]}] \
        [expr {1e3 * [dict get $pair vd]}] [expr {1e6 * [dict get $pair gain]}]]
    expr {[dict get $pair gain] > 0}
} -result 1

# Large-signal gm slope against a square law, where it is 1 / v0 exactly
test sizing-settled-slope {slope of the large-signal gm against the mean current of a square law} -body {
    set curve {}
    for {set n 0} {$n <= 1400} {incr n} {
        set v [expr {$n * 1e-3}]
        lappend curve [list $v [expr {1e-3 * $v * $v}]]
    }
    set settled [sizing::settled $curve 0.3 1.4e-3]
    set v0 [dict get $settled v0]
    puts [format "  v0 %.4f V: gm slope %.5f 1/V against %.5f 1/V" $v0 [dict get $settled gm_slope] [expr {1 / $v0}]]
    expr {abs([dict get $settled gm_slope] * $v0 - 1) < 1e-3}
} -result 1

# Approach of the start-up envelope to its settled value
#
# Rows are sampled 16 times a cycle, half a sample off the cycle's edges, and
# the trip falls at 1 us. envelope gives the amplitude at a time after the trip.
proc sizing_test::startup {envelope length {columns 4}} {
    set period 62.5e-9
    set pi [expr {acos(-1.0)}]
    set rows {}
    for {set n 0} {($n + 0.5) * $period / 16 < 1e-6 + $length} {incr n} {
        set time [expr {($n + 0.5) * $period / 16}]
        set after [expr {$time - 1e-6}]
        set amplitude [expr {$after < 0 ? 0.1 : [apply $envelope $after]}]
        set row [list $time [expr {0.5 + $amplitude * sin(2 * $pi * ($n + 0.5) / 16)}] \
            [expr {$after < 0 ? 0.0 : 1.8}] 1e-4]
        lappend rows [lrange $row 0 [expr {$columns - 1}]]
    }
    return $rows
}

# Envelope held at a gap of the settled 0.2 V through each 1 us bin
proc sizing_test::binned {gaps} {
    return [list {after} [format {
        set gaps {%s}
        set bin [expr {int($after / 1e-6)}]
        expr {0.2 * (1 - ($bin < [llength $gaps] ? [lindex $gaps $bin] : 0))}
    } $gaps]]
}

test sizing-approach-exponential {time constant of an exponential approach} -body {
    set rows [sizing_test::startup {{after} {expr {0.2 * (1 - 0.15 * exp(-$after / 8e-6))}}} 80e-6]
    set fit [sizing::approach $rows 0.9]
    puts [format "  tau %.3f us against 8 us, settled %.2f mV, %d bins from %.1f to %.1f us" \
        [expr {1e6 * [dict get $fit tau]}] [expr {1e3 * [dict get $fit settled]}] [dict get $fit bins] \
        [expr {1e6 * [dict get $fit from]}] [expr {1e6 * [dict get $fit to]}]]
    list [expr {abs([dict get $fit tau] / 8e-6 - 1) < 0.005}] [expr {abs([dict get $fit trip] - 1e-6) < 5e-9}]
} -result {1 1}

test sizing-approach-bounds {the fit starts at the first bin within 20% and stops before the first below 2%} -body {
    set rows [sizing_test::startup [sizing_test::binned {0.25 0.19 0.1 0.05 0.021 0.019 0.05}] 40e-6]
    set fit [sizing::approach $rows 0.9]
    dict with fit {
        puts [format "  %d bins from %.2f us to %.2f us, gap %.3f to %.3f" $bins [expr {1e6 * $from}] [expr {1e6 * $to}] $gap_from $gap_to]
    }
    list [dict get $fit bins] [format %.2f [expr {1e6 * [dict get $fit from]}]] [format %.3f [dict get $fit gap_from]] \
        [format %.3f [dict get $fit gap_to]]
} -result {4 1.50 0.190 0.021}

test sizing-approach-few {two bins between the gaps fail} -body {
    sizing::approach [sizing_test::startup [sizing_test::binned {0.1 0.05 0.01}] 40e-6] 0.9
} -returnCodes error -result {only 2 bins of 16 cycles lie between gaps of 20% and 2%}

test sizing-approach-never {an envelope that never comes within 20% of a short settling span fails} -body {
    set rows [sizing_test::startup {{after} {expr {$after < 29.5e-6 ? 0.1 : 0.2}}} 30e-6]
    sizing::approach $rows 0.9 {settle 0.5e-6}
} -returnCodes error -match glob -result {the envelope never comes within 20% of its settled *}

test sizing-approach-late {an envelope that comes within 2% only in the settling span fails} -body {
    set rows [sizing_test::startup {{after} {expr {0.2 * (1 - 0.15 * exp(-$after / 8e-6))}}} 30e-6]
    sizing::approach $rows 0.9
} -returnCodes error -match glob -result {the envelope comes within 2% of its settled * only in the last 20 us*}

test sizing-approach-untripped {a run that never trips fails} -body {
    sizing::approach [sizing_test::startup {{after} {expr {0.2}}} 30e-6] 2.0
} -returnCodes error -result {tripped never rises above 2.0 V}

test sizing-approach-columns {rows without the supply column fail} -body {
    sizing::approach [sizing_test::startup {{after} {expr {0.2}}} 2e-6 3] 0.9
} -returnCodes error -result {start-up rows must hold time, v(xi), tripped and supply current}

test sizing-approach-flat {a run whose xi stops swinging fails} -body {
    sizing::approach [sizing_test::startup {{after} {expr {$after < 10e-6 ? 0.2 : 0.0}}} 40e-6] 0.9
} -returnCodes error -result {xi does not swing at the end of the run}

test sizing-approach-options {a fit from a smaller gap to a larger one fails} -body {
    sizing::approach [sizing_test::startup {{after} {expr {0.2}}} 2e-6] 0.9 {high 0.02 low 0.2}
} -returnCodes error -result {the fit must run from a larger gap to a smaller one, not 0.02 to 0.2}

# Critical gm against the closed form for an ideal transconductance
test sizing-critical-ideal {critical gm of an ideal device against the root of the closed form} -body {
    set c1 16.5e-12
    set c2 16.5e-12
    set c3 2.3e-12
    set r1 150.0
    set circuit [pierce::circuit c_xi [expr {$c1 - 1e-12}] c_xo [expr {$c2 - 1e-12}] c0 $c3 c_pad 1e-12]
    set found [sizing::critical_gm [pierce::ideal 5e-3] $circuit $r1]
    set w [expr {2 * acos(-1) * 16e6}]
    set cs [expr {$c1 * $c2 + $c3 * ($c1 + $c2)}]
    set a [expr {$r1 * $c3 * $c3}]
    set b [expr {$c1 * $c2}]
    set c [expr {$r1 * $w * $w * $cs * $cs}]
    set root [expr {($b - sqrt($b * $b - 4 * $a * $c)) / (2 * $a)}]
    puts [format "  critical gm: bisection %.6g S, closed form %.6g S" $found $root]
    expr {abs($found / $root - 1) < 1e-4}
} -result 1

# Settled current against a transient of the same drive
test sizing-settled-transient {mean and fundamental of the large-signal model against a transient at tt} -body {
    set drain 0.65
    set curve [sizing::transfer tt $drain]
    set settled [sizing::settled $curve $sizing::amplitude 0.8e-3]
    set v0 [dict get $settled v0]
    set figures [ngspice::run [file join $sizing::root tests cases mg_drive.sp] -name sizing_test_drive \
        -header [list {*}[corners::named tt] ".param v0=$v0 amplitude=$sizing::amplitude drain_v=$drain"] \
        -figures {mean_ua fundamental_ua}]
    set model_mean [expr {1e6 * [dict get $settled current]}]
    set model_fundamental [expr {1e6 * [dict get $settled fundamental]}]
    list [sizing_test::near "mean (uA)" $model_mean [dict get $figures mean_ua] {model transient}] \
        [sizing_test::near "fundamental (uA)" $model_fundamental [dict get $figures fundamental_ua] {model transient}] \
        [expr {abs($model_fundamental / $sizing::amplitude / 1e6 / 0.8e-3 - 1) < 1e-6}]
} -result {ok ok 1}

# Transfer curve reader
test sizing-transfer-garbled {a garbled transfer curve fails} -body {
    set name sizing_transfer_garbled
    set folder [file join $sizing::root build ngspice $name]
    file mkdir $folder
    set handle [open [file join $folder transfer.txt] w]
    puts $handle " 0.0 1e-9\n 0.1 abc"
    close $handle
    sizing::read_transfer [file join $folder transfer.txt] 2
} -returnCodes error -match glob -result {unreadable line in *: ' 0.1 abc'}

test sizing-transfer-missing {a missing transfer curve fails} -body {
    sizing::read_transfer [file join $sizing::root build ngspice no_such_run transfer.txt] 2
} -returnCodes error -match glob -result {no transfer curve *}

test sizing-transfer-short {a transfer curve with fewer points than the run made fails} -body {
    set folder [file join $sizing::root build ngspice sizing_transfer_short]
    file mkdir $folder
    set handle [open [file join $folder transfer.txt] w]
    puts $handle " 0.0 1e-9\n 0.1 2e-9"
    close $handle
    sizing::read_transfer [file join $folder transfer.txt] 3
} -returnCodes error -match glob -result {*holds 2 points, the run made 3}

test sizing-current-outside {a gate voltage outside the curve fails} -body {
    sizing::current_at {{0.0 0.0} {1.0 1e-3}} 1.2
} -returnCodes error -match glob -result {gate voltage 1.2 lies outside*}

test sizing-solve-bracket {a target outside the bounds fails} -body {
    sizing::solve_for {apply {{x} {expr {2 * $x}}}} 5.0 0.0 1.0
} -returnCodes error -match glob -result {no solution between 0.0 and 1.0*}

cleanupTests
