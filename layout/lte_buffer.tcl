# ----------------------------------------------------------------------------
# lte_buffer.tcl  layout of the LTE buffer
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
load lte_buffer

set nmos sky130_fd_pr__nfet_01v8
set pmos sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set mim  sky130_fd_pr__cap_mim_m3_1

# Gate levels, one bridge per mirror
set ygp 59.5
set ygn 20.0
set yp  [expr {$ygp - 2.05}]
set yn  [expr {$ygn + 1.75}]
set y13 [expr {($yp + $yn) / 2.0}]
set xout 35.0

# Centres of a row of devices, 0.6 um apart from diffusion edge to edge
proc span {nf l} {
    expr {$nf * $l + ($nf + 1) * 0.29}
}
proc row {x0 l widths} {
    set x $x0
    set centres {}
    foreach nf $widths {
        lappend centres [expr {$x + [span $nf $l] / 2.0}]
        set x [expr {$x + [span $nf $l] + 0.6}]
    }
    return $centres
}

# ----------------------------------------------------------------------------
# Source mirror, XM11 inside the two halves of XM12
# ----------------------------------------------------------------------------
# Row order: dummy, XM12a (12), XM11 (8), XM12b (11), dummy, fingers of
# W 2.1, gate contacts on top. XM12a has sources at both ends, XM12b a
# source at its left end and a drain at its right.
lassign [row 35.36 0.35 {1 12 8 11 1}] xpd1 x12a x11 x12b xpd2
foreach {name x nf} [list XMPD1 $xpd1 1 XM12A $x12a 12 XM11 $x11 8 XM12B $x12b 11 XMPD2 $xpd2 1] {
    device $name $pmos $x $yp w 2.1 l 0.35 nf $nf guard 0 botc 0
}

# sources down to the vin ring, drains to the out bus on metal 2
proc psource {x} {
    global yp
    stub $x [expr {$yp - 1.8}] [expr {$yp - 1.0}]
}
proc pdrain {x} {
    global yp
    via via1 $x $yp
}
foreach {x nf} [list $x12a 12 $x12b 11] {
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 == 0} {
            psource [strip $x $nf 0.35 $i]
        } else {
            pdrain [strip $x $nf 0.35 $i]
        }
    }
}
foreach i {0 4 8} {
    psource [strip $x11 8 0.35 $i]
}
rect m2 [expr {$xout - 0.13}] [expr {$yp - 0.2}] [expr {[strip $x12b 11 0.35 11] + 0.13}] [expr {$yp + 0.2}]

# gp across both halves of XM12, bridged over XM11
set ybar1 [expr {$yp + 1.255}]
set ybar2 [expr {$yp + 1.485}]
gatestrap $x12a 12 0.35 $ybar1 [expr {$ygp + 0.15}]
gatestrap $x12b 11 0.35 $ybar1 [expr {$ygp + 0.15}]
rect m1 [expr {[finger $x12a 12 0.35 0] - 0.155}] [expr {$ygp - 0.15}] \
    [expr {[finger $x12b 11 0.35 10] + 0.155}] [expr {$ygp + 0.15}]

# XM11 is four diode strings of two fingers: strips 0, 4 and 8 on vin,
# strips 2 and 6 up to the gate bars, the odd strips left as the string
# midpoints. ibp leaves on metal 2 above strip 2.
gatestrap $x11 8 0.35 $ybar1 $ybar2
foreach i {2 6} {
    stub [strip $x11 8 0.35 $i] [expr {$yp + 1.0}] [expr {$yp + 1.3}]
}
set xibp [strip $x11 8 0.35 2]
via via1 $xibp [expr {$yp + 1.37}] h

# dummies, every terminal on vin
foreach {x side} [list $xpd1 0 $xpd2 1] {
    psource [strip $x 1 0.35 0]
    psource [strip $x 1 0.35 1]
    set xs [strip $x 1 0.35 $side]
    stub $xs [expr {$yp + 0.9}] $ybar2
    rect m1 [expr {min($xs - 0.115, $x - 0.155)}] $ybar1 [expr {max($xs + 0.115, $x + 0.155)}] $ybar2
}

