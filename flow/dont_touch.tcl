# flow/dont_touch.tcl: PRE_FLOORPLAN hook. Keeps every instance of the block as the generator
# wrote it (av cells, and in the twin their kit-only equivalents), so neither version is resized
# or buffered and the two compare as written. global_connect skips dont_touch instances
# (ODB-0383), so the supply pins are tied first, to the platform's net names VDD and VSS.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^(VGND|VNB)$} -ground
global_connect

set block_insts [get_cells *]
puts "dont_touch: [llength $block_insts] instances"
set_dont_touch $block_insts
