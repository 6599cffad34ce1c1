# Guard-ring check case: an nwell across part of the NMOS row, inside its closed p-tap ring

source [file join [file dirname [info script]] grc_rows.tcl]

grc::ring ptap [grc::row nfet 0]
layout::rect nwell 1.5 -1.5 3.9 2.6
