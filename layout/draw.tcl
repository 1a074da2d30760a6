# ------------------------------------------------------------------
# draw.tcl   Magic procedures shared by the cell scripts
# ------------------------------------------------------------------

# Every cell script sources this file, runs in build/mag and leaves
# CELL.mag and CELL.gds there. Coordinates are in um.

snap internal
box values 0 0 0 0

# Device cell from the kit's generator, named by its parameters
proc device {generator args} {
    return [magic::gencell_makecell sg13g2::$generator {*}$args]
}

proc begin_cell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

# Places CELL with its origin at (X, Y) and returns the instance name
proc place {cell x y} {
    box position ${x}um ${y}um
    return [getcell $cell child 0 0]
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Port label on a metal rectangle, numbered in the schematic's order
proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Net label on a metal rectangle, not a port
proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# ------------------------------------------------------------------
# Wires and strips of small devices
# ------------------------------------------------------------------

# Position across the cell. A cell drawn from its right-hand edge
# redefines it.
proc across {x} {
    return $x
}

proc area {layer x1 y1 x2 y2} {
    set left  [across $x1]
    set right [across $x2]
    rect $layer [format %.3f [expr {min($left, $right)}]] [format %.3f $y1] \
        [format %.3f [expr {max($left, $right)}]] [format %.3f $y2]
}

# Wires centred on a line, and vias, in um
proc vwire {layer x y1 y2} {
    area $layer [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}
proc hwire {layer y x1 x2 {half 0.1}} {
    area $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}
proc via {type x y} {
    area $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc track {y x1 x2} {
    hwire metal1 $y [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] 0.12
}

# Source or drain of a device at x with length l, side -1 or 1
proc strip {x l side} { expr {$x + $side * ($l / 2.0 + 0.19)} }
proc column {x l side} { expr {$x + $side * ($l / 2.0 + 0.62)} }

# Metal1 of a strip carried to y2 on the side away from the gate pad.
# Small strips fall under the minimum metal areas, so the metal2 of a
# tied strip and the metal1 of a wired one are lengthened too.
proc tie {x y l side y2} {
    set inner [expr {$x + $side * ($l / 2.0 + 0.06)}]
    set outer [expr {$x + $side * ($l / 2.0 + 0.32)}]
    area metal1 [expr {min($inner, $outer)}] [expr {min($y, $y2)}] \
        [expr {max($inner, $outer)}] [expr {max($y, $y2)}]
    vwire metal2 [strip $x $l $side] $y [expr {$y + ($y2 > $y ? 0.7 : -0.7)}]
}

# A single gate pad moves the device origin off the channel centre,
# away from the pad; rows are drawn at the channel centre. REACH is the
# generator's gate_to_polycont.
proc put {cell x y pad {reach 0.22}} {
    set shift [expr {($reach - 0.03) / 2}]
    place $cell [across $x] [expr {$y + ($pad eq "top" ? $shift : -$shift)}]
}

proc finish_cell {name} {
    load $name
    select top cell
    writeall force
    gds write $name.gds
    quit -noprompt
}
