# ------------------------------------------------------------------
# discrat_detector.tcl   Threshold detector and pulse latch layout
# ------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# Every x is taken from the right-hand edge. The input device must sit
# at the right, next to the mirror and the switch's SENSE pin in the
# core, and Magic does not write a mirrored instance exactly (cut and
# implant shapes move by a grid step), so the cell is drawn the right
# way round instead.
proc across {x} {
    global width
    expr {$width - $x}
}

# Metal2 from the strip out to a column clear of the gate pad, then to y2
proc lead {x y l side y2} {
    set column [column $x $l $side]
    hwire metal2 $y [strip $x $l $side] $column
    vwire metal2 $column [expr {$y - 0.1 * ($y2 > $y ? 1 : -1)}] $y2
    return $column
}

proc patch {x y l side dir} {
    set inner [expr {$x + $side * ($l / 2.0 + 0.06)}]
    set outer [expr {$x + $side * ($l / 2.0 + 0.32)}]
    area metal1 [expr {min($inner, $outer)}] [expr {min($y, $y + $dir * 0.45)}] \
        [expr {max($inner, $outer)}] [expr {max($y, $y + $dir * 0.45)}]
}

proc landing {x y} {
    area metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    area metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via2 $x $y
}

proc stack {x y} {
    landing $x $y
    area metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via3 $x $y
}

# Places CELL turned a quarter clockwise, origin at (X, Y)
proc place_turned {cell x y} {
    box position [across $x]um ${y}um
    return [getcell $cell 90 child 0 0]
}

# The 0.3 um wide devices get their gate pad 0.31 um out, because the
# default 0.22 um leaves it too close to the source and drain metal.
set starve_p [device sg13_lv_pmos w 4 l 4 nf 16 topc 0]
set segment  [device rppd w 0.5 l 39.84 bar 0 guard 0]
set input_n  [device sg13_lv_nmos w 2.5 l 10 topc 1 botc 0]
set diode_n  [device sg13_lv_nmos w 2.5 l 10 topc 0 botc 1]
set small_p  [device sg13_lv_pmos w 0.3 l 0.3 topc 0 botc 1 gate_to_polycont 0.31]
set small_n  [device sg13_lv_nmos w 0.3 l 0.3 topc 1 botc 0 gate_to_polycont 0.31]
set tail_n   [device sg13_lv_nmos w 0.5 l 5 topc 1 botc 0]
set latch_p  [device sg13_lv_pmos w 0.6 l 0.3 topc 0 botc 1]
set buffer_p [device sg13_lv_pmos w 1.2 l 0.13 topc 0 botc 1]
set buffer_n [device sg13_lv_nmos w 0.6 l 0.13 topc 1 botc 0]

begin_cell discrat_detector

set width  78.0
set height 25.0
set block  34.4
set nrow   2.0
set prow   5.2
set t1     3.0
set t2     3.45
set t3     3.9

# ------------------------------------------------------------------
# Rails, well and ties
# ------------------------------------------------------------------
area metal1 0 0 $width 1.0
area metal1 0 7.0 35.4 8.0
area nwell 0 3.8 $block 8.0
area nsd  0.5 7.3 [expr {$block - 0.5}] 7.7
area nsc  0.6 7.4 [expr {$block - 0.6}] 7.6
area psd  0.2 0.3 [expr {$width - 0.2}] 0.7
area psc  0.3 0.4 [expr {$width - 0.3}] 0.6

# ------------------------------------------------------------------
# Starved inverter at the SENSE end
# ------------------------------------------------------------------
# SENSE pin stub, carried on Metal3 to the input pair above the rail
vwire metal2 2.0 0 1.2
landing 2.0 1.0

# Starve track up to the riser from the starving PMOS
via via1 5.79 $t1
vwire metal2 5.79 [expr {$t1 - 0.15}] 4.1

