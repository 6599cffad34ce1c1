# Cell build driver for Magic

# Draw one cell from its script and write its GDS
set cell $::env(CELL)
set script $::env(SCRIPT)
set out $::env(OUT)
drc off
snap internal
cellname rename (UNNAMED) $cell
load $cell
source $script
select top cell
gds write $out
puts "wrote $out"
quit -noprompt
