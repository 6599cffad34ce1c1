# Layout primitive tests

# Listed misses
#
# None at present. A test that fails on the primitives as they stand carries
# the knownMiss constraint, which is off unless the runner is given
# -constraints knownMiss, and is listed here with the numbers seen.

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] magic_run.tcl]

namespace eval prims_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $prims_test::root prims assemble.tcl]

# Keep listed misses off unless asked for
testConstraint knownMiss [testConstraint knownMiss]

# Split a netlist into its device lines
proc prims_test::devices {netlist} {
    set lines {}
    foreach line [split $netlist \n] {
        if {[string match X* $line]} { lappend lines $line }
    }
    return $lines
}

# Count device lines by drain net, dummies apart
proc prims_test::drain_counts {netlist} {
    set counts [dict create]
    foreach line [devices $netlist] {
        lassign $line name drain gate source
        if {$drain eq $source && $gate eq $source} {
            dict incr counts dummy
        } else {
            dict incr counts $drain
        }
    }
    return [lsort -stride 2 $counts]
}

# Count device lines by model
proc prims_test::models {netlist} {
    set counts [dict create]
    foreach line [devices $netlist] {
        foreach word $line {
            if {[string match sky130_fd_pr__* $word]} { dict incr counts $word }
        }
    }
    return [lsort -stride 2 $counts]
}

# Collect the distinct model, w and l of the device lines
proc prims_test::sizes {netlist} {
    set found {}
    foreach line [devices $netlist] {
        set model [lsearch -inline -glob $line sky130_fd_pr__*]
        set w [lsearch -inline -glob $line w=*]
        set l [lsearch -inline -glob $line l=*]
        lappend found [list $model $w $l]
    }
    return [lsort -unique $found]
}

# Walk a resistor chain from one end, one segment a step
proc prims_test::chain {netlist from to} {
    set left [devices $netlist]
    set path [list $from]
    while {[lindex $path end] ne $to} {
        set next [lsearch -index 1 $left [lindex $path end]]
        if {$next < 0} {
            error "chain stops at [lindex $path end]"
        }
        lappend path [lindex $left $next 2]
        set left [lreplace $left $next $next]
    }
    return $path
}

# Gather each unit's stripes, s for a source
proc prims_test::unit_stripes {parameters} {
    set p [mirror::check $parameters]
    set stripes [lmap stripe [mirror::stripes $p] {expr {$stripe eq {} ? "s" : $stripe}}]
    set fingers [dict get $p fingers]
    set units {}
    for {set u 0} {$u < [llength [dict get $p pattern]]} {incr u} {
        set first [expr {[dict get $p dummies] + $u * $fingers}]
        lappend units [lrange $stripes $first [expr {$first + $fingers}]]
    }
    return $units
}

# Find the longest run of one letter
proc prims_test::longest_run {pattern} {
    set longest 0
    set run 0
    set last {}
    foreach letter $pattern {
        set run [expr {$letter eq $last ? $run + 1 : 1}]
        set longest [expr {max($longest, $run)}]
        set last $letter
    }
    return $longest
}

# Count each letter of a pattern
proc prims_test::letter_counts {pattern} {
    set counts [dict create]
    foreach letter $pattern { dict incr counts $letter }
    return [lsort -stride 2 $counts]
}

# Run a drawing in Magic through the shared runner
proc prims_test::layout {cell draw} {
    return [magic_run::layout $cell $draw]
}

# Define the rows drawn in Magic and emitted
set prims_test::nmos_row {
    type nfet w 1 l 0.5 fingers 2 pattern {A B B A} drains {A da B db}
    gate gn source vss bulk vss dummies 1 ring 1 labels 1
}
set prims_test::pmos_row {
    type pfet w 1 l 0.5 fingers 2 pattern {A B} drains {A pa B pb}
    gate gp source vdd bulk vdd dummies 2 ring 0 labels 1 origin {14 0}
}
set prims_test::rows_draw [list apply {{nmos pmos} {
    mirror::draw $nmos
    set drawn [mirror::draw $pmos]
    set box [dict get $drawn box]
    guard_ring::draw [list type ntap inner [layout::grow $box 0.4] contents $box]
}} $prims_test::nmos_row $prims_test::pmos_row]
set prims_test::resistor_row {segments 3 length 10 a a b b bulk vss labels 1}
set prims_test::single_row {
    type nfet w 3 l 0.3 fingers 1 pattern {S} drains {S d}
    gate g source vss bulk vss dummies 0 ring 1 labels 1
}


