# ------------------------------------------------------------------
# discrat_iref.tcl   Layout of the self-biased current reference
# ------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# Device cells. The long PMOS get shortened gate contacts, because full
# ones end 0.16 um from the source and drain pads (M1.b).
set mirror_unit [device sg13_lv_pmos w 4    l 4  topc 0]
set pull_upper  [device sg13_lv_pmos w 0.15 l 80 topc 0 polycov 95 viagate 95]
set pull_lower  [device sg13_lv_pmos w 0.15 l 80 botc 0 polycov 95 viagate 95]
set follower    [device sg13_lv_nmos w 4    l 1  botc 0]
set vbn_unit    [device sg13_lv_nmos w 0.5  l 20 topc 0]
set sense_sink  [device sg13_lv_nmos w 0.5  l 5  topc 0]
set kick        [device sg13_lv_nmos w 0.3  l 2  botc 0]
set segment     [device rppd w 0.5 l 100 bar 0]
set test_res    [device rsil w 0.5 l 0.5 bar 0 guard 0]
set comp_cap    [device cap_cmim w 18 l 18]
set via12       [device via]
set via23       [device via metalbot metal2 metaltop metal3]
set top_stack   [device via metalbot metal3 metaltop metal6 nxcuts 2 nycuts 2]
set plate_stack [device via metalbot metal1 metaltop metal5 nxcuts 2 nycuts 2]

# Places CELL turned a quarter clockwise, origin at (X, Y)
proc place_turned {cell x y} {
    box position ${x}um ${y}um
    return [getcell $cell 90 child 0 0]
}

begin_cell discrat_iref

set width  105.5
set height 91.2

# ------------------------------------------------------------------
# R1, 36 straight segments
# ------------------------------------------------------------------

# The block sits on the VSS rail, away from the MOS devices. Neighbours
# share their guard rows, which tie the substrate on a 1.62 um pitch.
set xr    52.75
set pitch 1.62
for {set k 0} {$k < 36} {incr k} {
    place_turned $segment $xr [expr {1.8 + $k * $pitch}]
}

# Series joints alternate ends, so both free ends come out on the right
for {set k 0} {$k < 35} {incr k} {
    set y1 [expr {1.8 + $k * $pitch - 0.18}]
    set y2 [expr {1.8 + ($k + 1) * $pitch + 0.18}]
    if {$k % 2 == 0} {
        rect metal2 [expr {$xr - 50.425}] $y1 [expr {$xr - 50.055}] $y2
    } else {
        rect metal2 [expr {$xr + 50.055}] $y1 [expr {$xr + 50.425}] $y2
    }
}

# Bottom end to the VSS rail, top end up to the VBN bus
rect metal2 [expr {$xr + 50.055}] 0.45 [expr {$xr + 50.425}] 1.98
place $via12 [expr {$xr + 50.24}] 0.6
rect metal2 [expr {$xr + 50.055}] 58.32 [expr {$xr + 50.425}] 61.1

# ------------------------------------------------------------------
# Supplies and well
# ------------------------------------------------------------------

rect metal1 0 0 $width 1.2
rect metal1 0 [expr {$height - 1.2}] $width $height

rect nwell 0.6 84.5 104.9 $height
box values 1.5um 90.52um 104.0um 90.68um
paint nsubdiffcont
box grow c 0.07um
paint nsubdiff

# ------------------------------------------------------------------
# Start-up pull-up, two long PMOS in series under the VDDA rail
# ------------------------------------------------------------------

# Their gate bars face each other and merge into one DRAIN1 strip
set xm 41.6
place $pull_upper $xm 87.9
place $pull_lower $xm 86.9
rect metal2 [expr {$xm - 37.89}] 87.25 [expr {$xm + 37.89}] 87.55

# VDDA on the right of M3, PULL joins the left ends
rect metal1 [expr {$xm + 40.07}] 87.895 [expr {$xm + 40.37}] 90.0
rect metal2 [expr {$xm + 40.12}] 87.855 [expr {$xm + 40.8}] 88.145
rect metal2 [expr {$xm - 40.32}] 86.655 [expr {$xm - 40.12}] 88.145
rect metal1 0.8 87.895 [expr {$xm - 40.07}] 88.105
rect metal1 0.8 86.695 [expr {$xm - 40.07}] 86.905
rect metal1 [expr {$xm + 40.07}] 86.695 82.4 86.905

