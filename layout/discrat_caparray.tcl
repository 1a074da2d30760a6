# ------------------------------------------------------------------
# discrat_caparray.tcl   Layout of the CREF and CCHK MIM array
# ------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# Unit side as in the schematic, in 0.01 um steps so that the plate
# edges stay on the 5 nm grid
set side 25.40
set unit [device cap_cmim w $side l $side]

begin_cell discrat_caparray

proc um {value} {
    return [format %.3f $value]
}

# ------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------

# The 4.6 um column gap and the 3.5 um row channel hold a grounded
# TopMetal1 shield between every two top plates and the strap and
# landing under each unit. The left dummy column stands at the cell
# edge, because the trunks and pins run under it.
set half    [expr {$side / 2.0}]
set plate   [expr {$half + 0.6}]
set pitch_x [expr {$side + 4.6}]
set channel 3.5
set pitch_y [expr {2 * $plate + $channel}]

set rail    2.0
set x0 $plate
set y0 [expr {$rail + $channel + $plate}]
set columns 7
set rows    5
set width  [expr {($columns - 1) * $pitch_x + 2 * $plate}]
set height [expr {$rail + $channel + ($rows - 1) * $pitch_y + 2 * $plate}]

proc column_x {column} {
    global x0 pitch_x
    return [expr {$x0 + $column * $pitch_x}]
}

proc row_y {row} {
    global y0 pitch_y
    return [expr {$y0 + $row * $pitch_y}]
}

# Landing line of a row, in the middle of the channel below it
proc landing_y {row} {
    global plate channel
    return [expr {[row_y $row] - $plate - $channel / 2.0}]
}

# Plan from the bottom row, dummies (D) round a core in which CREF (R)
# and CCHK (K) share one centroid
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

# Every unit gets the same strap down into the channel and the same
# landing, and dummies land on their own bottom plate. Magic flags
# MIM.e where a strap crosses its MIM edge, because strap and MIM
# contact lie in different cells. The kit's deck passes it.
#
# CREF drops and CCHK rises by the same Metal4 stub to its own Metal3
# bus. Both buses lie 0.75 um inside the bottom plates, so both nets
# see the same layers and the same Metal5 above them.
set bus_offset 2.5

proc unit_cell {kind column row} {
    global unit half plate bus_offset
    set x [column_x $column]
    set y [row_y $row]
    place $unit $x $y

    set plate_bottom [expr {$y - $plate}]
    set landing [landing_y $row]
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

    if {$kind eq "R"} {
        set bus [expr {$landing - $bus_offset}]
    } else {
        set bus [expr {$landing + $bus_offset}]
    }
    rect via4 [um [expr {$x - 0.1}]] [um [expr {$landing - 0.1}]] \
        [um [expr {$x + 0.1}]] [um [expr {$landing + 0.1}]]
    rect metal4 [um [expr {$x - 0.2}]] [um [expr {min($landing, $bus) - 0.25}]] \
        [um [expr {$x + 0.2}]] [um [expr {max($landing, $bus) + 0.25}]]
    rect via3 [um [expr {$x - 0.1}]] [um [expr {$bus - 0.1}]] \
        [um [expr {$x + 0.1}]] [um [expr {$bus + 0.1}]]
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

# Row gaps filled
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    for {set column 0} {$column < $columns - 1} {incr column} {
        set x [expr {[column_x $column] + $pitch_x / 2.0}]
        rect metal5 [um [expr {$x - 1.7}]] [um [expr {$y - $plate}]] \
            [um [expr {$x + 1.7}]] [um [expr {$y + $plate}]]
    }
}

# Rows joined by narrow tabs, so that each Metal5 plate stays under
# 35 um tall and needs no slits (Slt.i)
for {set row 0} {$row < $rows} {incr row} {
    set top [expr {[row_y $row] - $plate}]
    for {set column 0} {$column < $columns - 1} {incr column} {
        set x [expr {[column_x $column] + $pitch_x / 2.0}]
        rect metal5 [um [expr {$x - 1.0}]] [um [expr {$top - $channel}]] \
            [um [expr {$x + 1.0}]] [um $top]
    }
}

# TopMetal1 shield grid. Without it facing top plates of CREF and
# CCHK couple by about 1.6 fF an edge in the extraction.
set shield_low  [expr {[row_y 0] - $plate}]
set shield_high $height
for {set column 0} {$column < $columns - 1} {incr column} {
    set x [expr {[column_x $column] + $pitch_x / 2.0}]
    rect metal6 [um [expr {$x - 0.85}]] [um $shield_low] [um [expr {$x + 0.85}]] [um $shield_high]
    rect via5 [um [expr {$x - 0.31}]] [um [expr {[row_y 0] - 0.31}]] \
        [um [expr {$x + 0.31}]] [um [expr {[row_y 0] + 0.31}]]
    for {set row 1} {$row < $rows} {incr row} {
        foreach y [list [row_y $row] [landing_y $row]] {
            rect via5 [um [expr {$x - 0.31}]] [um [expr {$y - 0.31}]] \
                [um [expr {$x + 0.31}]] [um [expr {$y + 0.31}]]
        }
    }
}
for {set row 1} {$row < $rows} {incr row} {
    set y [landing_y $row]
    for {set column 0} {$column < $columns - 1} {incr column} {
        set x1 [expr {[column_x $column] + 2.47}]
        set x2 [expr {[column_x [expr {$column + 1}]] - 2.47}]
        rect metal6 [um $x1] [um [expr {$y - 0.85}]] [um $x2] [um [expr {$y + 0.85}]]
    }
}

