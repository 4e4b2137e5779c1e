# ----------------------------------------------------------------------------
# bias_mirrors.tcl  layout of the cascode bias mirrors
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
load bias_mirrors

set nmos sky130_fd_pr__nfet_01v8
set pmos sky130_fd_pr__pfet_01v8_lvt

# ----------------------------------------------------------------------------
# NMOS units and cascodes, one column each
# ----------------------------------------------------------------------------
# Units (W 4, L 4) at y 0 with their gate contacts on top, cascodes (W 4, L 1)
# at y 6.5 above them. Left strips are sources, right strips drains.
set pitch 5.6
set ycas  6.5
foreach {column unit cascode} {1 XMN5 XMNC5  2 XMN1 XMNC1  3 XMN2 XMNC2  4 XMN6 XMNC6} {
    set x [expr {$column * $pitch}]
    device $unit    $nmos $x 0     w 4 l 4 nf 1 guard 0 botc 0
    device $cascode $nmos $x $ycas w 4 l 1 nf 1 guard 0 botc 0

    # unit source down to the vss rail
    rect m1 [expr {$x - 2.26}] -3.6 [expr {$x - 2.03}] -2

    # unit drain up to the cascode source
    via via1 [expr {$x + 2.145}] 1.2
    rect m2 [expr {$x + 2.015}] 1.07 [expr {$x + 2.275}] 5.33
    rect m2 [expr {$x + 0.515}] 5.07 [expr {$x + 2.275}] 5.33
    via via1 [expr {$x + 0.645}] 5.2
}

# end dummies of the unit row, every terminal on vss
foreach {name x} {XMND1 0 XMND2 28} {
    device $name $nmos $x 0 w 4 l 4 nf 1 guard 0 botc 0
    rect m1 [expr {$x - 2.26}] -3.6 [expr {$x - 2.03}] -2
    rect m1 [expr {$x + 2.03}] -3.6 [expr {$x + 2.26}] -2
    rect m1 [expr {$x - 2.26}] 1.8 [expr {$x - 1.8}] 2.39
}

# vss rail, a tap bar right of RN so that every NMOS lies within 15 um of a tap
rect m1 -11 -4.0 -2.3 -3.6
tapbar ptap psc -2.4 -4.1 33 -3.5

# ngate across the unit gates, ibias across the cascode gates
rect m1 [expr {$pitch - 1.98}] 2.16 [expr {4 * $pitch + 1.98}] 2.39
rect m1 -2.8 8.66 [expr {4 * $pitch + 0.48}] 8.89

# ----------------------------------------------------------------------------
# Cascode outputs
# ----------------------------------------------------------------------------
# XMNC1 drain is ngate, its own unit gates.
set x [expr {2 * $pitch - 0.645}]
via via1 $x 5.0
rect m2 [expr {$x - 0.13}] 2.145 [expr {$x + 0.13}] 5.13
via via1 $x 2.275 h

# XMNC5 (ibp) and XMNC6 (ibf) go down to the bottom edge on metal 2.
foreach {column net} {1 ibp 4 ibf} {
    set x [expr {$column * $pitch - 0.645}]
    via via1 $x 7.8
    rect m2 [expr {$x - 0.13}] -6 [expr {$x + 0.13}] 7.93
    pin $net m2 [expr {$x - 0.13}] -6 [expr {$x + 0.13}] -5.5
}

# XMNC2 drain is pcasc, up to the PMOS cascode gates.
set ypc 16.2
set yp1 [expr {$ypc + 9.5}]
set x [expr {3 * $pitch - 0.645}]
via via1 $x 7.8
rect m2 [expr {$x - 0.13}] 7.67 [expr {$x + 0.13}] [expr {$ypc - 4.32}]
via via1 $x [expr {$ypc - 4.32}] h

