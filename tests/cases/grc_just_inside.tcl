# Guard-ring check case: the ring's inner edge 5 nm left of the diffusion

source [file join [file dirname [info script]] grc_rows.tcl]

# The row's diffusion starts at x = 0
lassign [grc::inner [grc::row nfet 0]] x0 y0 x1 y1
grc::ring_at ptap [list -0.005 $y0 $x1 $y1]
