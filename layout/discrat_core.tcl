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
set via34 [device via metalbot metal3 metaltop metal4]
set via13 [device via metalbot metal1 metaltop metal3]
set decap [device sg13_lv_pmos w 5 l 2 topc 0 botc 1]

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
# Floorplan
# ------------------------------------------------------------------
# One column of leaves 105.5 um wide between the supply trunks at the
# left edge and the bias channel beside the array: the reference at the
# top, furthest from the logic pins, the mirror under it, and the
# detector and switch in the bottom row with the switch against the
# array, so that the CREF and CCHK straps stay a few um long.

set column_x  16.0
set channel_x 123.5
set array_x   129.0

set switch_w  27.0
set switch_x  [expr {$array_x - 2.0 - $switch_w}]
set switch_y  7.35

set detector_w 78.0
set detector_h 25.0
set detector_x [expr {$switch_x - 3.5 - $detector_w}]
set detector_y $switch_y

set mirror_y 37.0
set iref_y   84.5

place discrat_caparray $array_x 0
place discrat_switch   $switch_x $switch_y
place discrat_detector $detector_x $detector_y
place discrat_mirror   $column_x $mirror_y
place discrat_iref     $column_x $iref_y

# ------------------------------------------------------------------
# Capacitor nets
# ------------------------------------------------------------------

# The switch's CREF pin is level with the array's, so CREF is one
# straight strap. CCHK climbs 4.4 um to its own pin; both straps are
# Metal2 of the switch's pin width.
set cref_y [expr {$switch_y + 24.0}]
rect metal2 [expr {$switch_x + 26.5}] [expr {$cref_y - 0.15}] [expr {$array_x + 0.8}] [expr {$cref_y + 0.15}]
tag CREF metal2 [expr {$switch_x + 27.2}] [expr {$cref_y - 0.15}] [expr {$switch_x + 27.6}] [expr {$cref_y + 0.15}]

set cchk_y [expr {$switch_y + 24.6}]
rect metal2 [expr {$switch_x + 26.5}] [expr {$cchk_y - 0.15}] [expr {$switch_x + 28.3}] [expr {$cchk_y + 0.15}]
wire metal2 [expr {$switch_x + 28.15}] [expr {$cchk_y - 0.15}] [expr {$switch_x + 28.15}] 36.6 0.3
rect metal2 [expr {$switch_x + 28.0}] 36.1 [expr {$array_x + 0.8}] 36.6
tag CCHK metal2 [expr {$array_x - 0.6}] 36.1 [expr {$array_x - 0.2}] 36.6

# CX leaves the switch at its left edge and drops to its pin at the
# bottom edge on Metal3, clear of the detector row
set cx_x [expr {$switch_x - 0.8}]
set cx_y [expr {$switch_y + 16.44}]
rect metal2 [expr {$cx_x - 0.25}] [expr {$cx_y - 0.25}] [expr {$switch_x + 0.5}] [expr {$cx_y + 0.25}]
land $via23 metal2 metal3 $cx_x $cx_y
wire metal3 $cx_x 0 $cx_x $cx_y 0.5
pin CX 6 metal3 [expr {$cx_x - 0.25}] 0 [expr {$cx_x + 0.25}] 0.5

# ------------------------------------------------------------------
# Sense node
# ------------------------------------------------------------------
# The mirror's OUT comes down the gap left of the column on Metal3 and
# runs along the top of the bottom row to the switch. The detector's
# input, at its bottom edge, rises beside the switch to the same line.

set sense_x 14.5
set sense_y 35.5
set out_y   [expr {$mirror_y + 41.55}]
wire metal3 [expr {$sense_x - 0.15}] $out_y [expr {$column_x + 0.3}] $out_y 0.3
wire metal3 $sense_x $sense_y $sense_x [expr {$out_y + 0.15}] 0.3
wire metal3 [expr {$sense_x - 0.15}] $sense_y [expr {$switch_x + 14.52}] $sense_y 0.4
land $via23 metal2 metal3 [expr {$switch_x + 14.27}] $sense_y
wire metal2 [expr {$switch_x + 14.27}] [expr {$switch_y + 26.4}] [expr {$switch_x + 14.27}] $sense_y 0.5
tag SENSE metal3 40.0 [expr {$sense_y - 0.2}] 41.0 [expr {$sense_y + 0.2}]

