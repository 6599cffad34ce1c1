# MIM array tests

package require tcltest 2
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] magic_run.tcl]

namespace eval mim_array_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell_script [file join $root cells mim_array_test.tcl]
}
source [file join $mim_array_test::root prims mim_array.tcl]

# Keep the device lines of a netlist
proc mim_array_test::devices {netlist} {
    set lines {}
    foreach line [split $netlist \n] {
        if {[string match X* $line]} { lappend lines $line }
    }
    return $lines
}

# Count device lines by model
proc mim_array_test::models {netlist} {
    set counts [dict create]
    foreach line [devices $netlist] {
        set model [lsearch -inline -glob $line sky130_fd_pr__*]
        dict incr counts $model
    }
    return [lsort -stride 2 $counts]
}

# Collect the MIM lines as {plus minus w l}, sorted
proc mim_array_test::capacitors {netlist} {
    set found {}
    foreach line [devices $netlist] {
        if {[lsearch $line sky130_fd_pr__cap_mim_m3_1] < 0} continue
        set w [string range [lsearch -inline -glob $line w=*] 2 end]
        set l [string range [lsearch -inline -glob $line l=*] 2 end]
        lappend found [list [lindex $line 1] [lindex $line 2] [expr {double($w)}] [expr {double($l)}]]
    }
    return [lsort $found]
}

# Sum the switch width on each drain net, with the gate of each
proc mim_array_test::switches {netlist} {
    set found [dict create]
    foreach line [devices $netlist] {
        if {[lsearch $line sky130_fd_pr__nfet_01v8] < 0} continue
        lassign $line name drain gate source bulk
        set w [string range [lsearch -inline -glob $line w=*] 2 end]
        set l [string range [lsearch -inline -glob $line l=*] 2 end]
        if {![dict exists $found $drain]} {
            dict set found $drain [dict create gate $gate source $source l $l fingers 0 w 0]
        }
        dict set found $drain fingers [expr {[dict get $found $drain fingers] + 1}]
        dict set found $drain w [expr {[dict get $found $drain w] + $w}]
    }
    return $found
}

# Walk each resistor chain from a start net to its far end
proc mim_array_test::chain {netlist from} {
    set left [lsearch -all -inline -glob [devices $netlist] *res_xhigh*]
    set path [list $from]
    while {[set next [lsearch -index 1 $left [lindex $path end]]] >= 0} {
        lappend path [lindex $left $next 2]
        set left [lreplace $left $next $next]
    }
    return $path
}

# Draw a cell script in Magic through the shared runner
proc mim_array_test::layout {cell} {
    variable root
    return [magic_run::layout $cell "source {[file join $root cells $cell.tcl]}"]
}

# Emit the test instance as make does
proc mim_array_test::emitted {} {
    variable cell_script
    return [exec [info nameofexecutable] $cell_script]
}

# Define a small array for the emitter tests
set mim_array_test::small {
    unit_w 12.5 unit_l 8 units 5 columns 3
    bits {0.1 0.2 0.4} switch_w 3 switch_l 0.35
    holder_length 7
    top xo trim t vss gnd
}


# Missing and garbled parameters

test mim_array-1.1 {a negative unit size is rejected} -body {
    mim_array::check {unit_w -10}
} -returnCodes error -match glob -result {mim_array: unit_w is -10, below its least value *}

test mim_array-1.2 {zero fixed units are rejected} -body {
    mim_array::check {units 0}
} -returnCodes error -match glob -result {mim_array: units is 0, below its least value 1}

test mim_array-1.3 {an unknown parameter is rejected} -body {
    mim_array::check {unit_width 10}
} -returnCodes error -match glob -result {mim_array: unknown parameter "unit_width"*}

test mim_array-1.4 {a bit list that is not numbers is rejected} -body {
    lmap bits {{0.2 big 0.8} {0x10} {NaN}} {
        catch {mim_array::check [list bits $bits]} message
        set message
    }
} -match glob -result {{mim_array: bit capacitance (pF) must be a number, not "big"} {* not "0x10"} {* not "NaN"}}

