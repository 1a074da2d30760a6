# ------------------------------------------------------------------
# discrat_mirror.tcl   Layout of the cascode output mirror
# ------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# Device cells
set output_unit [device sg13_lv_pmos w 1.33 l 4  topc 0]
set cascode     [device sg13_lv_pmos w 1    l 1  botc 0]
set bias_diode  [device sg13_lv_pmos w 0.3  l 10 topc 0]
set bias_sink   [device sg13_lv_nmos w 0.3  l 5  topc 0]

begin_cell discrat_mirror

set width  21.4
set height 6.4

# Output pair at the bottom, so OUT drops straight to the switch below
set x1 10.6
set y1 2.6
set x2 15.1
set y2 2.8
place $output_unit $x1 $y1
place $cascode     $x2 $y2

# Cascode bias diode right over the cascode, its sink outside the well
set y3 4.6
set x4 4.0
place $bias_diode $x2 $y3
place $bias_sink  $x4 $y3

# ------------------------------------------------------------------
# Supplies and ties
# ------------------------------------------------------------------

rect metal1 0 0 $width 1.0
box values 0.4um 0.42um [expr {$width - 0.4}]um 0.58um
sg13g2::subconn_draw

rect nwell 7.6 1.5 21.0 $height
rect metal1 0 [expr {$height - 1.0}] $width $height
box values 8.0um 5.82um 20.6um 5.98um
paint nsubdiffcont
box grow c 0.07um
paint nsubdiff

# Sources to the rails on Metal1, under the Metal2 signal wires
rect metal1 [expr {$x1 - 2.34}] [expr {$y1 - 0.5}] [expr {$x1 - 2.04}] $height
rect metal1 [expr {$x2 + 5.04}] [expr {$y3 - 0.01}] [expr {$x2 + 5.34}] $height
rect metal1 [expr {$x4 - 3.4}] [expr {$y3 - 0.01}] [expr {$x4 - 2.54}] [expr {$y3 + 0.2}]
rect metal1 [expr {$x4 - 3.4}] 0.5 [expr {$x4 - 3.1}] [expr {$y3 + 0.2}]

# Small source and drain pads grown to the minimum metal area
rect metal1 [expr {$x4 + 2.54}] [expr {$y3 - 0.01}] [expr {$x4 + 3.1}] [expr {$y3 + 0.2}]
rect metal1 [expr {$x2 - 5.7}]  [expr {$y3 - 0.01}] [expr {$x2 - 5.04}] [expr {$y3 + 0.2}]
rect metal2 [expr {$x4 - 3.3}]  [expr {$y3 - 0.05}] [expr {$x4 - 2.59}] [expr {$y3 + 0.24}]
rect metal2 [expr {$x2 + 5.09}] [expr {$y3 - 0.05}] [expr {$x2 + 5.69}] [expr {$y3 + 0.24}]

# ------------------------------------------------------------------
# Signal wires
# ------------------------------------------------------------------

# MIRROR, output unit drain to cascode source
rect metal2 [expr {$x1 + 2.09}] 2.5 [expr {$x2 - 0.59}] 2.9

# VCAS: diode gate to its drain, to the sink and to the cascode gate
rect metal2 [expr {$x2 - 5.29}] [expr {$y3 - 0.42}] [expr {$x2 - 4.8}] [expr {$y3 + 0.24}]
rect metal2 [expr {$x4 + 2.59}] [expr {$y3 - 0.05}] [expr {$x2 - 5.09}] [expr {$y3 + 0.24}]
rect metal2 [expr {$x2 - 0.39}] [expr {$y2 + 0.48}] [expr {$x2 + 0.39}] [expr {$y3 - 0.2}]

# VBN enters below the sink's source pad
rect metal2 0 3.4 [expr {$x4 - 1.5}] 3.9
rect metal2 [expr {$x4 - 2.0}] 3.4 [expr {$x4 - 1.5}] [expr {$y3 - 0.13}]

# VBP passes under the output unit's source pad to its gate
rect metal2 0 0.95 [expr {$x1 - 1.1}] 1.45
rect metal2 [expr {$x1 - 1.6}] 0.95 [expr {$x1 - 1.1}] [expr {$y1 - 0.645}]

# OUT
rect metal2 [expr {$x2 + 0.59}] 0 [expr {$x2 + 1.09}] $y2

# ------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------

pin VDDA 1 metal1 0 [expr {$height - 1.0}] $width $height
pin VSS  2 metal1 0 0 $width 1.0
pin VBP  3 metal2 0 0.95 0.6 1.45
pin VBN  4 metal2 0 3.4 0.6 3.9
pin OUT  5 metal2 [expr {$x2 + 0.59}] 0 [expr {$x2 + 1.09}] 0.5

finish_cell discrat_mirror
