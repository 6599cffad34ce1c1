# Guard-ring check cases

source [file join [file dirname [info script]] .. .. prims mirror.tcl]

namespace eval grc {
    # Room between a row and its ring, and the row's drawing
    variable clearance 0.4
    variable row {w 1 l 0.5 fingers 2 pattern {A} drains {A d} gate g source s bulk b dummies 1 ring 0}
}

# Find the extent of a row of nfet or pfet at x
proc grc::extent {type x} {
    variable row
    return [mirror::extent [dict merge $row [list type $type origin [list $x 0]]]]
}

# Draw a row of nfet or pfet at x; returns its box
proc grc::row {type x} {
    variable row
    set drawn [mirror::draw [dict merge $row [list type $type origin [list $x 0]]]]
    return [dict get $drawn box]
}

# Grow a row's box to the inner box of its ring
proc grc::inner {box} {
    variable clearance
    return [layout::grow $box $clearance]
}

# Draw a closed ring of ptap or ntap around a box; returns its outer box
proc grc::ring {type box} {
    return [guard_ring::draw [list type $type inner [inner $box] width 0.5]]
}

# Draw a ring with a given inner box, whatever it holds
proc grc::ring_at {type inner} {
    return [guard_ring::draw [list type $type inner $inner width 0.5]]
}

# Paint an nwell around a box
proc grc::well {box} {
    lassign [layout::grow $box 0.2] x0 y0 x1 y1
    layout::rect nwell $x0 $y0 $x1 $y1
}

# Erase layers from a box
#
# Magic's erase is called as magic::erase, because layout::erase calls the
# bare name, which resolves to itself, and ::erase returns an error with no
# message under -dnull.
proc grc::erase {layers x0 y0 x1 y1} {
    box values [layout::iu $x0] [layout::iu $y0] [layout::iu $x1] [layout::iu $y1]
    magic::erase $layers
}

# Erase the tap of a ring, with its contacts, from a box
proc grc::cut {type x0 y0 x1 y1} {
    if {$type eq "ptap"} {
        erase psubstratepdiff,psubstratepcontact $x0 $y0 $x1 $y1
    } else {
        erase nsubstratendiff,nsubstratencontact $x0 $y0 $x1 $y1
    }
}