# ------------------------------------------------------------------
# Restoring inverter and its VBN tail
# ------------------------------------------------------------------
put $small_p 12.6 $prow bottom 0.31
put $small_n 12.6 $nrow top 0.31
put $tail_n 16.2 $nrow top
vwire metal2 12.6 [expr {$nrow + 0.46}] [expr {$prow - 0.46}]
via via1 12.6 $t1
set column [column 12.6 0.3 -1]
hwire metal2 $nrow $column [strip 12.6 0.3 -1]
hwire metal2 $prow $column [strip 12.6 0.3 -1]
vwire metal2 $column [expr {$nrow - 0.1}] [expr {$prow + 0.1}]
via via1 $column $t2
patch 12.6 $prow 0.3 -1 1
patch 12.6 $nrow 0.3 -1 -1
patch 12.6 $nrow 0.3 1 -1
tie 12.6 $prow 0.3 1 7.1
hwire metal2 $nrow [strip 12.6 0.3 1] [strip 16.2 5 -1]
tie 16.2 $nrow 5 1 0.9
vwire metal2 15.0 [expr {$nrow + 0.47}] 7.95

# ------------------------------------------------------------------
# Crossing latch and pulse gate, three NOR2 in a row
# ------------------------------------------------------------------
# Each NOR has its series PMOS over its parallel NMOS; the gates run
# straight from pad to pad across the channel.
foreach {a out} {20.0 crossed_n 23.4 crossed 27.6 raw} {
    set b [expr {$a + 1.6}]
    set middle [expr {$a + 0.8}]
    put $latch_p $a $prow bottom
    put $latch_p $b $prow bottom
    put $small_n $a $nrow top 0.31
    put $small_n $b $nrow top 0.31
    tie $a $prow 0.3 -1 7.1
    tie $a $nrow 0.3 -1 0.9
    tie $b $nrow 0.3 1 0.9
    hwire metal2 $prow [strip $a 0.3 1] [strip $b 0.3 -1]
    hwire metal2 $nrow [strip $a 0.3 1] [strip $b 0.3 -1]
    patch $a $nrow 0.3 1 -1
    patch $b $nrow 0.3 -1 -1
    vwire metal2 $a [expr {$nrow + 0.46}] [expr {$prow - 0.52}]
    vwire metal2 $b [expr {$nrow + 0.46}] [expr {$prow - 0.52}]
    set track [expr {$out eq "crossed" ? $t2 : $t1}]
    vwire metal2 $middle [expr {$nrow - 0.1}] [expr {$track + 0.15}]
    via via1 $middle $track
    set column [lead $b $prow 0.3 1 [expr {$track - 0.15}]]
    via via1 $column $track
}
via via1 20.0 $t2
via via1 21.6 $t2
via via1 23.4 $t3
via via1 25.0 $t1
via via1 27.6 $t3
via via1 29.2 $t2

# DISCH from the bottom edge between the latch and the pulse gate
vwire metal2 26.6 0 [expr {$t3 + 0.15}]
via via1 26.6 $t3

# ------------------------------------------------------------------
# Output buffer at the far end
# ------------------------------------------------------------------
foreach {x p n l reach ppad npad track} [list \
        31.0 $latch_p  $small_n  0.3  0.31 0.52 0.46 $t1 \
        32.8 $buffer_p $buffer_n 0.13 0.22 0.82 0.52 $t3] {
    put $p $x $prow bottom
    put $n $x $nrow top $reach
    tie $x $prow $l -1 7.1
    tie $x $nrow $l -1 0.9
    vwire metal2 $x [expr {$nrow + $npad}] [expr {$prow - $ppad}]
    via via1 $x $track
    set column [column $x $l 1]
    hwire metal2 $nrow [strip $x $l 1] $column
    hwire metal2 $prow [strip $x $l 1] $column
    vwire metal2 $column [expr {$nrow - 0.1}] [expr {$prow + 0.1}]
    patch $x $nrow $l 1 -1
}
via via1 31.77 $t3
via via1 33.485 $t2
via via1 34.15 $t2