test mim_array-1.5 {a switch width below one finger of 0.42 um is rejected} -body {
    mim_array::check {switch_w 0.4}
} -returnCodes error -match glob -result {mim_array: switch_w is 0.4, below its least value 0.42}

test mim_array-1.6 {the least switch width is accepted} -body {
    dict get [mim_array::check {switch_w 0.42}] switch_w
} -result 0.42

test mim_array-1.7 {an empty bit list is rejected} -body {
    mim_array::check {bits {}}
} -returnCodes error -match glob -result {mim_array: bits must list one to eight *}

test mim_array-1.8 {a bit larger than one 30 um MIM is rejected} -body {
    mim_array::check {bits {0.2 1.9}}
} -returnCodes error -match glob -result {mim_array: bit capacitance (pF) is 1.9, above its greatest value *}

test mim_array-1.9 {a unit over 30 um is rejected} -body {
    mim_array::check {unit_l 30.5}
} -returnCodes error -match glob -result {mim_array: unit_l is 30.5, above its greatest value 30}

test mim_array-1.10 {a port named like an inner net is rejected} -body {
    lmap top {bottom2 BOTTOM1 vss} {
        catch {mim_array::check [list top $top]} message
        set message
    }
} -match glob -result {{*clashes with the inner nets*} {*clashes with the inner nets*} {*must differ*}}

test mim_array-1.11 {a switch length below 0.3 um is rejected} -body {
    mim_array::check {switch_l 0.15}
} -returnCodes error -match glob -result {mim_array: switch_l is 0.15, below its least value 0.3}

