# ----------------------------------------------------------------------------
# drc_count.tcl  Magic full-rule DRC count of one built GDS
# ----------------------------------------------------------------------------

set cell $::env(CELL)
gds read build/gds/$cell.gds
load $cell
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "$cell: [lindex [drc listall count total] end] Magic DRC errors"
quit -noprompt
