# Load-capacitor arrays of xo16m

source [file join [file dirname [info script]] .. prims mim_array.tcl]

# Size for CL = 8 pF: 12.5 pF fixed and 3.0 pF of trim at typical MIM.
# Three columns of units make the grid about as tall as the holders, whose
# 108 um bodies (0.81 MOhm) fill that height.
proc load_array {cell top} {
    set params [list \
        unit_w 27.8 unit_l 27.8 units 8 columns 3 \
        bits {0.2 0.4 0.8 1.6} \
        switch_w 3 switch_l 0.3 \
        holder_length 108 \
        top $top trim trim vss vss labels 1]

    # Draw the layout under Magic, print the netlist under tclsh
    if {[info commands magic::gencell] ne {}} {
        mim_array::draw $params
    } else {
        puts -nonewline [mim_array::emit $cell $params]
    }
}
