# ------------------------------------------------------------------
# discrat_switch.tcl   Discharge, select and ground switch layout
# ------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# Metal2 stub from the strip at height y out to the column beside it
proc stub {x y l side} {
    hwire metal2 $y [strip $x $l $side] [column $x $l $side]
}


# The logic NMOS get their gate pad 0.34 um out, because the default
# 0.22 um leaves it too close to the source and drain metal.
set gate_n  [device sg13_lv_nmos w 1 l 0.3 topc 0 botc 1]
set gate_p  [device sg13_lv_pmos w 2 l 0.3 topc 0 botc 1]
set logic_n [device sg13_lv_nmos w 0.5 l 0.13 topc 1 botc 0 gate_to_polycont 0.34]
set inv_p   [device sg13_lv_pmos w 1 l 0.13 topc 0 botc 1]
set nor_p   [device sg13_lv_pmos w 2 l 0.13 topc 0 botc 1]

begin_cell discrat_switch

set width  19.9
set height 19.3

# Rows at channel centres
set lnrow 1.8
set lprow 5.4
set nrow  12.2
set prow  14.6

# Tracks: logic channel, control channel, capacitor channel
set l1 2.8
set l2 3.25
set l3 3.7
set c1 8.3
set c2 8.75
set c3 9.2
set c4 9.65
set jog 10.5
set capa 16.2
set capb 16.95
set sense 17.7

# ------------------------------------------------------------------
# Rails, wells and ties
# ------------------------------------------------------------------
# VSS at the bottom and VDDA at the top, each with a second rail
# inside: VDDA over the logic PMOS and VSS under the switch NMOS.
area metal1 0 0 $width 1.0
area metal1 0 6.9 $width 7.9
area metal1 0 10.0 $width 11.0
area metal1 0 18.3 $width $height
area nwell 0 4.0 $width 8.0
area nwell 0 13.25 $width $height
area psd 0.2 0.3 [expr {$width - 0.2}] 0.7
area psc 0.3 0.4 [expr {$width - 0.3}] 0.6
area nsd 0.5 7.2 [expr {$width - 0.5}] 7.6
area nsc 0.6 7.3 [expr {$width - 0.6}] 7.5
area psd 0.2 10.3 [expr {$width - 0.2}] 10.7
area psc 0.3 10.4 [expr {$width - 0.3}] 10.6
area nsd 0.5 18.6 [expr {$width - 0.5}] 19.0
area nsc 0.6 18.7 [expr {$width - 0.6}] 18.9

# Inner rails strapped to the edge rails, VDDA across the CX track
vwire metal2 19.5 0.65 10.3
via via1 19.5 0.8
via via1 19.5 10.15
area metal2 1.45 7.6 1.75 18.6
via via1 1.6 7.75
via via1 1.6 18.45

# ------------------------------------------------------------------
# Switch row: discharge gate, then select and ground switch per capacitor
# ------------------------------------------------------------------
# Every gate has SENSE on its left strip and the capacitor on its
# right, PMOS over NMOS, so the three select gates are drawn alike
# and their SENSE links rise side by side to one strap. Each ground
# switch sits right of its select gate and shares the capacitor strip.
set units {4.3 {} 6.3 7.9 10.4 12.0 14.0 15.6}
foreach {x ground} $units {
    put $gate_n $x $nrow bottom
    put $gate_p $x $prow bottom
    foreach y [list $nrow $prow] {
        stub $x $y 0.3 -1
        stub $x $y 0.3 1
    }
    set left [column $x 0.3 -1]
    vwire metal2 $left [expr {$nrow - 0.1}] [expr {$sense + 0.15}]
    via via1 $left $sense

    # PMOS gate on metal3 straight down over its own NMOS
    area metal2 [expr {$x - 0.15}] [expr {$prow - 1.715}] [expr {$x + 0.15}] [expr {$prow - 1.075}]
    via via2 $x [expr {$prow - 1.22}]
    vwire metal3 $x [expr {$prow - 1.07}] [expr {$jog - 0.1}]
    if {$ground ne ""} {
        put $gate_n $ground $nrow bottom
        set right [column $x 0.3 1]
        hwire metal2 $nrow $right [strip $ground 0.3 -1]
        stub $ground $nrow 0.3 1
        set vss [column $ground 0.3 1]
        vwire metal2 $vss [expr {$nrow + 0.1}] 10.7
        via via1 $vss 10.85
        set landing $ground
    } else {
        set right [column $x 0.3 1]
        vwire metal2 $right [expr {$prow + 0.1}] 10.7
        via via1 $right 10.85
        set landing 2.685
    }
    hwire metal3 $jog [expr {min($x, $landing) - 0.15}] [expr {max($x, $landing) + 0.15}]
    via via2 $landing $jog
}

# Capacitor links up to their tracks, pins at the side edges
foreach {x track} [list 6.3 $capa 10.4 $capa 14.0 $capb] {
    set right [column $x 0.3 1]
    vwire metal2 $right [expr {$nrow - 0.1}] [expr {$track + 0.15}]
    via via1 $right $track
}
track $capa 0.25 [column 6.3 0.3 1]
track $capa [column 10.4 0.3 1] [expr {$width - 0.25}]
track $capb [column 14.0 0.3 1] [expr {$width - 0.25}]
track $sense [column 4.3 0.3 -1] [column 14.0 0.3 -1]
via via1 0.25 $capa
via via1 [expr {$width - 0.25}] $capa
via via1 [expr {$width - 0.25}] $capb