# DRAIN1 down through M4's channel to the DRAIN1 bus
rect metal2 40.0 82.0 40.3 86.96
place $via23 40.15 82.2

# ------------------------------------------------------------------
# PMOS mirror beside the pull-up, dummies at both ends
# ------------------------------------------------------------------

# Left to right: dummy, MP1, MP2, dummy, all drains on the left
set xd0 85.0
set xp1 90.6
set xp2 96.2
set xd1 101.8
set yp  87.0
foreach x [list $xd0 $xp1 $xp2 $xd1] {
    place $mirror_unit $x $yp
}

# Sources and the dummies' strips up to the VDDA rail
foreach x [list [expr {$xd0 - 2.34}] [expr {$xd0 + 2.04}] [expr {$xp1 + 2.04}] \
               [expr {$xp2 + 2.04}] [expr {$xd1 - 2.34}] [expr {$xd1 + 2.04}]] {
    rect metal1 $x 86.0 [expr {$x + 0.3}] 90.0
}

# Dummy gates tied to their own VDDA strips
rect metal2 [expr {$xd0 + 1.5}] 84.73 [expr {$xd0 + 2.29}] 85.5
rect metal2 [expr {$xd1 - 2.29}] 84.73 [expr {$xd1 - 1.5}] 85.5

# VBP: MP2 diode, the shared gate and the drop to the VBP bus
rect metal2 [expr {$xp2 - 2.29}] 84.73 [expr {$xp2 - 1.4}] 85.5
rect metal1 [expr {$xp1 + 1.4}] 84.77 [expr {$xp2 - 1.4}] 84.98
rect metal2 [expr {$xp2 - 2.29}] 80.0 [expr {$xp2 - 1.99}] 85.5

# DRAIN1 leaves MP1 on a stub beside its drain strip
rect metal2 [expr {$xp1 - 2.49}] 82.0 [expr {$xp1 - 2.29}] 86.0
place $via23 [expr {$xp1 - 2.39}] 82.2

# ------------------------------------------------------------------
# Buses
# ------------------------------------------------------------------

rect metal3 23.15 82.0 89.65 82.4
rect metal2 25.0 60.6 $width 61.1
rect metal2 85.5 80.0 $width 80.5

# ------------------------------------------------------------------
# C1 beside M1's drain
# ------------------------------------------------------------------

place $comp_cap 11.5 71.5

# Top plate out on a TopMetal1 tab, clear of the bottom plate
rect metal6 20.3 76.0 24.6 80.3
place $top_stack 23.5 78.0
rect metal3 23.15 77.7 23.85 82.4

# Bottom plate down to the guard row of R1
rect metal5 9.0 60.0 12.0 61.9
place $plate_stack 10.5 60.6
rect metal1 10.15 59.23 10.85 60.91

# ------------------------------------------------------------------
# M1 and M5 on the VBN bus
# ------------------------------------------------------------------

# M1 lies in the open row under the DRAIN1 bus, its drain right below
# the drop from the pull-up, so both share one via
set xm1 50.34
set xm5 76.0
set yn  61.5
set ym5 62.0
place $vbn_unit   $xm1 $yn
place $sense_sink $xm5 $ym5

# M1: drain up to the DRAIN1 bus, source down to the guard row
rect metal2 [expr {$xm1 - 10.29}] 61.375 [expr {$xm1 - 10.09}] 82.4
rect metal1 [expr {$xm1 + 10.04}] 61.415 [expr {$xm1 + 10.9}] 61.775
rect metal1 [expr {$xm1 + 10.6}] 59.23 [expr {$xm1 + 10.9}] 61.775
rect metal2 [expr {$xm1 + 10.09}] 61.375 [expr {$xm1 + 10.7}] 61.815

# M5 sits clear of the bus, its gate joined by one short link
rect metal2 [expr {$xm5 - 1.0}] 61.0 [expr {$xm5 - 0.5}] [expr {$ym5 - 0.3}]

