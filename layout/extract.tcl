# ============================================================================
# extract.tcl                  merged capacitance extraction of a drawn cell
# ============================================================================
# Parallel units of equal size are merged into one instance with m, so the
# slice simulates about as many transistors as the schematic. CELL names the
# cell and FOLDER the block folder under build/layout that holds it.

foreach name {CELL FOLDER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "extract.tcl: $name is not set"
        quit -noprompt
    }
}
set cell $::env(CELL)

cd build/layout/$::env(FOLDER)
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
