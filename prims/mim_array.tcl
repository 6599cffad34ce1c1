# MIM capacitor array with a binary trim bank

source [file join [file dirname [info script]] assemble.tcl]

namespace eval mim_array {
    variable model sky130_fd_pr__cap_mim_m3_1
    # Typical MIM of the kit's combined models, 2.0 fF/um2 over (w + 0.15) (l + 0.15)
    variable density 2.0
    variable bias 0.15
    # Gap between fixed units on their common plate (kit rule 0.84 um)
    variable gap 1.2
    # Gap between plates of different nets (met3 to an unrelated MIM, 1.34 um)
    variable plate_gap 2.0
    # Plate and contact margins, strap pitch, vss via margin
    variable plate_margin 0.2
    variable contact_inset 0.2
    variable strap_pitch 0.8
    variable via_margin 1.0
    # Holder pitch, and the rise of each holder over its left neighbour that
    # keeps their bottom pads on separate met2 tracks
    variable holder_pitch 0.83
    variable holder_rise 0.5
    # Spaces beside the vss spine, which lies between holders and switches
    variable spine_space 0.6
    variable spine_width 0.3
}

# Bits are capacitances in pF at typical MIM, one MIM each, the first on trim0.
# Each bit's switch is one nfet finger; switch_w is the smallest bit's, and
# every switch scales with its bit.
#
# An off bit's bottom plate is held to vss by one res_xhigh_po_0p35 body of
# holder_length um, not by a weak nfet, because the nfet's channel
# capacitance to its gate loads the plate and costs several uS a bit at 16 MHz.
proc mim_array::defaults {} {
    return {
        unit_w    27.8
        unit_l    27.8
        units     8
        columns   3
        bits      {0.2 0.4 0.8 1.6}
        switch_w  3
        switch_l  0.3
        holder_length 100
        top       xi
        trim      trim
        vss       vss
        ring      1
        ring_width 0.5
        origin    {0 0}
        labels    0
    }
}

# Reject a missing or impossible parameter
proc mim_array::check {parameters} {
    set p [layout::params mim_array [defaults] $parameters]
    dict with p {}
    layout::number "mim_array: unit_w" $unit_w 2.0 30
    layout::number "mim_array: unit_l" $unit_l 2.0 30
    layout::whole "mim_array: units" $units 1 256
    layout::whole "mim_array: columns" $columns 1 64
    if {[llength $bits] == 0 || [llength $bits] > 8} {
        error "mim_array: bits must list one to eight bit capacitances in pF, not \"$bits\""
    }
    # Keep each bit between a 2 um and a 30 um square
    set least [capacitance 2.0 2.0]
    set most [capacitance 30.0 30.0]
    foreach bit $bits {
        layout::number "mim_array: bit capacitance (pF)" $bit $least $most
    }
    layout::number "mim_array: switch_w" $switch_w 0.42 100
    layout::number "mim_array: switch_l" $switch_l 0.3 2
    set widest [tcl::mathfunc::max {*}[lmap k [lsearch -all $bits *] {switch_width $p $k}]]
    if {$widest > 100} {
        error "mim_array: the largest bit's switch would be $widest um wide, above the 100 um of one finger"
    }
    layout::number "mim_array: holder_length" $holder_length 2.0 200
    foreach net [list $top $trim $vss] {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "mim_array: net name \"$net\" is not a plain name"
        }
    }
    set nets [list $top $vss {*}[trims $p]]
    if {[llength [lsort -unique $nets]] != [llength $nets]} {
        error "mim_array: the top plate, vss and trim nets must differ ([join $nets {, }])"
    }
    foreach net $nets {
        if {[regexp {^bottom[0-9]+$} [string tolower $net]]} {
            error "mim_array: net \"$net\" clashes with the inner nets bottomK"
        }
    }
    layout::placement mim_array $p
    return $p
}

# Typical capacitance in pF of one MIM, w and l in um
proc mim_array::capacitance {w l} {
    variable density
    variable bias
    return [expr {$density * ($w + $bias) * ($l + $bias) / 1000.0}]
}

# Side of the square MIM of a bit, on a 10 nm step
proc mim_array::side {picofarads} {
    variable density
    variable bias
    set side [expr {sqrt($picofarads * 1000.0 / $density) - $bias}]
    return [format %.2f $side]
}

# Trim nets, one a bit
proc mim_array::trims {p} {
    set nets {}
    for {set k 0} {$k < [llength [dict get $p bits]]} {incr k} {
        lappend nets [dict get $p trim]$k
    }
    return $nets
}

