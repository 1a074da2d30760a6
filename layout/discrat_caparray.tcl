# ------------------------------------------------------------------
# discrat_caparray.tcl   Layout of the CREF and CCHK MIM array
# ------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# Unit side, equal to w and l in the schematic (0.01 um steps keep
# the plate edges on the 5 nm grid)
set side 25.51
set unit [device cap_cmim w $side l $side]

begin_cell discrat_caparray

proc um {value} {
    return [format %.3f $value]
}

# ------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------

# Bottom plates overhang the MIM by 0.6 um. Columns leave 4.6 um of
# MIM gap and rows a 3.5 um channel between bottom plates, room for
# a grounded TopMetal1 shield between every two top plates and for
# the strap and landing under each unit.
set half    [expr {$side / 2.0}]
set plate   [expr {$half + 0.6}]
set pitch_x [expr {$side + 4.6}]
set channel 3.5
set pitch_y [expr {2 * $plate + $channel}]

set margin  6.0
set rail    2.0
set x0 [expr {$margin + $plate}]
set y0 [expr {$rail + $channel + $plate}]
set columns 7
set rows    5
set width  [expr {$margin + ($columns - 1) * $pitch_x + 2 * $plate}]
set height [expr {$rail + $channel + ($rows - 1) * $pitch_y + 2 * $plate}]

proc column_x {column} {
    global x0 pitch_x
    return [expr {$x0 + $column * $pitch_x}]
}

proc row_y {row} {
    global y0 pitch_y
    return [expr {$y0 + $row * $pitch_y}]
}

# Rows from the bottom. The outer ring is dummies; the 5 by 3 core
# shares one centroid for CREF (R) and CCHK (K).
set plan {
    {D D D D D D D}
    {D R K R K R D}
    {D D R R R D D}
    {D R K R K R D}
    {D D D D D D D}
}

# ------------------------------------------------------------------
# Units and straps
# ------------------------------------------------------------------

# Every unit has the same TopMetal1 strap, 1.64 um wide, leaving the
# top plate downwards into the channel, and the same TopVia1 onto a
# Metal5 landing 1.0 um below its own bottom plate. Dummy landings
# join their own bottom plate, so both plates sit on VSS. Magic's own
# check flags MIM.e where a strap crosses its MIM edge, because the
# strap lies in this cell and the MIM contact in the device cell; the
# kit deck passes it.
set bus_offset 2.5

proc unit_cell {kind column row} {
    global unit half plate bus_offset
    set x [column_x $column]
    set y [row_y $row]
    place $unit $x $y

    set plate_bottom [expr {$y - $plate}]
    set landing [expr {$plate_bottom - 1.5}]
    rect metal6 [um [expr {$x - 0.82}]] [um [expr {$landing - 0.63}]] \
        [um [expr {$x + 0.82}]] [um [expr {$y - $half + 1.0}]]
    rect metal5 [um [expr {$x - 0.5}]] [um [expr {$landing - 0.5}]] \
        [um [expr {$x + 0.5}]] [um [expr {$landing + 0.5}]]
    rect via5 [um [expr {$x - 0.31}]] [um [expr {$landing - 0.31}]] \
        [um [expr {$x + 0.31}]] [um [expr {$landing + 0.31}]]

    if {$kind eq "D"} {
        rect metal5 [um [expr {$x - 0.5}]] [um $landing] \
            [um [expr {$x + 0.5}]] [um $plate_bottom]
        return
    }

    # Landing down to the bus: CREF on Metal3 below, CCHK on Metal2
    # above, with Metal4 stubs of one length for both
    rect via4 [um [expr {$x - 0.1}]] [um [expr {$landing - 0.1}]] \
        [um [expr {$x + 0.1}]] [um [expr {$landing + 0.1}]]
    if {$kind eq "R"} {
        set bus [expr {$landing - $bus_offset}]
    } else {
        set bus [expr {$landing + $bus_offset}]
    }
    set low  [expr {min($landing, $bus)}]
    set high [expr {max($landing, $bus)}]
    rect metal4 [um [expr {$x - 0.2}]] [um [expr {$low - 0.25}]] \
        [um [expr {$x + 0.2}]] [um [expr {$high + 0.25}]]
    rect via3 [um [expr {$x - 0.1}]] [um [expr {$bus - 0.1}]] \
        [um [expr {$x + 0.1}]] [um [expr {$bus + 0.1}]]
    if {$kind eq "K"} {
        rect metal3 [um [expr {$x - 0.25}]] [um [expr {$bus - 0.25}]] \
            [um [expr {$x + 0.25}]] [um [expr {$bus + 0.25}]]
        rect via2 [um [expr {$x - 0.1}]] [um [expr {$bus - 0.1}]] \
            [um [expr {$x + 0.1}]] [um [expr {$bus + 0.1}]]
    }
}

set row 0
foreach line $plan {
    set column 0
    foreach kind $line {
        unit_cell $kind $column $row
        incr column
    }
    incr row
}

# ------------------------------------------------------------------
# Bottom plates to VSS
# ------------------------------------------------------------------

# Gaps between bottom plates filled along each row
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    for {set column 0} {$column < $columns - 1} {incr column} {
        set x [expr {[column_x $column] + $pitch_x / 2.0}]
        rect metal5 [um [expr {$x - 1.7}]] [um [expr {$y - $plate}]] \
            [um [expr {$x + 1.7}]] [um [expr {$y + $plate}]]
    }
}

