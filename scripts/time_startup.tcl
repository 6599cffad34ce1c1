#!/usr/bin/env tclsh
# xo16m start-up timing

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]
source [file join $root tcl envelope.tcl]

set usage "usage: tclsh scripts/time_startup.tcl ?-corner name? ?-stop seconds? ?largest_step?"
set deck [file join $root tests cases startup_cost.sp]
set build [file join $root build ngspice]

# Read the arguments
set corner ss_cold
set stop 1.5e-3
set step 2e-9
set positional {}
set words $argv
while {[llength $words]} {
    set words [lassign $words word]
    switch -- $word {
        -corner {
            set words [lassign $words corner]
        }
        -stop {
            set words [lassign $words stop]
        }
        -h - -help {
            puts $usage
            exit 0
        }
        default {
            lappend positional $word
        }
    }
}
if {[llength $positional] > 1} {
    puts stderr $usage
    exit 2
}
if {[llength $positional]} {
    set step [lindex $positional 0]
}
foreach {name value} [list "largest step" $step "stop time" $stop] {
    if {![string is double -strict $value] || $value <= 0} {
        puts stderr "$name must be a time above zero in seconds, not '$value'"
        exit 2
    }
}

# Name the run by its corner, step and stop time
set name [format "startup_cost_%s_%g_%g" $corner $step $stop]
set folder [file join $build $name]
puts "command: tclsh scripts/time_startup.tcl [join $argv]"
puts "run: ngspice -b deck.sp in build/ngspice/$name, one thread"
puts "corner $corner, largest step [format %g $step] s, [format %g [expr {$stop * 1e6}]] us after en"
flush stdout

# Time the run
set header [sizing::header $corner ".param max_step=$step stop_time=$stop"]
set begin [clock milliseconds]
set failed [catch {
    ngspice::run $deck -name $name -header $header -build $build \
        -figures {en_start_s time_points i_supply_end_ua}
} figures]
set wall [expr {([clock milliseconds] - $begin) / 1000.0}]
if {$failed} {
    puts [format "wall time: %.1f s, failed" $wall]
    puts stderr $figures
    exit 1
}
puts [format "wall time: %.1f s" $wall]
puts [format "time points: %d" [expr {round([dict get $figures time_points])}]]

# Read ngspice's own timing from the log
set handle [open [file join $folder run.log] r]
set log [read $handle]
close $handle
set own {}
foreach {label pattern} {
    analysis {Total analysis time \(seconds\) = (\S+)}
    transient {Transient analysis time = (\S+)}
} {
    if {[regexp -line -- $pattern $log -> seconds]} {
        lappend own [format "%s %.1f s" $label $seconds]
    }
}
if {[llength $own]} {
    puts "ngspice time: [join $own {, }]"
} else {
    puts "ngspice time: not printed"
}

# Measure the swing from the waveform
set en_start [dict get $figures en_start_s]
set result [envelope::reach [file join $folder swing.txt] $en_start]
if {[dict get $result reached]} {
    set after [expr {([dict get $result time] - $en_start) * 1e6}]
    puts [format "0.9 V peak-to-peak: %.3f us after en" $after]
} else {
    puts [format "0.9 V peak-to-peak: not reached (largest %.4g V)" [dict get $result largest]]
}
puts [format "final swing: %.4g V peak-to-peak, supply %.1f uA" [dict get $result final] \
    [dict get $figures i_supply_end_ua]]