# M5: source down to the guard row, drain up to SENSE
rect metal1 [expr {$xm5 - 3.4}] [expr {$ym5 - 0.085}] [expr {$xm5 - 2.54}] [expr {$ym5 + 0.275}]
rect metal1 [expr {$xm5 - 3.4}] 59.23 [expr {$xm5 - 3.1}] [expr {$ym5 + 0.275}]
rect metal2 [expr {$xm5 - 3.2}] [expr {$ym5 - 0.125}] [expr {$xm5 - 2.59}] [expr {$ym5 + 0.315}]
rect metal2 [expr {$xm5 + 2.59}] [expr {$ym5 - 0.125}] [expr {$xm5 + 2.79}] 63.3

# ------------------------------------------------------------------
# M6, the start-up kick, and SENSE
# ------------------------------------------------------------------

set xm6 84.0
set ym6 62.2
place $kick $xm6 $ym6
rect metal1 [expr {$xm6 - 1.34}] 61.6 [expr {$xm6 - 1.04}] 62.21
rect metal1 [expr {$xm6 + 1.04}] 61.6 [expr {$xm6 + 1.34}] 62.21

# Source on the VBN bus, drain to the VBP bus
rect metal2 [expr {$xm6 - 1.29}] 61.0 [expr {$xm6 - 1.09}] 62.25
rect metal2 [expr {$xm6 + 1.09}] 61.96 [expr {$xm6 + 1.8}] 62.25
rect metal2 [expr {$xm6 + 1.5}] 61.96 [expr {$xm6 + 1.8}] 80.5

# SENSE from M4's free end to M5's drain and M6's gate
rect metal2 [expr {$xm + 40.12}] 63.0 [expr {$xm + 40.32}] 86.945
rect metal2 [expr {$xm5 + 2.59}] 63.0 $xm6 63.3
rect metal2 [expr {$xm6 - 0.5}] 62.33 $xm6 63.3

# ------------------------------------------------------------------
# R2 and the follower M2
# ------------------------------------------------------------------

set xr2 89.5
set yr2 67.0
place $test_res $xr2 $yr2

# R2 has no guard ring, because the kit's ring lies too close to
# EXTBlock (EXTB.c). Its DRAIN1 end goes up on Metal3.
place $via23 $xr2 [expr {$yr2 + 0.45}]
rect metal2 [expr {$xr2 - 0.18}] [expr {$yr2 + 0.305}] [expr {$xr2 + 0.18}] [expr {$yr2 + 0.75}]
rect metal3 [expr {$xr2 - 0.15}] [expr {$yr2 + 0.3}] [expr {$xr2 + 0.15}] 82.4

set xm2 95.0
set ym2 63.5
place $follower $xm2 $ym2

# GATE2 from R2's lower end over to M2's gate
rect metal2 [expr {$xr2 - 0.18}] 66.2 [expr {$xm2 + 0.2}] 66.5
rect metal2 [expr {$xm2 - 0.3}] [expr {$ym2 + 1.98}] [expr {$xm2 + 0.2}] 66.5

# Source on the VBN bus, drain to the VBP bus
rect metal2 [expr {$xm2 - 0.79}] 61.0 [expr {$xm2 - 0.59}] [expr {$ym2 - 2.0}]
rect metal2 [expr {$xm2 + 0.79}] 64.8 [expr {$xm2 + 1.3}] 65.1
rect metal2 [expr {$xm2 + 1.0}] 64.8 [expr {$xm2 + 1.3}] 80.5

# ------------------------------------------------------------------
# Probed nets and pins
# ------------------------------------------------------------------

tag DRAIN1 metal2 [expr {$xp1 - 2.49}] 83.0 [expr {$xp1 - 2.29}] 83.5
tag GATE2  metal2 91.0 66.2 92.0 66.5
tag PULL   metal2 [expr {$xm - 40.32}] 87.3 [expr {$xm - 40.12}] 87.5
tag SENSE  metal2 [expr {$xm + 40.12}] 70.0 [expr {$xm + 40.32}] 71.0

pin VDDA 1 metal1 0 [expr {$height - 1.2}] $width $height
pin VSS  2 metal1 0 0 $width 1.2
pin VBP  3 metal2 [expr {$width - 0.6}] 80.0 $width 80.5
pin VBN  4 metal2 [expr {$width - 0.6}] 60.6 $width 61.1

finish_cell discrat_iref
