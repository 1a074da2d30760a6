# ------------------------------------------------------------------
# discrat_mirror.tcl   Layout of the degenerated cascode output mirror
# ------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# Device cells
set output_unit [device sg13_lv_pmos w 5   l 4  nf 16 topc 0]
set cascode     [device sg13_lv_pmos w 1   l 1  botc 0]
set bias_diode  [device sg13_lv_pmos w 0.3 l 20 topc 0]
set bias_sink   [device sg13_lv_nmos w 0.3 l 40 topc 0]
set segment     [device rppd w 0.5 l 100 bar 0]
set via12       [device via]
set via23       [device via metalbot metal2 metaltop metal3]

# Places CELL turned a quarter clockwise, origin at (X, Y)
proc place_turned {cell x y} {
    box position ${x}um ${y}um
    return [getcell $cell 90 child 0 0]
}

begin_cell discrat_mirror

set width  105.5
set height 45.8

# ------------------------------------------------------------------
# RS, 18 straight segments on the VSS rail
# ------------------------------------------------------------------

# Same drawing as R1 of the reference, so that both strings share one
# sheet and one end effect
set xr    52.75
set pitch 1.62
for {set k 0} {$k < 18} {incr k} {
    place_turned $segment $xr [expr {1.8 + $k * $pitch}]
}

for {set k 0} {$k < 17} {incr k} {
    set y1 [expr {1.8 + $k * $pitch - 0.18}]
    set y2 [expr {1.8 + ($k + 1) * $pitch + 0.18}]
    if {$k % 2 == 0} {
        rect metal2 [expr {$xr - 50.425}] $y1 [expr {$xr - 50.055}] $y2
    } else {
        rect metal2 [expr {$xr + 50.055}] $y1 [expr {$xr + 50.425}] $y2
    }
}

# Top end up to the VDDA rail, bottom end out to the SOURCE riser
set top_end [expr {1.8 + 17 * $pitch}]
rect metal2 [expr {$xr + 50.055}] [expr {$top_end - 0.18}] [expr {$xr + 50.425}] [expr {$height - 0.3}]
place $via12 [expr {$xr + 50.24}] [expr {$height - 0.6}]
rect metal2 [expr {$xr + 50.055}] 1.62 104.6 1.98
rect metal2 104.3 1.62 104.6 38.8

# ------------------------------------------------------------------
# Supplies and well
# ------------------------------------------------------------------

rect metal1 0 0 $width 1.2
rect metal1 0 [expr {$height - 1.2}] $width $height

rect nwell 26.0 32.5 101.5 39.0
rect nwell 45.5 39.0 101.5 $height
box values 46.0um 45.12um 101.0um 45.28um
paint nsubdiffcont
box grow c 0.07um
paint nsubdiff

# The rail's tap is too far from the left end of the output unit (LU.a),
# so a second tap sits there, fed from the rail round the sink
box values 26.7um 33.5um 27.3um 37.5um
paint nsubdiffcont
box grow c 0.07um
paint nsubdiff
rect metal1 26.6 33.4 27.4 37.6
place $via12 27.0 35.5
rect metal2 0.3 35.3 27.2 35.7
place $via12 0.45 35.5
rect metal1 0.3 35.3 0.6 [expr {$height - 1.0}]

# ------------------------------------------------------------------
# Output unit, 16 fingers over the resistor
# ------------------------------------------------------------------

set x1 64.0
set y1 35.5
place $output_unit $x1 $y1

# Gate pads joined on Metal1 below the fingers
for {set i 0} {$i < 16} {incr i} {
    set left [expr {$x1 - 34.79 + $i * 4.38}]
    rect metal1 $left [expr {$y1 - 3.3}] [expr {$left + 3.88}] [expr {$y1 - 2.52}]
}
rect metal1 [expr {$x1 - 34.79}] [expr {$y1 - 3.3}] [expr {$x1 + 34.79}] [expr {$y1 - 2.9}]

# Sources on a Metal1 bar, drains on a Metal2 bar above it
for {set i 0} {$i <= 16} {incr i} {
    set x [expr {$x1 - 35.04 + $i * 4.38}]
    if {$i % 2 == 0} {
        rect metal1 [expr {$x - 0.15}] [expr {$y1 + 2.4}] [expr {$x + 0.15}] [expr {$y1 + 3.3}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$y1 + 2.4}] [expr {$x + 0.1}] [expr {$y1 + 4.2}]
    }
}
rect metal1 [expr {$x1 - 35.19}] [expr {$y1 + 2.9}] 104.6 [expr {$y1 + 3.3}]
place $via12 104.45 [expr {$y1 + 3.1}]
rect metal2 [expr {$x1 - 30.76}] [expr {$y1 + 3.8}] [expr {$x1 + 30.76}] [expr {$y1 + 4.2}]

