# ----------------------------------------------------------------------------
# common.tcl  placement and wiring helpers for the block scripts
# ----------------------------------------------------------------------------

drc off
snap internal

# Kit device from Magic's generator, its diffusion centred at (x, y) in um.
# With the gate contacted on one side only, the generator centres the cell on
# diffusion and poly together, so the origin moves by half the contact head.
proc device {name type x y args} {
    set head [expr {[string match *pfet* $type] ? 0.18 : 0.155}]
    if {[dict exists $args topc] && ![dict get $args topc]} {
        set y [expr {$y - $head}]
    } elseif {[dict exists $args botc] && ![dict get $args botc]} {
        set y [expr {$y + $head}]
    }
    set cell [magic::gencell_makecell sky130::$type {*}$args]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Source/drain strip i and finger i of a device centred at x
proc strip {x nf l i} {
    expr {$x - ($nf * $l + ($nf + 1) * 0.29) / 2.0 + 0.145 + $i * ($l + 0.29)}
}
proc finger {x nf l i} {
    expr {[strip $x $nf $l $i] + ($l + 0.29) / 2.0}
}

# m1 across every gate bar of a device
proc gatestrap {x nf l y1 y2} {
    set half [expr {$l / 2.0 - 0.02}]
    rect m1 [expr {[finger $x $nf $l 0] - $half}] $y1 \
        [expr {[finger $x $nf $l [expr {$nf - 1}]] + $half}] $y2
}

# m1 along a source/drain strip at x, and m2 along a track at x
proc stub {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}
proc riser {x y1 y2} {
    rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Contact centred at (x, y), long along the strip it sits on: vertical (v) or
# horizontal (h). The long side gives both metals 0.085 um of enclosure.
proc via {layer x y {along v}} {
    set short [dict get {mcon 0.115 via1 0.13 via2 0.14 via3 0.16} $layer]
    set long  [dict get {mcon 0.145 via1 0.16 via2 0.185 via3 0.19} $layer]
    if {$along eq "v"} {
        set dx $short
        set dy $long
    } else {
        set dx $long
        set dy $short
    }
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]

    # The contact leaves the metal above a via2 or via3 cut short of its
    # 0.065 um enclosure, so a square pad of that metal goes on top.
    set upper [dict get {mcon "" via1 "" via2 m3 via3 m4} $layer]
    if {$upper ne ""} {
        rect $upper [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# Tap bar with contacts to metal 1 along its length, at least 0.6 um wide.
proc tapbar {tap contact x1 y1 x2 y2} {
    rect $tap $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.135}] [expr {$y1 + 0.135}] [expr {$x2 - 0.135}] [expr {$y2 - 0.135}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect $contact [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    rect mcon [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
}

# Guard ring of four tap bars, 0.6 um wide.
proc ring {tap contact x1 y1 x2 y2} {
    tapbar $tap $contact $x1 $y1 $x2 [expr {$y1 + 0.6}]
    tapbar $tap $contact $x1 [expr {$y2 - 0.6}] $x2 $y2
    tapbar $tap $contact $x1 $y1 [expr {$x1 + 0.6}] $y2
    tapbar $tap $contact [expr {$x2 - 0.6}] $y1 $x2 $y2
}

# Resistor of nx strips from the generator, joined in series by metal-1
# jumpers alternately at the ends, starting at the end given by first.
proc strips {name type x y l nx pitch pad first} {
    device $name $type $x $y l $l nx $nx guard 0
    set y1 [expr {$l / 2.0 + 1.5}]
    set y2 [expr {$l / 2.0 + 2.05}]
    for {set k 0} {$k < $nx - 1} {incr k} {
        set left [expr {$x + ($k - ($nx - 1) / 2.0) * $pitch - $pad}]
        set right [expr {$left + $pitch + 2 * $pad}]
        if {($k % 2 == 0) == ($first eq "top")} {
            rect m1 $left [expr {$y + $y1}] $right [expr {$y + $y2}]
        } else {
            rect m1 $left [expr {$y - $y2}] $right [expr {$y - $y1}]
        }
    }
}
