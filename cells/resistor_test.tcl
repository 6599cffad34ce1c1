# Resistor test instance

source [file join [file dirname [info script]] .. prims resistor.tcl]

set params {segments 6 length 10 a a b b bulk vss labels 1}

# Layout or netlist, depending on where it runs
if {[info commands magic::gencell] ne {}} {
    resistor::draw $params
} else {
    puts -nonewline [resistor::emit resistor_test $params]
}