# VBP enters on Metal2 at the left end of the gate bar
rect metal2 0 [expr {$y1 - 3.6}] 29.8 [expr {$y1 - 3.2}]
place $via12 29.6 [expr {$y1 - 3.4}]

# ------------------------------------------------------------------
# Cascode bias and cascode, top row
# ------------------------------------------------------------------

# The sink is the only NMOS, so it takes the left end of the row, out of
# the well
set yt 41.8
set x4 22.5
set x3 60.0
set x2 76.0
place $bias_sink  $x4 $yt
place $bias_diode $x3 $yt
place $cascode    $x2 $yt

# Sink: source down to the top guard row of RS, gate from the VBN pin
rect metal1 [expr {$x4 - 20.75}] 30.0 [expr {$x4 - 20.45}] [expr {$yt + 0.2}]
rect metal1 [expr {$x4 - 20.75}] [expr {$yt - 0.01}] [expr {$x4 - 20.04}] [expr {$yt + 0.2}]
rect metal2 [expr {$x4 - 20.8}] [expr {$yt - 0.05}] [expr {$x4 - 20.09}] [expr {$yt + 0.24}]
rect metal2 0 40.3 [expr {$x4 + 0.2}] 40.7
rect metal2 [expr {$x4 - 0.2}] 40.3 [expr {$x4 + 0.2}] [expr {$yt - 0.13}]

# Diode: source up to VDDA, gate pad to drain
rect metal1 [expr {$x3 - 10.34}] [expr {$yt - 0.01}] [expr {$x3 - 10.04}] [expr {$height - 1.0}]
rect metal2 [expr {$x3 - 10.8}] [expr {$yt - 0.05}] [expr {$x3 - 10.09}] [expr {$yt + 0.24}]
rect metal2 [expr {$x3 + 9.5}] [expr {$yt - 0.42}] [expr {$x3 + 10.29}] [expr {$yt + 0.24}]

# VCAS: sink drain, diode drain and cascode gate on one line
rect metal1 [expr {$x4 + 20.04}] [expr {$yt - 0.01}] [expr {$x4 + 20.6}] [expr {$yt + 0.2}]
rect metal1 [expr {$x3 + 10.04}] [expr {$yt - 0.01}] [expr {$x3 + 10.6}] [expr {$yt + 0.2}]
rect metal2 [expr {$x4 + 20.09}] [expr {$yt - 0.05}] [expr {$x4 + 20.29}] [expr {$yt + 1.4}]
rect metal2 [expr {$x3 + 10.09}] [expr {$yt - 0.05}] [expr {$x3 + 10.29}] [expr {$yt + 1.4}]
rect metal2 [expr {$x2 - 0.39}] [expr {$yt + 0.48}] [expr {$x2 + 0.39}] [expr {$yt + 1.4}]
rect metal2 [expr {$x4 + 20.09}] [expr {$yt + 1.1}] [expr {$x2 + 0.39}] [expr {$yt + 1.4}]

# Cascode source down to the drain bar, drain out to OUT on Metal3
rect metal2 [expr {$x2 - 0.79}] [expr {$y1 + 4.0}] [expr {$x2 - 0.59}] [expr {$yt - 0.5}]
rect metal2 [expr {$x2 + 0.59}] [expr {$yt - 0.5}] [expr {$x2 + 1.6}] [expr {$yt + 0.0}]
place $via23 [expr {$x2 + 1.3}] [expr {$yt - 0.25}]
rect metal3 0 [expr {$yt - 0.4}] [expr {$x2 + 1.5}] [expr {$yt - 0.1}]

# ------------------------------------------------------------------
# Probed nets and pins
# ------------------------------------------------------------------

tag SOURCE metal2 104.3 20.0 104.6 21.0
tag VCAS   metal2 50.0 [expr {$yt + 1.1}] 51.0 [expr {$yt + 1.4}]
tag MIRROR metal2 60.0 [expr {$y1 + 3.8}] 61.0 [expr {$y1 + 4.2}]

pin VDDA 1 metal1 0 [expr {$height - 1.2}] $width $height
pin VSS  2 metal1 0 0 $width 1.2
pin VBP  3 metal2 0 [expr {$y1 - 3.6}] 0.6 [expr {$y1 - 3.2}]
pin VBN  4 metal2 0 40.3 0.6 40.7
pin OUT  5 metal3 0 [expr {$yt - 0.4}] 0.6 [expr {$yt - 0.1}]

finish_cell discrat_mirror
