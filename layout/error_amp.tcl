# ----------------------------------------------------------------------------
# error_amp.tcl  layout of the current-mirror error amplifier
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
load error_amp

set nmos sky130_fd_pr__nfet_01v8
set pmos sky130_fd_pr__pfet_01v8_lvt

# ----------------------------------------------------------------------------
# NMOS mirrors, two rows
# ----------------------------------------------------------------------------
# Units of W 12 (two fingers of 6), L 4, at a pitch of 9.6. Row A (M3 and M6,
# gate n1) has its gate contacts on top, row B (M4 and M7, gate n2) below, so
# the gate lines and the n1 and n2 tracks meet between the rows. Both rows
# share one pattern, so a gradient along them moves the two mirror ratios
# alike. Outer strips are sources, middle strips drains.
set pitch 9.6
set rowa  0
set rowb  11

set k 0
foreach {unit_a unit_b} {XDA1 XDB1  XM6A XM7A  XM3A XM4A  XM6B XM7B  XM3B XM4B
                         XM6C XM7C  XM6D XM7D  XM3C XM4C  XM6E XM7E  XDA2 XDB2} {
    set x [expr {$k * $pitch}]
    device $unit_a $nmos $x $rowa w 6 l 4 nf 2 guard 0 botc 0
    device $unit_b $nmos $x $rowb w 6 l 4 nf 2 guard 0 topc 0
    incr k

    # sources to the vss bars of the ring
    foreach i {0 2} {
        stub [strip $x 2 4 $i] -6.7 -2.9
        stub [strip $x 2 4 $i] 13.9 17.7
    }

    switch -glob $unit_a {
        XD* {
            # dummies: gates and drains on vss as well
            gatestrap $x 2 4 3.16 3.39
            rect m1 [expr {$x - 4.405}] 2.9 [expr {$x - 4.0}] 3.39
            stub $x -6.7 -2.9
            gatestrap $x 2 4 7.61 7.84
            rect m1 [expr {$x - 4.405}] 7.61 [expr {$x - 4.0}] 8.1
            stub $x 13.9 17.7
        }
        XM3* {
            # M3 and M4 are diodes: drain up (down) to its track and gate line
            via via1 $x 2.3
            riser $x 2.14 4.5
            via via1 $x 3.275 h
            via via1 $x 8.7
            riser $x 6.5 8.86
            via via1 $x 7.725 h
        }
        XM6* {
            # M6 drain down to out, M7 drain up to n3
            via via1 $x -2.3
            riser $x -4.6 -2.14
            via via1 $x 13.3
            riser $x 13.14 15.5
        }
    }
}

# gate lines n1 and n2
rect m1 [expr {$pitch - 4.125}] 3.16 [expr {8 * $pitch + 4.125}] 3.39
rect m1 [expr {$pitch - 4.125}] 7.61 [expr {8 * $pitch + 4.125}] 7.84

# drain tracks
rect m2 -4.7  -4.6  84.2  -4.3
rect m2 -4.7   4.2  67.33  4.5
rect m2 19.07  6.5  67.33  6.8
rect m2 9.47  15.2  76.93 15.5

ring ptap psc -6.6 -7.2 92.9 18.2

