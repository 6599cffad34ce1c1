# Common-centroid pair tests

package require tcltest 2
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] magic_run.tcl]

namespace eval pair_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $pair_test::root prims pair.tcl]

# Split a netlist into its device lines
proc pair_test::devices {netlist} {
    set lines {}
    foreach line [split $netlist \n] {
        if {[string match X* $line]} { lappend lines $line }
    }
    return $lines
}

# Count device lines by drain and gate, dummies apart
proc pair_test::terminal_counts {netlist} {
    set counts [dict create]
    foreach line [devices $netlist] {
        lassign $line name drain gate source
        if {$drain eq $source && $gate eq $source} {
            dict incr counts dummy
        } else {
            dict incr counts "$drain $gate"
        }
    }
    return [lsort -stride 2 $counts]
}

# Count device lines by model
proc pair_test::models {netlist} {
    set counts [dict create]
    foreach line [devices $netlist] {
        foreach word $line {
            if {[string match sky130_fd_pr__* $word]} { dict incr counts $word }
        }
    }
    return [lsort -stride 2 $counts]
}

# Collect the distinct model, w and l of the device lines
proc pair_test::sizes {netlist} {
    set found {}
    foreach line [devices $netlist] {
        set model [lsearch -inline -glob $line sky130_fd_pr__*]
        set w [lsearch -inline -glob $line w=*]
        set l [lsearch -inline -glob $line l=*]
        lappend found [list $model $w $l]
    }
    return [lsort -unique $found]
}

# Return the centroid of each letter's units in microns
proc pair_test::centroids {parameters} {
    set sums [dict create]
    foreach unit [pair::units $parameters] {
        lassign $unit letter row column x y
        dict update sums $letter entry {
            lassign [expr {[info exists entry] ? $entry : {0 0 0}}] n sx sy
            set entry [list [incr n] [expr {$sx + $x}] [expr {$sy + $y}]]
        }
    }
    set result {}
    foreach letter {A B} {
        lassign [dict get $sums $letter] n sx sy
        lappend result [format %.6f [expr {$sx / $n}]] [format %.6f [expr {$sy / $n}]]
    }
    return $result
}

# Run a drawing in Magic through the shared runner
proc pair_test::layout {cell draw} {
    return [magic_run::layout $cell $draw]
}

# Define the small pairs drawn in Magic and emitted
set pair_test::nmos_pair {
    type nfet w 1 l 0.5 fingers 2 pattern {ABBA BAAB}
    drains {A da B db} gates {A ga B gb} source tail bulk vss dummies 1 labels 1
}
set pair_test::pmos_pair {
    type pfet w 1 l 0.5 fingers 2 pattern {ABBA}
    drains {A pa B pb} gates {A pga B pgb} source vdd bulk vdd dummies 2 labels 1 origin {20 0}
}
set pair_test::pairs_draw [list apply {{nmos pmos} {
    pair::draw $nmos
    pair::draw $pmos
}} $pair_test::nmos_pair $pair_test::pmos_pair]


# Missing and garbled parameters

test pair-1.1 {pair rejects an empty pattern and an empty row} -body {
    lmap pattern {{} {ABBA {}}} {
        catch {pair::check [list pattern $pattern]} message
        set message
    }
} -result {{pair: the pattern is empty} {pair: the pattern has an empty row}}

test pair-1.2 {pair rejects any letter but A and B} -body {
    lmap pattern {ACCA abba ABBA-} {
        catch {pair::check [list pattern $pattern]} message
        set message
    }
} -result {{pair: pattern letter "C" in row "ACCA" is not A or B} {pair: pattern letter "a" in row "abba" is not A or B} {pair: pattern letter "-" in row "ABBA-" is not A or B}}

test pair-1.3 {pair rejects an odd finger count} -body {
    pair::check {fingers 3}
} -returnCodes error -match glob -result {pair: fingers is 3; *even*}

test pair-1.4 {pair rejects an unknown device type} -body {
    pair::check {type nokit}
} -returnCodes error -match glob -result {pair: unknown device "nokit"*}

test pair-1.5 {pair rejects AABB, whose centroids differ} -body {
    pair::check {pattern {AABB}}
} -returnCodes error -result {pair: pattern {AABB} is not common-centroid: A centres at (0.5, 0) and B at (2.5, 0), in units from the top left}

