# Block assembly: rows in guard rings, joined by a bus of met1 lines

source [file join [file dirname [info script]] mirror.tcl]
source [file join [file dirname [info script]] resistor.tcl]

namespace eval assemble {
    # Gaps between stacked elements, between blocks, and the bus pitch
    variable gap 0.8
    variable block_gap 1.2
    variable clearance 0.6
    variable bus_pitch 0.8
    variable bus_width 0.3
}

# Interdigitate unit counts symmetrically, e.g. {P 2 Q 2 R 8 B 12}
#
# Each letter's units are split evenly between two halves that are mirror
# images, so at most one letter may have an odd count; its last unit goes to
# the centre. Within a half, each unit sits at its letter's evenly spaced
# ideal place, and ties go to the letter with more units, then by name, so
# the order of the counts does not matter.
proc assemble::interdigitate {counts} {
    if {[llength $counts] == 0 || [llength $counts] % 2} {
        error "interdigitate: counts must be letter count pairs, not \"$counts\""
    }
    set odd {}
    set total 0
    dict for {letter count} $counts {
        layout::whole "interdigitate: count of $letter" $count 1
        if {$count % 2} { lappend odd $letter }
        incr total [expr {$count / 2}]
    }
    if {[llength $odd] > 1} {
        error "interdigitate: [join $odd {, }] have odd counts; a symmetric pattern allows one at most"
    }
    set places {}
    dict for {letter count} $counts {
        set half [expr {$count / 2}]
        for {set k 0} {$k < $half} {incr k} {
            lappend places [list [expr {($k + 0.5) * $total / $half}] [expr {-$count}] $letter]
        }
    }
    set half {}
    foreach place [lsort -real -index 0 [lsort -integer -index 1 [lsort -index 2 $places]]] {
        lappend half [lindex $place 2]
    }
    return [list {*}$half {*}$odd {*}[lreverse $half]]
}

# Extent and drawing of one element, by its kind
proc assemble::extent {element} {
    lassign $element kind parameters
    return [${kind}::extent $parameters]
}

proc assemble::draw_element {element} {
    lassign $element kind parameters
    return [${kind}::draw $parameters]
}

# Place elements bottom up inside one ring whose inner box starts at x0 y0
#
# Returns the ring's outer box and a list of {net layer x0 y0 x1 y1} pins.
proc assemble::block {type elements x0 y0 ring_width {bulk vss}} {
    variable clearance
    set margin [expr {$ring_width + $clearance}]
    lassign [lay $elements [expr {$x0 + $margin}] [expr {$y0 + $margin}] up] boxes pins
    return [enclose $type [layout::union {*}$boxes] $ring_width $bulk $pins]
}

# Place elements left to right inside one ring whose inner box starts at x0 y0
#
# Each element is {kind parameters rise}, where rise lifts it above the
# block's floor so that the met2 stubs of elements on one side pass below
# the pins of the others. Returns the ring's outer box and the pins.
proc assemble::across {type elements x0 y0 ring_width {bulk vss}} {
    variable clearance
    set margin [expr {$ring_width + $clearance}]
    set floor [expr {$y0 + $margin}]
    lassign [lay $elements [expr {$x0 + $margin}] $floor across] boxes pins
    set contents [layout::union {*}$boxes]
    lset contents 1 [expr {min([lindex $contents 1], $floor)}]
    return [enclose $type $contents $ring_width $bulk $pins]
}

# Draw elements without rings from x y, upwards or across, with a gap between
#
# Returns the boxes drawn and their pins.
proc assemble::lay {elements x y direction} {
    variable gap
    set boxes {}
    set pins {}
    foreach element $elements {
        lassign $element kind parameters rise
        if {$rise eq {}} { set rise 0.0 }
        dict set parameters ring 0
        dict set parameters origin {0 0}
        lassign [${kind}::extent $parameters] a0 b0 a1 b1
        dict set parameters origin [list [expr {$x - $a0}] [expr {$y + $rise - $b0}]]
        set drawn [${kind}::draw $parameters]
        lappend boxes [dict get $drawn box]
        lappend pins {*}[dict get $drawn pins]
        if {$direction eq "up"} {
            set y [expr {$y + ($b1 - $b0) + $gap}]
        } else {
            set x [expr {$x + ($a1 - $a0) + $gap}]
        }
    }
    return [list $boxes $pins]
}

