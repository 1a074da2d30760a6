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
proc place {cell x y {orient ""}} {
    box position ${x}um ${y}um
    set instance [getcell $cell child 0 0]
    if {$orient ne ""} {
        select cell $instance
        $orient
        select clear
    }
    return $instance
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

proc finish_cell {name} {
    load $name
    select top cell
    writeall force
    gds write $name.gds
    quit -noprompt
}
