# Guard-ring check case: a ring with no device inside

source [file join [file dirname [info script]] grc_rows.tcl]

grc::ring_at ptap {0 0 4 4}