# Draw a ring around the contents and add its tap to the pins
proc assemble::enclose {type contents ring_width bulk pins} {
    variable clearance
    set inner [layout::grow $contents $clearance]
    set ring [guard_ring::draw [list type $type inner $inner width $ring_width contents $contents clearance $clearance]]
    # The ring's tap, inside its well where it has one
    set inset [expr {$type eq "ntap" ? 0.18 : 0.0}]
    lappend pins [list $bulk ring {*}[layout::grow $ring -$inset] $ring_width]
    return [list $ring $pins]
}

# Join every pin to a met1 line of its net in a bus beside the blocks
#
# Pins are met2 rectangles that nothing else crosses on their way to the
# side, and rings, which are joined at their lower corner on that side. The
# bus lies left of edge for side left, and right of it for side right.
# Returns {net {x y0 y1}} for the lines drawn.
proc assemble::bus {pins nets edge {side left}} {
    variable bus_pitch
    variable bus_width
    set sign [expr {$side eq "left" ? -1 : 1}]
    set lines [dict create]
    set index 0
    foreach net $nets {
        dict set lines $net [expr {$edge + $sign * ($bus_pitch / 2.0 + $index * $bus_pitch)}]
        incr index
    }
    set reach [dict create]
    foreach pin $pins {
        lassign $pin net layer x0 y0 x1 y1 width
        if {![dict exists $lines $net]} {
            error "bus: net \"$net\" has no line"
        }
        set x [dict get $lines $net]
        if {$layer eq "ring"} {
            # Ring corner: via up to met2
            set cx [expr {$side eq "left" ? $x0 + $width / 2.0 : $x1 - $width / 2.0}]
            set cy [expr {$y0 + $width / 2.0}]
            layout::via1 $cx $cy
            lassign [list [expr {$cx - 0.16}] [expr {$cy - 0.13}] [expr {$cx + 0.16}] [expr {$cy + 0.13}]] x0 y0 x1 y1
        } elseif {$layer ne "metal2"} {
            error "bus: pin of \"$net\" is on $layer, not met2"
        }
        set cy [expr {($y0 + $y1) / 2.0}]
        set half [expr {max(0.13, ($y1 - $y0) / 2.0)}]
        set end [expr {$side eq "left" ? $x0 : $x1}]
        layout::rect metal2 [expr {$x - $sign * 0.16}] [expr {$cy - $half}] $end [expr {$cy + $half}]
        layout::via1 $x $cy
        dict lappend reach $net $cy
    }
    set drawn [dict create]
    foreach net $nets {
        if {![dict exists $reach $net]} {
            error "bus: net \"$net\" has no pin"
        }
        set ys [dict get $reach $net]
        set x [dict get $lines $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        layout::rect metal1 [expr {$x - $bus_width / 2.0}] $low [expr {$x + $bus_width / 2.0}] $high
        dict set drawn $net [list $x $low $high]
    }
    return $drawn
}

# Join the lines of nets on two buses by met2 straps below both
#
# Each line is drawn down to its strap, and the straps are stacked below
# bottom, one a net. Returns the lowest strap's lower edge.
proc assemble::straps {left right nets bottom} {
    variable bus_pitch
    variable bus_width
    set y [expr {$bottom - 0.6}]
    foreach net $nets {
        foreach bus [list $left $right] {
            if {![dict exists $bus $net]} {
                error "straps: net \"$net\" is not on both buses"
            }
        }
        lassign [dict get $left $net] xl
        lassign [dict get $right $net] xr
        foreach x [list $xl $xr] bus [list $left $right] {
            lassign [dict get $bus $net] - low
            layout::rect metal1 [expr {$x - $bus_width / 2.0}] [expr {$y - 0.3}] [expr {$x + $bus_width / 2.0}] $low
            layout::via1 $x $y
        }
        layout::rect metal2 [expr {$xl - 0.16}] [expr {$y - 0.15}] [expr {$xr + 0.16}] [expr {$y + 0.15}]
        set y [expr {$y - $bus_pitch}]
    }
    return [expr {$y + $bus_pitch - 0.3}]
}
