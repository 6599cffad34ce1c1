# gm_core layout

source [file join [file dirname [info script]] .. prims assemble.tcl]

# Sizes from doc/gm_core.md
set pmos   {type pfet w 8 l 0.5 fingers 2}
set nref   {type nfet w 0.42 l 2.6 fingers 2}
set nsmall {type nfet w 0.42 l 0.5 fingers 2}
set psmall {type pfet w 0.84 l 0.5 fingers 2}
set switch {type pfet w 5 l 0.5 fingers 2}
set gm_row {type nfet w 5 l 0.3 fingers 2}
set gm_units 24
set switch_units 11
set r_b {segments 1 length 5}
set r_s {segments 10 length 13.5}
set r_f {segments 18 length 15}

# Mirror: outputs interdigitated, the reference pair P Q in the centre
set outputs [assemble::interdigitate {R 16 B 40}]
set mirror_pattern [linsert $outputs [expr {[llength $outputs] / 2}] P Q]

# MN2's 16 units in two rows of 8, each with its own dummies
set mn2 [dict merge $nref [list pattern [lrepeat 8 K] drains {K n2} gate n1 source nr bulk vss]]

# Blocks: rows and resistors, bottom up, each in its own ring
set transconductor [list ptap [list \
    [list mirror [dict merge $gm_row [list pattern [lrepeat $gm_units G] drains {G xo} gate xi source vss bulk vss]]]]]
set reference [list ptap [list \
    [list mirror [dict merge $nsmall {pattern {I} drains {I boost_n} gate boost source vss bulk vss}]] \
    [list mirror [dict merge $nsmall {pattern {K} drains {K n2} gate ns source vss bulk vss}]] \
    [list mirror $mn2] \
    [list mirror $mn2] \
    [list mirror [dict merge $nref {pattern {A S} drains {A n1 S ns} gate n1 source vss bulk vss}]]]]
set feedback [list ptap [list \
    [list resistor [dict merge $r_f {a xo b xi bulk vss prefix RF}]]]]
set resistors [list ptap [list \
    [list resistor [dict merge $r_b {a nr b vss bulk vss prefix RB}]] \
    [list resistor [dict merge $r_s {a vdd b ns bulk vss prefix RS}]]]]
set pmirror [list ntap [list \
    [list mirror [dict merge $psmall {pattern {I} drains {I boost_n} gate boost source vdd bulk vdd}]] \
    [list mirror [dict merge $switch [list pattern [lrepeat $switch_units W] drains {W xo} gate boost_n source nb bulk vdd]]] \
    [list mirror [dict merge $pmos [list pattern $mirror_pattern drains {P n2 Q n1 R xo B nb} gate n2 source vdd bulk vdd]]]] \
    vdd]

# Stack blocks in a column from x, y; returns the column's box and pins
proc column {blocks x y} {
    set pins {}
    set boxes {}
    foreach block $blocks {
        lassign $block type elements bulk
        if {$bulk eq {}} { set bulk vss }
        lassign [assemble::block $type $elements $x $y 0.5 $bulk] ring found
        lappend pins {*}$found
        lappend boxes $ring
        set y [expr {[lindex $ring 3] + $assemble::block_gap}]
    }
    return [list [layout::union {*}$boxes] $pins]
}

# Transconductor and reference on the left, resistors on the right,
# the PMOS mirror across the top
lassign [column [list $transconductor $reference] 0 0] left_box left_pins
set right_x [expr {[lindex $left_box 2] + 2.0}]
lassign [column [list $feedback $resistors] $right_x 0] right_box right_pins
set top [expr {max([lindex $left_box 3], [lindex $right_box 3]) + $assemble::block_gap}]
lassign [column [list $pmirror] 0 $top] mirror_box mirror_pins

# Buses on both sides, joined by straps below
set left_lines [assemble::bus [list {*}$left_pins {*}$mirror_pins] \
    {xo xi vss vdd nr ns boost boost_n nb n2 n1} -1.0 left]
set right_lines [assemble::bus $right_pins {xo xi vss vdd nr ns} [expr {[lindex $right_box 2] + 1.0}] right]
assemble::straps $left_lines $right_lines {xo xi vss vdd nr ns} -0.5

# Ports on the left bus
foreach port {xi xo boost vdd vss} {
    lassign [dict get $left_lines $port] x y0 y1
    layout::pin $port metal1 [expr {$x - 0.15}] [expr {$y1 - 0.6}] [expr {$x + 0.15}] $y1
}
