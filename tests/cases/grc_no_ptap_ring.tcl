# Guard-ring check case: the NMOS row without its ring

source [file join [file dirname [info script]] grc_rows.tcl]

grc::row nfet 0
grc::ring ntap [grc::row pfet 12]
