# Start-up table and characterisation readers
package require tcltest 2
namespace import -force tcltest::*

namespace eval characterise_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests characterise]

    # Output of a start-up run that tripped and settled
    variable good {startup: settle window 90 us for corner tt
startup: running tt in build/benches/startup_tt
t_start_us = 354.3125
amp_mv = 201.2
amp_trip_pct = 85.4
overshoot_pct = 4.2
t_trip_us = 354.3125
i_boost_ua = 583.8
tripped = 1
settle_pct = 0.12
}

    # Output of a start-up run that the bench rejected
    variable rejected {startup: settle window 90 us for corner ss_cold
startup: running ss_cold in build/benches/startup_ss_cold
the trip came at 93.46% of the settled amplitude, outside 80% to 90%
    while executing
"error [format "the trip came at %.4g%% of the settled amplitude, outside %g%% to %g%%"  $trip_pct $band_low $band_high]"
    (procedure "startup::measure" line 90)
}
}
source [file join $characterise_test::root scripts characterise.tcl]

# Replace one line of the good output
proc characterise_test::edit {pattern replacement} {
    variable good
    return [regsub -line -- $pattern $good $replacement]
}

# Give a run result whose trip is a figure, or "" for a run without one
proc characterise_test::run {trip} {
    if {$trip eq ""} {
        return [dict create figures {} error "ngspice run run failed (run.log): Timestep too small"]
    }
    return [dict create figures [dict create amp_trip_pct $trip] error ""]
}

# Write a run folder as signoff sim leaves it
proc characterise_test::folder {name header log} {
    variable scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    if {$header ne ""} {
        set handle [open [file join $folder header.spice] w]
        puts $handle $header
        close $handle
    }
    if {$log ne ""} {
        set handle [open [file join $folder command.log] w]
        puts -nonewline $handle $log
        close $handle
    }
    return $folder
}

