# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_match.tcl
# Coordinates are in um from the outer corner of the vss ring.

drc off
load lna_match

proc um {value} {format %.3fum [expr {round($value * 200) / 200.0}]}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Magic's via boxes hold the least enclosure on every side, but the rules want
# more on one axis, so both metals are grown along that axis.
proc via {level x0 y0 x1 y1 {axis y}} {
    switch $level {
        1 {set grow {0.03 0 0.03 0}}
        2 {set grow {0.045 0 0.025 0.025}}
        3 {set grow {0.03 0.03 0.03 0.03}}
    }
    lassign $grow below_along below_side above_along above_side
    foreach layer [list m$level m[expr {$level + 1}]] along [list $below_along $above_along] \
            side [list $below_side $above_side] {
        if {$axis eq "y"} {
            rect $layer [expr {$x0 - $side}] [expr {$y0 - $along}] [expr {$x1 + $side}] [expr {$y1 + $along}]
        } else {
            rect $layer [expr {$x0 - $along}] [expr {$y0 - $side}] [expr {$x1 + $along}] [expr {$y1 + $side}]
        }
    }
    rect via$level $x0 $y0 $x1 $y1
}

proc stack {from to x0 y0 x1 y1 {axis y}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x0 $y0 $x1 $y1 $axis
    }
}

proc device {kind args} {
    global made
    set key [concat $kind $args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args]
    }
    return $made($key)
}

# getcell puts the device's centre at x y
proc place {name cell x y {turn 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $turn child 0 0 parent [um $x] [um $y]
    identify $name
}

proc pin {name index layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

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
proc tap {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        rect psc [expr {$x0 + 0.5}] [expr {$y0 + 0.08}] [expr {$x1 - 0.5}] [expr {$y1 - 0.08}]
        rect mcon [expr {$x0 + 0.5}] [expr {$y0 + 0.05}] [expr {$x1 - 0.5}] [expr {$y1 - 0.05}]
    } else {
        rect psc [expr {$x0 + 0.08}] [expr {$y0 + 0.5}] [expr {$x1 - 0.08}] [expr {$y1 - 0.5}]
        rect mcon [expr {$x0 + 0.05}] [expr {$y0 + 0.5}] [expr {$x1 - 0.05}] [expr {$y1 - 0.5}]
    }
}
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
