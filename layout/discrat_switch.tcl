# ------------------------------------------------------------------
# discrat_switch.tcl   Discharge, select, ground switches and CX entry
# ------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# Metal2 stub from the strip at height y out to the column beside it
proc stub {x y l side} {
    hwire metal2 $y [strip $x $l $side] [column $x $l $side]
}

# Via stack from a Metal1 track up to Metal3
proc rise {x y} {
    area metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via1 $x $y
    via via2 $x $y
}

# Strips wired on Metal2 alone lengthened on Metal1 to its minimum area
proc strips {x y {l 0.13}} {
    foreach side {-1 1} {
        set centre [strip $x $l $side]
        area metal1 [expr {$centre - 0.15}] [expr {$y - 0.19}] [expr {$centre + 0.15}] [expr {$y + 0.25}]
    }
}

# The narrow NMOS get their gate pad further out, because at the
# default 0.22 um it stands too close to the drain metal (M2.b)
set pass_n   [device sg13_lv_nmos w 0.4 l 0.13 topc 0 botc 1 gate_to_polycont 0.34]
set select_n [device sg13_lv_nmos w 1 l 0.3 topc 0 botc 1]
set hold_n   [device sg13_lv_nmos w 0.3 l 0.13 topc 0 botc 1 gate_to_polycont 0.38]
set pass_p   [device sg13_lv_pmos w 1 l 0.13 topc 0 botc 1]
set clamp_p  [device sg13_lv_pmos w 0.78 l 0.5 topc 1 botc 0]
set entry    [device rppd w 2 l 2 bar 0]
set logic_n  [device sg13_lv_nmos w 0.5 l 0.13 topc 1 botc 0 gate_to_polycont 0.34]
set inv_p    [device sg13_lv_pmos w 1 l 0.13 topc 0 botc 1]
set nor_p    [device sg13_lv_pmos w 2 l 0.13 topc 0 botc 1]

begin_cell discrat_switch

set width  27.0
set height 26.9
set decode 19.9

# Logic rows at channel centres, logic channel
set lnrow 1.8
set lprow 5.4
set l1 2.8
set l2 3.25
set l3 3.7

# Control tracks between the decode and the switches
set t0 8.3
set t1 8.75
set t2 9.2
set t3 9.65
set t4 10.1
set t5 10.55

# Switch slices: NMOS rows, PMOS row, clamp, guard ring boxes
set ring_n  12.4
set row_c   13.4
set row_g   14.9
set row_s   16.8
set ring_nt 18.1
set ring_p  19.2
set row_p   20.5
set row_d   22.0
set ring_pt 23.2

# Capacitor tracks and SENSE strap on Metal3, CREF below CCHK as at
# the array's pins
set cref_track  24.0
set cchk_track  24.6
set sense_track 25.2

# ------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------
# Edge rails full width, inner VDDA over the decode PMOS, inner VSS
# under the slices
area metal1 0 0 $width 1.0
area psd 0.2 0.3 [expr {$width - 0.2}] 0.7
area psc 0.3 0.4 [expr {$width - 0.3}] 0.6
area metal1 0 6.9 $decode 7.9
area nwell 0 4.0 $decode 8.0
area nsd 0.5 7.2 [expr {$decode - 0.5}] 7.6
area nsc 0.6 7.3 [expr {$decode - 0.6}] 7.5
area metal1 0 11.0 $width 11.8
area psd 0.2 11.2 [expr {$width - 0.2}] 11.6
area psc 0.3 11.3 [expr {$width - 0.3}] 11.5
area metal1 0 [expr {$height - 1.0}] $width $height

# Inner VSS rail down to the edge rail
vwire metal2 19.7 0.65 11.55
via via1 19.7 0.8
via via1 19.7 11.4

# Inner VDDA rail up to the top rail on Metal3, over the CX pin
rise 0.3 7.4
vwire metal3 0.3 7.25 [expr {$height - 0.35}]
rise 0.3 [expr {$height - 0.5}]

