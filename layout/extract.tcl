# ============================================================================
# extract.tcl                  merged capacitance extraction of a drawn cell
# ============================================================================
# CELL names the cell (channel or channel_pair). Parallel units of equal
# size are merged into one instance with m, so the slice simulates about as
# many transistors as the schematic.

set cell $env(CELL)
cd build/layout
load $cell
flatten ${cell}_flat
load ${cell}_flat
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o ${cell}_flat.spice
puts "extracted: ${cell}_flat.spice"
quit -noprompt
