# Pair steering judge tests
package require tcltest 2
namespace import -force tcltest::*

namespace eval steer_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $steer_test::root tcl steer.tcl]

# Write a sweep of vd from -0.3 V to 0.3 V in 10 mV steps; shape gives the supply and output at vd
proc steer_test::write {name shape} {
    set lines {}
    for {set step -30} {$step <= 30} {incr step} {
        set vd [expr {$step * 0.01}]
        lassign [apply $shape $vd] supply output
        lappend lines [format "%.10e %.10e %.10e %.10e %.10e" $vd $supply $output \
            [expr {0.19 + abs($vd) / 2}] [expr {0.09 + abs($vd) / 2}]]
    }
    return [makeFile [join $lines "\n"] $name]
}

# Give the supply values in the reverse order of vd, each output kept with its supply
proc steer_test::reverse {rows} {
    set count [llength $rows]
    set reversed {}
    for {set i 0} {$i < $count} {incr i} {
        set mirror [lindex $rows [expr {$count - 1 - $i}]]
        lappend reversed [lreplace $mirror 0 0 [lindex $rows $i 0]]
    }
    return $reversed
}

# Judge a sweep, report it and return its verdict
proc steer_test::verdict {name rows} {
    set result [steer::judge $rows]
    puts [format "  %s: %s, %s" $name [dict get $result verdict] [dict get $result reason]]
    return [dict get $result verdict]
}

# Steering shapes: a tanh, a straight line and a diverted branch
set steer_test::shapes {
    tanh     {vd {set s [expr {(1 - tanh($vd / 0.05)) / 2}]; list [expr {40e-6 + 17 * 13e-6 * $s}] [expr {16 * 13e-6 * $s}]}}
    line     {vd {set s [expr {(0.3 - $vd) / 0.6}]; list [expr {60e-6 + 120e-6 * $s}] [expr {100e-6 * $s}]}}
    diverted {vd {set s [expr {(1 - tanh($vd / 0.05)) / 2}]; list 150e-6 [expr {200e-6 * $s}]}}
    fall_79  {vd {set s [expr {(0.3 - $vd) / 0.6}]; list [expr {50e-6 + 0.79 * 100e-6 * $s}] [expr {100e-6 * $s}]}}
    fall_81  {vd {set s [expr {(0.3 - $vd) / 0.6}]; list [expr {50e-6 + 0.81 * 100e-6 * $s}] [expr {100e-6 * $s}]}}
    plateau  {vd {set s [expr {$vd < 0 ? -$vd / 0.3 : 0.0}]; list [expr {20e-6 + 400e-6 * $s}] [expr {400e-6 * $s}]}}
    creep_11 {vd {set s [expr {$vd < 0 ? -$vd / 0.3 : 0.0}]; list [expr {20e-6 + 400e-6 * $s + ($vd > 0 ? 0.011 * 420e-6 * $vd / 0.3 : 0)}] [expr {400e-6 * $s}]}}
    creep_09 {vd {set s [expr {$vd < 0 ? -$vd / 0.3 : 0.0}]; list [expr {20e-6 + 400e-6 * $s + ($vd > 0 ? 0.009 * 420e-6 * $vd / 0.3 : 0)}] [expr {400e-6 * $s}]}}
}

# Good sweeps and the same values reversed against vd
test steer-falling-tanh {a supply that falls with the regulated output passes} -body {
    set rows [steer::read_sweep [steer_test::write tanh.txt [dict get $steer_test::shapes tanh]]]
    steer_test::verdict tanh $rows
} -result pass

test steer-reversed-tanh {the tanh values in the reverse order of vd fail} -body {
    set rows [steer_test::reverse [steer::read_sweep [steer_test::write tanh.txt [dict get $steer_test::shapes tanh]]]]
    set result [steer::judge $rows]
    puts "  tanh reversed: [dict get $result reason]"
    list [dict get $result verdict] [string match "largest*first*" [dict get $result reason]]
} -result {fail 1}

test steer-unequal-forward {a straight fall from 180 uA to 60 uA passes} -body {
    set rows [steer::read_sweep [steer_test::write line.txt [dict get $steer_test::shapes line]]]
    steer_test::verdict line $rows
} -result pass

test steer-unequal-reversed {the straight fall in the reverse order of vd fails} -body {
    set rows [steer_test::reverse [steer::read_sweep [steer_test::write line.txt [dict get $steer_test::shapes line]]]]
    steer_test::verdict "line reversed" $rows
} -result fail

