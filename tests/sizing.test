# Solver against the yin and loop benches
package require tcltest 2
namespace import -force tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] sizing sizing.tcl]

namespace eval sizing_test {
    variable tolerance 0.05
}

# Compare two figures of one kind and say how far apart they are
proc sizing_test::near {what solver bench} {
    variable tolerance
    set error [expr {$solver / $bench - 1.0}]
    puts [format "  %s: solver %.5g, bench %.5g (%+.2f%%)" $what $solver $bench [expr {100 * $error}]]
    if {$solver * $bench <= 0} {
        return "$what has a different sign in the solver ($solver) and the bench ($bench)"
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

cleanupTests
