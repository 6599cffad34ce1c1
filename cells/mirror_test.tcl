# Mirror test instance

source [file join [file dirname [info script]] .. prims mirror.tcl]

set params {
    type pfet w 2 l 0.5 fingers 2
    pattern {A B A B C A B A}
    drains {A da B db C dc}
    gate g source vdd bulk vdd
    dummies 1 labels 1
}

# Layout or netlist, depending on where it runs
if {[info commands magic::gencell] ne {}} {
    mirror::draw $params
} else {
    puts -nonewline [mirror::emit mirror_test $params]
}
