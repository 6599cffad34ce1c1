# Guard-ring check case: rings whose sides meet only at a corner

source [file join [file dirname [info script]] grc_rows.tcl]

# Erase the corner squares, so the bottom and left sides touch at one point
lassign [grc::ring ptap [grc::row nfet 0]] x0 y0 x1 y1
grc::cut ptap $x0 $y0 [expr {$x0 + 0.5}] [expr {$y0 + 0.5}]
lassign [grc::ring ntap [grc::row pfet 12]] x0 y0 x1 y1
grc::cut ntap $x0 $y0 [expr {$x0 + 0.5}] [expr {$y0 + 0.5}]
