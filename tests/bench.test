# Bench driver helpers
package require tcltest 2
namespace import -force tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl bench.tcl]

# Options
test bench-options-default {the largest step defaults to 4 ns and the trim code to the corner's} -body {
    set options [bench::options {-corner tt}]
    list [dict get $options -step] [dict get $options -trim] [bench::extras $options]
} -result {4e-9 {} {{.param max_step=4e-9}}}

test bench-options-trim {a trim code follows the step so that it overrides the corner's} -body {
    bench::extras [bench::options {-corner tt -trim 0 -step 1e-9}]
} -result {{.param max_step=1e-9} {.param trim_code=0}}

test bench-options-unknown {an unknown option fails} -body {
    bench::options {-corners tt}
} -returnCodes error -match glob -result {unknown option -corners*}

test bench-options-odd {a lone word fails} -body {
    bench::options {-corner}
} -returnCodes error -match glob -result {options come in pairs*}

test bench-options-step {a step that is not a time up to 10 ns fails, and 10 ns passes} -body {
    list [catch {bench::options {-step 11e-9}}] [catch {bench::options {-step abc}}] \
        [catch {bench::options {-step 0}}] [catch {bench::options {-step 10e-9}}]
} -result {1 1 1 0}

test bench-options-trim-range {trim codes 16 and -1 fail, 0 and 15 pass} -body {
    lmap code {16 -1 0 15 1.5} { catch {bench::options [list -trim $code]} }
} -result {1 1 0 0 1}

# Setup
test bench-setup-no-corner {outside sign-off a run needs a corner} -setup {
    array unset ::env SIGNOFF_*
} -body {
    bench::setup startup {}
} -returnCodes error -result {outside sign-off, give -corner NAME}

test bench-setup-unknown-corner {an unknown corner fails} -setup {
    array unset ::env SIGNOFF_*
} -body {
    bench::setup startup {-corner nokit}
} -returnCodes error -match glob -result {no corner nokit in *}

test bench-setup-missing-header {under sign-off a header that is not there fails} -setup {
    set ::env(SIGNOFF_HEADER) [file join [temporaryDirectory] no_header.spice]
    set ::env(SIGNOFF_NETLIST) [makeFile "* cells" cells.spice]
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
    set ::env(SIGNOFF_VDD) 1.8
} -body {
    bench::setup startup {}
} -cleanup {
    array unset ::env SIGNOFF_*
} -returnCodes error -match glob -result {SIGNOFF_HEADER names no file*}

test bench-setup-missing-setting {under sign-off a missing supply setting fails} -setup {
    set ::env(SIGNOFF_HEADER) [makeFile "* header" header.spice]
    set ::env(SIGNOFF_NETLIST) [makeFile "* cells" cells.spice]
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
} -body {
    bench::setup startup {}
} -cleanup {
    array unset ::env SIGNOFF_*
} -returnCodes error -result {SIGNOFF_VDD is not set}

test bench-setup-signoff {under sign-off the header and cells are included and the run goes into its folder} -setup {
    set ::env(SIGNOFF_HEADER) [makeFile "* header" header.spice]
    set ::env(SIGNOFF_NETLIST) [makeFile "* cells" cells.spice]
    set ::env(SIGNOFF_DIR) [temporaryDirectory]
    set ::env(SIGNOFF_VDD) 1.62
    set ::env(SIGNOFF_CORNER) ss_cold
} -body {
    set setup [bench::setup startup {}]
    list [llength [dict get $setup header]] [dict get $setup vdd] [dict get $setup corner] \
        [expr {[dict get $setup build] eq [temporaryDirectory]}]
} -cleanup {
    array unset ::env SIGNOFF_*
} -result {3 1.62 ss_cold 1}

# Loop model
namespace eval bench_test {
    variable real $bench::loop_model
    variable fixture [file join [file dirname [file normalize [info script]]] cases loop_model_seven.txt]
    set handle [open $fixture r]
    variable lines [split [string trimright [read $handle]] "\n"]
    close $handle
}

# Point the loop model at a copy of the fixture with some lines changed
#
# edits pairs a line index with its new text, and an empty text drops the line.
proc bench_test::model {name edits} {
    variable lines
    set changed $lines
    foreach {index text} [lsort -stride 2 -integer -decreasing $edits] {
        if {$text eq ""} {
            set changed [lreplace $changed $index $index]
        } else {
            lset changed $index $text
        }
    }
    set bench::loop_model [makeFile [join $changed "\n"] $name]
}

