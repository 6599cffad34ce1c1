# Power-down hand sum report

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]
source [file join $root tcl pd_hand.tcl]
package require md5

# Read the options
set options [dict create -out [file join $root reports pd.md]]
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "unknown option $key, expected one of [join [dict keys $options] {, }]"
        exit 2
    }
    dict set options $key $value
}

# Run at the one corner of the specification's pd row
set corner tt

# Check the rows against the netlists and the deck
puts "pd hand sum: checking the rows against the netlists"
set cells [pd::verify]

# Measure the figures and sum the rows
puts "pd hand sum: running pd_leakage.sp at $corner"
set rows [pd::rows [pd::run_leakage $corner pd_hand_leakage_$corner]]
set sum_pa [pd::total $rows]
puts [format "pd hand sum: %d rows, %.4f nA" [llength $rows] [expr {$sum_pa / 1000.0}]]

# Run the testbench, then again with a small gmin to show the junction share
puts "pd hand sum: running benches/pd.sp at $corner"
set bench_na [pd::run_bench $corner pd_hand_bench_$corner]
set gmin_na [pd::run_bench $corner pd_hand_bench_gmin_$corner ".options gmin=1e-15"]
puts [format "pd hand sum: testbench %.4f nA, %.4f nA with gmin = 1e-15 S" $bench_na $gmin_na]

# Compare and write the report
set verdict [pd::judge [expr {$sum_pa / 1000.0}] $bench_na]
puts "pd hand sum: $verdict"
set netlists {}
foreach path $pd::netlists {
    lappend netlists $path [string tolower [md5::md5 -hex -file [file join $root $path]]]
}
set command [string trim "tclsh scripts/pd_hand.tcl [join $argv]"]
set text [pd::report [dict create rows $rows sum_pa $sum_pa bench_na $bench_na gmin_na $gmin_na \
    verdict $verdict command $command netlists $netlists cells $cells]]
set handle [open [dict get $options -out] w]
puts $handle $text
close $handle
puts "pd hand sum: wrote [dict get $options -out]"
if {$verdict ne "ok"} {
    exit 1
}
