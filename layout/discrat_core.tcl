# ------------------------------------------------------------------
# discrat_core.tcl   Analog core: five leaves placed and wired
# ------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# Leaves come from their own GDS and are copied to the output as they
# are. A leaf reloaded from its .mag comes back with some generated
# shapes moved by 5 nm, which breaks the kit's rules.
gds readonly true
foreach leaf {discrat_iref discrat_mirror discrat_switch discrat_detector discrat_caparray} {
    gds read ../gds/$leaf.gds
}

set via23 [device via metalbot metal2 metaltop metal3]
set via13 [device via metalbot metal1 metaltop metal3]

begin_cell discrat_core

# Centred wire between two points on one axis
proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2)}] [expr {$x1 + $half}] [expr {max($y1, $y2)}]
    } else {
        rect $layer [expr {min($x1, $x2)}] [expr {$y1 - $half}] [expr {max($x1, $x2)}] [expr {$y1 + $half}]
    }
}

# Via cell with landing pads on both metals
proc land {cell bottom top x y} {
    place $cell $x $y
    rect $bottom [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $top    [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc stack {x y} {
    global via13
    place $via13 $x $y
    rect metal1 [expr {$x - 0.4}] [expr {$y - 0.5}] [expr {$x + 0.4}] [expr {$y + 0.5}]
    rect metal3 [expr {$x - 0.4}] [expr {$y - 0.5}] [expr {$x + 0.4}] [expr {$y + 0.5}]
}

# ------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------

# Array at the right, full height. Its row-1 buses (CREF on Metal3 at
# y 31.71, CCHK on Metal2 at y 36.71) are tapped at the left edge, so
# the switch sits at that height and both straps stay short.
set array_x 112.0
place discrat_caparray $array_x 0

# Switch between the array and the CX pin, logic pins below it
set switch_x 80.0
set switch_y 15.51
place discrat_switch $switch_x $switch_y

# Mirror over the switch, OUT straight above the switch's SENSE pin
set mirror_x 72.06
set row_y    38.0
place discrat_mirror $mirror_x $row_y

# Detector beside the mirror, its input device at the SENSE end and
# PULSE leaving at the far side towards its pin
place discrat_detector 35.66 $row_y

# Reference at the top left, furthest from the logic pins
set iref_y 63.05
place discrat_iref 0 $iref_y

# ------------------------------------------------------------------
# Capacitor nets
# ------------------------------------------------------------------

# CREF straight into the array's Metal3 trunk
wire metal2 99.9 31.71 113.0 31.71 0.3
land $via23 metal2 metal3 113.0 31.71
tag CREF metal2 104.0 31.56 105.0 31.86

# CCHK up to the array's row-1 bus on Metal2, over the CREF trunk
rect metal2 99.9 32.21 101.3 32.71
wire metal2 101.1 32.21 101.1 36.91 0.4
wire metal2 100.9 36.71 116.6 36.71 0.4
tag CCHK metal2 104.0 36.51 105.0 36.91

# CX to its pin at the left edge
rect metal2 0 31.46 80.0 31.96
pin CX 6 metal2 0 31.46 0.5 31.96

# ------------------------------------------------------------------
# Sense node
# ------------------------------------------------------------------

# Switch to mirror OUT directly, detector input by a strap under the
# mirror row, clear of every control wire
rect metal2 87.75 34.31 88.25 38.5
wire metal2 68.06 38.5 68.06 36.3 0.5
wire metal2 67.81 36.5 88.25 36.5 0.4
tag SENSE metal2 76.0 36.3 77.0 36.7

# ------------------------------------------------------------------
# Bias lines
# ------------------------------------------------------------------

# VBP and VBN leave the reference at its right edge and come down the
# channel beside the array on Metal3, with a VSS line between them and
# the array's CREF trunk
rect metal2 104.9 143.05 106.6 143.55
land $via23 metal2 metal3 106.4 143.3
wire metal3 106.4 143.3 106.4 49.0 0.3
land $via23 metal2 metal3 106.4 49.0
wire metal2 63.71 49.0 106.6 49.0 0.4
tag VBP metal2 90.0 48.8 91.0 49.2

rect metal2 104.9 123.65 107.6 124.15
land $via23 metal2 metal3 107.4 123.9
wire metal3 107.4 123.9 107.4 50.5 0.3
land $via23 metal2 metal3 107.4 50.5
wire metal2 54.81 50.5 107.6 50.5 0.4
tag VBN metal2 90.0 50.3 91.0 50.7

# Drops to the detector's pins at its top edge
rect metal2 63.71 45.5 64.21 49.2
rect metal2 54.81 45.5 55.31 50.7

# Drops to the mirror's pins at its left edge, VBN on Metal3 over VBP
wire metal2 70.6 49.2 70.6 38.95 0.4
rect metal2 70.4 38.95 72.66 39.45
land $via23 metal2 metal3 71.4 50.5
wire metal3 71.4 50.5 71.4 41.65 0.3
land $via23 metal2 metal3 71.4 41.65
rect metal2 71.4 41.4 72.66 41.9

# VSS beside the bias lines
wire metal3 108.4 47.7 108.4 143.8 0.4
wire metal2 71.1 47.9 108.6 47.9 0.4
land $via23 metal2 metal3 108.4 47.9
wire metal2 54.5 51.6 108.6 51.6 0.4
land $via23 metal2 metal3 108.4 51.6

# ------------------------------------------------------------------
# Logic pins
# ------------------------------------------------------------------

# DISCH, MODE and TEST drop from the switch to the bottom edge
rect metal2 80.55 0 81.05 16.01
rect metal2 83.55 0 84.05 16.01
rect metal2 92.35 0 92.85 16.01
pin DISCH 3 metal2 80.55 0 81.05 0.5
pin MODE  4 metal2 83.55 0 84.05 0.5
pin TEST  5 metal2 92.35 0 92.85 0.5

# DISCH up to the detector. The detector sits on the SENSE side of the
# switch and the logic pins below it, so this one control wire must
# cross CX. It does so once, on Metal3, and DISCH is static through
# both ramps, so the crossing carries no charge into CX mid-pulse.
wire metal2 43.46 8.2 81.05 8.2 0.4
wire metal2 43.46 8.0 43.46 30.5 0.4
land $via23 metal2 metal3 43.46 30.5
wire metal3 43.46 30.5 43.46 32.9 0.3
land $via23 metal2 metal3 43.46 32.9
wire metal2 43.46 32.9 43.46 38.5 0.4

# PULSE straight out at the left edge, above CX
rect metal2 0 41.2 36.16 41.7
pin PULSE 7 metal2 0 41.2 0.5 41.7

# ------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------

# VDDA trunk on Metal3 at the left edge, fed to every leaf's top rail
wire metal3 3.0 33.81 3.0 153.05 2.0
rect metal1 2.0 45.0 35.66 46.0
rect metal1 70.06 43.4 72.06 46.0
rect metal1 2.0 33.81 80.0 34.81
stack 3.0 152.45
stack 3.0 45.5
stack 3.0 34.31
pin VDDA 1 metal3 2.0 152.05 4.0 153.05

# VSS trunk beside it, down to a Metal3 bus along the bottom edge that
# joins the array's own Metal3 strip over its rail
wire metal3 7.0 0 7.0 64.25 2.0
rect metal3 6.0 0 118.5 1.5
rect metal1 6.0 38.0 35.66 39.0
rect metal1 70.06 38.0 72.06 39.0
rect metal1 6.0 15.51 80.0 16.51
stack 7.0 63.65
stack 7.0 38.5
stack 7.0 16.01
pin VSS 2 metal3 6.0 0 8.0 1.5

# Reference's VSS rail on to the shield line beside the bias lines
rect metal1 105.5 63.05 108.8 64.25
stack 108.4 63.65

finish_cell discrat_core