set riser_x [expr {$switch_x - 3.0}]
set input_x [expr {$detector_x + 76.0}]
wire metal2 $input_x 5.3 $input_x [expr {$detector_y + 0.5}] 0.5
wire metal2 [expr {$input_x - 0.25}] 5.5 [expr {$riser_x + 0.25}] 5.5 0.4
land $via23 metal2 metal3 $riser_x 5.5
wire metal3 $riser_x 5.5 $riser_x [expr {$sense_y + 0.2}] 0.3

# ------------------------------------------------------------------
# Bias lines
# ------------------------------------------------------------------
# VBP and VBN leave the reference at its right edge into the channel
# beside the array, cross over the mirror on Metal4 and come down the
# gap left of the column to the mirror's pins at its left edge and on
# to the detector's at its top edge. A VSS line stands between the
# channel and the array.

set vbp_x 11.5
set vbn_x 13.0
set vbp_channel $channel_x
set vbn_channel [expr {$channel_x + 1.5}]
set vbp_cross [expr {$mirror_y + 20.0}]
set vbn_cross [expr {$mirror_y + 23.0}]
set detector_top [expr {$detector_y + $detector_h}]
set vbp_row [expr {$detector_top + 0.8}]
set vbn_row [expr {$detector_top + 1.8}]

foreach {net gap channel cross leave pin row drop} [list \
        VBP $vbp_x $vbp_channel $vbp_cross [expr {$iref_y + 80.25}] [expr {$mirror_y + 32.1}] $vbp_row 58.71 \
        VBN $vbn_x $vbn_channel $vbn_cross [expr {$iref_y + 60.85}] [expr {$mirror_y + 40.5}] $vbn_row 63.0] {
    rect metal2 [expr {$column_x + 105.0}] [expr {$leave - 0.25}] [expr {$channel + 0.25}] [expr {$leave + 0.25}]
    land $via23 metal2 metal3 $channel $leave
    wire metal3 $channel [expr {$cross - 0.15}] $channel $leave 0.3
    land $via34 metal3 metal4 $channel $cross
    wire metal4 $gap $cross $channel $cross 0.3
    land $via34 metal3 metal4 $gap $cross
    wire metal3 $gap $row $gap $pin 0.3
    land $via23 metal2 metal3 $gap $pin
    wire metal2 [expr {$gap - 0.2}] $pin [expr {$column_x + 0.3}] $pin 0.4
    land $via23 metal2 metal3 $gap $row
    set x [expr {$detector_x + $drop}]
    wire metal2 [expr {$gap - 0.2}] $row [expr {$x + 0.25}] $row 0.4
    wire metal2 $x [expr {$detector_top - 0.5}] $x [expr {$row + 0.2}] 0.5
    tag $net metal4 60.0 [expr {$cross - 0.15}] 61.0 [expr {$cross + 0.15}]
}

# VSS shield beside the channel, from the reference's rail
set shield_x [expr {$channel_x + 3.5}]
wire metal3 $shield_x [expr {$mirror_y + 18.0}] $shield_x [expr {$iref_y + 83.0}] 0.4
rect metal1 [expr {$column_x + 105.0}] $iref_y [expr {$shield_x + 0.4}] [expr {$iref_y + 1.2}]
stack $shield_x [expr {$iref_y + 0.6}]

# ------------------------------------------------------------------
# Logic pins
# ------------------------------------------------------------------

# DISCH, MODE and TEST drop from the switch to the bottom edge
foreach {name index offset} {DISCH 3 0.8 MODE 4 3.8 TEST 5 12.6} {
    set x [expr {$switch_x + $offset}]
    wire metal2 $x 0 $x [expr {$switch_y + 0.5}] 0.5
    pin $name $index metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
}

# DISCH to the detector under the row. It crosses CX once, on Metal2
# under Metal3, and is static through both ramps.
set disch_x [expr {$detector_x + 51.4}]
wire metal2 $disch_x 3.8 $disch_x [expr {$detector_y + 0.5}] 0.5
wire metal2 [expr {$disch_x - 0.25}] 4.0 [expr {$switch_x + 1.05}] 4.0 0.4