# ----------------------------------------------------------------------------
# PMOS units and cascodes
# ----------------------------------------------------------------------------
# Units (W 8, L 4) on vbp with their gate contacts below, vin above. XMP7A and
# XMP7B in series flank XMP1. Cascodes sit under XMP1 and XMP7B.
foreach {name x} {XMP7A 11.2 XMP1 16.8 XMP7B 22.4} {
    device $name $pmos $x $yp1 w 8 l 4 nf 1 guard 0 topc 0
}
foreach {name x} {XMPD1 5.6 XMPD2 28} {
    device $name $pmos $x $yp1 w 8 l 4 nf 1 guard 0 topc 0
    rect m1 [expr {$x - 2.26}] [expr {$yp1 + 4}] [expr {$x - 2.03}] [expr {$yp1 + 5.5}]
    rect m1 [expr {$x + 2.03}] [expr {$yp1 + 4}] [expr {$x + 2.26}] [expr {$yp1 + 5.5}]
    rect m1 [expr {$x - 2.26}] [expr {$yp1 - 4.435}] [expr {$x - 1.8}] [expr {$yp1 - 3.8}]
}
device XMPC1 $pmos 16.8 $ypc               w 8 l 1 nf 1 guard 0 topc 0
device XMPC7 $pmos 22.4 [expr {$ypc - 2}]  w 4 l 1 nf 1 guard 0 topc 0

# vin rail, sources of XMP7A and XMP1
rect m1 2 [expr {$yp1 + 5.5}] 31.5 [expr {$yp1 + 6.0}]
foreach x {11.2 16.8} {
    rect m1 [expr {$x - 2.26}] [expr {$yp1 + 4}] [expr {$x - 2.03}] [expr {$yp1 + 5.5}]
}

# vbp across the unit gates, pcasc across the cascode gates
rect m1 [expr {11.2 - 1.98}] [expr {$yp1 - 4.435}] [expr {22.4 + 1.98}] [expr {$yp1 - 4.205}]
rect m1 15.3 [expr {$ypc - 4.435}] [expr {22.4 + 0.48}] [expr {$ypc - 4.205}]

# XMP7A drain to XMP7B source, over XMP1
via via1 [expr {11.2 + 2.145}] [expr {$yp1 + 2.5}]
via via1 [expr {22.4 - 2.145}] [expr {$yp1 + 2.5}]
rect m2 [expr {11.2 + 2.015}] [expr {$yp1 + 2.37}] [expr {22.4 - 2.015}] [expr {$yp1 + 2.63}]

# XMP1 drain to XMPC1 source
via via1 [expr {16.8 + 2.145}] [expr {$yp1 - 2.5}]
rect m2 [expr {16.8 + 2.015}] [expr {$ypc + 2.37}] [expr {16.8 + 2.275}] [expr {$yp1 - 2.37}]
rect m2 [expr {16.8 + 0.515}] [expr {$ypc + 2.37}] [expr {16.8 + 2.275}] [expr {$ypc + 2.63}]
via via1 [expr {16.8 + 0.645}] [expr {$ypc + 2.5}]

# XMP7B drain to XMPC7 source
via via1 [expr {22.4 + 2.145}] [expr {$yp1 - 2.5}]
rect m2 [expr {22.4 + 2.015}] [expr {$ypc - 1.13}] [expr {22.4 + 2.275}] [expr {$yp1 - 2.37}]
rect m2 [expr {22.4 + 0.515}] [expr {$ypc - 1.13}] [expr {22.4 + 2.275}] [expr {$ypc - 0.87}]
via via1 [expr {22.4 + 0.645}] [expr {$ypc - 1}]

# XMPC1 drain is vbp
via via1 [expr {16.8 - 0.645}] [expr {$ypc + 3}]
rect m2 [expr {16.8 - 0.775}] [expr {$ypc + 2.87}] [expr {16.8 - 0.515}] [expr {$yp1 - 4.19}]
via via1 [expr {16.8 - 0.645}] [expr {$yp1 - 4.32}] h

