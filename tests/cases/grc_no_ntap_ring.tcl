# Guard-ring check case: the PMOS row without its ring

source [file join [file dirname [info script]] grc_rows.tcl]

grc::ring ptap [grc::row nfet 0]
grc::well [grc::row pfet 12]
