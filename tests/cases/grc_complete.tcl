# Guard-ring check case: both rings closed

source [file join [file dirname [info script]] grc_rows.tcl]

grc::ring ptap [grc::row nfet 0]
grc::ring ntap [grc::row pfet 12]