# Width of a bit's switch in um, on a 10 nm step
proc mim_array::switch_width {p k} {
    set bits [dict get $p bits]
    set smallest [tcl::mathfunc::min {*}$bits]
    return [expr {round([dict get $p switch_w] * [lindex $bits $k] / $smallest * 100) / 100.0}]
}

# Switch of a bit: one finger from its bottom plate to vss
proc mim_array::switch_row {p k} {
    return [list type nfet w [switch_width $p $k] l [dict get $p switch_l] \
        fingers 1 pattern S drains [list S bottom$k] \
        gate [lindex [trims $p] $k] source [dict get $p vss] bulk [dict get $p vss] dummies 0]
}

# Holder of a bit: one body from its bottom plate to vss
proc mim_array::holder {p k} {
    return [list segments 1 length [dict get $p holder_length] \
        a bottom$k b [dict get $p vss] bulk [dict get $p vss] prefix RH${k}_]
}

# Box of an element drawn without a ring at the origin
proc mim_array::footprint {kind parameters} {
    return [${kind}::extent [dict merge $parameters {ring 0 origin {0 0}}]]
}

# Positions of every part, in um, from the parameters alone
proc mim_array::plan {p} {
    variable gap
    variable plate_gap
    variable plate_margin
    variable strap_pitch
    variable via_margin
    variable holder_pitch
    variable holder_rise
    variable spine_space
    variable spine_width
    dict with p {}
    lassign $origin ox oy
    set count [llength $bits]

    # Place the bottom-plate straps
    set straps {}
    for {set k 0} {$k < $count} {incr k} {
        lappend straps [expr {$oy + 1.5 + $k * $strap_pitch}]
    }

    # Stand the holders side by side, each a step higher than the last
    set block_y [expr {[lindex $straps end] + 1.0}]
    set margin [expr {$ring_width + $assemble::clearance}]
    set inner_x [expr {$ox + $margin}]
    set inner_y [expr {$block_y + $margin}]
    set holder_origins {}
    set boxes {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [footprint resistor [holder $p $k]] a0 b0 a1 b1
        set x [expr {$inner_x + $k * $holder_pitch}]
        set y [expr {$inner_y + $k * $holder_rise}]
        lappend holder_origins [list [expr {$x - $a0}] [expr {$y - $b0}]]
        lappend boxes [list $x $y [expr {$x + $a1 - $a0}] [expr {$y + $b1 - $b0}]]
    }
    set holders_right [lindex [layout::union {*}$boxes] 2]
    set spine_x [expr {$holders_right + $spine_space}]

    # Stack the switches right of the spine, clear of the holders' bottom heads
    set column_x [expr {$spine_x + $spine_width + $spine_space}]
    set y [expr {$inner_y + ($count - 1) * $holder_rise + $resistor::head + $assemble::gap}]
    set switch_origins {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [footprint mirror [switch_row $p $k]] a0 b0 a1 b1
        lappend switch_origins [list [expr {$column_x - $a0}] [expr {$y - $b0}]]
        lappend boxes [list $column_x $y [expr {$column_x + $a1 - $a0}] [expr {$y + $b1 - $b0}]]
        set y [expr {$y + ($b1 - $b0) + $assemble::gap}]
    }
    set contents [layout::union {*}$boxes]
    set ring_box [layout::grow $contents $margin]

    # Order the bus lines, vss outermost
    set nets [list]
    for {set k 0} {$k < $count} {incr k} { lappend nets bottom$k }
    lappend nets {*}[trims $p] $vss
    set edge [expr {[lindex $ring_box 2] + 1.0}]
    set lines [dict create]
    foreach net $nets index [lsearch -all $nets *] {
        dict set lines $net [expr {$edge + $assemble::bus_pitch / 2.0 + $index * $assemble::bus_pitch}]
    }

    # Row the bits right of the bus
    set left [expr {[dict get $lines $vss] + $via_margin + 2.0}]
    set bits_y [expr {[lindex $straps end] + 1.5}]
    set x $left
    set bit_boxes {}
    foreach bit $bits {
        set s [side $bit]
        lappend bit_boxes [list $x $bits_y [expr {$x + $s}] [expr {$bits_y + $s}]]
        set x [expr {$x + $s + $plate_gap}]
    }
    set bits_right [expr {$x - $plate_gap}]
    set tallest [tcl::mathfunc::max {*}[lmap box $bit_boxes {expr {[lindex $box 3] - [lindex $box 1]}}]]

    # Grid the fixed units above the bits
    set fixed_y [expr {$bits_y + $tallest + $plate_gap}]
    set unit_boxes {}
    for {set i 0} {$i < $units} {incr i} {
        set column [expr {$i % $columns}]
        set row [expr {$i / $columns}]
        set x0 [expr {$left + $column * ($unit_w + $gap)}]
        set y0 [expr {$fixed_y + $row * ($unit_l + $gap)}]
        lappend unit_boxes [list $x0 $y0 [expr {$x0 + $unit_w}] [expr {$y0 + $unit_l}]]
    }
    set units_box [layout::union {*}$unit_boxes]
    set fixed_plate [layout::grow $units_box $plate_margin]
    lset fixed_plate 0 [expr {[lindex $fixed_plate 0] - $via_margin}]
    set vss_strap [expr {$fixed_y + 1.0}]

    set box [layout::union $ring_box $fixed_plate \
        [list [lindex $ring_box 0] $oy [expr {max($bits_right, [lindex $units_box 2]) + $plate_margin}] $oy]]
    return [dict create straps $straps ring_box $ring_box contents $contents \
        holder_origins $holder_origins switch_origins $switch_origins spine_x $spine_x \
        lines $lines nets $nets left $left bit_boxes $bit_boxes unit_boxes $unit_boxes \
        fixed_plate $fixed_plate vss_strap $vss_strap box $box]
}

