# gm_core layout

source [file join [file dirname [info script]] .. prims assemble.tcl]
source [file join [file dirname [info script]] .. prims pair.tcl]

# Sizes from doc/gm_core.md
#
# MAD, MAO, MBD and MBO (side_p) and MAN and MAS (side_n) are drawn as four
# fingers a device, so their finger width is a quarter of the device's.
set pmos      {type pfet w 8 l 0.5 fingers 2 dummies 0}
set regulated {type pfet l 0.5 fingers 2 dummies 0}
set pair_row  {type nfet w 8 l 0.5 fingers 2 dummies 1}
set side_p    {type pfet w 4 l 1 fingers 2 dummies 0}
set side_n    {type nfet w 2 l 2 fingers 2 dummies 0}
set single    {fingers 1 dummies 0}
set tie       {w 0.42 l 0.5 fingers 1 dummies 0}
set gm_row    {type nfet w 40 l 0.3 fingers 2 dummies 0}
set gm_units  3
set r_b {segments 1 length 6.6}
set r_f {segments 2 length 67.5}

# Transconductor, alone in its ring
set transconductor [list ptap [list \
    [list mirror [dict merge $gm_row [list pattern [lrepeat $gm_units G] drains {G xo} gate xi source vss bulk vss]]]]]

# Reference, fold, boost switch and NMOS ties, bottom up
set reference [list ptap [list \
    [list mirror [dict merge $single {type nfet w 0.42 l 0.5 pattern {K} drains {K pbias} gate ns source vss bulk vss}]] \
    [list mirror [dict merge $single {type nfet w 32 l 6.2 pattern {K} drains {K pbias} gate n1 source nr bulk vss}]] \
    [list mirror [dict merge $single {type nfet w 2 l 6.2 pattern {A} drains {A n1} gate n1 source vss bulk vss}]] \
    [list mirror [dict merge $single {type nfet w 2 l 6.2 pattern {S} drains {S ns} gate n1 source vss bulk vss}]] \
    [list mirror [dict merge $single {type nfet w 5 l 1 pattern {F} drains {F nbias} gate nbias source vss bulk vss}]] \
    [list mirror [dict merge $single {type nfet w 13.5 l 1 pattern {T} drains {T tail} gate nbias source vss bulk vss}]] \
    [list mirror [dict merge $single {type nfet w 5 l 1 pattern {K} drains {K nk} gate nbias source vss bulk vss}]] \
    [list mirror [dict merge $single {type nfet w 2 l 0.5 pattern {W} drains {W nreg} gate boost source nk bulk vss}]] \
    [list mirror [dict merge $tie {type nfet pattern {X} drains {X n1} gate en_n source vss bulk vss}]] \
    [list mirror [dict merge $tie {type nfet pattern {X} drains {X ns} gate en_n source vss bulk vss}]] \
    [list mirror [dict merge $tie {type nfet pattern {X} drains {X nbias} gate en_n source vss bulk vss}]]]]

# Pair, common centroid with a dummy at each end
set pair [list ptap [list \
    [list pair [dict merge $pair_row {pattern {ABBA}
        drains {A na B nbd} gates {A ref B amp} source tail bulk vss}]]]]

# PMOS mirror row, the A and B diodes with their copies, the regulated mirror
# and the start-up leaker, in one n-well
set pmirror [list ntap [list \
    [list mirror [dict merge $single {type pfet w 0.42 l 20 pattern {L} drains {L ns} gate en_n source vdd bulk vdd}]] \
    [list mirror [dict merge $pmos {pattern {T P Q} drains {T nbias P pbias Q n1} gate pbias source vdd bulk vdd}]] \
    [list mirror [dict merge $side_p {pattern {D O O D} drains {D na O nan} gate na source vdd bulk vdd}]] \
    [list mirror [dict merge $side_p {pattern {D O O D} drains {D nbd O nreg} gate nbd source vdd bulk vdd}]] \
    [list mirror [dict merge $single {type pfet w 2.2 l 0.5 pattern {D} drains {D nreg} gate nreg source vdd bulk vdd}]] \
    [list mirror [dict merge $regulated {w 35 pattern {O O} drains {O xo} gate nreg source vdd bulk vdd}]]] \
    vdd]

# PMOS ties, beside the regulated output in the same n-well
set pties [list \
    [list mirror [dict merge $tie {type pfet pattern {X} drains {X pbias} gate enb source vdd bulk vdd}]] \
    [list mirror [dict merge $tie {type pfet pattern {X} drains {X nreg} gate enb source vdd bulk vdd}]] \
    [list mirror [dict merge $tie {type pfet pattern {X} drains {X nbd} gate enb source vdd bulk vdd}]] \
    [list mirror [dict merge $tie {type pfet pattern {X} drains {X na} gate enb source vdd bulk vdd}]]]