# ----------------------------------------------------------------------------
# Input pair, common centroid
# ----------------------------------------------------------------------------
# Each finger (W 18, L 1.2) is a unit, in the order A B B A B A A B between
# two dummies (A is M1, B is M2). Gates are contacted on top, left strips are
# sources (tail) and right strips drains. The pair's n-well is tail, and its
# ring carries the tail current from the top bar to the sources below.
set ypair 30.8
set k 0
foreach unit {XDP1 XM1A XM2A XM2B XM1B XM2C XM1C XM1D XM2D XDP2} {
    set x [expr {-3.9 + $k * 2.6}]
    device $unit $pmos $x $ypair w 18 l 1.2 nf 1 guard 0 botc 0
    incr k

    stub [strip $x 1 1.2 0] 20.6 21.9
    switch -glob $unit {
        XDP* {
            stub [strip $x 1 1.2 1] 20.6 21.9
            rect m1 [expr {$x - 0.86}] 39.6 [expr {$x - 0.4}] 40.235
            continue
        }
        XM1* {
            set track 19.25
            set gate  41.15
        }
        XM2* {
            set track 18.55
            set gate  41.95
        }
    }

    # drain down to its metal 3 track, gate up to its metal 2 track
    set xd [strip $x 1 1.2 1]
    via via1 $xd 22.8
    riser $xd [expr {$track - 0.185}] 22.96
    via via2 $xd $track
    rect m1 [expr {$x - 0.15}] 40.2 [expr {$x + 0.15}] [expr {$gate + 0.15}]
    via via1 $x $gate h
}

# inp and inn, equal tracks out to the left edge
rect m2 -8.5 41.0 17.05 41.3
rect m2 -8.5 41.8 17.05 42.1

# n1 leaves at the left end and n2 at the right end, each down to its NMOS track
rect m3 -4.7  19.05 15.21 19.45
rect m3 -4.7  4.15  -4.3  19.45
via via2 -4.5 4.35 h
rect m3 1.88  18.35 20.2  18.75
rect m3 19.8  6.45  20.2  18.75
via via2 20.0 6.65 h

rect nwell -7.1 19.6 22.7 44.1
ring ntap nsc -6.6 20.1 22.2 43.6

# ----------------------------------------------------------------------------
# Tail, one row above the pair
# ----------------------------------------------------------------------------
# Six units (W 10, L 4) between two dummies, gate contacts below on vbp,
# sources (left strips) up to the vin bar, drains down to the pair's ring.
set ytail 53.0
set k 0
foreach unit {XDT1 XM5A XM5B XM5C XM5D XM5E XM5F XDT2} {
    set x [expr {-11.8 + $k * 5.6}]
    device $unit $pmos $x $ytail w 10 l 4 nf 1 guard 0 topc 0
    incr k

    stub [strip $x 1 4 0] 57.9 59.5
    if {[string match XDT* $unit]} {
        stub [strip $x 1 4 1] 57.9 59.5
        rect m1 [expr {$x - 2.26}] 47.565 [expr {$x - 1.8}] 48.2
    } else {
        via via1 [strip $x 1 4 1] 49.5
        riser [strip $x 1 4 1] 43.1 49.66
    }
}

# vbp across the gates and out to the left edge
rect m1 -8.18 47.565 23.78 47.795
via via1 -7.6 47.68 h
rect m2 -17.5 47.55 -7.44 47.81

# tail track on the pair ring's top bar, fed at the pair's centre and ends
rect m2 -4.185 43.1 24.075 43.5
foreach x {0.0 7.8 15.6} {
    via via1 $x 43.3 h
}

rect nwell -16.5 45.5 32.1 60.1
ring ntap nsc -16.0 46.0 31.6 59.6

# ----------------------------------------------------------------------------
# Fold mirror, interdigitated
# ----------------------------------------------------------------------------
# Units of W 24 (two fingers of 12), L 1.4, in the order 8 9 9 8 8 9 9 8
# between two dummies. Every gate is n3, contacted on top. Sources go down to
# the ring's vin bar, M8 drains up to n3 and M9 drains down to out.
set yfold 27.8
set k 0
foreach unit {XDF1 XM8A XM9A XM9B XM8B XM8C XM9C XM9D XM8D XDF2} {
    set x [expr {28.8 + $k * 4.4}]
    device $unit $pmos $x $yfold w 12 l 1.4 nf 2 guard 0 botc 0
    incr k

    foreach i {0 2} {
        stub [strip $x 2 1.4 $i] 20.6 21.9
    }
    switch -glob $unit {
        XDF* {
            stub $x 20.6 21.9
            gatestrap $x 2 1.4 34.005 34.235
            rect m1 [expr {$x - 1.805}] 33.6 [expr {$x - 1.3}] 34.235
        }
        XM8* {
            via via1 $x 32.3
            riser $x 32.14 35.3
            via via1 $x 34.12 h
        }
        XM9* {
            via via1 $x 23.3
            riser $x 18.9 23.46
        }
    }
}
rect m1 31.675 34.005 65.525 34.235