# XMPC7 drain is ibn, out to the right of the NMOS columns and down
set x [expr {22.4 - 0.645}]
via via1 $x [expr {$ypc - 3}]
rect m2 [expr {$x - 0.13}] [expr {$ypc - 3.13}] 26.13 [expr {$ypc - 2.87}]
rect m2 25.87 -6 26.13 [expr {$ypc - 2.87}]
pin ibn m2 25.87 -6 26.13 -5.5

# ----------------------------------------------------------------------------
# Resistors, nine series strips each
# ----------------------------------------------------------------------------
# RN (ibias to ngate) and RP (vbp to pcasc), each nine 8.2 um strips of the
# kit's fixed-width 0.35 um device, joined alternately at top and bottom.
# The strips keep the 88 kOhm that 90 um of the scalable model gave.
set lr  8.2
set end [expr {$lr / 2 + 1.5}]
strips XRN sky130_fd_pr__res_high_po_0p35 -7 4 $lr 9 0.83 0.125 top
strips XRP sky130_fd_pr__res_high_po_0p35 -7 [expr {$yp1 - 3}] $lr 9 0.83 0.125 top

# RN bottom end to ngate over metal 2, top end to ibias
set xa [expr {-7 - 4 * 0.83}]
set xb [expr {-7 + 4 * 0.83}]
set y  [expr {4 - $end}]
via via1 $xa $y
rect m2 [expr {$xa - 0.13}] [expr {$y - 0.13}] 4.13 [expr {$y + 0.13}]
rect m2 3.87 [expr {$y - 0.13}] 4.13 2.405
via via1 4.0 2.275 h
set y [expr {4 + $end}]
rect m1 [expr {$xb - 0.125}] [expr {$y}] -2.3 [expr {$y + 0.5}]
rect m1 -2.8 8.66 -2.3 [expr {$y + 0.5}]

# RP bottom end to pcasc, top end to vbp
set y [expr {$yp1 - 3}]
via via1 $xa [expr {$y - $end}]
rect m2 [expr {$xa - 0.13}] [expr {$y - $end - 0.13}] 15.63 [expr {$y - $end + 0.13}]
rect m2 15.37 [expr {$ypc - 4.45}] 15.63 [expr {$y - $end + 0.13}]
via via1 15.5 [expr {$ypc - 4.32}] h
via via1 $xb [expr {$y + $end}]
rect m2 [expr {$xb - 0.13}] [expr {$y + $end - 0.13}] 9.63 [expr {$y + $end + 0.13}]
rect m2 9.37 [expr {$yp1 - 4.45}] 9.63 [expr {$y + $end + 0.13}]
via via1 9.5 [expr {$yp1 - 4.32}] h

# ----------------------------------------------------------------------------
# Wells, guard rings and ports
# ----------------------------------------------------------------------------
rect nwell 1.5 [expr {$ypc - 6.2}] 32.5 [expr {$yp1 + 8.0}]
ring ntap nsc 2.0 [expr {$ypc - 5.7}] 32.0 [expr {$yp1 + 7.5}]
rect m1 2.0 [expr {$yp1 + 5.5}] 2.6 [expr {$yp1 + 6.0}]
ring ptap psc -12.5 -8 35 [expr {$yp1 + 10}]
rect m1 -11 -7.9 -10.5 -3.6

pin vin   m1 2.1  [expr {$yp1 + 6.9}] 31.9 [expr {$yp1 + 7.4}]
pin vss   m1 -12.4 -7.9 34.9 -7.5
box -2.8um 9.0um -2.3um 9.5um
label ibias center m1
port make
box 12um [expr {$yp1 - 4.435}]um 13um [expr {$yp1 - 4.205}]um
label vbp center m1
port make

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
file mkdir build/gds
gds write build/gds/bias_mirrors.gds
quit -noprompt
