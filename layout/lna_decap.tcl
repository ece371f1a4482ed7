# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_decap.tcl
# Coordinates are in um from the outer corner of the vss ring. The left edge abuts lna_core's vdd edge.

drc off
load lna_decap
source [file join [file dirname [info script]] paint.tcl]


# floorplan
# Two rows of 30 um units fill the core's 74 um edge. The 11 columns next to the
# core hold half of Cdec in the upper row, since it carries the impedance at
# 2.44 GHz, and Cdump in the lower row. Cdec's other 11 units fill the next 6
# columns, leaving the last lower slot empty, and Cdd's 11 columns follow with
# the damping resistors under them.
set height 74.0
set pitch 32.0
set row_lo 23.2
set row_hi 54.2
set cdec_x 22.0
set dump_columns 11
set cdec_columns 17
set cdd_x 567.2
set cdd_columns 11
set rail_lo 35.9
set rail_hi 40.0
set dump_lo 31.4
set dump_hi 35.6
set feed_x1 4.9
set res_x 573.0
set res_y 4.8
set res_count 32
set width 904.0

# Offsets of the generator's 30 um unit from its origin: the MIM spans
# x -15.73 to 14.27, the metal 3 bottom plate -15.93 to 15.93 and y -15.2 to
# 15.2, the metal 4 top plate -15.535 to 14.075 and y -14.805 to 14.805. The
# bottom plate's own via3 column sits at x 15.43 to 15.91 on metal 4, so the
# column pitch leaves 0.55 um of metal 4 between it and the next top plate.
# Cdd starts 1.2 um further out than the pitch, because the two banks' bottom
# plates must keep 1.34 um from each other's MIM.
set unit [device cap_mim_m3_1 w 30 l 30]
set damper [device res_high_po_5p73 w 5.73 l 1 guard 0]
load lna_decap

proc column_x {first column} {
    global pitch
    return [expr {$first + $pitch * ($column - 1)}]
}

# MIM units, named by column
set last_cdec [column_x $cdec_x $cdec_columns]
set last_cdd [column_x $cdd_x $cdd_columns]
for {set column 1} {$column <= $cdec_columns} {incr column} {
    set x [column_x $cdec_x $column]
    place cdec_hi_$column $unit $x $row_hi
    if {$column <= $dump_columns} {
        place cdump_$column $unit $x $row_lo
    } elseif {$column < $cdec_columns} {
        place cdec_lo_$column $unit $x $row_lo
    }
}
for {set column 1} {$column <= $cdd_columns} {incr column} {
    set x [column_x $cdd_x $column]
    set number [expr {$cdec_columns + $column}]
    place cdd_hi_$number $unit $x $row_hi
    place cdd_lo_$number $unit $x $row_lo
}

# Bottom plates of each bank are one metal 3 sheet, so capm.11 and capm.2b see
# one plate. The vss sheet stands back from the dump and vdd feeds at its left.
set cdec_x1 [expr {$last_cdec + 15.93}]
set cdd_x0 [expr {$cdd_x - 15.93}]
set cdd_x1 [expr {$last_cdd + 15.93}]
set plate_y0 [expr {$row_lo - 15.2}]
set plate_y1 [expr {$row_hi + 15.2}]
rect m3 0.7 0.9 $cdec_x1 [expr {$dump_lo - 0.6}]
rect m3 0.7 [expr {$rail_hi + 0.6}] $cdec_x1 $plate_y1
rect m3 [expr {$feed_x1 + 0.6}] $plate_y0 $cdec_x1 $plate_y1
rect m3 $cdd_x0 $plate_y0 $cdd_x1 $plate_y1

# top plates to metal 5
proc top_plate {x y {top 14.4}} {
    rect via4 [expr {$x - 15.1}] [expr {$y - 14.4}] [expr {$x + 13.65}] [expr {$y + $top}]
}
for {set column 1} {$column <= $cdec_columns} {incr column} {
    set x [column_x $cdec_x $column]
    top_plate $x $row_hi
    if {$column <= $dump_columns} {
        top_plate $x $row_lo 10.5
    } elseif {$column < $cdec_columns} {
        top_plate $x $row_lo
    }
}
for {set column 1} {$column <= $cdd_columns} {incr column} {
    top_plate [column_x $cdd_x $column] $row_hi
    top_plate [column_x $cdd_x $column] $row_lo
}

# Cdump has a metal 5 island of its own. Its via4 stop at y 33.7, so that the
# island ends 1.65 um below the vdd plane and the plane still covers the vdd
# feed's via4.
set island_x1 [expr {[column_x $cdec_x $dump_columns] + 14.0}]
set island_y1 34.05
set plane_x0 [expr {[column_x $cdec_x [expr {$dump_columns + 1}]] - 16.0}]
set plane_x1 [expr {$last_cdd + 14.2}]
set plane_y0 35.7
rect m5 0.9 $plate_y0 $island_x1 $island_y1
rect m5 0.9 $plane_y0 $plane_x1 $plate_y1
rect m5 $plane_x0 $plate_y0 $plane_x1 $plate_y1

# dump and vdd feeds from the core's metal 2 up to metal 5
# The dump feed's metal 3 and metal 4 stop 0.1 um short of its metal 2, because
# metal 3 and metal 4 wider than 3 um need 0.4 um to the vdd feed.
foreach {y0 y1 stack_y1 via4_y1} [list \
        $dump_lo $dump_hi [expr {$dump_hi - 0.1}] [expr {$island_y1 - 0.35}] \
        $rail_lo $rail_hi $rail_hi [expr {$rail_hi - 0.2}]] {
    rect m2 0 $y0 $feed_x1 $y1
    rect m3 0.9 $y0 $feed_x1 $stack_y1
    rect m4 0.9 $y0 $feed_x1 $stack_y1
    rect via2 1.0 [expr {$y0 + 0.2}] [expr {$feed_x1 - 0.2}] [expr {$stack_y1 - 0.2}]
    rect via3 1.1 [expr {$y0 + 0.2}] [expr {$feed_x1 - 0.2}] [expr {$stack_y1 - 0.2}]
    rect via4 1.25 [expr {$y0 + 0.2}] [expr {$feed_x1 - 0.35}] $via4_y1
}

# Cdec's sheet down to the ring along the left edge and the foot
rect m1 0 0 5.5 $height
foreach {y0 y1} [list 0.9 [expr {$dump_lo - 0.5}] [expr {$rail_hi + 0.5}] [expr {$height - 0.9}]] {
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
pin dump 3 m2 0 $dump_lo 0.3 $dump_hi

file mkdir build/layout
select top cell
gds write build/layout/lna_decap.gds
quit -noprompt