# SENSE leaves the strap upwards
vwire metal2 8.0 [expr {$sense - 0.15}] $height
via via1 8.0 $sense

# NMOS gates down to the control channel
foreach {x track} [list 4.3 $c1 6.3 $c1 7.9 $c2 10.4 $c3 12.0 $c4 14.0 $c1 15.6 $c3] {
    vwire metal2 $x [expr {$nrow - 0.72}] [expr {$track - 0.15}]
    via via1 $x $track
}

# ------------------------------------------------------------------
# Select decode below the control channel
# ------------------------------------------------------------------
# Each gate stands PMOS over NMOS with its input running straight
# from pad to pad and its output on a column to the right; outputs
# that drive the switch row rise on through the inner VDDA rail.
foreach {x p wp out up} [list \
        2.0  $inv_p 1 {}   10.65 \
        4.8  $inv_p 1 $l1  [expr {$c4 + 0.15}] \
        6.4  $inv_p 1 {}   [expr {$c3 + 0.15}] \
        11.0 $inv_p 1 {}   [expr {$c2 + 0.15}] \
        13.6 $inv_p 1 $l1  [expr {$lprow + 0.1}] \
        18.2 $inv_p 1 {}   [expr {$c3 + 0.15}]] {
    put $p $x $lprow bottom
    put $logic_n $x $lnrow top 0.34
    tie $x $lprow 0.13 -1 7.0
    tie $x $lnrow 0.13 -1 0.9
    vwire metal2 $x [expr {$lnrow + 0.59}] [expr {$lprow - $wp / 2.0 - 0.22}]
    set column [column $x 0.13 1]
    stub $x $lnrow 0.13 1
    stub $x $lprow 0.13 1
    vwire metal2 $column [expr {$lnrow - 0.1}] $up
    if {$out ne ""} {
        via via1 $column $out
    }
}

# NOR2 for SELX and SELK, series PMOS over parallel NMOS
foreach {a out} [list 8.0 $l1 15.2 $l3] {
    set b [expr {$a + 1.4}]
    foreach x [list $a $b] {
        put $nor_p $x $lprow bottom
        put $logic_n $x $lnrow top 0.34
        vwire metal2 $x [expr {$lnrow + 0.59}] [expr {$lprow - 1.22}]
    }
    tie $a $lprow 0.13 -1 7.0
    tie $a $lnrow 0.13 -1 0.9
    tie $b $lnrow 0.13 1 0.9
    hwire metal2 $lprow [strip $a 0.13 1] [strip $b 0.13 -1]
    hwire metal2 $lnrow [strip $a 0.13 1] [strip $b 0.13 -1]
    set middle [expr {$a + 0.7}]
    vwire metal2 $middle [expr {$lnrow - 0.1}] [expr {$out + 0.15}]
    via via1 $middle $out
    set column [column $b 0.13 1]
    stub $b $lprow 0.13 1
    vwire metal2 $column [expr {$out - 0.15}] [expr {$c1 + 0.15}]
    via via1 $column $out
}

# Logic inputs from the bottom edge; DISCH rises on to the switch row
vwire metal2 0.8 0 [expr {$c1 + 0.15}]
vwire metal2 3.8 0 [expr {$l2 + 0.15}]
vwire metal2 12.6 0 [expr {$l3 + 0.15}]

# ------------------------------------------------------------------
# Logic and control channels
# ------------------------------------------------------------------
foreach {y x1 x2 vias} [list \
        $l1 0.8    2.0    {0.8 2.0} \
        $l1 5.485  6.4    {6.4} \
        $l1 8.7    11.0   {11.0} \
        $l1 14.285 16.6   {16.6} \
        $l2 3.8    15.2   {3.8 4.8 8.0 15.2} \
        $l3 9.4    13.6   {9.4 12.6 13.6} \
        $l3 15.9   18.2   {18.2} \
        $c1 0.8    4.3    {0.8} \
        $c1 6.3    10.085 {10.085} \
        $c1 14.0   17.285 {17.285} \
        $c2 7.9    11.685 {11.685} \
        $c3 7.085  10.4   {7.085} \
        $c3 15.6   18.885 {18.885} \
        $c4 5.485  12.0   {5.485}] {
    track $y $x1 $x2
    foreach x $vias {
        via via1 $x $y
    }
}

# ------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------
pin VDDA  1 metal1 0 18.3 $width $height
pin VSS   2 metal1 0 0 $width 1.0
pin DISCH 3 metal2 0.55 0 1.05 0.5
pin MODE  4 metal2 3.55 0 4.05 0.5
pin TEST  5 metal2 12.35 0 12.85 0.5
pin SENSE 6 metal2 7.75 18.8 8.25 $height
pin CX    7 metal2 0 15.95 0.5 16.45
pin CREF  8 metal2 [expr {$width - 0.5}] 15.95 $width 16.45
pin CCHK  9 metal2 [expr {$width - 0.5}] 16.7 $width 17.2

finish_cell discrat_switch
