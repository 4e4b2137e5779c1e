# ----------------------------------------------------------------------------
# mim_plates.tcl  the MIM unit's metal plates without capm
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
load mim_plates

# Metal 3 and metal 4 exactly where the generator puts them for a 15.7 um
# unit, with no capm between them, as a control for mim_unit.
rect m3 -8.78 -8.05 8.78 8.05
rect m4 -8.385 -7.655 6.925 7.655
rect m4 8.28 -7.99 8.76 7.99
rect via3 8.36 -7.91 8.68 7.91

pin c0 m4 -6.0 6.9  5.0 7.6
pin c1 m3  8.48 -1.0 8.78 1.0

select top cell
file mkdir build/gds
gds write build/gds/mim_plates.gds
quit -noprompt