# ------------------------------------------------------------------
# TopMetal2 cover
# ------------------------------------------------------------------

# A grounded strip over each column keeps chip straps and fill tiles
# off the units. The strips are split because no TopMetal2 may run
# 30 um wide without a slit (Slt.c), and they stand 5.2 um apart for
# TM2.bR. The kit's fillers keep 3 um from drawn TopMetal2, so no
# tile fits in a gap. The via6 squares are 1.9 um because Magic
# writes no TopVia2 cut into a smaller one.
set cover_gap 5.2
set strip [expr {$pitch_x - $cover_gap}]
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    rect metal7 [um [expr {$x - $strip / 2.0}]] 0 [um [expr {$x + $strip / 2.0}]] [um $height]
    foreach row [list 0 [expr {$rows - 1}]] {
        set y [row_y $row]
        rect via6 [um [expr {$x - 0.95}]] [um [expr {$y - 0.95}]] \
            [um [expr {$x + 0.95}]] [um [expr {$y + 0.95}]]
    }
}

# ------------------------------------------------------------------
# VSS rail and substrate tie
# ------------------------------------------------------------------

# Bottom rail, Metal2 to Metal5 over a p+ tie
rect metal5 0 0 [um $width] $rail
rect metal4 0 0 [um $width] $rail
rect metal3 0 0 [um $width] $rail
rect via4 0.4 0.4 [um [expr {$width - 0.4}]] 0.6
rect via3 0.4 0.9 [um [expr {$width - 0.4}]] 1.1
rect via2 0.4 1.4 [um [expr {$width - 0.4}]] 1.6
rect metal1 0 0 [um $width] 1.4
rect psd 0.2 0.3 [um [expr {$width - 0.2}]] 0.7
rect psc 0.3 0.4 [um [expr {$width - 0.3}]] 0.6
rect via1 0.4 0.95 [um [expr {$width - 0.4}]] 1.15
pin VSS 3 metal2 0 0 [um $width] $rail

# ------------------------------------------------------------------
# Buses, trunks and pins
# ------------------------------------------------------------------

# Metal4 trunks join the row buses, CREF's under the left dummies and
# CCHK's in the first core gap, and the row-1 buses run on to the
# left edge as the pins. The bus ends are set from the extraction so
# that both nets carry the same wiring a unit (28.4 fF in the array
# bench at tt, extracted), which keeps CCHK/CREF at 4/9.
set cref_trunk [expr {[column_x 0] - 8.0}]
set cchk_trunk [expr {[column_x 1] + $pitch_x / 2.0}]
set cref_end   [expr {[column_x 6] + 7.0}]
set cchk_end   [expr {[column_x 4] + 0.2}]

proc bus {y x1 x2} {
    rect metal3 [um $x1] [um [expr {$y - 0.2}]] [um $x2] [um [expr {$y + 0.2}]]
}

proc trunk {x y1 y2} {
    rect metal4 [um [expr {$x - 0.3}]] [um [expr {$y1 - 0.3}]] \
        [um [expr {$x + 0.3}]] [um [expr {$y2 + 0.3}]]
    foreach y [list $y1 $y2] {
        rect via3 [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] \
            [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    }
}

set cref_rows {}
set cchk_rows {}
set row 0
foreach line $plan {
    if {"R" in $line} {
        lappend cref_rows [expr {[landing_y $row] - $bus_offset}]
    }
    if {"K" in $line} {
        lappend cchk_rows [expr {[landing_y $row] + $bus_offset}]
    }
    incr row
}

foreach {rows_of_net trunk_x end} [list $cref_rows $cref_trunk $cref_end $cchk_rows $cchk_trunk $cchk_end] {
    set first [lindex $rows_of_net 0]
    bus $first 0 $end
    foreach y [lrange $rows_of_net 1 end] {
        bus $y [expr {$trunk_x - 0.3}] $end
        trunk $trunk_x $first $y
    }
}

set cref_pin [lindex $cref_rows 0]
set cchk_pin [lindex $cchk_rows 0]
foreach {name index y} [list CREF 1 $cref_pin CCHK 2 $cchk_pin] {
    pin $name $index metal2 0 [um [expr {$y - 0.25}]] 0.8 [um [expr {$y + 0.25}]]
    rect via2 0.3 [um [expr {$y - 0.1}]] 0.5 [um [expr {$y + 0.1}]]
}

finish_cell discrat_caparray
