# Guard-ring check case: an n-tap ring around the NMOS row, a p-tap ring around the PMOS row

source [file join [file dirname [info script]] grc_rows.tcl]

# Clear the n-tap ring's well inside before the NMOS row is drawn, because
# Magic makes p-diffusion of an n-diffusion painted under an nwell
set box [grc::extent nfet 0]
grc::ring ntap $box
grc::erase nwell {*}[layout::grow [grc::inner $box] -0.2]
grc::row nfet 0

set box [grc::row pfet 12]
grc::well $box
grc::ring ptap $box