# Write a configuration file
proc characterise_test::config {name text} {
    variable scratch
    file mkdir $scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Read a good run, and runs that must fail
test characterise-parse-good "a complete run gives every figure and no error" -body {
    set result [startup_table::startup_run $characterise_test::good 0]
    list [dict get $result error] [dict get $result figures amp_mv] [dict get $result figures t_start_us] \
        [dict size [dict get $result figures]]
} -result {{} 201.2 354.3125 8}
test characterise-parse-unknown-status "a complete run with no exit status is read the same" -body {
    dict get [startup_table::startup_run $characterise_test::good] error
} -result {}
test characterise-parse-garbled "a garbled figure fails the run" -body {
    dict get [startup_table::startup_run [characterise_test::edit {^amp_mv = .*$} {amp_mv = 2o1.2}] 0] error
} -result {garbled figure line 'amp_mv = 2o1.2'}
test characterise-parse-nan "a figure of nan fails the run" -body {
    dict get [startup_table::startup_run [characterise_test::edit {^overshoot_pct = .*$} {overshoot_pct = nan}] 0] error
} -result {garbled figure line 'overshoot_pct = nan'}
test characterise-parse-empty-value "a figure with no value fails the run" -body {
    dict get [startup_table::startup_run [characterise_test::edit {^i_boost_ua = .*$} {i_boost_ua =}] 0] error
} -result {garbled figure line 'i_boost_ua ='}
test characterise-parse-twice "a figure printed twice fails the run" -body {
    dict get [startup_table::startup_run "$characterise_test::good\namp_mv = 190.0\n" 0] error
} -result {amp_mv printed twice}
test characterise-parse-missing "a missing figure fails the run" -body {
    dict get [startup_table::startup_run [characterise_test::edit {^overshoot_pct = .*\n} {}] 0] error
} -result {printed no overshoot_pct}
test characterise-parse-stray "a stray line fails a run with no exit status" -body {
    dict get [startup_table::startup_run "$characterise_test::good\nSegmentation fault\n"] error
} -result {Segmentation fault}
test characterise-parse-truncated "a run cut off before its figures fails" -body {
    dict get [startup_table::startup_run "startup: running tt in build/benches/startup_tt\n"] error
} -result {printed no t_start_us, amp_mv, amp_trip_pct, overshoot_pct, i_boost_ua}
test characterise-parse-status "a run that exits non-zero with no error text fails" -body {
    dict get [startup_table::startup_run "startup: running tt in build/benches/startup_tt\n" 1] error
} -result {exited with status 1 and printed no error text}
test characterise-parse-killed "a killed run fails even with every figure" -body {
    dict get [startup_table::startup_run $characterise_test::good "killed by SIGTERM"] error
} -result {exited with status killed by SIGTERM and printed no error text}
test characterise-parse-error "an error text is the run's error, without its trace" -body {
    set result [startup_table::startup_run $characterise_test::rejected 1]
    list [dict get $result error] [dict size [dict get $result figures]]
} -result {{the trip came at 93.46% of the settled amplitude, outside 80% to 90%} 0}
test characterise-parse-error-lines "an error text of several lines is joined" -body {
    dict get [startup_table::startup_run "startup: running tt in x\nno preset\nfor corner 'zz'\n    while executing\n\"error\"\n" 1] error
} -result {no preset for corner 'zz'}
test characterise-parse-after-figures "an error after some figures fails the run" -body {
    dict get [startup_table::steady_run "steady: running tt in x\ni_supply_ua = 117.1\nsteady: checking the disable case\nclk has a runt after en falls\n    while executing\n" 1] error
} -result {clk has a runt after en falls}
test characterise-parse-untripped "a run that never tripped fails the start-up reading" -body {
    dict get [startup_table::startup_run "t_start_us = 1510\ntripped = 0\n" 0] error
} -result {tripped never rose, and the run stopped untripped at 1510.0 us}
test characterise-parse-ramp "a detector ramp needs its balance" -body {
    list [dict get [startup_table::ramp_run "detector_ramp: running tt\na_trip_mv = 170.1\na_bal_mv = 204.9\n" 0] error] \
        [dict get [startup_table::ramp_run "detector_ramp: running tt\na_trip_mv = 170.1\n" 0] error]
} -result {{} {printed no a_bal_mv}}

# Take figures from a run, or from the error text that states them
test characterise-figure-printed "a printed figure is taken" -body {
    startup_table::figure [startup_table::startup_run $characterise_test::good 0] amp_trip_pct
} -result 85.4
test characterise-figure-stated-trip "a rejected run's trip is taken from its error text" -body {
    startup_table::figure [startup_table::startup_run $characterise_test::rejected 1] amp_trip_pct
} -result 93.46
test characterise-figure-stated-overshoot "a rejected run's overshoot is taken from its error text" -body {
    set text "the envelope overshot the settled amplitude by 12.5% in the cycle that starts 3 us after the trip, above the 10% limit\n    while executing\n"
    startup_table::figure [startup_table::startup_run $text 1] overshoot_pct
} -result 12.5
test characterise-figure-absent "a figure that is neither printed nor stated is empty" -body {
    startup_table::figure [startup_table::startup_run $characterise_test::rejected 1] amp_mv
} -result {}
test characterise-figure-garbled-statement "a garbled statement of the trip gives no figure" -body {
    startup_table::figure [dict create figures {} error "the trip came at 9x% of the settled amplitude"] amp_trip_pct
} -result {}

# Select samples by their trip, each side of 80% and 90%
test characterise-outside-band "samples just outside 80% and 90% are chosen, just inside are not" -body {
    set samples {}
    foreach {name trip} {a 79.99 b 80.0 c 80.01 d 89.99 e 90.0 f 90.01} {
        lappend samples $name [characterise_test::run $trip]
    }
    characterise::outside $samples
} -result {outside {a 79.99 f 90.01} unknown {}}
test characterise-outside-order "the selection keeps the order of the samples" -body {
    set samples [list high [characterise_test::run 95.0] low [characterise_test::run 70.0]]
    dict get [characterise::outside $samples] outside
} -result {high 95.0 low 70.0}
test characterise-outside-stated "a rejected sample is chosen by the trip in its error text" -body {
    dict get [characterise::outside [list x [startup_table::startup_run $characterise_test::rejected 1]]] outside
} -result {x 93.46}
test characterise-outside-unknown "a sample that failed otherwise has no trip and is listed apart" -body {
    characterise::outside [list x [characterise_test::run ""] y [characterise_test::run 85.0]]
} -result {outside {} unknown x}
test characterise-outside-none "no samples give an empty selection" -body {
    characterise::outside {}
} -result {outside {} unknown {}}

# Judge the table's figures just each side of every limit
test characterise-judge-pass "figures on the limits pass" -body {
    startup_table::judge {tt {ratio 97.0 trip 80.0 overshoot 10.0} ss_cold {ratio 103.0 trip 90.0 overshoot 0.0}}
} -result {{The settled amplitude lies within 3% of the detector's balance at every corner in the table.} {The trip lies within 80% to 90% of the settled amplitude at every corner in the table.} {The overshoot is at most 10% at every corner in the table.}}
test characterise-judge-high "figures just past the upper limits are named" -body {
    startup_table::judge {tt {ratio 103.01 trip 90.01 overshoot 10.01} ss_cold {ratio 100 trip 85 overshoot 5}}
} -result {{The settled amplitude lies further than 3% from the detector's balance at tt (103.01% of the balance).} {The trip lies outside 80% to 90% of the settled amplitude at tt (90.01%).} {The overshoot exceeds 10% at tt (10.01%).}}
test characterise-judge-low "figures just past the lower limits are named" -body {
    lrange [startup_table::judge {tt {ratio 100 trip 85 overshoot 5} ss_cold {ratio 96.99 trip 79.99 overshoot 5}}] 0 1
} -result {{The settled amplitude lies further than 3% from the detector's balance at ss_cold (96.99% of the balance).} {The trip lies outside 80% to 90% of the settled amplitude at ss_cold (79.99%).}}
test characterise-judge-unknown "a corner without a figure is named and does not pass" -body {
    startup_table::judge {tt {ratio 100 trip 85 overshoot 5} ff_hot {ratio "" trip 93.46 overshoot ""}}
} -result {{The settled amplitude is not known at ff_hot, where a run failed.} {The trip lies outside 80% to 90% of the settled amplitude at ff_hot (93.46%).} {The overshoot is not known at ff_hot, where a run failed.}}
test characterise-judge-both "corners outside and unknown are both named" -body {
    lindex [startup_table::judge {tt {ratio 104 trip 85 overshoot 5} ff_hot {ratio "" trip 85 overshoot 5}}] 0
} -result {The settled amplitude lies further than 3% from the detector's balance at tt (104.00% of the balance). It is not known at ff_hot, where a run failed.}
test characterise-judge-empty "no corners is an error" -body {
    startup_table::judge {}
} -returnCodes error -result {no corner to judge}

# Read signoff's run folders
test characterise-sample-good "a sample folder gives its seed and figures" -body {
    set folder [characterise_test::folder good ".param MC_MM_SWITCH=1\n.option seed=7 \n" $characterise_test::good]
    set result [characterise::sample $folder]
    list [dict get $result seed] [dict get $result error] [dict get $result figures amp_trip_pct]
} -result {7 {} 85.4}
test characterise-sample-nominal "the nominal folder needs no seed" -body {
    set folder [characterise_test::folder nominal ".param MC_MM_SWITCH=0\n.option seed=1\n" $characterise_test::good]
    set result [characterise::sample $folder 0]
    list [dict get $result seed] [dict get $result error]
} -result {{} {}}
test characterise-sample-mismatch-off "a sample whose header leaves mismatch off fails" -body {
    set folder [characterise_test::folder off ".param MC_MM_SWITCH=0\n.option seed=7\n" $characterise_test::good]
    dict get [characterise::sample $folder] error
} -match glob -result {*does not switch mismatch on (MC_MM_SWITCH=1)}
test characterise-sample-no-seed "a sample whose header sets no seed fails" -body {
    set folder [characterise_test::folder seedless ".param MC_MM_SWITCH=1\n" $characterise_test::good]
    dict get [characterise::sample $folder] error
} -match glob -result {*sets no seed}
test characterise-sample-no-log "a sample without its log fails" -body {
    set folder [characterise_test::folder logless ".param MC_MM_SWITCH=1\n.option seed=3\n" ""]
    dict get [characterise::sample $folder] error
} -match glob -result {no command.log in *}
test characterise-sample-no-folder "a sample without its folder fails" -body {
    dict get [characterise::sample [file join $characterise_test::scratch absent]] error
} -match glob -result {signoff left no run folder *}
test characterise-sample-rejected "a rejected sample keeps its seed and error" -body {
    set folder [characterise_test::folder rejected ".param MC_MM_SWITCH=1\n.option seed=12\n" $characterise_test::rejected]
    set result [characterise::sample $folder]
    list [dict get $result seed] [dict get $result error]
} -result {12 {the trip came at 93.46% of the settled amplitude, outside 80% to 90%}}

# Read the limit of the fault's row
test characterise-limit-project "the project's configuration gives startup_worst" -body {
    characterise::limit [file join $characterise_test::root signoff xo16m.toml] startup_worst
} -result 1500.0
test characterise-limit-found "a row's max is read among other tables" -body {
    set path [characterise_test::config found.toml "\[library\]\nmax = 3\n\[\[spec\]\]\nname = \"other\"\nmax = 7\n\[\[spec\]\]\nname = \"startup_worst\"\nfigure = \"startup.t_start_us\"\nmax = 1500 # us\n"]
    characterise::limit $path startup_worst
} -result 1500.0
test characterise-limit-absent "a missing row is an error" -body {
    set path [characterise_test::config absent.toml "\[\[spec\]\]\nname = \"startup\"\nmax = 1500\n"]
    characterise::limit $path startup_worst
} -returnCodes error -match glob -result {*holds 0 \[\[spec\]\] rows named startup_worst, not one}
test characterise-limit-twice "a row given twice is an error" -body {
    set path [characterise_test::config twice.toml "\[\[spec\]\]\nname = \"startup_worst\"\nmax = 1500\n\[\[spec\]\]\nname = \"startup_worst\"\nmax = 1400\n"]
    characterise::limit $path startup_worst
} -returnCodes error -match glob -result {*holds 2 \[\[spec\]\] rows named startup_worst, not one}
test characterise-limit-no-max "a row without a numeric max is an error" -body {
    set path [characterise_test::config nomax.toml "\[\[spec\]\]\nname = \"startup_worst\"\nmax = \"fast\"\n"]
    characterise::limit $path startup_worst
} -returnCodes error -match glob -result {row startup_worst of * has no numeric max}
test characterise-limit-no-file "a missing configuration is an error" -body {
    characterise::limit [file join $characterise_test::scratch none.toml] startup_worst
} -returnCodes error -match glob -result {no configuration *}

# Judge the fault run just each side of the row's limit
test characterise-fault-past "a start-up just past the limit catches the fault" -body {
    characterise::fault_verdict [dict create figures {t_start_us 1500.1 tripped 1} error ""] 1500
} -result {caught {The run printed t_start_us 1500.1, tripped 1. The specification's startup_worst row allows at most 1500 us of t_start_us at ss_cold, so the row fails with the fault in place and the fault would be caught.}}
test characterise-fault-on "a start-up on the limit does not catch the fault" -body {
    lindex [characterise::fault_verdict [dict create figures {t_start_us 1500.0 tripped 1} error ""] 1500] 0
} -result {not caught}
test characterise-fault-untripped "an untripped run is caught by its length" -body {
    characterise::fault_verdict [startup_table::require [startup_table::parse "t_start_us = 1510\ntripped = 0\n" startup 0] t_start_us] 1500
} -result {caught {The run printed t_start_us 1510, tripped 0. The latch never tripped, so t_start_us is the length of an untripped run. The specification's startup_worst row allows at most 1500 us of t_start_us at ss_cold, so the row fails with the fault in place and the fault would be caught.}}
test characterise-fault-failed "a fault run that fails is no catch" -body {
    lindex [characterise::fault_verdict [startup_table::startup_run $characterise_test::rejected 1] 1500] 0
} -result failed

file delete -force $characterise_test::scratch
cleanupTests