test steer-rows-descending {points listed from the positive end are judged by vd} -body {
    set rows [lreverse [steer::read_sweep [steer_test::write line.txt [dict get $steer_test::shapes line]]]]
    steer_test::verdict "line from the positive end" $rows
} -result pass

test steer-figures {the figures are taken at the right points} -body {
    set rows [steer::read_sweep [steer_test::write line.txt [dict get $steer_test::shapes line]]]
    set result [steer::judge $rows]
    lmap key {points largest vd_largest least vd_least i_reg_largest least_headroom} {
        format %.4g [dict get $result $key]
    }
} -result {61 0.00018 -0.3 6e-05 0.3 0.0001 0.09}

# Diverted branch and the fall bound
test steer-diverted {a flat supply with a moving output fails} -body {
    set rows [steer::read_sweep [steer_test::write diverted.txt [dict get $steer_test::shapes diverted]]]
    set result [steer::judge $rows]
    puts "  diverted: [dict get $result reason]"
    list [dict get $result verdict] [string match "*less than 0.8*" [dict get $result reason]]
} -result {fail 1}

test steer-fall-79 {a fall of 79% of the output fails} -body {
    steer_test::verdict fall_79 [steer::read_sweep [steer_test::write fall_79.txt [dict get $steer_test::shapes fall_79]]]
} -result fail

test steer-fall-81 {a fall of 81% of the output passes} -body {
    steer_test::verdict fall_81 [steer::read_sweep [steer_test::write fall_81.txt [dict get $steer_test::shapes fall_81]]]
} -result pass

# Rise between successive points
foreach {name percent verdict} {rise_1.1 1.1 fail rise_0.9 0.9 pass} {
    test steer-$name "a rise of $percent% of the largest gives $verdict" -body {
        set rows [steer::read_sweep [steer_test::write line.txt [dict get $steer_test::shapes line]]]
        set previous [lindex $rows 29 1]
        set bumped [expr {$previous + $percent / 100.0 * [lindex $rows 0 1]}]
        steer_test::verdict $name [lreplace $rows 30 30 [lreplace [lindex $rows 30] 1 1 $bumped]]
    } -result $verdict
}

# Damaged files
# A plateau once the difference mirror has taken the whole output away
test steer-plateau {a supply that falls to a flat least at balance passes} -body {
    steer_test::verdict plateau [steer::read_sweep [steer_test::write plateau.txt [dict get $steer_test::shapes plateau]]]
} -result pass

test steer-creep-past {a supply that creeps up by 1.1% of the largest after its least fails} -body {
    set result [steer::judge [steer::read_sweep [steer_test::write creep.txt [dict get $steer_test::shapes creep_11]]]]
    puts "  creep 1.1%: [dict get $result reason]"
    list [dict get $result verdict] [string match "supply at the positive end*" [dict get $result reason]]
} -result {fail 1}

test steer-creep-inside {a supply that creeps up by 0.9% of the largest after its least passes} -body {
    steer_test::verdict creep_09 [steer::read_sweep [steer_test::write creep.txt [dict get $steer_test::shapes creep_09]]]
} -result pass

test steer-missing-file {a missing file is an error} -body {
    steer::read_sweep [file join [temporaryDirectory] no_such_sweep.txt]
} -returnCodes error -match glob -result {no sweep file *}

test steer-empty-file {an empty file is an error} -body {
    steer::read_sweep [makeFile "" empty.txt]
} -returnCodes error -match glob -result {*holds no points}

test steer-garbled-line {a field that is not a number is an error} -body {
    steer::read_sweep [makeFile "-3.0e-01 2.5e-04 2.2e-04 2.8e-01 1.8e-01\n-2.9e-01 2.5e-04 nan 2.7e-01 1.7e-01" garbled.txt]
} -returnCodes error -match glob -result {*:2: i_reg is not a number: 'nan'}

test steer-short-line {a line with too few columns is an error} -body {
    steer::read_sweep [makeFile "-3.0e-01 2.5e-04 2.2e-04 2.8e-01 1.8e-01\n-2.9e-01 2.5e-04 2.2e-04 2.7e-01" short.txt]
} -returnCodes error -match glob -result {*:2: expected 5 columns*}

cleanupTests