set xedge [expr {$xpd2 + [span 1 0.35] / 2.0}]
rect nwell 33.46 [expr {$yp - 2.65}] [expr {$xedge + 1.91}] [expr {$yp + 3.8}]
ring ntap nsc 33.96 [expr {$yp - 2.15}] [expr {$xedge + 1.41}] [expr {$yp + 3.3}]

# ----------------------------------------------------------------------------
# Follower M13 in its own n-well on ea
# ----------------------------------------------------------------------------
# Two rows of 20 fingers of W 5, gate contacts on the outer sides. W 300 gave
# 17 mV more ea at ss_cold but a zout ratio over 0.25 against a follower of
# the same width and current. Sources (even strips) go to
# out on metal 2 above each row's centre line, drains (odd) to n2 below it.
# Each gate strap runs into the well ring, which ties the n-well to ea.
set x13 48.4
set nf13 20
set y13lo [expr {$y13 - 3.25}]
set y13hi [expr {$y13 + 3.25}]
foreach {name y side} [list XM13A $y13lo topc XM13B $y13hi botc] {
    device $name $plvt $x13 $y w 5 l 0.35 nf $nf13 guard 0 $side 0
    for {set i 0} {$i <= $nf13} {incr i} {
        set x [strip $x13 $nf13 0.35 $i]
        if {$i % 2 == 0} {
            via via1 $x [expr {$y + 1.25}]
        } else {
            via via1 $x [expr {$y - 1.25}]
        }
    }
    if {$side eq "botc"} {
        gatestrap $x13 $nf13 0.35 [expr {$y + 2.705}] [expr {$y + 3.5}]
    } else {
        gatestrap $x13 $nf13 0.35 [expr {$y - 3.5}] [expr {$y - 2.705}]
    }
    rect m2 [expr {$xout - 0.13}] [expr {$y + 0.95}] [expr {[strip $x13 $nf13 0.35 $nf13] + 0.13}] [expr {$y + 1.55}]
    rect m2 [expr {[strip $x13 $nf13 0.35 1] - 0.13}] [expr {$y - 1.55}] 63.93 [expr {$y - 0.95}]
}

rect nwell 33.55 [expr {$y13lo - 4.4}] 63.25 [expr {$y13hi + 4.4}]
ring ntap nsc 34.05 [expr {$y13lo - 3.9}] 62.75 [expr {$y13hi + 3.9}]

# out from the XM12 drains down past M13 to the XM15 drains
riser $xout [expr {$yn - 0.2}] [expr {$yp + 0.2}]

# ----------------------------------------------------------------------------
# Shunt mirror, XM14 between the two parts of XM15
# ----------------------------------------------------------------------------
# Row order: dummy, XM15a (5), XM14 (4), XM15b (6), dummy, gate contacts
# below. Sources (even strips) go up to the p-tap ring.
lassign [row 34.96 0.75 {1 5 4 6 1}] xnd1 x15a x14 x15b xnd2
set rown [list XMND1 $xnd1 1 1.6 XM15A $x15a 5 1.6 XM14 $x14 4 1.5 XM15B $x15b 6 1.6 XMND2 $xnd2 1 1.6]
foreach {name x nf w} $rown {
    device $name $nmos $x $yn w $w l 0.75 nf $nf guard 0 topc 0
}
proc nsource {x} {
    global yn
    stub $x [expr {$yn + 0.7}] [expr {$yn + 1.5}]
}
foreach {x nf} [list $x15a 5 $x15b 6] {
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [strip $x $nf 0.75 $i]
        if {$i % 2 == 0} {
            nsource $xs
        } else {
            via via1 $xs $yn
        }
    }
}
rect m2 [expr {$xout - 0.13}] [expr {$yn - 0.2}] [expr {[strip $x15b 6 0.75 5] + 0.13}] [expr {$yn + 0.2}]

# gn across both parts of XM15. The coupling bus drops onto this bar near
# x 50.9, which the bar covers wherever XM15b sits.
set ybar1 [expr {$yn - 1.19}]
set ybar2 [expr {$yn - 0.96}]
gatestrap $x15a 5 0.75 [expr {$ygn - 0.15}] $ybar2
gatestrap $x15b 6 0.75 [expr {$ygn - 0.15}] $ybar2
rect m1 [expr {[finger $x15a 5 0.75 0] - 0.355}] [expr {$ygn - 0.15}] \
    [expr {[finger $x15b 6 0.75 5] + 0.355}] [expr {$ygn + 0.15}]

