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

# getcell puts the device's origin at x y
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

# Contacts stop short of the corners and junctions, where the tap cannot
# enclose them.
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
