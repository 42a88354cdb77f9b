# Flat extraction of one drawn cell for simulation, with every finger kept as its own device
# CELL names the cell; the GDS is read from build/layout and the netlist written to build/merged.

set cell $env(CELL)
gds read build/layout/$cell.gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell

# ext2spice reads the .ext file from the working folder, so the extraction runs there.
file mkdir build/merged
cd build/merged
extract all

# Fingers are merged afterwards by scripts/merge_fingers.tcl, which sums their areas and perimeters.
ext2spice lvs
ext2spice hierarchy off
ext2spice merge none
ext2spice cthresh 0
ext2spice -o $cell.fingers.spice
quit -noprompt