# XM14 is two diode strings of two fingers: strips 0 and 4 on vss, strip 2
# down to the gate bar and out as ibn on metal 2, strips 1 and 3 left as
# the string midpoints.
nsource [strip $x14 4 0.75 0]
nsource [strip $x14 4 0.75 4]
set xd [strip $x14 4 0.75 2]
gatestrap $x14 4 0.75 [expr {$yn - 1.14}] [expr {$yn - 0.91}]
rect m1 [expr {$xd - 0.115}] [expr {$yn - 1.14}] [expr {$xd + 0.115}] [expr {$yn - 0.65}]
via via1 $xd [expr {$yn - 1.025}] h

# dummies, every terminal on vss
foreach {x side} [list $xnd1 0 $xnd2 1] {
    nsource [strip $x 1 0.75 0]
    nsource [strip $x 1 0.75 1]
    set xs [strip $x 1 0.75 $side]
    stub $xs $ybar1 [expr {$yn - 0.7}]
    rect m1 [expr {min($xs - 0.115, $x - 0.355)}] $ybar1 [expr {max($xs + 0.115, $x + 0.355)}] $ybar2
}

ring ptap psc 33.9 [expr {$yn - 3.1}] [expr {$xnd2 + [span 1 0.75] / 2.0 + 1.03}] [expr {$yn + 1.95}]

# shunt ring down to the substrate ring
rect m1 34.0 -1.4 34.4 [expr {$yn - 3.0}]

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
# Rc1 and Rc2 are each 35 strips of 37 um of the kit's fixed-width 0.35 um
# device, 1.46 MOhm at tt as 1505 um of the scalable model gave.
set hp sky130_fd_pr__res_high_po
strips XRC1 ${hp}_0p35 16.8 74.9 37 35 0.83 0.125 bottom
strips XRC2 ${hp}_0p35 16.8 25.8 37 35 0.83 0.125 top

# R3 is four 24.2 um strips of the fixed-width 1.41 um device, both ends at
# the bottom, 23.4 kOhm at tt.
set yr [expr {($ygp + $ygn) / 2.0}]
set lr3 24.2
strips XR3 ${hp}_1p41 68.5 $yr $lr3 4 1.89 0.655 top

# Rc1 top left to XM11, ibp
set xfirst [expr {16.8 - 17 * 0.83}]
set xlast  [expr {16.8 + 17 * 0.83}]
via via1 $xfirst 94.8
riser $xfirst 94.64 99.5
rect m2 [expr {$xfirst - 0.13}] 99.2 [expr {$xibp + 0.13}] 99.5
rect m2 [expr {$xibp - 0.13}] [expr {$yp + 1.24}] [expr {$xibp + 0.13}] 99.5

# Rc1 bottom right to the XM12 gates, gp
via via1 $xlast 55.4
rect m2 [expr {$xlast - 0.13}] 55.27 32.63 55.53
rect m2 32.37 55.27 32.63 [expr {$ygp + 0.13}]
rect m2 32.37 [expr {$ygp - 0.13}] 38.26 [expr {$ygp + 0.13}]
via via1 38.1 $ygp h

# Rc2 bottom left to XM14, ibn
via via1 $xfirst 6.3
riser $xfirst 0.8 6.46
rect m2 [expr {$xfirst - 0.13}] 0.8 [expr {$xd + 0.13}] 1.1
rect m2 [expr {$xd - 0.13}] 0.8 [expr {$xd + 0.13}] [expr {$yn - 0.9}]

# Rc2 top right to the XM15 gates, gn
via via1 $xlast 45.3
rect m2 [expr {$xlast - 0.13}] 45.17 32.63 45.43
rect m2 32.37 [expr {$ygn - 0.13}] 32.63 45.43
set xgn [expr {[finger 39.635 5 0.75 0] - 0.1}]
rect m2 32.37 [expr {$ygn - 0.13}] [expr {$xgn + 0.16}] [expr {$ygn + 0.13}]
via via1 $xgn $ygn h

