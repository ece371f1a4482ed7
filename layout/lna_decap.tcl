# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_decap.tcl
# Coordinates are in um from the outer corner of the vss ring. The left edge abuts lna_core's vdd edge.

drc off
load lna_decap
source [file join [file dirname [info script]] paint.tcl]


# floorplan
# Two rows of 30 um units fill the core's 74 um edge. Cdec's 11 columns sit next
# to the core, since they carry the impedance at 2.44 GHz, and Cdd's 17 columns
# follow with the damping resistors under them.
set height 74.0
set pitch 32.0
set row_lo 23.2
set row_hi 54.2
set cdec_x 22.0
set cdec_columns 11
set cdd_x 375.2
set cdd_columns 17
set rail_lo 35.9
set rail_hi 40.0
set feed_x1 4.9
set res_x 381.0
set res_y 4.8
set res_count 16
set width 904.0

# Offsets of the generator's 30 um unit from its origin: the MIM spans
# x -15.73 to 14.27, the metal 3 bottom plate -15.93 to 15.93 and y -15.2 to
# 15.2, the metal 4 top plate -15.535 to 14.075 and y -14.805 to 14.805. The
# bottom plate's own via3 column sits at x 15.43 to 15.91 on metal 4, so the
# column pitch leaves 0.55 um of metal 4 between it and the next top plate.
set unit [device cap_mim_m3_1 w 30 l 30]
set damper [device res_high_po_5p73 w 5.73 l 1 guard 0]
load lna_decap

# MIM units
set last_cdd [expr {$cdd_x + $pitch * ($cdd_columns - 1)}]
for {set i 0} {$i < $cdec_columns} {incr i} {
    set x [expr {$cdec_x + $pitch * $i}]
    place cdec_lo_[expr {$i + 1}] $unit $x $row_lo
    place cdec_hi_[expr {$i + 1}] $unit $x $row_hi
}
for {set j 0} {$j < $cdd_columns} {incr j} {
    set x [expr {$cdd_x + $pitch * $j}]
    place cdd_hi_[expr {$j + 1}] $unit $x $row_hi
    if {$j < $cdd_columns - 1} {
        place cdd_lo_[expr {$j + 1}] $unit $x $row_lo
    }
}

# Bottom plates of each bank are one metal 3 sheet, so capm.11 and capm.2b see
# one plate. The two sheets keep 1.34 um from each other's MIM.
set cdec_x1 [expr {$cdec_x + $pitch * ($cdec_columns - 1) + 15.93}]
set cdd_x0 [expr {$cdd_x - 15.93}]
set cdd_x1 [expr {$last_cdd + 15.93}]
set plate_y0 [expr {$row_lo - 15.2}]
set plate_y1 [expr {$row_hi + 15.2}]
rect m3 0.7 0.9 $cdec_x1 [expr {$rail_lo - 0.6}]
rect m3 0.7 [expr {$rail_hi + 0.6}] $cdec_x1 $plate_y1
rect m3 [expr {$feed_x1 + 0.6}] $plate_y0 $cdec_x1 $plate_y1
rect m3 $cdd_x0 $plate_y0 [expr {$cdd_x1 - $pitch}] $plate_y1
rect m3 [expr {$cdd_x1 - $pitch}] [expr {$row_hi - 15.2}] $cdd_x1 $plate_y1

# vdd on metal 5 over every top plate
proc top_plate {x y} {
    rect via4 [expr {$x - 15.1}] [expr {$y - 14.4}] [expr {$x + 13.65}] [expr {$y + 14.4}]
}
for {set i 0} {$i < $cdec_columns} {incr i} {
    top_plate [expr {$cdec_x + $pitch * $i}] $row_lo
    top_plate [expr {$cdec_x + $pitch * $i}] $row_hi
}
for {set j 0} {$j < $cdd_columns} {incr j} {
    top_plate [expr {$cdd_x + $pitch * $j}] $row_hi
    if {$j < $cdd_columns - 1} {
        top_plate [expr {$cdd_x + $pitch * $j}] $row_lo
    }
}
rect m5 0.9 $plate_y0 [expr {$last_cdd + 14.2}] $plate_y1