test pair-1.6 {pair rejects two rows whose centroids differ in one direction only} -body {
    lmap pattern {{AABB AABB} {AAAA BBBB} {ABAB ABAB}} {
        catch {pair::check [list pattern $pattern]} message
        string match {pair: pattern * is not common-centroid: *} $message
    }
} -result {1 1 1}

test pair-1.7 {pair accepts ABBA, ABBA over BAAB and AB over BA} -body {
    lmap pattern {ABBA {ABBA BAAB} {AB BA}} {
        dict get [pair::check [list pattern $pattern]] pattern
    }
} -result {ABBA {ABBA BAAB} {AB BA}}

test pair-1.8 {pair rejects unequal sides and unequal rows} -body {
    lmap pattern {{ABBAA} {ABBA BAA}} {
        catch {pair::check [list pattern $pattern]} message
        set message
    }
} -result {{pair: A has 3 units and B has 2; the two sides need as many} {pair: row "BAA" has 3 units and the first row 4; every row needs as many}}

test pair-1.9 {pair rejects drains or gates that do not name A and B} -body {
    lmap parameters {{drains {A da}} {gates {A ga C gc}} {drains {A da B db C dc}}} {
        catch {pair::check $parameters} message
        string match {pair: * must name the nets of A and B*} $message
    }
} -result {1 1 1}

test pair-1.10 {pair rejects shared nets, but lets the source be the bulk} -body {
    set results {}
    foreach parameters {{gates {A da B gb}} {source ga} {bulk db}} {
        catch {pair::check $parameters} message
        lappend results [string match {pair: *} $message]
    }
    lappend results [dict get [pair::check {source vss bulk vss}] source]
} -result {1 1 1 vss}

