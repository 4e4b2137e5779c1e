# ----------------------------------------------------------------------------
# extract_c.tcl  capacitance-only extraction of one built GDS
# ----------------------------------------------------------------------------

# The cell comes from CELL in the environment, because Magic takes no
# arguments for a script. The netlist goes to build/pex/CELL.spice.
set cell $::env(CELL)
gds read build/gds/$cell.gds
load $cell
flatten ${cell}_flat
load ${cell}_flat

file mkdir build/pex
cd build/pex
extract all
ext2spice cthresh 0
ext2spice -o $cell.spice
quit -noprompt