# ------------------------------------------------------------------
# Switch slices
# ------------------------------------------------------------------
# Each node has its NMOS pairs in a p+ ring to VSS and its pass and
# clamp PMOS in an n-well ringed by n+ to VDDA, which keeps current
# injected at the CX pin out of devices of the other type. CREF and
# CCHK are drawn like CX, so that all three pulses see the same
# parasitics and leakage.
proc slice {x node sel selb {clamp 1}} {
    global pass_n select_n hold_n pass_p clamp_p ring_n ring_nt ring_p ring_pt
    global row_c row_g row_s row_p row_d height
    set left  [expr {$x + 0.3}]
    set right [expr {$x + 5.3}]
    set a [expr {$x + 2.2}]
    set b [expr {$x + 3.4}]
    set node_x  [column $a 0.3 -1]
    set sense_x [column $b 0.3 1]

    # Rings, drawn by the kit's procedures, with their Metal1 widened
    box values ${left}um ${ring_n}um ${right}um ${ring_nt}um
    sg13g2::subconn_guard_draw
    box values ${left}um ${ring_p}um ${right}um ${ring_pt}um
    sg13g2::nwell_draw
    foreach {y1 y2} [list $ring_n $ring_nt $ring_p $ring_pt] {
        area metal1 [expr {$left - 0.15}] [expr {$y1 - 0.15}] [expr {$right + 0.15}] [expr {$y1 + 0.15}]
        area metal1 [expr {$left - 0.15}] [expr {$y2 - 0.15}] [expr {$right + 0.15}] [expr {$y2 + 0.15}]
        area metal1 [expr {$left - 0.15}] [expr {$y1 - 0.15}] [expr {$left + 0.15}] [expr {$y2 + 0.15}]
        area metal1 [expr {$right - 0.15}] [expr {$y1 - 0.15}] [expr {$right + 0.15}] [expr {$y2 + 0.15}]
    }

    # NMOS pairs: select at the top, then ground and clamp
    if {$node eq "VSS"} {
        set rows [list $row_s $pass_n 0.34 0.54 0.13]
    } else {
        set rows [list $row_s $select_n 0.22 0.72 0.3 $row_g $hold_n 0.38 0.53 0.13 \
            $row_c $hold_n 0.38 0.53 0.13]
    }
    foreach {y cell reach pad l} $rows {
        put $cell $a $y bottom $reach
        put $cell $b $y bottom $reach
        strips $a $y $l
        strips $b $y $l
        hwire metal2 $y [strip $a $l -1] [expr {$node_x - 0.1}]
        hwire metal2 $y [strip $a $l 1] [strip $b $l -1]
        hwire metal2 [expr {$y - $pad}] [expr {$a - 0.1}] [expr {$b + 0.1}]
    }
    lassign [lrange $rows 3 4] select_pad select_l
    hwire metal2 $row_s [strip $b $select_l 1] [expr {$sense_x + 0.1}]
    vwire metal2 $sense_x [expr {$row_s - 0.1}] $row_p

    # Gate feeds from the control tracks
    set select_gate [expr {$row_s - $select_pad}]
    area metal2 [expr {$a - 0.15}] [expr {$select_gate - 0.145}] [expr {$a + 0.15}] [expr {$select_gate + 0.145}]
    via via2 $a $select_gate
    vwire metal3 $a [expr {[lindex $sel 1] - 0.15}] [expr {$select_gate + 0.15}]
    set top_pad [expr {$row_p - 0.72}]
    area metal2 [expr {$b - 0.3}] [expr {$top_pad - 0.145}] [expr {$b + 0.3}] [expr {$top_pad + 0.145}]
    via via2 $b $top_pad
    vwire metal3 $b [expr {[lindex $selb 1] - 0.15}] [expr {$top_pad + 0.15}]
    if {$node ne "VSS"} {
        area metal2 [expr {$b - 0.15}] [expr {$row_g - 0.675}] [expr {$b + 0.15}] [expr {$row_g - 0.385}]
        via via2 $b [expr {$row_g - 0.53}]

        # Ground and clamp pairs and clamp gates to the ring
        foreach y [list $row_g $row_c] {
            area metal1 [expr {$b + 0.2}] [expr {$y - 0.1}] $right [expr {$y + 0.1}]
            vwire metal2 [strip $b 0.13 1] [expr {$y - 0.145}] [expr {$y + 0.6}]
        }
        area metal1 [expr {$a - 0.215}] [expr {$row_c - 0.63}] $right [expr {$row_c - 0.43}]
        vwire metal2 $node_x [expr {$row_c - 0.1}] $row_s
    }
    foreach {name x_track y_track} [list sel [lindex $sel 0] [lindex $sel 1] selb [lindex $selb 0] [lindex $selb 1]] {
        set feed [expr {$name eq "sel" ? $a : $b}]
        rise $feed $y_track
        track $y_track [expr {min($x_track, $feed)}] [expr {max($x_track, $feed)}]
        via via1 $x_track $y_track
    }

    # PMOS: node on the left, SENSE on the right
    put $pass_p $b $row_p bottom
    stub $b $row_p 0.13 -1
    hwire metal2 $row_p [strip $b 0.13 1] [expr {$sense_x + 0.1}]
    hwire metal2 $row_p $node_x [column $b 0.13 -1]
    vwire metal2 $node_x $row_s [expr {$row_p + 0.1}]

    # Clamp PMOS above the pass PMOS, node on the left, gate and source
    # on the n+ ring
    if {$clamp} {
        set xc [expr {$x + 2.5}]
        put $clamp_p $xc $row_d top
        vwire metal2 $node_x [expr {$row_p - 0.1}] [expr {$row_d + 0.15}]
        hwire metal2 $row_d [expr {$node_x - 0.1}] [strip $xc 0.5 -1]
        set source [strip $xc 0.5 1]
        area metal1 [expr {$xc - 0.2}] [expr {$row_d + 0.6}] [expr {$source + 0.1}] $ring_pt
        area metal1 [expr {$source - 0.225}] $row_d [expr {$source + 0.1}] $ring_pt

        # The lone gate pad's Metal2 is lengthened to its minimum area (M2.d)
        area metal2 [expr {$xc - 0.14}] [expr {$row_d + 0.465}] [expr {$xc + 0.14}] [expr {$row_d + 1.05}]
    }

    # Rings to the rails
    foreach edge [list $left $right] {
        area metal1 [expr {$edge - 0.15}] 11.5 [expr {$edge + 0.15}] $ring_n
        area metal1 [expr {$edge - 0.15}] $ring_pt [expr {$edge + 0.15}] [expr {$height - 0.7}]
    }
    return [list $node_x $sense_x]
}

