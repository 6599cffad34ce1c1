# Layout helpers

namespace eval layout {
    # Internal units per micron (Magic's sky130A grid is 5 nm)
    variable scale 200
}

# Convert microns to internal units
proc layout::iu {value} {
    variable scale
    return [expr {int(round($value * $scale))}]
}

# Round a length up to the 5 nm grid
proc layout::grid {value} {
    return [expr {ceil($value * 200.0 - 1e-6) / 200.0}]
}

# Paint one rectangle, corners in microns
proc layout::rect {layer x0 y0 x1 y1} {
    if {$x1 < $x0} { lassign [list $x1 $x0] x0 x1 }
    if {$y1 < $y0} { lassign [list $y1 $y0] y0 y1 }
    box values [iu $x0] [iu $y0] [iu $x1] [iu $y1]
    paint $layer
}

# Label a port on metal
proc layout::pin {name layer x0 y0 x1 y1} {
    box values [iu $x0] [iu $y0] [iu $x1] [iu $y1]
    label $name c $layer
    port make
}

# Label each net's first pin as a port, a ring on its lower left side
proc layout::label_pins {pins ring_width} {
    set done {}
    foreach pin $pins {
        lassign $pin net layer x0 y0 x1 y1
        if {$net in $done} continue
        lappend done $net
        if {$layer eq "metal1"} {
            set y1 [expr {$y0 + $ring_width}]
        }
        pin $net $layer $x0 $y0 [expr {min($x1, $x0 + 1.0)}] $y1
    }
}

# Label a net without making it a port
proc layout::net {name layer x0 y0 x1 y1} {
    box values [iu $x0] [iu $y0] [iu $x1] [iu $y1]
    label $name c $layer
}

# Stack of contacts from li1 up to met2 over a rectangle of li1
#
# Magic draws cuts into each contact area, so only the areas and their
# enclosures are painted here.
proc layout::mcon {x0 y0 x1 y1} {
    rect metal1 [expr {$x0 - 0.03}] [expr {$y0 - 0.06}] [expr {$x1 + 0.03}] [expr {$y1 + 0.06}]
    rect viali $x0 $y0 $x1 $y1
}

# Via from met1 to met2, centred on a point; 0.26 um square with end caps
proc layout::via1 {x y} {
    set h 0.13
    rect metal1 [expr {$x - $h}] [expr {$y - $h - 0.03}] [expr {$x + $h}] [expr {$y + $h + 0.03}]
    rect metal2 [expr {$x - $h - 0.03}] [expr {$y - $h}] [expr {$x + $h + 0.03}] [expr {$y + $h}]
    rect m2contact [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Union of boxes {x0 y0 x1 y1}
proc layout::union {args} {
    set boxes [lsearch -all -inline -not $args {}]
    lassign [lindex $boxes 0] x0 y0 x1 y1
    foreach b [lrange $boxes 1 end] {
        lassign $b a0 b0 a1 b1
        set x0 [expr {min($x0, $a0)}]
        set y0 [expr {min($y0, $b0)}]
        set x1 [expr {max($x1, $a1)}]
        set y1 [expr {max($y1, $b1)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Grow a box by a margin on every side
proc layout::grow {box margin} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]]
}

# Check that a value is a number within bounds
proc layout::number {what value {min {}} {max {}}} {
    # Plain decimal only: Tcl would also take NaN, Inf and hexadecimal
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$what must be a number, not \"$value\""
    }
    if {$min ne {} && $value < $min} {
        error "$what is $value, below its least value $min"
    }
    if {$max ne {} && $value > $max} {
        error "$what is $value, above its greatest value $max"
    }
}

# Check that a value is a whole number within bounds
proc layout::whole {what value {min {}} {max {}}} {
    if {![string is integer -strict $value]} {
        error "$what must be a whole number, not \"$value\""
    }
    number $what $value $min $max
}

# Check the placement parameters that every primitive shares
proc layout::placement {what p} {
    whole "$what: ring" [dict get $p ring] 0 1
    whole "$what: labels" [dict get $p labels] 0 1
    number "$what: ring_width" [dict get $p ring_width] 0.41
    set origin [dict get $p origin]
    if {[llength $origin] != 2} {
        error "$what: origin must be {x y}"
    }
    foreach value $origin { number "$what: origin" $value }
}

# Merge parameters over defaults and reject unknown names
proc layout::params {what defaults given} {
    if {[llength $given] % 2} {
        error "$what: parameters must come in name value pairs"
    }
    foreach {name value} $given {
        if {![dict exists $defaults $name]} {
            error "$what: unknown parameter \"$name\" (known: [lsort [dict keys $defaults]])"
        }
    }
    return [dict merge $defaults $given]
}
