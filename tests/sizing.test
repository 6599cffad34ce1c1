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

# Envelope model against a step response of the same loop
test sizing-envelope-step {closed-loop time constant against the tail of a time-domain step of the loop} -body {
    set k [sizing::gain_for $sizing::target_tau]
    set crystal [spec::crystal "" tt]
    set r1 [dict get $crystal xtal_r1]
    set rate [expr {$r1 / (2 * [dict get $crystal xtal_l1])}]
    set gain [expr {$k * $r1 / ($rate * $sizing::amplitude * 1.0)}]
    set model [sizing::envelope 1.0 $crystal $gain]

    # tau_d y'' + y' + K y = 0 from y = 1; fit the tail once the fast pole has died
    set step 1e-8
    set y 1.0
    set v 0.0
    set samples {}
    for {set n 1} {$n <= 30000} {incr n} {
        set a [expr {-($v + $k * $y) / $sizing::detector_tau}]
        set v [expr {$v + $a * $step}]
        set y [expr {$y + $v * $step}]
        if {$n == 20000 || $n == 30000} { lappend samples $y }
    }
    lassign $samples y1 y2
    set fitted [expr {100e-6 / log($y1 / $y2)}]
    puts [format "  K %.0f 1/s: model tau %.2f us, step response tail %.2f us" $k [expr {1e6 * [dict get $model tau]}] [expr {1e6 * $fitted}]]
    expr {abs([dict get $model tau] - $sizing::target_tau) < 1e-9 && abs($fitted / [dict get $model tau] - 1) < 0.01}
} -result 1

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
