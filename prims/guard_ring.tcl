# Guard ring

source [file join [file dirname [info script]] layout.tcl]

namespace eval guard_ring {}

proc guard_ring::defaults {} {
    return {
        type     ptap
        inner    {}
        width    0.5
        contents {}
        clearance 0.3
    }
}

# Reject a missing or impossible parameter
proc guard_ring::check {parameters} {
    set p [layout::params guard_ring [defaults] $parameters]
    dict with p {}
    if {$type ni {ptap ntap}} {
        error "guard_ring: type must be ptap (p-tap in the substrate) or ntap (n-tap in an nwell), not \"$type\""
    }
    if {[llength $inner] != 4} {
        error "guard_ring: inner must be a box {x0 y0 x1 y1}, not \"$inner\""
    }
    foreach value $inner { layout::number "guard_ring: inner corner" $value }
    lassign $inner x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "guard_ring: inner box $inner is empty"
    }
    layout::number "guard_ring: width" $width 0.41
    layout::number "guard_ring: clearance" $clearance 0
    if {$contents ne {}} {
        if {[llength $contents] != 4} {
            error "guard_ring: contents must be a box {x0 y0 x1 y1}, not \"$contents\""
        }
        foreach value $contents { layout::number "guard_ring: contents corner" $value }
        lassign $contents c0 d0 c1 d1
        if {$c0 - $clearance < $x0 - 1e-9 || $d0 - $clearance < $y0 - 1e-9
                || $c1 + $clearance > $x1 + 1e-9 || $d1 + $clearance > $y1 + 1e-9} {
            error "guard_ring: inner box $inner is smaller than its contents $contents with $clearance um clearance"
        }
    }
    return $p
}

# Outer box of the ring, with its well where it has one
proc guard_ring::extent {parameters} {
    set p [check $parameters]
    set box [layout::grow [dict get $p inner] [dict get $p width]]
    if {[dict get $p type] eq "ntap"} {
        set box [layout::grow $box 0.18]
    }
    return $box
}

# Draw the ring: tap diffusion, contacts, li1 and met1, closed on all four sides
proc guard_ring::draw {parameters} {
    set p [check $parameters]
    dict with p {}
    lassign $inner x0 y0 x1 y1
    set w $width
    set X0 [expr {$x0 - $w}]
    set Y0 [expr {$y0 - $w}]
    set X1 [expr {$x1 + $w}]
    set Y1 [expr {$y1 + $w}]
    if {$type eq "ptap"} {
        set tap psubstratepdiff
        set cut psubstratepcontact
    } else {
        set tap nsubstratendiff
        set cut nsubstratencontact
        layout::rect nwell [expr {$X0 - 0.18}] [expr {$Y0 - 0.18}] [expr {$X1 + 0.18}] [expr {$Y1 + 0.18}]
    }

    # Tap, li1 and met1 on each side
    set sides [list \
        [list $X0 $Y0 $X1 $y0] [list $X0 $y1 $X1 $Y1] \
        [list $X0 $y0 $x0 $y1] [list $x1 $y0 $X1 $y1]]
    foreach side $sides {
        layout::rect $tap {*}$side
        layout::rect locali {*}$side
        layout::rect metal1 {*}$side
    }

    # Contacts along each side, stopped short of the corners
    set m [expr {($w - 0.17) / 2.0}]
    set stop [expr {$w + 0.2}]
    set runs [list \
        [list [expr {$X0 + $stop}] [expr {$Y0 + $m}] [expr {$X1 - $stop}] [expr {$y0 - $m}]] \
        [list [expr {$X0 + $stop}] [expr {$y1 + $m}] [expr {$X1 - $stop}] [expr {$Y1 - $m}]] \
        [list [expr {$X0 + $m}] [expr {$Y0 + $stop}] [expr {$x0 - $m}] [expr {$Y1 - $stop}]] \
        [list [expr {$x1 + $m}] [expr {$Y0 + $stop}] [expr {$X1 - $m}] [expr {$Y1 - $stop}]]]
    foreach run $runs {
        lassign $run a0 b0 a1 b1
        if {$a1 - $a0 >= 0.17 - 1e-6 && $b1 - $b0 >= 0.17 - 1e-6} {
            layout::rect $cut {*}$run
            layout::rect viali {*}$run
        }
    }
    return [list $X0 $Y0 $X1 $Y1]
}

# The ring has no devices, so its netlist is a bare subcircuit with one port
proc guard_ring::emit {name parameters} {
    check $parameters
    return ".subckt $name tap\n.ends $name\n"
}
