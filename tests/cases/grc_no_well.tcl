# Guard-ring check case: the PMOS row without its nwell, inside a closed p-tap ring

source [file join [file dirname [info script]] grc_rows.tcl]

grc::ring ptap [grc::row nfet 0]
grc::ring ptap [grc::row pfet 12]