# CX next to its entry resistor, CREF and CCHK towards the array
set cx   [slice 4.2  CX_INNER [list 10.085 $t4] [list 11.685 $t5]]
set disc [slice 10.1 VSS      [list 0.8 $t0]    [list 2.685 $t1] 0]
set cref [slice 15.7 CREF     [list 7.085 $t3]  [list 5.485 $t2]]
set cchk [slice 21.3 CCHK     [list 17.285 $t1] [list 18.885 $t0]]

# One n-well under the four PMOS rings
area nwell 4.11 [expr {$ring_p - 0.39}] 26.99 [expr {$ring_pt + 0.39}]

# ------------------------------------------------------------------
# Discharge slice
# ------------------------------------------------------------------
# VSS on the left strips, joined to the ring by the left column
set disc_left [lindex $disc 0]
vwire metal2 $disc_left [expr {$ring_n - 0.15}] [expr {$row_s + 0.1}]
area metal1 [expr {$disc_left - 0.15}] [expr {$ring_n - 0.15}] [expr {$disc_left + 0.15}] [expr {$ring_n + 0.15}]
via via1 $disc_left $ring_n

# ------------------------------------------------------------------
# CX entry
# ------------------------------------------------------------------
# rppd between the pin and the CX slice, with its own p+ guard on VSS
set entry_x 2.1
set entry_y 15.2
place $entry $entry_x $entry_y
set head [expr {$entry_y + 1.24}]
set foot [expr {$entry_y - 1.24}]
hwire metal2 $foot $entry_x [lindex $cx 0]
area metal1 [expr {$entry_x - 0.15}] 11.5 [expr {$entry_x + 0.15}] [expr {$entry_y - 1.95}]
hwire metal2 $head 0 $entry_x 0.25

