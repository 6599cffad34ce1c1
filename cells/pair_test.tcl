# Pair test instance

source [file join [file dirname [info script]] .. prims pair.tcl]

# Size it for the detector. W/L = 16 a side runs near weak inversion at 2.5 uA,
# which keeps the gate-source voltage low for the tail.
set params {
    type nfet w 2 l 1 fingers 2
    pattern {ABBA BAAB}
    drains {A da B db} gates {A ga B gb}
    source tail bulk vss
    dummies 1 labels 1
}

# Layout or netlist, depending on where it runs
if {[info commands magic::gencell] ne {}} {
    pair::draw $params
} else {
    puts -nonewline [pair::emit pair_test $params]
}
