# C_XO load capacitor

source [file join [file dirname [info script]] load_array.tcl]
load_array c_xo xo
