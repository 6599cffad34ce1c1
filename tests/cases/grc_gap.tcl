# Guard-ring check case: a gap across one side of each ring

source [file join [file dirname [info script]] grc_rows.tcl]

# Cut the bottom side of the p-tap ring and the top side of the n-tap ring
lassign [grc::ring ptap [grc::row nfet 0]] x0 y0 x1 y1
set middle [expr {($x0 + $x1) / 2.0}]
grc::cut ptap [expr {$middle - 0.25}] $y0 [expr {$middle + 0.25}] [expr {$y0 + 0.5}]
lassign [grc::ring ntap [grc::row pfet 12]] x0 y0 x1 y1
set middle [expr {($x0 + $x1) / 2.0}]
grc::cut ntap [expr {$middle - 0.25}] [expr {$y1 - 0.5}] [expr {$middle + 0.25}] $y1
