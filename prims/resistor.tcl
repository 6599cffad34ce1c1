# Folded xhigh poly resistor

source [file join [file dirname [info script]] guard_ring.tcl]

namespace eval resistor {
    variable model sky130_fd_pr__res_xhigh_po_0p35
    # Body width, segment pitch and contact head length of the 0.35 um device
    variable width 0.35
    variable pitch 0.83
    variable head 2.16
}

proc resistor::defaults {} {
    return {
        segments 4
        length   10
        a        a
        b        b
        bulk     vss
        prefix   R
        ring     1
        ring_width 0.5
        origin   {0 0}
        labels   0
    }
}

# Reject a missing or impossible parameter
proc resistor::check {parameters} {
    set p [layout::params resistor [defaults] $parameters]
    dict with p {}
    layout::whole "resistor: segments" $segments 1 200
    layout::number "resistor: length" $length 2.0 200
    foreach net [list $a $b $bulk] {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "resistor: net name \"$net\" is not a plain name"
        }
    }
    if {$a eq $b} {
        error "resistor: both ends are on net \"$a\""
    }
    # Inner nodes are the prefix in lower case and a number
    foreach net [list $a $b $bulk] {
        if {[regexp "^[string tolower $prefix]\[0-9\]+\$" [string tolower $net]]} {
            error "resistor: net \"$net\" clashes with the inner node names [string tolower $prefix]1 to [string tolower $prefix][expr {$segments - 1}]"
        }
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $prefix]} {
        error "resistor: prefix \"$prefix\" is not a plain name"
    }
    layout::placement resistor $p
    return $p
}

# Contents box relative to the origin: segments stand upright from y = 0
proc resistor::contents {p} {
    variable width
    variable pitch
    variable head
    set n [dict get $p segments]
    set body [expr {[dict get $p length] - 0.16}]
    return [list 0 0 [expr {($n - 1) * $pitch + $width}] [expr {$body + 2 * $head}]]
}

proc resistor::ring_parameters {p box} {
    return [list type ptap inner [layout::grow $box 0.6] width [dict get $p ring_width] contents $box clearance 0.6]
}

proc resistor::extent {parameters} {
    set p [check $parameters]
    lassign [dict get $p origin] ox oy
    lassign [contents $p] x0 y0 x1 y1
    set box [list [expr {$x0 + $ox}] [expr {$y0 + $oy}] [expr {$x1 + $ox}] [expr {$y1 + $oy}]]
    if {[dict get $p ring]} {
        set box [guard_ring::extent [ring_parameters $p $box]]
    }
    return $box
}

# Draw the segments, join them end to end and bring both ends to met2 pads
proc resistor::draw {parameters} {
    variable width
    variable pitch
    variable head
    set p [check $parameters]
    dict with p {}
    lassign $origin ox oy
    set body [expr {$length - 0.16}]
    set top [expr {$body + 2 * $head}]
    for {set i 0} {$i < $segments} {incr i} {
        set x [expr {$ox + $i * $pitch}]
        layout::rect xpolycontact $x $oy [expr {$x + $width}] [expr {$oy + $head}]
        layout::rect xpolyres $x [expr {$oy + $head}] [expr {$x + $width}] [expr {$oy + $head + $body}]
        layout::rect xpolycontact $x [expr {$oy + $head + $body}] [expr {$x + $width}] [expr {$oy + $top}]
        foreach y [list $oy [expr {$oy + $head + $body}]] {
            layout::rect metal1 [expr {$x + 0.05}] [expr {$y + 0.02}] [expr {$x + 0.30}] [expr {$y + $head - 0.02}]
            layout::rect viali [expr {$x + 0.08}] [expr {$y + 0.085}] [expr {$x + 0.27}] [expr {$y + $head - 0.085}]
        }
    }

    # Joins alternate between the top and bottom heads
    for {set k 0} {$k < $segments - 1} {incr k} {
        set x [expr {$ox + $k * $pitch}]
        if {$k % 2 == 0} {
            set y [expr {$oy + $head + $body}]
        } else {
            set y $oy
        }
        layout::rect metal1 [expr {$x + 0.05}] [expr {$y + 0.02}] [expr {$x + $pitch + 0.30}] [expr {$y + $head - 0.02}]
    }

    # End pads on met2, at different heights so their tracks never meet
    set first [expr {$ox + 0.175}]
    set last [expr {$ox + ($segments - 1) * $pitch + 0.175}]
    set ya [expr {$oy + 0.35}]
    if {$segments % 2} {
        set yb [expr {$oy + $top - 0.35}]
    } else {
        set yb [expr {$oy + $head - 0.35}]
        if {$segments == 1} { set yb [expr {$oy + $top - 0.35}] }
    }
    layout::via1 $first $ya
    layout::via1 $last $yb
    set pins [list [list $a metal2 [expr {$first - 0.16}] [expr {$ya - 0.13}] [expr {$first + 0.16}] [expr {$ya + 0.13}]]]
    lappend pins [list $b metal2 [expr {$last - 0.16}] [expr {$yb - 0.13}] [expr {$last + 0.16}] [expr {$yb + 0.13}]]

    set box [list $ox $oy [expr {$ox + ($segments - 1) * $pitch + $width}] [expr {$oy + $top}]]
    set span $box
    if {$ring} {
        set span [guard_ring::draw [ring_parameters $p $box]]
        lappend pins [list $bulk metal1 {*}$span]
    }
    if {$labels} {
        foreach pin [lrange $pins 0 1] {
            lassign $pin net layer x0 y0 x1 y1
            layout::pin $net $layer $x0 $y0 $x1 $y1
        }
        if {$ring} {
            lassign $span x0 y0 x1 y1
            layout::pin $bulk metal1 $x0 $y0 [expr {$x0 + 1.0}] [expr {$y0 + $ring_width}]
        }
    }
    return [dict create box $span pins $pins]
}

# SPICE subcircuit from the same parameters, one line a segment
proc resistor::emit {name parameters} {
    variable model
    set p [check $parameters]
    dict with p {}
    set lines [list ".subckt $name $a $b $bulk"]
    foreach line [segments $p] { lappend lines $line }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# Instance lines of the segments, for a parent netlist
proc resistor::segments {p} {
    variable model
    set p [check $p]
    dict with p {}
    set lines {}
    set from $a
    for {set i 1} {$i <= $segments} {incr i} {
        set to [expr {$i == $segments ? $b : "[string tolower $prefix]$i"}]
        lappend lines "X$prefix$i $from $to $bulk $model l=$length"
        set from $to
    }
    return $lines
}