# PULSE out at the left edge, lifted off the detector's VSS rail so that
# it clears the rail's via stack on the VSS trunk
set pulse_y  [expr {$detector_y + 0.6}]
set pulse_up 12.0
set pulse_x  [expr {$detector_x - 1.0}]
wire metal2 [expr {$pulse_x - 0.2}] $pulse_y [expr {$detector_x + 0.5}] $pulse_y 0.4
wire metal2 $pulse_x [expr {$pulse_y - 0.2}] $pulse_x [expr {$pulse_up + 0.2}] 0.4
wire metal2 0 $pulse_up [expr {$pulse_x + 0.2}] $pulse_up 0.4
pin PULSE 7 metal2 0 [expr {$pulse_up - 0.2}] 0.5 [expr {$pulse_up + 0.2}]

# ------------------------------------------------------------------
# VDDA decoupling
# ------------------------------------------------------------------
# A PMOS with its gate on VSS between the supply trunks and the
# detector, its sources up to the VDDA rail and its gate down to the VSS
# rail. Besides decoupling VDDA it gives the VSS net gate area: the
# switch's clamp gates on VSS alone are 0.23 um2 against the array's
# grounded cover, which breaks the kit's antenna ratio Ant.e.

set decap_x 14.0
set decap_y 20.0
set vdda_rail [expr {$detector_y + 24.0}]
place $decap $decap_x $decap_y
rect nwell 10.0 [expr {$decap_y - 2.715}] [expr {$decap_x + 1.65}] [expr {$decap_y + 2.905}]
box values 10.6um [expr {$decap_y - 2.0}]um 11.2um [expr {$decap_y + 2.5}]um
paint nsubdiffcont
box grow c 0.07um
paint nsubdiff
rect metal1 10.5 [expr {$decap_y - 2.1}] 11.3 [expr {$vdda_rail + 0.5}]
foreach side {-1 1} {
    set x [expr {$decap_x + $side * 1.19}]
    rect metal1 [expr {$x - 0.15}] [expr {$decap_y + 2.4}] [expr {$x + 0.15}] [expr {$vdda_rail + 0.5}]
}
rect metal1 [expr {$decap_x - 0.94}] [expr {$detector_y + 0.5}] [expr {$decap_x + 0.94}] [expr {$decap_y - 2.52}]

# ------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------
# VDDA and VSS trunks on Metal3 at the left edge, tied to each leaf's
# Metal1 rails. VSS joins the array's rail by a Metal4 bus along the
# bottom edge, over the pins.

set top [expr {$iref_y + 91.2}]
set vdda_rails [list \
    [expr {$detector_y + 24.0}] $detector_x \
    [expr {$switch_y + 25.9}] $switch_x \
    [expr {$mirror_y + 44.6}] $column_x \
    [expr {$iref_y + 90.0}] $column_x]
set vss_rails [list \
    $detector_y $detector_x \
    $mirror_y $column_x \
    $iref_y $column_x]

wire metal3 3.0 [expr {$detector_y + 24.0}] 3.0 $top 2.0
foreach {y x} $vdda_rails {
    rect metal1 2.0 $y [expr {$x + 0.5}] [expr {$y + 1.0}]
    stack 3.0 [expr {$y + 0.5}]
}
pin VDDA 1 metal3 2.0 [expr {$top - 1.0}] 4.0 $top

wire metal3 7.0 0 7.0 [expr {$iref_y + 1.2}] 2.0
foreach {y x} $vss_rails {
    rect metal1 6.0 $y [expr {$x + 0.5}] [expr {$y + 1.0}]
    stack 7.0 [expr {$y + 0.5}]
}
rect metal1 [expr {$detector_x + $detector_w - 0.5}] $detector_y [expr {$switch_x + 0.5}] [expr {$detector_y + 1.0}]
rect metal4 6.0 0 [expr {$array_x + 4.0}] 1.5
land $via34 metal3 metal4 7.0 0.75
pin VSS 2 metal3 6.0 0 8.0 1.5

finish_cell discrat_core