# R3: n2 on the left strip, vss on the right strip down to the outer ring
set xr0 [expr {68.5 - 1.5 * 1.89}]
set xr3 [expr {68.5 + 1.5 * 1.89}]
set ypad [expr {$yr - $lr3 / 2.0 - 1.0}]
rect m2 63.67 [expr {$ypad - 0.13}] 63.93 [expr {$y13hi - 0.95}]
rect m2 63.67 [expr {$ypad - 0.13}] [expr {$xr0 + 0.13}] [expr {$ypad + 0.13}]
via via1 $xr0 $ypad h
rect m1 [expr {$xr3 - 0.45}] -1.4 [expr {$xr3 + 0.45}] [expr {$ypad + 0.3}]

# ----------------------------------------------------------------------------
# Coupling capacitors
# ----------------------------------------------------------------------------
# Each coupling is four 15.7 um units in two rows. The bottom plates (c1,
# metal 3) join a bus between the rows, which gp or gn reaches on metal 2.
# Their stubs leave at the right edge, where the plate runs 1.66 um past
# the MIM, because other metal 3 must stay 1.34 um from it (capm.11). The
# top plates (c0, metal 4) go out to n2c buses above and below the rows,
# which meet on a spine at the right edge.
set cx0 83.3
set cx1 102.9
proc coupling {ygate units} {
    global mim cx0 cx1
    set row 0
    foreach {name column} $units {
        set cx [expr {$column ? $cx1 : $cx0}]
        set up [expr {$row >= 2}]
        set cy [expr {$up ? $ygate + 9.65 : $ygate - 9.65}]
        device $name $mim $cx $cy w 15.7 l 15.7
        if {$up} {
            rect m3 [expr {$cx + 8.48}] [expr {$ygate + 0.3}] [expr {$cx + 8.78}] [expr {$ygate + 1.7}]
            rect m4 [expr {$cx - 6}] [expr {$cy + 7.0}] [expr {$cx + 5}] [expr {$ygate + 19.2}]
        } else {
            rect m3 [expr {$cx + 8.48}] [expr {$ygate - 1.7}] [expr {$cx + 8.78}] [expr {$ygate - 0.3}]
            rect m4 [expr {$cx - 6}] [expr {$ygate - 19.2}] [expr {$cx + 5}] [expr {$cy - 7.0}]
        }
        incr row
    }
    rect m3 73.0 [expr {$ygate - 0.4}] [expr {$cx1 + 8.78}] [expr {$ygate + 0.4}]
    rect m2 [expr {$ygate < 40 ? 49.7 : 54.27}] [expr {$ygate - 0.13}] 73.6 [expr {$ygate + 0.13}]
    via via2 73.3 $ygate h
    rect m4 74.9 [expr {$ygate + 18.2}] 113.5 [expr {$ygate + 19.2}]
    rect m4 74.9 [expr {$ygate - 19.2}] 113.5 [expr {$ygate - 18.2}]
    rect m4 112.5 [expr {$ygate - 19.2}] 113.5 [expr {$ygate + 19.2}]
}
coupling $ygp {XCC1A 0 XCC1B 1 XCC1C 0 XCC1D 1}
coupling $ygn {XCC2A 0 XCC2B 1 XCC2C 0 XCC2D 1}
via via1 54.4 $ygp h
via via1 [expr {[finger 48.175 6 0.75 5] + 0.1}] $ygn h

# n2c link between the two couplings' spines
rect m4 112.5 [expr {$ygn + 19.2}] 113.5 [expr {$ygp - 19.2}]

# ----------------------------------------------------------------------------
# Substrate ring and ports
# ----------------------------------------------------------------------------
ring ptap psc -0.5 -1.5 115.1 100.6

pin vss  m1 0.0 -1.4 30.0 -1.0
pin vin  m1 36.0 [expr {$yp + 2.8}] 56.5 [expr {$yp + 3.2}]
pin ea   m1 36.0 [expr {$y13lo - 3.8}] 60.0 [expr {$y13lo - 3.4}]
pin out  m2 [expr {$xout - 0.13}] 30.0 [expr {$xout + 0.13}] 31.0
pin n2   m2 63.67 28.0 63.93 29.0
pin n2c  m4 112.5 10.0 113.5 11.0
pin ibp  m2 [expr {$xfirst - 0.13}] 99.2 [expr {$xfirst + 0.87}] 99.5
pin ibn  m2 10.0 0.8 11.0 1.1

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
file mkdir build/gds
gds write build/gds/lte_buffer.gds
quit -noprompt
