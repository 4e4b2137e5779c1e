# ----------------------------------------------------------------------------
# pass_segment.tcl  one 600 um segment of the pass device
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
load pass_segment

set pmos   sky130_fd_pr__pfet_01v8
set nf     60
set finger 10
set l      0.15
# Finger pitch of the generator: from L 0.15 to 0.18 its contacted poly
# heads, at alternate ends, hold it at 0.48 um, more than L plus a 0.29 um
# strip.
set pitch  0.48

# Source/drain strip i, centred on the origin
proc strip {i} {
    global nf pitch
    expr {-($nf * $pitch + 0.29) / 2.0 + 0.145 + $i * $pitch}
}

# ----------------------------------------------------------------------------
# Device
# ----------------------------------------------------------------------------
# The generator contacts the fingers at alternate ends, so the gate is
# strapped on metal 1 above and below and closed by a bar at each side.
device XM1 $pmos 0 0 w $finger l $l nf $nf guard 0

set xedge [expr {[strip $nf] + 0.3}]
set ytop  [expr {$finger / 2.0 + 0.205}]
rect m1 [expr {-$xedge - 0.4}] $ytop [expr {$xedge + 0.4}] [expr {$ytop + 0.23}]
rect m1 [expr {-$xedge - 0.4}] [expr {-$ytop - 0.23}] [expr {$xedge + 0.4}] [expr {-$ytop}]
rect m1 [expr {-$xedge - 0.4}] [expr {-$ytop - 0.23}] [expr {-$xedge}] [expr {$ytop + 0.23}]
rect m1 $xedge [expr {-$ytop - 0.23}] [expr {$xedge + 0.4}] [expr {$ytop + 0.23}]

# ----------------------------------------------------------------------------
# Source and drain straps
# ----------------------------------------------------------------------------
# Sources (even strips) go up to the vin strap over the upper half, drains
# (odd strips) down to the vout strap over the lower half, two via1 each.
for {set i 0} {$i <= $nf} {incr i} {
    set x [strip $i]
    if {$i % 2 == 0} {
        via via1 $x 1.6
        via via1 $x 3.4
    } else {
        via via1 $x -1.6
        via via1 $x -3.4
    }
}

set xin [expr {[strip 0] - 0.2}]
rect m2 $xin 0.45 17.2 4.7
rect m2 $xin -4.7 18.6 -0.45

# ----------------------------------------------------------------------------
# N-well tap on vin
# ----------------------------------------------------------------------------
rect nwell -17.6 -7.2 17.6 7.2
ring ntap nsc -17.2 -6.8 17.2 6.8
via via1 16.9 2.5

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
via via1 [expr {-$xedge - 0.2}] 0
rect m2 -19.0 -0.2 [expr {-$xedge - 0.07}] 0.2

pin gate m2 -19.0 -0.2 -18.5 0.2
pin vin  m2  16.6  0.45 17.2  1.2
pin vout m2  18.0 -3.0 18.6 -2.0

select top cell
file mkdir build/gds
gds write build/gds/pass_segment.gds
quit -noprompt