# vdd feed from the core's metal 2 rail up to metal 5
rect m2 0 $rail_lo $feed_x1 $rail_hi
rect m3 0.9 $rail_lo $feed_x1 $rail_hi
rect m4 0.9 $rail_lo $feed_x1 $rail_hi
rect via2 1.0 [expr {$rail_lo + 0.2}] [expr {$feed_x1 - 0.2}] [expr {$rail_hi - 0.2}]
rect via3 1.1 [expr {$rail_lo + 0.2}] [expr {$feed_x1 - 0.2}] [expr {$rail_hi - 0.2}]
rect via4 1.25 [expr {$rail_lo + 0.2}] [expr {$feed_x1 - 0.35}] [expr {$rail_hi - 0.2}]

# Cdec's sheet down to the ring along the left edge and the foot
rect m1 0 0 5.5 $height
foreach {y0 y1} [list 0.9 [expr {$rail_lo - 0.5}] [expr {$rail_hi + 0.5}] [expr {$height - 0.9}]] {
    rect m2 0.7 $y0 5.5 $y1
    rect via1 0.9 [expr {$y0 + 0.2}] 5.3 [expr {$y1 - 0.2}]
    rect via2 0.9 [expr {$y0 + 0.2}] 5.3 [expr {min($y1, $plate_y1) - 0.2}]
}
rect m1 0 0 $cdec_x1 1.6
rect m2 0.7 0.9 $cdec_x1 [expr {$plate_y0 - 0.6}]
rect via1 5.5 1.0 [expr {$cdec_x1 - 0.2}] 1.4
rect via2 5.5 1.1 [expr {$cdec_x1 - 0.2}] [expr {$plate_y0 - 0.9}]

# Damping resistors in a row under Cdd: dmp heads up into Cdd's sheet, vss
# heads down to the ring and onto a metal 2 strap back to Cdec's sheet.
set res_x1 [expr {$res_x + 6.5 * ($res_count - 1)}]
for {set k 0} {$k < $res_count} {incr k} {
    set x [expr {$res_x + 6.5 * $k}]
    place rdd[expr {$k + 1}] $damper $x $res_y
    rect via1 [expr {$x - 2.6}] [expr {$res_y + 0.65}] [expr {$x + 2.6}] [expr {$res_y + 2.35}]
    rect m2 [expr {$x - 2.8}] [expr {$res_y + 0.5}] [expr {$x + 2.8}] [expr {$res_y + 2.5}]
    rect via2 [expr {$x - 2.6}] [expr {$res_y + 0.7}] [expr {$x + 2.6}] [expr {$res_y + 2.3}]
    rect via1 [expr {$x - 2.6}] [expr {$res_y - 2.35}] [expr {$x + 2.6}] [expr {$res_y - 0.65}]
}
rect m1 [expr {$res_x - 2.845}] 0 [expr {$res_x1 + 2.845}] [expr {$res_y - 0.5}]
rect m3 [expr {$res_x - 3.0}] [expr {$res_y + 0.5}] [expr {$res_x1 + 3.0}] [expr {$plate_y0 + 0.2}]
rect m2 [expr {$cdec_x1 - 1.0}] [expr {$res_y - 2.5}] [expr {$res_x1 + 2.845}] [expr {$res_y - 0.5}]

# vss ring. The left side is metal 1 only, because the core's ring taps the
# substrate along that edge and two contact columns there would be too close.
tap 0 0 $width 0.33
tap 0 [expr {$height - 0.33}] $width $height
tap [expr {$width - 0.33}] 0 $width $height
foreach {x0 y0 x1 y1} [list \
        0 0 $width 0.6 \
        0 [expr {$height - 0.6}] $width $height \
        0 0 0.6 $height \
        [expr {$width - 0.6}] 0 $width $height] {
    rect m1 $x0 $y0 $x1 $y1
}

# pins on the core's edge
pin vdd 1 m2 0 $rail_lo 0.3 $rail_hi
pin vss 2 m1 0 20.0 0.3 21.0

file mkdir build/layout
select top cell
gds write build/layout/lna_decap.gds
quit -noprompt