# Missing and garbled parameters

test prims-1.1 {mirror rejects a negative w} -body {
    mirror::check {w -1}
} -returnCodes error -match glob -result {mirror: w is -1, below its least value *}

test prims-1.2 {guard ring rejects a negative width} -body {
    guard_ring::check {inner {0 0 4 4} width -0.5}
} -returnCodes error -match glob -result {guard_ring: width is -0.5, below its least value *}

test prims-1.3 {resistor rejects a negative length} -body {
    resistor::check {length -10}
} -returnCodes error -match glob -result {resistor: length is -10, below its least value *}

test prims-1.4 {mirror rejects an empty pattern} -body {
    mirror::check {pattern {}}
} -returnCodes error -match glob -result {mirror: the pattern is empty}

test prims-1.5 {mirror rejects a letter with no drain net} -body {
    mirror::check {pattern {A C C A}}
} -returnCodes error -match glob -result {mirror: pattern letter "C" has no drain net}

test prims-1.6 {mirror rejects a lower-case letter} -body {
    mirror::check {pattern {a B B a} drains {a da B db}}
} -returnCodes error -match glob -result {mirror: pattern letter "a" is not a single capital letter}

test prims-1.7 {mirror rejects a two-character letter} -body {
    mirror::check {pattern {AB AB} drains {AB da}}
} -returnCodes error -match glob -result {mirror: pattern letter "AB" is not a single capital letter}

test prims-1.8 {mirror rejects an odd finger count} -body {
    mirror::check {fingers 3}
} -returnCodes error -match glob -result {mirror: fingers is 3; *even*}

test prims-1.9 {mirror rejects an unknown device type} -body {
    mirror::check {type nokit}
} -returnCodes error -match glob -result {mirror: unknown device "nokit"*}

