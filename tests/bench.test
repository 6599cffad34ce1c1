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

cleanupTests
