# Unit test runner
package require tcltest 2

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Run the files in a child and pass its report through as it comes
if {![info exists ::env(TESTS_CHILD)]} {
    set ::env(TESTS_CHILD) 1
    set pipe [open |[list [info nameofexecutable] [info script] {*}$argv 2>@1] r]
    set summary ""
    set broken 0
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total passed skipped failed]} {
            set summary [list $total $passed $skipped $failed]
        }
        if {[string match "Test files exiting with errors:*" $line]} {
            set broken 1
        }
    }
    set status [catch {close $pipe}]
    if {$summary eq ""} {
        puts "the test run printed no summary"
        puts "0 passed, 1 failed"
        exit 1
    }
    lassign $summary total passed skipped failed
    if {$broken} {
        # A file that stopped while loading counts as one failure
        puts "a test file stopped with an error while loading"
        incr failed
    }
    puts "$passed passed, $failed failed, $skipped skipped"
    if {$failed > 0 || $total == 0 || $status} { exit 1 }
    exit 0
}

namespace import tcltest::*
set scratch [file join $root build tests]
file mkdir $scratch
configure -testdir $here -file {*.test} -verbose {start pass skip error} \
    -tmpdir $scratch -singleproc 1 {*}$argv
runAllTests