# NMOS mirror MAN and MAS, common centroid over two rows, with the tie of nan
set nmirror [list ptap [list \
    [list mirror [dict merge $side_n {pattern {N S} drains {N nan S nreg} gate nan source vss bulk vss}]] \
    [list mirror [dict merge $side_n {pattern {S N} drains {N nan S nreg} gate nan source vss bulk vss}]] \
    [list mirror [dict merge $tie {type nfet pattern {X} drains {X nan} gate en_n source vss bulk vss}]]]]

# Resistors side by side, each lifted so that the stubs of those on its left pass below its pads
set resistors [list \
    [list resistor [dict merge $r_f {a xo b xi bulk vss prefix RF}] 0.0] \
    [list resistor [dict merge $r_b {a nr b vss bulk vss prefix RB}] 2.5]]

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

# Stack rows in one ring from x, y, with small rows beside the top row
#
# The small rows sit between the top row's source rail and its gate track,
# where the top row has no met2, so that the stubs of both reach the bus on
# the right without crossing. Returns the ring's box and pins.
proc beside {block small x y} {
    lassign $block type elements bulk
    set margin [expr {0.5 + $assemble::clearance}]
    lassign [assemble::lay $elements [expr {$x + $margin}] [expr {$y + $margin}] up] boxes pins

    # Find the top row's band, from its diffusion to its gate track
    set top [lindex $elements end 1]
    lassign [lindex $boxes end] top_x0 top_y0 top_x1
    set diffusion [expr {$top_y0 + 0.7 + $mirror::rail}]
    set floor [expr {$diffusion + $assemble::gap}]
    set ceiling [expr {$diffusion + [dict get $top w] + 0.185 - $assemble::gap}]

    # Stack the small rows in it
    lassign [assemble::lay $small [expr {$top_x1 + $assemble::gap}] $floor up] small_boxes small_pins
    set reach [lindex [layout::union {*}$small_boxes] 3]
    if {$reach > $ceiling} {
        error "beside: the small rows reach y = $reach, past the top row's band, which ends at $ceiling"
    }
    return [assemble::enclose $type [layout::union {*}$boxes {*}$small_boxes] 0.5 $bulk [list {*}$pins {*}$small_pins]]
}

# Transconductor, reference and pair on the left; resistors with the NMOS
# mirror beside them, then the PMOS rows, on the right
lassign [column [list $transconductor $reference $pair] 0 0] left_box left_pins
set right_x [expr {[lindex $left_box 2] + 2.0}]
lassign [assemble::across ptap $resistors $right_x 0 0.5] resistor_box resistor_pins
lassign [beside $pmirror $pties $right_x [expr {[lindex $resistor_box 3] + $assemble::block_gap}]] mirror_box mirror_pins

# Place the NMOS mirror above the resistors' stubs, which run right below it
set stubs [tcl::mathfunc::max {*}[lmap pin $resistor_pins {
    expr {[lindex $pin 1] eq "metal2" ? [lindex $pin 5] : 0.0}
}]]
lassign [column [list $nmirror] [expr {[lindex $resistor_box 2] + $assemble::block_gap}] \
    [expr {$stubs + $assemble::block_gap}]] nmirror_box nmirror_pins
if {[lindex $nmirror_box 3] + $assemble::block_gap > [lindex $mirror_box 1]} {
    error "the NMOS mirror reaches y = [lindex $nmirror_box 3], into the PMOS block at [lindex $mirror_box 1]"
}
set right_box [layout::union $resistor_box $nmirror_box $mirror_box]

# Buses on both sides, joined by straps below
set shared {xo xi vss nr ns nbias pbias n1 nreg nbd na en_n}
set left_lines [assemble::bus $left_pins [list {*}$shared tail nk boost amp ref] -1.0 left]
set right_lines [assemble::bus [list {*}$resistor_pins {*}$nmirror_pins {*}$mirror_pins] \
    [list {*}$shared nan enb vdd] [expr {[lindex $right_box 2] + 1.0}] right]
assemble::straps $left_lines $right_lines $shared -0.5

# Ports on the buses in the schematic's order, vdd and enb on the right where
# only the PMOS rows use them
foreach port {xi xo boost amp ref pbias nbias en_n enb nreg nbd na tail vdd vss} {
    set lines [expr {$port in {vdd enb} ? $right_lines : $left_lines}]
    lassign [dict get $lines $port] x y0 y1
    layout::pin $port metal1 [expr {$x - 0.15}] [expr {$y1 - 0.6}] [expr {$x + 0.15}] $y1
}
