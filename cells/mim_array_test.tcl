# MIM array test instance

source [file join [file dirname [info script]] .. prims mim_array.tcl]

set params {
    unit_w 10 unit_l 10 units 3 columns 3
    bits {0.1 0.2} switch_w 4 switch_l 0.3
    holder_length 6
    top top trim trim vss vss labels 1
}

# Layout or netlist, depending on where it runs
if {[info commands magic::gencell] ne {}} {
    mim_array::draw $params
} else {
    puts -nonewline [mim_array::emit mim_array_test $params]
}