# ------------------------------------------------------------------
# Input pair above the VDDA rail
# ------------------------------------------------------------------
# The pair sits on the substrate side of the rail, the input with its
# drain over the starve riser and the diode beside it. Both are the
# same unit in the same orientation, side by side, so that their VGS
# track.
set band   11.15
set input  10.4
set diode  23.3
put $input_n $input $band top
put $diode_n $diode $band bottom

area metal1 0 14.1 $block 15.1
area psd  0.2 14.4 [expr {$block - 0.2}] 14.8
area psc  0.3 14.5 [expr {$block - 0.3}] 14.7

# Foot, input source to the diode and the diode gate
hwire metal1 $band [strip $input 10 1] [strip $diode 10 -1] 0.15
area metal2 [expr {[strip $diode 10 -1] - 0.13}] 9.45 [expr {[strip $diode 10 -1] + 0.5}] 10.1

# Upper VSS rail joined to the lower one on Metal3 at the PULSE end
foreach y {0.5 14.6} {
    landing 29.9 $y
    via via1 29.9 $y
}
vwire metal3 29.9 0.5 14.6

# Diode source to the VSS rail
tie $diode $band 10 1 14.4

# Starve from the channel up on Metal3 to the input drain
landing 5.45 3.9
area metal2 5.25 3.7 5.89 4.1
vwire metal3 5.45 3.9 8.5
landing 5.45 8.5
vwire metal2 [strip $input 10 -1] 8.5 10.1

# SENSE to the input gate pad on top
set pad [expr {$band + 1.47}]
vwire metal3 2.0 1.0 [expr {$pad + 0.1}]
hwire metal3 $pad 2.0 7.0
landing 7.0 $pad

# VBN up to the top edge on Metal3
landing 15.0 7.75
vwire metal3 15.0 7.75 24.75
landing 15.0 24.75

# ------------------------------------------------------------------
# RS, 15 straight segments at the PULSE end
# ------------------------------------------------------------------
# The string fills the substrate beside the logic, below the starving
# PMOS, so that its ends are short to VDDA and to the PMOS sources. The
# segments carry no guard ring of their own: the salicide blocks and EXTBlock of neighbours merge
# and the VSS tie row runs under the first segment.
set xr    56.0
set half  20.16
set pitch 0.85
for {set k 0} {$k < 15} {incr k} {
    place_turned $segment $xr [expr {1.8 + $k * $pitch}]
}
for {set k 0} {$k < 14} {incr k} {
    set y1 [expr {1.8 + $k * $pitch - 0.18}]
    set y2 [expr {1.8 + ($k + 1) * $pitch + 0.18}]
    set x [expr {$k % 2 == 0 ? $xr + $half : $xr - $half}]
    area metal2 [expr {$x - 0.185}] $y1 [expr {$x + 0.185}] $y2
}

# First segment to VDDA, on Metal3 past the logic to the middle rail and
# on to the top rail over the PMOS
set riser 35.1
hwire metal2 1.8 [expr {$xr - $half}] $riser
landing $riser 1.8
vwire metal3 $riser 1.8 24.75
foreach y {7.5 24.75} {
    landing $riser $y
    via via1 $riser $y
}

# Last segment up to the source bar of the starving PMOS
set lifted [expr {$xr + $half}]
vwire metal2 $lifted [expr {1.8 + 14 * $pitch}] 22.6

# ------------------------------------------------------------------
# Starving PMOS, 16 fingers under the VDDA rail
# ------------------------------------------------------------------
# One unit of the reference's VBP device repeated, in its own well
# along the whole top, so that every finger sees the same VBP and the
# drain bar reaches the starve riser at the input end.
area metal1 0 24.0 $width $height
area nwell 3.2 16.9 74.8 $height
area nsd   3.7 24.3 74.3 24.7
area nsc   3.8 24.4 74.2 24.6

set xp 39.0
set yp 20.0
box position ${xp}um ${yp}um
getcell $starve_p child 0 0