test pair-1.11 {pair rejects an unknown parameter, a non-numeric w and a short l} -body {
    lmap parameters {{width 2} {w wide} {l 0.15}} {
        catch {pair::check $parameters} message
        string trim [lindex [split $message (] 0]
    }
} -result {{pair: unknown parameter "width"} {pair: w must be a number, not "wide"} {pair: l is 0.15, below its least value 0.3}}


# Emitted devices

test pair-2.1 {pair emits fingers x units per side and dummies at each row end} -body {
    pair_test::terminal_counts [pair::emit p {
        w 2 l 1 fingers 4 pattern {ABBA BAAB} dummies 2
    }]
} -result {{da ga} 16 {db gb} 16 dummy 8}

test pair-2.2 {one-row pair emits two units a side} -body {
    pair_test::terminal_counts [pair::emit p {fingers 2 pattern {ABBA} dummies 1}]
} -result {{da ga} 4 {db gb} 4 dummy 2}

test pair-2.3 {pair emits the kit model, w and l on every line} -body {
    lmap type {nfet pfet} {
        pair_test::sizes [pair::emit p [list type $type w 2.5 l 0.6 pattern {ABBA BAAB}]]
    }
} -result {{{sky130_fd_pr__nfet_01v8 w=2.5 l=0.6}} {{sky130_fd_pr__pfet_01v8 w=2.5 l=0.6}}}

test pair-2.4 {pair ports are drain A, drain B, gate A, gate B, source and bulk} -body {
    list [lindex [split [pair::emit p {drains {A x B y} gates {A u B v} source t bulk b}] \n] 0] \
        [lindex [split [pair::emit p {source vss bulk vss}] \n] 0]
} -result {{.subckt p x y u v t b} {.subckt p da db ga gb vss}}

test pair-2.5 {pair instance names are unique} -body {
    set names [lmap line [pair_test::devices [pair::emit p {pattern {ABBA BAAB} dummies 2}]] {
        lindex $line 0
    }]
    expr {[llength [lsort -unique $names]] == [llength $names]}
} -result 1


# Common-centroid placement

test pair-3.1 {placed units of A and B share a centroid in both directions} -body {
    lmap pattern {ABBA {ABBA BAAB} {AB BA}} {
        lassign [pair_test::centroids [list w 2 l 1 pattern $pattern]] ax ay bx by
        list [expr {$ax eq $bx}] [expr {$ay eq $by}]
    }
} -result {{1 1} {1 1} {1 1}}

test pair-3.2 {ABBA over BAAB puts two units of each side in each row} -body {
    set counts {}
    foreach unit [pair::units {pattern {ABBA BAAB}}] {
        dict incr counts [lrange $unit 0 1]
    }
    lsort -stride 2 $counts
} -result {{A 0} 2 {A 1} 2 {B 0} 2 {B 1} 2}

test pair-3.3 {every row has its dummies at both ends and nowhere else} -body {
    set p [pair::check {pattern {ABBA BAAB} fingers 2 dummies 2}]
    lmap letters [pair::rows $p] {
        lsearch -all -exact [pair::gates $p $letters] {}
    }
} -result {{0 1 10 11} {0 1 10 11}}

test pair-3.4 {each unit alternates source and drain and ends on a source} -body {
    set p [pair::check {pattern {ABBA BAAB} fingers 4 dummies 1}]
    lmap letters [pair::rows $p] {
        set stripes [lmap stripe [pair::stripes $p $letters] {expr {$stripe eq {} ? "s" : $stripe}}]
        set units {}
        for {set u 0} {$u < 4} {incr u} {
            set first [expr {1 + $u * 4}]
            lappend units [lrange $stripes $first [expr {$first + 4}]]
        }
        set units
    }
} -result {{{s A s A s} {s B s B s} {s B s B s} {s A s A s}} {{s B s B s} {s A s A s} {s A s A s} {s B s B s}}}

test pair-3.5 {two rows lie one row pitch apart, every unit inside the extent} -body {
    set parameters {pattern {ABBA BAAB} origin {3 -2}}
    lassign [pair::extent $parameters] x0 y0 x1 y1
    set inside 1
    set heights {}
    foreach unit [pair::units $parameters] {
        lassign $unit letter row column x y
        if {$x <= $x0 || $x >= $x1 || $y <= $y0 || $y >= $y1} { set inside 0 }
        dict set heights $row $y
    }
    set step [expr {[dict get $heights 0] - [dict get $heights 1]}]
    list $inside [expr {abs($step - [pair::row_pitch [pair::check $parameters]]) < 1e-9}]
} -result {1 1}


# Layout in Magic

test pair-4.1 {small pairs in their rings pass DRC} -body {
    dict get [pair_test::layout pair_rows $pair_test::pairs_draw] drc
} -result 0

test pair-4.2 {extracted devices per model equal the emitted ones} -body {
    set extracted [pair_test::models [dict get [pair_test::layout pair_rows $pair_test::pairs_draw] spice]]
    set emitted [pair_test::models [pair::emit n $pair_test::nmos_pair][pair::emit p $pair_test::pmos_pair]]
    if {$extracted ne $emitted} {
        error "extracted $extracted, emitted $emitted"
    }
    set extracted
} -result {sky130_fd_pr__nfet_01v8 20 sky130_fd_pr__pfet_01v8 12}

test pair-4.3 {extracted w and l equal the emitted ones} -body {
    set extracted [pair_test::sizes [dict get [pair_test::layout pair_rows $pair_test::pairs_draw] spice]]
    set emitted [pair_test::sizes [pair::emit n $pair_test::nmos_pair][pair::emit p $pair_test::pmos_pair]]
    expr {$extracted eq $emitted ? $emitted : "extracted $extracted, emitted $emitted"}
} -result {{sky130_fd_pr__nfet_01v8 w=1 l=0.5} {sky130_fd_pr__pfet_01v8 w=1 l=0.5}}

test pair-4.4 {extracted devices sit on the emitted drain and gate nets} -body {
    set spice [dict get [pair_test::layout pair_rows $pair_test::pairs_draw] spice]
    set counts [dict create]
    foreach line [pair_test::devices $spice] {
        lassign $line name first gate second
        if {$gate in {tail vdd}} {
            dict incr counts dummy
            continue
        }
        # Magic may list either diffusion terminal first
        set drain [expr {$first in {tail vdd} ? $second : $first}]
        dict incr counts "$drain $gate"
    }
    lsort -stride 2 $counts
} -result {{da ga} 8 {db gb} 8 dummy 8 {pa pga} 4 {pb pgb} 4}

cleanupTests
