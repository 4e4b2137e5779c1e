# ----------------------------------------------------------------------------
# mim_unit.tcl  lone 15.7 um cap_mim_m3_1 unit for extraction
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
load mim_unit

# The generator covers the capm plate with its via3 contact to metal 4 and
# brings the metal 3 bottom plate up at the right edge, as in the blocks.
device XC1 sky130_fd_pr__cap_mim_m3_1 0 0 w 15.7 l 15.7

# Ports sit on the unit's own plates, so no wiring outside it is extracted.
pin c0 m4 -6.0 6.9  5.0 7.6
pin c1 m3  8.48 -1.0 8.78 1.0

select top cell
file mkdir build/gds
gds write build/gds/mim_unit.gds
quit -noprompt