# Outer box of the primitive
proc mim_array::extent {parameters} {
    set p [check $parameters]
    return [dict get [plan $p] box]
}

# Via from met2 to met3, centred on a point
proc mim_array::via2 {x y} {
    set h 0.14
    layout::rect metal2 [expr {$x - $h - 0.045}] [expr {$y - $h - 0.045}] [expr {$x + $h + 0.045}] [expr {$y + $h + 0.045}]
    layout::rect metal3 [expr {$x - $h - 0.03}] [expr {$y - $h - 0.03}] [expr {$x + $h + 0.03}] [expr {$y + $h + 0.03}]
    layout::rect m3contact [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# One MIM: capacitor, contact to met4 and the met4 over it
proc mim_array::capacitor {box} {
    variable contact_inset
    layout::rect mimcap {*}$box
    set inner [layout::grow $box -$contact_inset]
    layout::rect mimcapcontact {*}$inner
    layout::rect metal4 {*}[layout::grow $inner 0.005]
    return [layout::grow $inner 0.005]
}

# Draw the array relative to origin; returns its box and the pins on metal
proc mim_array::draw {parameters} {
    variable plate_margin
    variable via_margin
    variable spine_width
    set p [check $parameters]
    set plan [plan $p]
    dict with p {}
    dict with plan {}
    lassign $origin ox oy
    set count [llength $bits]

    # Draw the holders; their bottom pads go to the bus, their top pads to vss
    set pins {}
    set heads {}
    for {set k 0} {$k < $count} {incr k} {
        set found [resistor::draw [dict merge [holder $p $k] [list ring 0 origin [lindex $holder_origins $k]]]]
        foreach pin [dict get $found pins] {
            if {[lindex $pin 0] eq $vss} {
                lappend heads $pin
            } else {
                lappend pins $pin
            }
        }
    }

    # Draw the switches
    set sources {}
    for {set k 0} {$k < $count} {incr k} {
        set found [mirror::draw [dict merge [switch_row $p $k] [list ring 0 origin [lindex $switch_origins $k]]]]
        lappend pins {*}[dict get $found pins]
        lappend sources [lsearch -index 0 -inline [dict get $found pins] $vss]
    }

    # Join the holders' top pads on met2 and take them down a spine to the top
    # switch's source track, because a line to the bus would cross the switches
    set bar_y [tcl::mathfunc::max {*}[lmap pin $heads {expr {([lindex $pin 3] + [lindex $pin 5]) / 2.0}}]]
    foreach pin $heads {
        lassign $pin - - x0 y0 x1 y1
        layout::rect metal2 $x0 $y0 $x1 [expr {$bar_y + 0.15}]
    }
    set spine_right [expr {$spine_x + $spine_width}]
    layout::rect metal2 [lindex $heads 0 2] [expr {$bar_y - 0.15}] $spine_right [expr {$bar_y + 0.15}]
    lassign [lindex $sources end] - - sx0 sy0 sx1 sy1
    layout::rect metal2 $spine_x [expr {min($sy0, $bar_y - 0.15)}] $spine_right [expr {max($sy1, $bar_y + 0.15)}]
    layout::rect metal2 $spine_x $sy0 $sx0 $sy1

    # Close a ptap ring round them unless the parent gives one
    if {$ring} {
        set drawn_ring [guard_ring::draw [list type ptap inner [layout::grow $contents $assemble::clearance] \
            width $ring_width contents $contents clearance $assemble::clearance]]
        lappend pins [list $vss ring {*}$drawn_ring $ring_width]
    }

    # Join the pins to the bus
    set edge [expr {[lindex $ring_box 2] + 1.0}]
    set drawn_lines [assemble::bus $pins $nets $edge right]

    # Extend the bus lines downwards
    set bus_width $assemble::bus_width
    foreach net $nets {
        lassign [dict get $drawn_lines $net] x low high
        set k [lsearch $nets $net]
        if {$k < $count} {
            set y [lindex $straps $k]
            layout::rect metal1 [expr {$x - $bus_width / 2.0}] [expr {$y - 0.2}] [expr {$x + $bus_width / 2.0}] $low
        } else {
            layout::rect metal1 [expr {$x - $bus_width / 2.0}] $oy [expr {$x + $bus_width / 2.0}] $low
        }
    }

    # Draw the bits and their plate tabs
    set tops {}
    foreach bit_box $bit_boxes k [lsearch -all $bit_boxes *] {
        lassign $bit_box x0 y0 x1 y1
        layout::rect metal3 {*}[layout::grow $bit_box $plate_margin]
        set tab_x [expr {$x0 + 0.3}]
        set y [lindex $straps $k]
        layout::rect metal3 [expr {$x0 - $plate_margin}] [expr {$y - 0.3}] [expr {$x0 + 0.8}] [expr {$y0 - $plate_margin}]
        via2 $tab_x $y
        set x [lindex [dict get $drawn_lines bottom$k] 0]
        layout::via1 $x $y
        layout::rect metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] $tab_x [expr {$y + 0.15}]
        lappend tops [capacitor $bit_box]
    }

    # Draw the fixed units on the vss plate
    layout::rect metal3 {*}$fixed_plate
    foreach unit_box $unit_boxes {
        lappend tops [capacitor $unit_box]
    }
    set x [lindex [dict get $drawn_lines $vss] 0]
    set via_x [expr {[lindex $fixed_plate 0] + $via_margin / 2.0}]
    layout::rect metal1 [expr {$x - $bus_width / 2.0}] [lindex [dict get $drawn_lines $vss] 2] \
        [expr {$x + $bus_width / 2.0}] [expr {$vss_strap + 0.2}]
    layout::via1 $x $vss_strap
    layout::rect metal2 [expr {$x - 0.16}] [expr {$vss_strap - 0.15}] $via_x [expr {$vss_strap + 0.15}]
    via2 $via_x $vss_strap

    # Join the top plates on met4
    set bit_tops [lrange $tops 0 $count-1]
    set band [layout::union {*}$bit_tops]
    lset band 3 [tcl::mathfunc::min {*}[lmap top_box $bit_tops {lindex $top_box 3}]]
    layout::rect metal4 {*}$band
    set unit_tops [lrange $tops $count end]
    for {set first 0} {$first < $units} {incr first $columns} {
        layout::rect metal4 {*}[layout::union {*}[lrange $unit_tops $first [expr {$first + $columns - 1}]]]
    }
    lassign [lindex $tops 0] s0 s1 s2 -
    set s2 [expr {min($s2, [lindex $unit_tops 0 2], $s0 + 2.0)}]
    set s3 [lindex $tops end 3]
    layout::rect metal4 $s0 $s1 $s2 $s3

    # Label the ports
    set pins [list [list $top metal4 $s0 [expr {$s3 - 1.0}] $s2 $s3]]
    foreach net [lrange $nets $count end] {
        set x [lindex [dict get $drawn_lines $net] 0]
        lappend pins [list $net metal1 [expr {$x - $bus_width / 2.0}] $oy [expr {$x + $bus_width / 2.0}] [expr {$oy + 0.6}]]
    }
    if {$labels} {
        foreach pin $pins {
            layout::pin {*}$pin
        }
    }
    return [dict create box $box pins $pins]
}

# SPICE subcircuit from the same parameters
proc mim_array::emit {name parameters} {
    variable model
    set p [check $parameters]
    dict with p {}
    set lines [list ".subckt $name $top [join [trims $p]] $vss"]

    # Emit the fixed units
    for {set i 1} {$i <= $units} {incr i} {
        lappend lines "XC$i $top $vss $model w=$unit_w l=$unit_l"
    }

    # Emit each bit with its switch and holder
    foreach bit $bits k [lsearch -all $bits *] {
        set s [side $bit]
        lappend lines "XB$k $top bottom$k $model w=$s l=$s"
        foreach line [lrange [split [string trim [mirror::emit switch [switch_row $p $k]]] \n] 1 end-1] {
            lappend lines "XSW${k}_[string range $line 1 end]"
        }
        lappend lines {*}[resistor::segments [holder $p $k]]
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