# Gate pads joined on Metal1 below the fingers
for {set i 0} {$i < 16} {incr i} {
    set left [expr {$xp - 34.79 + $i * 4.38}]
    rect metal1 $left [expr {$yp - 2.8}] [expr {$left + 3.88}] [expr {$yp - 2.02}]
}
rect metal1 [expr {$xp - 34.79}] [expr {$yp - 2.8}] [expr {$xp + 34.79}] [expr {$yp - 2.4}]

# Sources on a Metal1 bar to RS, drains on a Metal2 bar above it
for {set i 0} {$i <= 16} {incr i} {
    set x [expr {$xp - 35.04 + $i * 4.38}]
    if {$i % 2 == 0} {
        rect metal1 [expr {$x - 0.15}] [expr {$yp + 1.9}] [expr {$x + 0.15}] [expr {$yp + 2.8}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$yp + 1.9}] [expr {$x + 0.1}] [expr {$yp + 3.7}]
    }
}
rect metal1 1.6 [expr {$yp + 2.4}] [expr {$xp + 35.19}] [expr {$yp + 2.8}]
via via1 $lifted 22.6
area metal2 [expr {$lifted - 0.2}] 22.4 [expr {$lifted + 0.2}] 22.8
rect metal2 [expr {$xp - 30.76}] [expr {$yp + 3.3}] 72.75 [expr {$yp + 3.7}]

# Starve down on Metal4 over the SENSE run to the riser in the channel
stack 5.45 [expr {$yp + 3.5}]
vwire metal4 5.45 8.5 [expr {$yp + 3.5}]
stack 5.45 8.5

# VBP from the top edge onto gate pad 12
set vbp [expr {$xp - 32.85 + 12 * 4.38}]
box values [expr {$vbp - 0.2}]um [expr {$yp - 2.325}]um [expr {$vbp + 0.2}]um [expr {$yp - 1.925}]um
paint metal2
paint metal3
box values [expr {$vbp - 0.1}]um [expr {$yp - 2.225}]um [expr {$vbp + 0.1}]um [expr {$yp - 2.025}]um
paint via2
rect metal3 [expr {$vbp - 0.1}] [expr {$yp - 2.225}] [expr {$vbp + 0.1}] 24.75
rect metal2 [expr {$vbp - 0.2}] 24.55 [expr {$vbp + 0.2}] 24.95
rect metal3 [expr {$vbp - 0.2}] 24.55 [expr {$vbp + 0.2}] 24.95
box values [expr {$vbp - 0.1}]um 24.65um [expr {$vbp + 0.1}]um 24.85um
paint via2

# ------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------
track $t1 5.79 12.6
track $t1 20.8 25.0
track $t1 28.4 31.0
track $t2 11.83 20.0
track $t2 21.6 29.2
track $t2 33.485 34.15
track $t3 23.4 27.6
track $t3 31.77 32.8
area metal1 8.0 [expr {$t1 - 0.12}] 8.5 [expr {$t1 + 0.12}]
label starve c metal1

# ------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------
# PULSE along the VSS rail on Metal2 to the left edge
via via1 34.15 $t2
vwire metal2 34.15 [expr {$t2 + 0.1}] 0.5
area metal2 33.95 [expr {$t2 - 0.2}] 34.35 [expr {$t2 + 0.2}]
area metal2 34.05 0.4 $width 0.8

pin VDDA  1 metal1 0 24.0 $width $height
pin VSS   2 metal1 0 0 $width 1.0
pin VBP   3 metal2 [expr {$vbp - 0.25}] 24.5 [expr {$vbp + 0.25}] $height
pin VBN   4 metal2 [expr {[across 15.0] - 0.25}] 24.5 [expr {[across 15.0] + 0.25}] $height
pin SENSE 5 metal2 [expr {[across 2.0] - 0.25}] 0 [expr {[across 2.0] + 0.25}] 0.5
pin DISCH 6 metal2 [expr {[across 26.6] - 0.25}] 0 [expr {[across 26.6] + 0.25}] 0.5
pin PULSE 7 metal2 0 0.4 0.5 0.8

finish_cell discrat_detector