# ------------------------------------------------------------------
# Capacitor tracks and SENSE
# ------------------------------------------------------------------
foreach {slice_nodes y} [list $cref $cref_track $cchk $cchk_track] {
    set x [lindex $slice_nodes 0]
    vwire metal2 $x $row_d [expr {$y + 0.15}]
    via via2 $x $y
    hwire metal3 $y [expr {$x - 0.15}] $width 0.15
    via via2 [expr {$width - 0.25}] $y
}
foreach slice_nodes [list $cx $disc $cref $cchk] {
    set x [lindex $slice_nodes 1]
    vwire metal2 $x $row_p [expr {$sense_track + 0.15}]
    via via2 $x $sense_track
}
hwire metal3 $sense_track [expr {[lindex $cx 1] - 0.15}] [expr {[lindex $cchk 1] + 0.15}] 0.15
set sense_pin [lindex $disc 1]
vwire metal2 $sense_pin $sense_track $height

# ------------------------------------------------------------------
# Select decode below the control tracks
# ------------------------------------------------------------------
# Inverters, outputs rising to their control tracks
foreach {x p wp out up} [list \
        2.0  $inv_p 1 {}   [expr {$t1 + 0.15}] \
        4.8  $inv_p 1 $l1  [expr {$t2 + 0.15}] \
        6.4  $inv_p 1 {}   [expr {$t3 + 0.15}] \
        11.0 $inv_p 1 {}   [expr {$t5 + 0.15}] \
        13.6 $inv_p 1 $l1  [expr {$lprow + 0.1}] \
        18.2 $inv_p 1 {}   [expr {$t0 + 0.15}]] {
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
foreach {a out up} [list 8.0 $l1 $t4 15.2 $l3 $t1] {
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
    vwire metal2 $column [expr {$out - 0.15}] [expr {$up + 0.15}]
    via via1 $column $out
}

# Logic inputs from the bottom edge; DISCH rises on to its track
vwire metal2 0.8 0 [expr {$t0 + 0.15}]
vwire metal2 3.8 0 [expr {$l2 + 0.15}]
vwire metal2 12.6 0 [expr {$l3 + 0.15}]

# Logic channel
foreach {y x1 x2 vias} [list \
        $l1 0.8    2.0    {0.8 2.0} \
        $l1 5.485  6.4    {6.4} \
        $l1 8.7    11.0   {11.0} \
        $l1 14.285 16.6   {16.6} \
        $l2 3.8    15.2   {3.8 4.8 8.0 15.2} \
        $l3 9.4    13.6   {9.4 12.6 13.6} \
        $l3 15.9   18.2   {18.2}] {
    track $y $x1 $x2
    foreach x $vias {
        via via1 $x $y
    }
}

# ------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------
pin VDDA  1 metal1 0 [expr {$height - 1.0}] $width $height
pin VSS   2 metal1 0 0 $width 1.0
pin DISCH 3 metal2 0.55 0 1.05 0.5
pin MODE  4 metal2 3.55 0 4.05 0.5
pin TEST  5 metal2 12.35 0 12.85 0.5
pin SENSE 6 metal2 [expr {$sense_pin - 0.25}] [expr {$height - 0.5}] [expr {$sense_pin + 0.25}] $height
pin CX    7 metal2 0 [expr {$head - 0.25}] 0.5 [expr {$head + 0.25}]
pin CREF  8 metal2 [expr {$width - 0.5}] [expr {$cref_track - 0.15}] $width [expr {$cref_track + 0.15}]
pin CCHK  9 metal2 [expr {$width - 0.5}] [expr {$cchk_track - 0.15}] $width [expr {$cchk_track + 0.15}]

finish_cell discrat_switch