# Run a script and give its error, or "no error"
proc bench_test::refuse {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    puts "  $message"
    return $message
}

proc bench_test::restore {} {
    variable real
    set bench::loop_model $real
}

test bench-loop-path {the loop model is read from the reports folder} -body {
    expr {$bench::loop_model eq [file join $bench::root reports loop_model.txt]}
} -result 1

test bench-loop-good {three time constants are rounded up to whole 62.5 ns cycles} -setup {
    set bench::loop_model $bench_test::fixture
} -body {
    set windows [lmap corner {tt ss_cold ff_hot} {
        set window [bench::settle_window $corner]
        puts "  $corner: [format %.6g [expr {$window * 1e6}]] us"
        format %.4f [expr {$window / 62.5e-9}]
    }]
    list $windows [expr {abs([bench::settle_window tt] - 64.5e-6) < 1e-15}] \
        [bench::loop_figure tt kick_tau_us] [bench::loop_figure ff_hot phase_margin_deg] \
        [bench::loop_figure ss_cold crossover_per_s]
} -cleanup {
    bench_test::restore
} -result {{1032.0000 1698.0000 725.0000} 1 9.8 72.8 82000.0}

test bench-loop-largest {with no corner the largest time constant sets the window} -setup {
    set bench::loop_model $bench_test::fixture
} -body {
    expr {[bench::settle_window ""] / 62.5e-9}
} -cleanup {
    bench_test::restore
} -result 1698.0

# The largest in the first row, then in the last
foreach {name edits expected} {
    first {2 {tt 1.2e5 68.0 36.01 1.46 9.8}} 1729.0
    last {8 {ff_hot 1.6e5 72.8 35.38 1.46 7.2}} 1699.0
} {
    test bench-loop-largest-$name "with no corner the largest time constant in the $name row sets the window" -setup {
        bench_test::model loop_model_$name.txt $edits
    } -body {
        expr {[bench::settle_window ""] / 62.5e-9}
    } -cleanup {
        bench_test::restore
    } -result $expected
}

test bench-loop-missing {a missing loop model fails} -setup {
    set bench::loop_model [file join [temporaryDirectory] no_loop_model.txt]
} -body {
    list [bench_test::refuse {bench::settle_window tt}] [bench_test::refuse {bench::loop_figure tt kick_tau_us}]
} -cleanup {
    bench_test::restore
} -match glob -result {{no loop model *no_loop_model.txt*} {no loop model *no_loop_model.txt*}}

test bench-loop-header {a wrong or missing header fails} -body {
    bench_test::model loop_model_header.txt {1 {corner crossover_per_s phase_margin_deg kick_tau_us c_i_pf slowest_tau_us}}
    set swapped [bench_test::refuse {bench::settle_window tt}]
    bench_test::model loop_model_no_header.txt {1 {}}
    set missing [bench_test::refuse {bench::settle_window tt}]
    bench_test::model loop_model_comments.txt {1 {} 2 {} 3 {} 4 {} 5 {} 6 {} 7 {} 8 {}}
    list $swapped $missing [bench_test::refuse {bench::settle_window ""}]
} -cleanup {
    bench_test::restore
} -match glob -result {{*loop_model_header.txt:2: the header must be 'corner crossover_per_s phase_margin_deg slowest_tau_us c_i_pf kick_tau_us', not *} {*loop_model_no_header.txt:2: the header must be *, not 'tt 1.2e5 68.0 21.5 1.46 9.8'} {*loop_model_comments.txt holds no header}}

test bench-loop-fields {a row with a field too few or too many fails} -body {
    bench_test::model loop_model_short.txt {5 {ss_cold 0.82e5 61.4 35.37 1.46}}
    set short [bench_test::refuse {bench::settle_window tt}]
    bench_test::model loop_model_long.txt {5 {ss_cold 0.82e5 61.4 35.37 1.46 14.9 2}}
    list $short [bench_test::refuse {bench::loop_figure tt c_i_pf}]
} -cleanup {
    bench_test::restore
} -match glob -result {{*loop_model_short.txt:6: expected 6 fields, found 5 in 'ss_cold 0.82e5 61.4 35.37 1.46'} {*loop_model_long.txt:6: expected 6 fields, found 7 *}}