test prims-1.10 {each primitive rejects an unknown parameter name} -body {
    lmap command {
        {mirror::check {width 2}}
        {guard_ring::check {inner {0 0 4 4} w 0.5}}
        {resistor::check {lenght 10}}
    } {
        catch $command message
        string trim [lindex [split $message (] 0]
    }
} -result {{mirror: unknown parameter "width"} {guard_ring: unknown parameter "w"} {resistor: unknown parameter "lenght"}}

test prims-1.11 {mirror rejects an odd-length parameter list} -body {
    mirror::check {w 2 l}
} -returnCodes error -match glob -result {mirror: parameters must come in name value pairs}

test prims-1.12 {guard ring rejects a missing inner box} -body {
    guard_ring::check {width 0.5}
} -returnCodes error -match glob -result {guard_ring: inner must be a box*}

test prims-1.13 {guard ring rejects contents just past each side} -body {
    lmap contents {
        {0.295 0.3 3.7 3.7}
        {0.3 0.295 3.7 3.7}
        {0.3 0.3 3.705 3.7}
        {0.3 0.3 3.7 3.705}
    } {
        catch {guard_ring::check [list inner {0 0 4 4} contents $contents]} message
        string match {guard_ring: inner box * is smaller than its contents *} $message
    }
} -result {1 1 1 1}

test prims-1.14 {guard ring accepts contents that just fit} -body {
    dict get [guard_ring::check {inner {0 0 4 4} contents {0.3 0.3 3.7 3.7}}] contents
} -result {0.3 0.3 3.7 3.7}

test prims-1.15 {mirror rejects a non-numeric w and fingers} -body {
    lmap command {
        {mirror::check {w wide}}
        {mirror::check {fingers two}}
        {mirror::check {fingers 2.5}}
    } {
        catch $command message
        set message
    }
} -result {{mirror: w must be a number, not "wide"} {mirror: fingers must be a whole number, not "two"} {mirror: fingers must be a whole number, not "2.5"}}

test prims-1.16 {mirror rejects w NaN} -body {
    mirror::check {w NaN}
} -returnCodes error -match glob -result {mirror: w *}

test prims-1.17 {guard ring rejects non-numeric contents} -body {
    guard_ring::check {inner {0 0 4 4} contents {1 1 x 3}}
} -returnCodes error -match glob -result {guard_ring: contents*x*}

test prims-1.18 {interdigitate rejects a count of zero} -body {
    assemble::interdigitate {A 0 B 4}
} -returnCodes error -match glob -result {interdigitate: count of A is 0, below its least value 1}

test prims-1.19 {mirror rejects one finger with two units or with dummies} -body {
    lmap parameters {
        {fingers 1 pattern {A B} drains {A da B db} dummies 0}
        {fingers 1 pattern {A} drains {A da} dummies 1}
        {fingers 1 pattern {A A} drains {A da} dummies 0}
    } {
        catch {mirror::check $parameters} message
        string match {mirror: fingers is 1; *exactly one unit and no dummies} $message
    }
} -result {1 1 1}

test prims-1.20 {mirror accepts one finger in a row of one unit without dummies} -body {
    dict get [mirror::check $prims_test::single_row] fingers
} -result 1


# Emitted devices

test prims-2.1 {mirror emits fingers x units per letter and two dummies a side} -body {
    prims_test::drain_counts [mirror::emit m {
        w 2 l 0.5 fingers 4 pattern {A B B A C} drains {A da B db C dc} dummies 2
    }]
} -result {da 8 db 8 dc 4 dummy 4}

test prims-2.2 {mirror emits w and l as given on every line} -body {
    prims_test::sizes [mirror::emit m {type pfet w 2.5 l 0.6 pattern {A B} dummies 1}]
} -result {{sky130_fd_pr__pfet_01v8 w=2.5 l=0.6}}

test prims-2.3 {mirror emits the kit model of each device type} -body {
    lmap type {nfet pfet} {
        dict keys [prims_test::models [mirror::emit m [list type $type]]]
    }
} -result {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}

test prims-2.4 {mirror ports are the drains in order, then gate, source and bulk} -body {
    lindex [split [mirror::emit m {pattern {A B} drains {B nb A na} gate g source s bulk b}] \n] 0
} -result {.subckt m nb na g s b}

test prims-2.5 {mirror ports keep one of each net} -body {
    lindex [split [mirror::emit m {pattern {A B} drains {A g B out} gate g source vss bulk vss}] \n] 0
} -result {.subckt m g out vss}

test prims-2.6 {mirror instance names stay unique for a letter D} -body {
    set names [lmap line [prims_test::devices [mirror::emit m {pattern {D} drains {D dd} dummies 1}]] {
        lindex $line 0
    }]
    expr {[llength [lsort -unique $names]] == [llength $names]}
} -result 1

test prims-2.7 {resistor emits one line a segment, each of the given length} -body {
    prims_test::sizes [resistor::emit r {segments 5 length 12.5}]
} -result {{sky130_fd_pr__res_xhigh_po_0p35 {} l=12.5}}

test prims-2.8 {resistor segment count and ports} -body {
    set netlist [resistor::emit r {segments 5 a top b bottom bulk sub}]
    list [lindex [split $netlist \n] 0] [llength [prims_test::devices $netlist]]
} -result {{.subckt r top bottom sub} 5}

test prims-2.9 {resistor chains a to b through every segment} -body {
    prims_test::chain [resistor::emit r {segments 4 a top b bottom prefix RX}] top bottom
} -result {top rx1 rx2 rx3 bottom}

test prims-2.10 {resistor rejects a port named like an inner node} -body {
    resistor::emit r {segments 4 a r2 b out}
} -returnCodes error -match glob -result {*clashes with the inner node names*}

test prims-2.11 {resistor chain never passes a port twice} -body {
    set path [prims_test::chain [resistor::emit r {segments 4 a in b out}] in out]
    llength [lsort -unique $path]
} -result 5

test prims-2.12 {a single-finger row emits one device: drain, gate, source, bulk} -body {
    prims_test::devices [mirror::emit m $prims_test::single_row]
} -result {{XS1 d g vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3}}


# Interdigitated and symmetric patterns

test prims-3.1 {mirror has its dummies at both ends and nowhere else} -body {
    set gates [mirror::gates [mirror::check {pattern {A B B A} dummies 2}]]
    lsearch -all -exact $gates {}
} -result {0 1 10 11}

test prims-3.2 {each unit alternates source and drain and ends on a source} -body {
    prims_test::unit_stripes {pattern {A B B A} fingers 2 dummies 1}
} -result {{s A s} {s B s} {s B s} {s A s}}

test prims-3.3 {four-finger units alternate source and drain} -body {
    prims_test::unit_stripes {pattern {A B} fingers 4 dummies 2}
} -result {{s A s A s} {s B s B s}}

test prims-3.4 {interdigitate {A 4 B 4} is symmetric and interleaved} -body {
    set pattern [assemble::interdigitate {A 4 B 4}]
    list [expr {$pattern eq [lreverse $pattern]}] [prims_test::letter_counts $pattern] \
        [prims_test::longest_run $pattern]
} -result {1 {A 4 B 4} 2}

test prims-3.5 {interdigitate keeps symmetry and counts for unequal counts in both orders} -body {
    lmap counts {{A 2 B 6} {B 6 A 2}} {
        set pattern [assemble::interdigitate $counts]
        list [expr {$pattern eq [lreverse $pattern]}] [prims_test::letter_counts $pattern]
    }
} -result {{1 {A 2 B 6}} {1 {A 2 B 6}}}

test prims-3.6 {interdigitate interleaves unequal counts in both orders} -body {
    lmap counts {{A 2 B 6} {B 6 A 2}} {
        prims_test::longest_run [assemble::interdigitate $counts]
    }
} -result {2 2}

test prims-3.7 {interdigitate rejects two odd counts, which cannot be symmetric} -body {
    assemble::interdigitate {P 1 Q 1 R 4 B 6}
} -returnCodes error -match glob -result {*odd counts*}

test prims-3.8 {interdigitate {P 2 Q 2 R 4 B 6} is symmetric} -body {
    set pattern [assemble::interdigitate {P 2 Q 2 R 4 B 6}]
    expr {$pattern eq [lreverse $pattern]}
} -result 1

test prims-3.9 {a single-finger row has a source stripe, then its drain} -body {
    prims_test::unit_stripes $prims_test::single_row
} -result {{s S}}


# Layout in Magic

test prims-4.1 {DRC flags a met1 line narrower than the rule} -body {
    dict get [prims_test::layout drc_probe {
        layout::rect metal1 0 0 0.1 2
        layout::pin probe metal1 0 0 0.1 2
    }] drc
} -match regexp -result {^[1-9][0-9]*$}

test prims-4.2 {mirror rows and guard rings pass DRC} -body {
    dict get [prims_test::layout mirror_rows $prims_test::rows_draw] drc
} -result 0

test prims-4.3 {extracted devices per model equal the emitted ones} -body {
    set extracted [prims_test::models [dict get [prims_test::layout mirror_rows $prims_test::rows_draw] spice]]
    set emitted [prims_test::models [mirror::emit n $prims_test::nmos_row][mirror::emit p $prims_test::pmos_row]]
    if {$extracted ne $emitted} {
        error "extracted $extracted, emitted $emitted"
    }
    set extracted
} -result {sky130_fd_pr__nfet_01v8 10 sky130_fd_pr__pfet_01v8 8}

test prims-4.4 {extracted w and l equal the emitted ones} -body {
    set extracted [prims_test::sizes [dict get [prims_test::layout mirror_rows $prims_test::rows_draw] spice]]
    set emitted [prims_test::sizes [mirror::emit n $prims_test::nmos_row][mirror::emit p $prims_test::pmos_row]]
    expr {$extracted eq $emitted ? $emitted : "extracted $extracted, emitted $emitted"}
} -result {{sky130_fd_pr__nfet_01v8 w=1 l=0.5} {sky130_fd_pr__pfet_01v8 w=1 l=0.5}}

test prims-4.5 {resistor row passes DRC} -body {
    dict get [prims_test::layout resistor_row [list resistor::draw $prims_test::resistor_row]] drc
} -result 0

test prims-4.6 {extracted resistor segments equal the emitted ones} -body {
    set run [prims_test::layout resistor_row [list resistor::draw $prims_test::resistor_row]]
    list [prims_test::models [dict get $run spice]] [prims_test::models [resistor::emit r $prims_test::resistor_row]]
} -result {{sky130_fd_pr__res_xhigh_po_0p35 3} {sky130_fd_pr__res_xhigh_po_0p35 3}}

test prims-4.7 {single-finger row passes DRC} -body {
    dict get [prims_test::layout single_row [list mirror::draw $prims_test::single_row]] drc
} -result 0

test prims-4.8 {single-finger row extracts one device of the emitted w and l on its nets} -body {
    set run [prims_test::layout single_row [list mirror::draw $prims_test::single_row]]
    set devices [prims_test::devices [dict get $run spice]]
    set emitted [prims_test::sizes [mirror::emit m $prims_test::single_row]]
    set extracted [prims_test::sizes [dict get $run spice]]
    if {$extracted ne $emitted} {
        error "extracted $extracted, emitted $emitted"
    }
    list [llength $devices] [lsort [lrange [lindex $devices 0] 1 4]] $extracted
} -result {1 {d g vss vss} {{sky130_fd_pr__nfet_01v8 w=3 l=0.3}}}

cleanupTests