# Rows joined by 2 um tabs at the column boundaries, well clear of
# the landings. Each row stays under 35 um tall, so no Metal5 plate
# falls under the slit rule (Slt.i).
for {set row 0} {$row < $rows} {incr row} {
    set top [expr {[row_y $row] - $plate}]
    for {set column 0} {$column < $columns - 1} {incr column} {
        set x [expr {[column_x $column] + $pitch_x / 2.0}]
        rect metal5 [um [expr {$x - 1.0}]] [um [expr {$top - $channel}]] \
            [um [expr {$x + 1.0}]] [um $top]
    }
}

# Shield grid on TopMetal1, 1.65 um from every top plate and strap.
# Without it, top plates of CREF and CCHK couple by about 1.6 fF per
# facing edge, which the bench sees with both nets moving at once.
set shield_low  [expr {[row_y 0] - $plate}]
set shield_high $height
for {set column 0} {$column < $columns - 1} {incr column} {
    set x [expr {[column_x $column] + $pitch_x / 2.0}]
    rect metal6 [um [expr {$x - 0.85}]] [um $shield_low] [um [expr {$x + 0.85}]] [um $shield_high]
    rect via5 [um [expr {$x - 0.31}]] [um [expr {[row_y 0] - 0.31}]] \
        [um [expr {$x + 0.31}]] [um [expr {[row_y 0] + 0.31}]]
    for {set row 1} {$row < $rows} {incr row} {
        foreach y [list [row_y $row] [expr {[row_y $row] - $plate - $channel / 2.0}]] {
            rect via5 [um [expr {$x - 0.31}]] [um [expr {$y - 0.31}]] \
                [um [expr {$x + 0.31}]] [um [expr {$y + 0.31}]]
        }
    }
}
for {set row 1} {$row < $rows} {incr row} {
    set y [expr {[row_y $row] - $plate - 1.75}]
    for {set column 0} {$column < $columns - 1} {incr column} {
        set x1 [expr {[column_x $column] + 2.47}]
        set x2 [expr {[column_x [expr {$column + 1}]] - 2.47}]
        rect metal6 [um $x1] [um [expr {$y - 0.85}]] [um $x2] [um [expr {$y + 0.85}]]
    }
}

# VSS rail on Metal2 with a Metal5 strip over it, stacked vias
set left $margin
rect metal5 [um $left] 0 [um $width] $rail
rect metal4 [um $left] 0 [um $width] $rail
rect metal3 [um $left] 0 [um $width] $rail
rect via4 [um [expr {$left + 0.4}]] 0.4 [um [expr {$width - 0.4}]] 0.6
rect via3 [um [expr {$left + 0.4}]] 0.9 [um [expr {$width - 0.4}]] 1.1
rect via2 [um [expr {$left + 0.4}]] 1.4 [um [expr {$width - 0.4}]] 1.6
pin VSS 3 metal2 0 0 [um $width] $rail

# ------------------------------------------------------------------
# Buses to the left edge
# ------------------------------------------------------------------

# CREF runs on Metal3 to an outer trunk, CCHK on Metal2 to an inner
# one, so neither crosses the other on one layer. The buses lie 2.5 um
# either side of the landings, under the bottom plates, which keeps
# CREF to CCHK below 2 fF. CREF buses run the full array width so that
# both nets carry about the same bus capacitance per unit (8 to 9 fF).
set cref_trunk {0.6 1.4}
set cchk_trunk {4.4 5.0}
set cref_rows {}
set cchk_rows {}
set row 0
foreach line $plan {
    set landing [expr {[row_y $row] - $plate - 1.5}]
    if {"R" in $line} {
        set y [expr {$landing - $bus_offset}]
        rect metal3 [lindex $cref_trunk 0] [um [expr {$y - 0.2}]] \
            [um [expr {[column_x [expr {$columns - 1}]] + 0.25}]] [um [expr {$y + 0.2}]]
        lappend cref_rows $y
    }
    if {"K" in $line} {
        set y [expr {$landing + $bus_offset}]
        set last [lindex [lsearch -all $line K] end]
        rect metal2 [lindex $cchk_trunk 0] [um [expr {$y - 0.2}]] \
            [um [expr {[column_x $last] + 0.25}]] [um [expr {$y + 0.2}]]
        lappend cchk_rows $y
    }
    incr row
}

set cref_low  [expr {[tcl::mathfunc::min {*}$cref_rows] - 0.2}]
set cref_high [expr {[tcl::mathfunc::max {*}$cref_rows] + 0.2}]
set cchk_low  [expr {[tcl::mathfunc::min {*}$cchk_rows] - 0.2}]
set cchk_high [expr {[tcl::mathfunc::max {*}$cchk_rows] + 0.2}]
rect metal3 [lindex $cref_trunk 0] [um $cref_low] [lindex $cref_trunk 1] [um $cref_high]
rect metal2 [lindex $cchk_trunk 0] [um $cchk_low] [lindex $cchk_trunk 1] [um $cchk_high]

# Pins at mid height, CCHK passing under the CREF trunk
set middle [row_y 2]
set cref_pin [expr {$middle - 1.5}]
set cchk_pin [expr {$middle + 1.5}]
pin CREF 1 metal2 0 [um [expr {$cref_pin - 0.4}]] 1.4 [um [expr {$cref_pin + 0.4}]]
rect via2 0.9 [um [expr {$cref_pin - 0.1}]] 1.1 [um [expr {$cref_pin + 0.1}]]
pin CCHK 2 metal2 0 [um [expr {$cchk_pin - 0.3}]] 1.4 [um [expr {$cchk_pin + 0.3}]]
rect metal2 1.4 [um [expr {$cchk_pin - 0.3}]] [lindex $cchk_trunk 1] [um [expr {$cchk_pin + 0.3}]]

finish_cell discrat_caparray
