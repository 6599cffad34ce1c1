# gm_core operating point and its helpers
package require tcltest 2
namespace import -force tcltest::*

namespace eval gm_core_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root tests cases gm_core_op.sp]
    variable tolerance 0.25
    variable results [dict create]

    # Hand calculation with the boost on, from the design note
    variable hand {
        tt      {i_ref_on_ua 5.79 gm_on_ms 20.4}
        ss_cold {i_ref_on_ua 3.23 gm_on_ms 15.5}
    }
}
source [file join $gm_core_test::root tcl corners.tcl]
source [file join $gm_core_test::root tcl ngspice.tcl]

# Compare one figure of a run with the hand calculation
proc gm_core_test::near {corner name} {
    variable results
    variable hand
    variable tolerance
    set expected [dict get $hand $corner $name]
    set actual [dict get $results $corner $name]
    set error [expr {$actual / $expected - 1.0}]
    puts [format "  %s %s = %.4g against %.4g from the hand calculation (%+.1f%%)" $corner $name $actual $expected [expr {100 * $error}]]
    if {abs($error) > $tolerance} {
        return "$name = $actual is more than [expr {round(100 * $tolerance)}]% from $expected"
    }
    return ok
}

# Run the deck at the two corners of the hand calculation
foreach corner {tt ss_cold} {
    test gm_core-run-$corner "gm_core_op.sp runs at $corner" -body {
        puts "  running gm_core_op.sp at $corner"
        set figures [ngspice::run $gm_core_test::deck -name gm_core_op_$corner \
            -header [corners::named $corner] \
            -figures {i_ref_on_ua i_total_on_ua gm_on_ms vxi_on_v gm_off_ms startup_ok}]
        dict set gm_core_test::results $corner $figures
        puts [format "  %s: I_ref %.3f uA, I_total %.1f uA, gm %.3f mS, v(xi) %.3f V" $corner \
            [dict get $figures i_ref_on_ua] [dict get $figures i_total_on_ua] \
            [dict get $figures gm_on_ms] [dict get $figures vxi_on_v]]
        return done
    } -result done

    test gm_core-reference-$corner "reference current at $corner against the hand calculation" -body {
        gm_core_test::near $corner i_ref_on_ua
    } -result ok

    test gm_core-gm-$corner "transconductor gm at $corner against the hand calculation" -body {
        gm_core_test::near $corner gm_on_ms
    } -result ok

    test gm_core-startup-$corner "reference starts from zero and MSK is off at $corner" -body {
        expr {[dict get $gm_core_test::results $corner startup_ok] == 1}
    } -result 1
}

# Runner: a good deck and each way a run must fail
test ngspice-figures {every name = value line is returned} -body {
    set deck [makeFile "runner check\nR1 a 0 1k\nV1 a 0 2\n.control\nop\nlet current_ma = -i(v1) * 1e3\nprint current_ma\necho \"answer = 42\"\n.endc\n.end" ngspice_good.sp]
    set figures [ngspice::run $deck -name check_good -figures {current_ma answer}]
    list [format %.3f [dict get $figures current_ma]] [dict get $figures answer]
} -result {2.000 42}

test ngspice-missing-deck {a missing deck fails} -body {
    ngspice::run [file join [temporaryDirectory] no_such_deck.sp] -name check_missing
} -returnCodes error -match glob -result {no deck *}

test ngspice-error-line {a deck whose run prints an Error line fails} -body {
    set deck [makeFile "runner error\nR1 a 0 1k\nV1 a 0 2\n.control\nop\nlet broken = no_such_vector * 2\necho \"broken = 1\"\n.endc\n.end" ngspice_error.sp]
    ngspice::run $deck -name check_error
} -returnCodes error -match glob -result {ngspice run check_error failed*Error*}

test ngspice-missing-figure {a requested figure that is not printed fails} -body {
    set deck [makeFile "runner missing figure\nR1 a 0 1k\nV1 a 0 2\n.control\nop\necho \"present = 1\"\n.endc\n.end" ngspice_figure.sp]
    ngspice::run $deck -name check_figure -figures {present absent}
} -returnCodes error -match glob -result {ngspice run check_figure printed no absent*}

# Corner headers
test corners-ss-cold {ss_cold takes the ss devices with high resistors and capacitors} -body {
    set lines [corners::named ss_cold]
    list [llength [lsearch -all -glob $lines *parameters_fet_ss.spice]] \
        [llength [lsearch -all -glob $lines *parameters_res_high.spice]] \
        [llength [lsearch -all -glob $lines *rescap/res_high__cap_high.spice]] \
        [llength [lsearch -all -glob $lines *res_nom*]] [lrange $lines end-1 end]
} -result {1 1 1 0 {{.temp -40} {.param vdd=1.62}}}

test corners-tt {tt keeps the typical passives} -body {
    set lines [corners::named tt]
    list [llength [lsearch -all -glob $lines *rescap/res_typical__cap_typical.spice]] [lindex $lines end-1]
} -result {1 {.temp 27}}

test corners-paths {every include names an existing file by its whole path} -body {
    set missing {}
    foreach line [corners::named ff_hot] {
        if {[regexp {^\.include (\S+)$} $line -> path] && ([file pathtype $path] ne "absolute" || ![file exists $path])} {
            lappend missing $path
        }
    }
    set missing
} -result {}

test corners-unknown-process {an unknown process fails} -body {
    corners::header nokit typical typical 27 1.8
} -returnCodes error -match glob -result {no section nokit in *}

test corners-unknown-corner {an unknown corner fails} -body {
    corners::named nokit
} -returnCodes error -match glob -result {no corner nokit in *}

test corners-mixed-passives {typical resistors with high capacitors fail} -body {
    corners::header ss typical high 27 1.8
} -returnCodes error -match glob -result {*res and cap together*}

cleanupTests
