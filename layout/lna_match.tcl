# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_match.tcl
# Coordinates are in um from the outer corner of the vss ring.

drc off
load lna_match
source [file join [file dirname [info script]] paint.tcl]

# floorplan
set width 109.1
set height 34.0
set row_y 17.0
set cdc_x 16.44
set pitch 28.9
set c1_x 98.6
set in_x0 44.15
set in_x1 46.65

# devices
set cdc_unit [device cap_mim_m3_1 w 25.82 l 25.82]
set c1_unit [device cap_mim_m3_1 w 15 l 15]
load lna_match

# Cdc in a row along the pad edge, C1 at the right end. The generator puts
# each bottom plate contact on metal 4 at the right side of its unit. Units
# sit 1.34 um apart from MIM to the next bottom plate (capm.11).
for {set k 0} {$k < 3} {incr k} {
    place cdc_[expr {$k + 1}] $cdc_unit [expr {$cdc_x + $pitch * $k}] $row_y
}
place c1 $c1_unit $c1_x $row_y

# rfin bar under the row, a tab up onto each top plate
set rfin_y0 2.0
set rfin_y1 3.5
rect m4 [expr {$cdc_x - 12.0}] $rfin_y0 [expr {$cdc_x + 2 * $pitch + 10.5}] $rfin_y1
for {set k 0} {$k < 3} {incr k} {
    set x [expr {$cdc_x + $pitch * $k}]
    rect m4 [expr {$x - 12.0}] $rfin_y1 [expr {$x + 10.5}] [expr {$row_y - 12.2}]
}

# in bar over the row: Cdc bottom plate contacts up to it, C1's top plate
# joined by a tab from below
set in_y0 30.5
set in_y1 31.7
rect m4 [expr {$cdc_x + 13.34}] $in_y0 [expr {$c1_x + 5.5}] $in_y1
for {set k 0} {$k < 3} {incr k} {
    set x [expr {$cdc_x + $pitch * $k}]
    rect m4 [expr {$x + 13.34}] [expr {$row_y + 12.9}] [expr {$x + 13.82}] $in_y0
}
rect m4 [expr {$c1_x - 7.0}] [expr {$row_y + 6.8}] [expr {$c1_x + 5.5}] $in_y0

# C1 bottom plate across to the ring on a stack down to metal 1. The stack
# keeps 1.34 um from the MIM.
stack 1 3 [expr {$c1_x + 8.5}] [expr {$row_y - 7.4}] [expr {$width - 0.15}] [expr {$row_y + 7.4}] x
rect m3 [expr {$c1_x + 8.3}] [expr {$row_y - 7.7}] [expr {$width - 0.1}] [expr {$row_y + 7.7}]

# ring
tap 0 0 $width 0.33
tap 0 [expr {$height - 0.33}] $width $height
tap 0 0 0.33 $height
tap [expr {$width - 0.33}] 0 $width $height
foreach {x0 y0 x1 y1} [list \
        0 0 $width 0.6 \
        0 [expr {$height - 0.6}] $width $height \
        0 0 0.6 $height \
        [expr {$width - 0.6}] 0 $width $height] {
    rect m1 $x0 $y0 $x1 $y1
}

# pins: rfin at the pad edge, in under the core's gate pin
set rfin_x [expr {$cdc_x + $pitch}]
rect m4 [expr {$rfin_x - 1.25}] 0 [expr {$rfin_x + 1.25}] $rfin_y0
rect m4 $in_x0 $in_y1 $in_x1 $height
pin rfin 1 m4 [expr {$rfin_x - 1.25}] 0 [expr {$rfin_x + 1.25}] 0.3
pin in 2 m4 $in_x0 [expr {$height - 0.3}] $in_x1 $height
pin vss 3 m1 0 [expr {$row_y - 0.5}] 0.3 [expr {$row_y + 0.5}]

file mkdir build/layout
select top cell
gds write build/layout/lna_match.gds
quit -noprompt