test bench-loop-number {a field that is not a finite decimal number fails} -body {
    lmap {name text} {
        letter {tt 1.2e5 68.0 21.5x 1.46 9.8}
        nan {tt 1.2e5 nan 21.5 1.46 9.8}
        overflow {tt 1.2e5 68.0 21.5 1.46 1e999}
        hex {tt 0x1d4c0 68.0 21.5 1.46 9.8}
    } {
        bench_test::model loop_model_$name.txt [list 2 $text]
        bench_test::refuse {bench::settle_window ss_cold}
    }
} -cleanup {
    bench_test::restore
} -match glob -result {{*:3: slowest_tau_us '21.5x' is not a number *} {*:3: phase_margin_deg 'nan' is not a number *} {*:3: kick_tau_us '1e999' is not a number *} {*:3: crossover_per_s '0x1d4c0' is not a number *}}

test bench-loop-positive {a value of zero or below fails} -body {
    lmap {name text} {
        zero {ss_hot 0.95e5 64.0 0 1.46 12.3}
        negative {ss_hot 0.95e5 64.0 -28.2 1.46 12.3}
        underflow {ss_hot 0.95e5 64.0 28.2 1e-999 12.3}
        margin {ss_hot 0.95e5 -1.0 28.2 1.46 12.3}
    } {
        bench_test::model loop_model_$name.txt [list 6 $text]
        bench_test::refuse {bench::settle_window tt}
    }
} -cleanup {
    bench_test::restore
} -match glob -result {{*:7: slowest_tau_us must be above zero, not 0} {*:7: slowest_tau_us must be above zero, not -28.2} {*:7: c_i_pf must be above zero, not 1e-999} {*:7: phase_margin_deg must be above zero, not -1.0}}

test bench-loop-twice {a corner that appears twice fails, whichever row holds the larger value} -body {
    bench_test::model loop_model_twice_larger.txt {3 {tt 1.2e5 68.0 60.0 1.46 9.8}}
    set larger [bench_test::refuse {bench::settle_window ""}]
    bench_test::model loop_model_twice_smaller.txt {3 {tt 1.2e5 68.0 1.0 1.46 9.8}}
    list $larger [bench_test::refuse {bench::loop_figure ff_cold kick_tau_us}]
} -cleanup {
    bench_test::restore
} -match glob -result {{*loop_model_twice_larger.txt:4: corner tt appears twice} {*loop_model_twice_smaller.txt:4: corner tt appears twice}}

test bench-loop-absent {a corner without a row fails, and with no corner every row must be there} -body {
    bench_test::model loop_model_absent.txt {6 {}}
    list [bench_test::refuse {bench::settle_window ss_hot}] [bench_test::refuse {bench::loop_figure ss_hot kick_tau_us}] \
        [bench_test::refuse {bench::settle_window ""}] [expr {[bench::settle_window ff_hot] / 62.5e-9}]
} -cleanup {
    bench_test::restore
} -match glob -result {{*loop_model_absent.txt has no row for corner ss_hot} {*loop_model_absent.txt has no row for corner ss_hot} {*loop_model_absent.txt has no row for ss_hot, so the largest time constant is not known} 725.0}

test bench-loop-unknown-corner {a row or a request for a corner outside the limits file fails} -body {
    set asked [bench_test::refuse {bench::settle_window nokit}]
    bench_test::model loop_model_unknown.txt {8 {ff_hott 1.6e5 72.8 15.1 1.46 7.2}}
    list $asked [bench_test::refuse {bench::settle_window tt}]
} -setup {
    set bench::loop_model $bench_test::fixture
} -cleanup {
    bench_test::restore
} -match glob -result {{*loop_model_seven.txt has no row for corner nokit} {*loop_model_unknown.txt:9: ff_hott is not a corner of the limits file}}

test bench-loop-column {an unknown column, or a figure with no corner, fails} -setup {
    set bench::loop_model $bench_test::fixture
} -body {
    list [bench_test::refuse {bench::loop_figure tt slowest_tau}] [bench_test::refuse {bench::loop_figure tt corner}] \
        [bench_test::refuse {bench::loop_figure "" kick_tau_us}]
} -cleanup {
    bench_test::restore
} -result {{the loop model has no column slowest_tau, expected one of crossover_per_s, phase_margin_deg, slowest_tau_us, c_i_pf, kick_tau_us} {the loop model has no column corner, expected one of crossover_per_s, phase_margin_deg, slowest_tau_us, c_i_pf, kick_tau_us} {name a corner to read kick_tau_us from the loop model}}

cleanupTests
