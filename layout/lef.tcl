# ============================================================================
# lef.tcl                      LEF abstract of a drawn block
# ============================================================================
# Pins are the labelled ports on their own metal, and every other shape is
# kept as obstruction, so that nothing is routed over the block's analog
# nets. CELL names the block, drawn in its own folder under build/layout.

if {![info exists ::env(CELL)] || $::env(CELL) eq ""} {
    puts "lef.tcl: CELL is not set"
    quit -noprompt
}
set cell $::env(CELL)

cd build/layout/$cell
load $cell
select top cell
property LEFclass BLOCK
lef write ../$cell.lef -toplayer
puts "lef: $cell.lef"
quit -noprompt
