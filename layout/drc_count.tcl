# ----------------------------------------------------------------------------
# drc_count.tcl  Magic full-rule DRC count of one built GDS
# ----------------------------------------------------------------------------

set cell $::env(CELL)
set gds build/gds/$cell.gds

# A missing or unread GDS must not print a count of zero.
if {![file exists $gds]} {
    puts "error: $gds not found"
    quit -noprompt
}
gds read $gds
if {[lsearch [cellname list allcells] $cell] < 0} {
    puts "error: $gds holds no cell $cell"
    quit -noprompt
}
load $cell

# Counted flat: the generator's cells checked alone flag metal 1 pads under
# the minimum area that the straps drawn over them enlarge.
flatten ${cell}_flat
load ${cell}_flat
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "$cell: [lindex [drc listall count total] end] Magic DRC errors"
quit -noprompt
