# ============================================================================
# extract.tcl                  merged capacitance extraction of the channel
# ============================================================================
# Parallel units of equal size are merged into one instance with m, so the
# slice simulates about as many transistors as the schematic.

cd build/layout
load channel
flatten channel_flat
load channel_flat
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o channel_flat.spice
puts "extracted: channel_flat.spice"
quit -noprompt
