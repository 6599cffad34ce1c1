# gm_core layout

source [file join [file dirname [info script]] .. prims assemble.tcl]

# Sizes from doc/gm_core.md
set pmos   {type pfet w 4 l 0.5 fingers 2}
set nref   {type nfet w 2 l 1 fingers 2}
set small  {type nfet w 1 l 0.5 fingers 2}
set psmall {type pfet w 1 l 0.5 fingers 2}
set mirror_units {P 2 Q 2 R 8 B 12}
set switch_units 4
set reference_units {K 4}
set gm_row {type nfet w 5 l 0.5 fingers 2}
set gm_units 20
set r_b {segments 2 length 10}
set r_s {segments 17 length 10}
set r_f {segments 35 length 10}

# Rows and resistors of each block, bottom up
set blocks [list \
    [list ptap [list \
        [list resistor [dict merge $r_f {a xo b xi bulk vss prefix RF}]]]] \
    [list ptap [list \
        [list mirror [dict merge $gm_row [list pattern [lrepeat $gm_units G] drains {G xo} gate xi source vss bulk vss]]]]] \
    [list ptap [list \
        [list resistor [dict merge $r_b {a nr b vss bulk vss prefix RB}]] \
        [list resistor [dict merge $r_s {a vdd b ns bulk vss prefix RS}]]]] \
    [list ptap [list \
        [list mirror [dict merge $small {pattern {I} drains {I boost_n} gate boost source vss bulk vss}]] \
        [list mirror [dict merge $small {pattern {K} drains {K n2} gate ns source vss bulk vss}]] \
        [list mirror [dict merge $nref [list pattern [lrepeat [dict get $reference_units K] K] drains {K n2} gate n1 source nr bulk vss]]] \
        [list mirror [dict merge $nref {pattern {A S} drains {A n1 S ns} gate n1 source vss bulk vss}]]]] \
    [list ntap [list \
        [list mirror [dict merge $psmall {pattern {I} drains {I boost_n} gate boost source vdd bulk vdd}]] \
        [list mirror [dict merge $pmos [list pattern [lrepeat $switch_units W] drains {W xo} gate boost_n source nb bulk vdd]]] \
        [list mirror [dict merge $pmos [list pattern [assemble::interdigitate $mirror_units] drains {P n2 Q n1 R xo B nb} gate n2 source vdd bulk vdd]]]] \
        vdd]]

# Stack the blocks
set pins {}
set y 0
foreach block $blocks {
    lassign $block type elements bulk
    if {$bulk eq {}} { set bulk vss }
    lassign [assemble::block $type $elements 0 $y 0.5 $bulk] ring found
    lappend pins {*}$found
    set y [expr {[lindex $ring 3] + $assemble::block_gap}]
}

# Bus and ports
set nets {xo xi vss vdd boost boost_n nb n2 n1 nr ns}
set lines [assemble::bus $pins $nets -1.0]
foreach port {xi xo boost vdd vss} {
    lassign [dict get $lines $port] x y0 y1
    layout::pin $port metal1 [expr {$x - 0.15}] [expr {$y1 - 0.6}] [expr {$x + 0.15}] $y1
}