# n3 from the NMOS track up to the fold's track
rect m2 28.615 35.0 64.13 35.3
via via2 28.8 35.15 h
rect m3 28.6 15.15 29.0 35.35
via via2 28.8 15.35 h

# out from the fold's track down to the NMOS track
rect m2 37.47 18.9 84.2 19.2
via via2 84.0 19.05 h
rect m3 83.8 -4.65 84.2 19.25
via via2 84.0 -4.45 h

rect nwell 24.5 19.6 72.7 37.3
ring ntap nsc 25.0 20.1 72.2 36.8

# fold ring to the tail ring, both vin
via via1 29.5 36.5
rect m2 29.3 36.34 29.7 46.46
via via1 29.5 46.3

# ----------------------------------------------------------------------------
# Output damper
# ----------------------------------------------------------------------------
# RD is sixteen 12 um strips of 0.35 um high-resistance poly in series,
# with both ends at the bottom: out on the left, nd on the right. The length
# holds 223 kOhm on the fixed-width model that the extraction reports.
set xres  82.5
set lres  12
set yres  [expr {21.45 + $lres / 2 + 2.05}]
set end   [expr {$lres / 2 + 1.5}]
strips XRD sky130_fd_pr__res_high_po_0p35 $xres $yres $lres 16 0.83 0.125 top
set xout [expr {$xres - 7.5 * 0.83}]
set xnd  [expr {$xres + 7.5 * 0.83}]
via via1 $xout 22.5
rect m2 [expr {$xout - 0.13}] 18.9 [expr {$xout + 0.13}] 22.66

# nd over metal 2, 3 and 4 to the capacitors' top plates
via via1 $xnd 22.5
rect m2 [expr {$xnd - 0.13}] 22.37 92.185 22.63
via via2 92.0 22.5 h
rect m3 91.815 22.3 93.69 22.7
via via3 93.5 22.5 h
rect m4 93.31 22.3 96.5 22.7

# CD as five 15.7 um units: three in a column right of the
# NMOS and two over the fold mirror. Top plates (metal 4) are joined down the
# column and along a strip under the upper pair, clear of each unit's own
# bottom-plate strip. Bottom plates (metal 3) are joined across the gaps and
# go to the vss ring.
foreach {unit size x y} {XCDA 15.7 104 1  XCDC 15.7 104 19  XCDD 15.7 104 37
                         XCDB 15.7 43.4 48  XCD2 15.7 62.55 47.95} {
    device $unit sky130_fd_pr__cap_mim_m3_1 $x $y w $size l $size
}
rect m4 100 8.0 106 12.0
rect m4 100 26.0 106 30.0
rect m4 40.0 39.1 100.0 39.6
rect m4 40.0 39.1 46.0 40.8
rect m4 58.0 39.1 64.0 40.8

rect m3 96.0 8.9 100.0 11.1
rect m3 96.0 26.9 100.0 29.1
rect m3 52.0 44.0 54.0 52.0
rect m3 66.7 43.5 95.4 45.0

via via1 92.6 1.0
rect m2 92.47 0.84 93.99 1.16
via via2 93.8 1.0
rect m3 93.6 0.8 95.4 1.2

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
pin vss m1 -6.5 -7.1 92.8 -6.7
pin vin m1 -15.9 59.1 31.5 59.5
pin inp m2 -8.5 41.0 -8.0 41.3
pin inn m2 -8.5 41.8 -8.0 42.1
pin vbp m2 -17.5 47.55 -17.0 47.81
pin out m2 78.0 18.9 80.0 19.2

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
file mkdir build/gds
gds write build/gds/error_amp.gds
quit -noprompt
