# extract_block.tcl: a routed block's GDS to two SPICE netlists from one extraction (env GDS, TOP,
# OUT, OUT_CELLS), run in a scratch folder where the .ext files go. OUT is flat, with the
# parasitic capacitance, for simulation: a hierarchical netlist corrects each cell's coupling to
# the wiring above it with negative capacitors (548 in the array, one of -0.22 pF between the
# supplies), which a flat one folds away. OUT_CELLS keeps the cell instances and their ports.
crashbackups stop
drc off
gds readonly true
gds read $env(GDS)
load $env(TOP)
select top cell
extract do local
extract no resistance
extract all
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice -o $env(OUT)
ext2spice hierarchy on
ext2spice cthresh infinite
ext2spice -o $env(OUT_CELLS)
quit -noprompt