test mim_array-1.12 {a largest switch over one 100 um finger is rejected} -body {
    mim_array::check {bits {0.2 1.6} switch_w 13}
} -returnCodes error -match glob -result {mim_array: the largest bit's switch would be 104.0 um wide, above *}

test mim_array-1.13 {a holder over 200 um is rejected, 200 um is accepted} -body {
    catch {mim_array::check {holder_length 200.5}} message
    list $message [dict get [mim_array::check {holder_length 200}] holder_length]
} -result {{mim_array: holder_length is 200.5, above its greatest value 200} 200}

test mim_array-1.14 {the old holder_segments parameter is rejected} -body {
    mim_array::check {holder_segments 16}
} -returnCodes error -match glob -result {mim_array: unknown parameter "holder_segments"*}


# Emitted devices

test mim_array-2.1 {ports are the top plate, the trims in order, then vss} -body {
    lindex [split [mim_array::emit m $mim_array_test::small] \n] 0
} -result {.subckt m xo t0 t1 t2 gnd}

test mim_array-2.2 {fixed units: as many as asked, top to vss, of the unit size} -body {
    set fixed [lsearch -all -inline -index 1 [mim_array_test::capacitors [mim_array::emit m $mim_array_test::small]] gnd]
    list [llength $fixed] [lsort -unique $fixed]
} -result {5 {{xo gnd 12.5 8.0}}}

test mim_array-2.3 {one MIM a bit, a square of the bit's typical capacitance within 0.5%} -body {
    set bits [lsearch -all -inline -not -index 1 [mim_array_test::capacitors [mim_array::emit m $mim_array_test::small]] gnd]
    lmap bit $bits wanted {0.1 0.2 0.4} {
        lassign $bit top bottom w l
        set error [expr {[mim_array::capacitance $w $l] / $wanted - 1}]
        list $top $bottom [expr {$w == $l}] [expr {abs($error) < 0.005}]
    }
} -result {{xo bottom0 1 1} {xo bottom1 1 1} {xo bottom2 1 1}}

test mim_array-2.4 {bit sides follow the kit's typical MIM for the default bank} -body {
    lmap bit {0.2 0.4 0.8 1.6} { mim_array::side $bit }
} -result {9.85 13.99 19.85 28.13}

test mim_array-2.5 {one single-finger switch a bit: gate on its trim, width scaled with the bit} -body {
    set switches [mim_array_test::switches [mim_array::emit m $mim_array_test::small]]
    lmap bottom {bottom0 bottom1 bottom2} {
        dict with switches $bottom {}
        list $bottom $gate $source $fingers [format %.2f $w] $l
    }
} -result {{bottom0 t0 gnd 1 3.00 0.35} {bottom1 t1 gnd 1 6.00 0.35} {bottom2 t2 gnd 1 12.00 0.35}}

test mim_array-2.6 {unequal bits in both orders get the same switch for the same bit} -body {
    lmap bits {{0.1 0.4} {0.4 0.1}} {
        set switches [mim_array_test::switches [mim_array::emit m [list bits $bits switch_w 2]]]
        lmap bottom {bottom0 bottom1} { format %.1f [dict get $switches $bottom w] }
    }
} -result {{2.0 8.0} {8.0 2.0}}

test mim_array-2.7 {one holder a bit: one body of holder_length from the bottom plate to vss} -body {
    set netlist [mim_array::emit m $mim_array_test::small]
    set holders [lsearch -all -inline -glob [mim_array_test::devices $netlist] *res_xhigh*]
    lmap bottom {bottom0 bottom1 bottom2} {
        set path [mim_array_test::chain $netlist $bottom]
        set line [lsearch -inline -index 1 $holders $bottom]
        list [lindex $path end] [expr {[llength $path] - 1}] [lindex $line end]
    }
} -result {{gnd 1 l=7} {gnd 1 l=7} {gnd 1 l=7}}

test mim_array-2.8 {device count per model follows the parameters} -body {
    mim_array_test::models [mim_array::emit m $mim_array_test::small]
} -result {sky130_fd_pr__cap_mim_m3_1 8 sky130_fd_pr__nfet_01v8 3 sky130_fd_pr__res_xhigh_po_0p35 3}

test mim_array-2.9 {extent of the array does not depend on labels} -body {
    expr {[mim_array::extent {labels 0}] eq [mim_array::extent {labels 1}]}
} -result 1

test mim_array-2.10 {a switch scales with its bit when the ratio is not a whole number} -body {
    set switches [mim_array_test::switches [mim_array::emit m {bits {0.1 0.25 0.15} switch_w 2}]]
    lmap bottom {bottom0 bottom1 bottom2} { format %.2f [dict get $switches $bottom w] }
} -result {2.00 5.00 3.00}

test mim_array-2.11 {holders stand side by side left of the MIM grid and within its height} -body {
    set plan [mim_array::plan [mim_array::check {holder_length 108}]]
    lassign [dict get $plan ring_box] - - ring_right ring_top
    lassign [dict get $plan fixed_plate] plate_left - - plate_top
    set columns [lsort -unique [lmap origin [dict get $plan holder_origins] {lindex $origin 0}]]
    list [expr {$ring_right < $plate_left}] [expr {$ring_top <= $plate_top}] [llength $columns]
} -result {1 1 4}


# Layout in Magic

test mim_array-3.1 {test instance passes DRC} -body {
    dict get [mim_array_test::layout mim_array_test] drc
} -result 0

test mim_array-3.2 {extracted devices per model equal the emitted ones} -body {
    set extracted [mim_array_test::models [dict get [mim_array_test::layout mim_array_test] spice]]
    set emitted [mim_array_test::models [mim_array_test::emitted]]
    if {$extracted ne $emitted} {
        error "extracted $extracted, emitted $emitted"
    }
    set extracted
} -result {sky130_fd_pr__cap_mim_m3_1 5 sky130_fd_pr__nfet_01v8 2 sky130_fd_pr__res_xhigh_po_0p35 2}

test mim_array-3.3 {extracted MIM sizes equal the emitted ones} -body {
    set size {apply {{netlist} {
        lsort [lmap capacitor [mim_array_test::capacitors $netlist] { lrange $capacitor 2 3 }]
    }}}
    set extracted [{*}$size [dict get [mim_array_test::layout mim_array_test] spice]]
    set emitted [{*}$size [mim_array_test::emitted]]
    expr {$extracted eq $emitted ? "equal" : "extracted $extracted, emitted $emitted"}
} -result equal

cleanupTests
