# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_core.tcl
# Coordinates are in um from the outer corner of the vss ring.

drc off
load lna_core
source [file join [file dirname [info script]] paint.tcl]

# floorplan
set width 155.3
set height 74.0
set mirror_x 26.5
set row_b 12.3
set row_a 15.5
set input_x [expr {$mirror_x + 20.645}]
set input_left 33
set input_right 34
set mirror_fingers 4
set cascode_x 5.5
set cascode_end [expr {$cascode_x + 72.0}]
set cascode_y 25.5
set load_y 28.5
set rail_y 39.3
set tap_y 22.2
set decap_x 101.7
set decap_y 16.2
set drain_y 32.6
set cv_edge 119.3
set arm_x 137.1
set dump_y0 31.4
set dump_y1 35.6
set rdump_x 92.0
set rdump_y 27.3

# devices
set row_fingers [expr {$input_left + $input_right + $mirror_fingers + 4}]
set input_row [device nfet_01v8 w 2 l 0.26 nf $row_fingers guard 0]
set cascode [device nfet_01v8 w 2 l 0.15 nf 150 guard 0]
set shunt [device pfet_01v8 w 2 l 0.15 nf 40 m 2 guard 1 viagt 100 viagb 100]
set inverter_n [device nfet_01v8 w 1 l 0.15 nf 1 guard 0]
set inverter_p [device pfet_01v8 w 2 l 0.15 nf 1 guard 1 viagl 100]
set inverter_p2 [device pfet_01v8 w 2 l 0.15 nf 2 guard 1 viagl 100 viagr 100]
set rg_half [device res_high_po_0p69 w 0.69 l 30 guard 0]
set r2 [device res_high_po_0p69 w 0.69 l 10 guard 0]
set r3 [device res_high_po_0p69 w 0.69 l 5 guard 0]
set rq [device res_high_po_5p73 w 5.73 l 8 guard 0]
set rsh [device res_high_po_5p73 w 5.73 l 1.2 guard 0]
set cex [device cap_mim_m3_1 w 4.47 l 4.47]
set cb [device cap_mim_m3_1 w 20 l 20]
set c30 [device cap_mim_m3_1 w 30 l 30]
set ct [device cap_mim_m3_1 w 13 l 13]
set input_p [device pfet_01v8 w 0.42 l 2 nf 1 guard 0]
set input_n [device nfet_01v8 w 0.42 l 0.15 nf 1 guard 0]
set stage_p [device pfet_01v8 w 2 l 0.15 nf 1 guard 0]
set off [device nfet_01v8 w 4 l 0.15 nf 1 guard 0]
set arm_unit [device res_high_po_5p73 w 5.73 l 0.6 guard 0]
set dump_unit [device res_high_po_5p73 w 5.73 l 1 guard 0]
load lna_core

# M1 and MB share two rows, each one diffusion of 2 um fingers:
#   dummy, 33 M1, dummy, 4 MB, dummy, 34 M1, dummy
# MB's fingers get the same neighbours and end dummies as M1's, because the
# mirror ratio must hold under diffusion stress that no simulation here shows.
# The dummies between M1's source or x and a vss strip are real devices with
# their gates at vss, so the schematic holds them too.
set mirror_first [expr {$input_left + 2}]
set mirror_last [expr {$mirror_first + $mirror_fingers}]
set crossing [expr {$mirror_last - 1}]
proc strip {j} {expr {$::mirror_x + 0.55 * $j}}
proc finger {k} {expr {$::mirror_x + 0.55 * $k + 0.275}}
proc strip_net {j} {
    global row_fingers mirror_first mirror_last
    if {$j == 0 || $j == $row_fingers} {return vss}
    if {$j >= $mirror_first && $j <= $mirror_last} {
        return [expr {($j - $mirror_first) % 2 ? "iref" : "vss"}]
    }
    return [expr {$j % 2 ? "x" : "source"}]
}

foreach y [list $row_a $row_b] row {a b} {
    place m1_$row $input_row [expr {$mirror_x + 0.275 * $row_fingers}] $y
}

# M1 sources on even strips, x on odd strips. Over MB only the far half row's
# source strap joins the two parts of M1, and the source and gate lines on
# metal 3 stop short of x's rise, to keep their coupling off x.
set source_x0 [expr {$input_x + 0.75}]
set source_x1 [expr {$input_x + 3.0}]
set groups [list 1 [expr {$mirror_first - 1}] [expr {$mirror_last + 1}] [expr {$row_fingers - 1}]]
set x_last [expr {$row_fingers - 2}]
set rise_first [expr {$x_last - 6}]
set source_end [expr {$rise_first - 1}]
foreach y [list $row_a $row_b] {
    foreach {first last} $groups {
        for {set j $first} {$j <= $last} {incr j} {
            set x [strip $j]
            if {[strip_net $j] eq "source"} {
                via 1 [expr {$x - 0.13}] [expr {$y + 0.47}] [expr {$x + 0.13}] [expr {$y + 0.85}]
                via 1 [expr {$x - 0.13}] [expr {$y - 0.85}] [expr {$x + 0.13}] [expr {$y - 0.47}]
            } else {
                via 1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
            }
        }
    }
    foreach {low high} {0.47 0.85 -0.85 -0.47} {
        foreach {first last} [list 2 [expr {$mirror_first - 1}] [expr {$mirror_last + 1}] [expr {$row_fingers - 1}]] {
            rect m2 [expr {[strip $first] - 0.16}] [expr {$y + $low}] [expr {[strip $last] + 0.16}] [expr {$y + $high}]
            rect via2 [expr {[strip $first] - 0.08}] [expr {$y + $low + 0.025}] \
                [expr {[strip [expr {min($last, $source_end)}]] + 0.08}] [expr {$y + $high - 0.025}]
        }
        if {($y == $row_a) == ($low > 0)} {
            rect m3 [expr {[strip 2] - 0.13}] [expr {$y + $low}] [expr {[strip $source_end] + 0.13}] [expr {$y + $high}]
        } else {
            set resume [expr {min([strip [expr {$mirror_last + 1}]] - 0.13, $source_x0)}]
            rect m3 [expr {[strip 2] - 0.13}] [expr {$y + $low}] [expr {[strip [expr {$mirror_first - 1}]] + 0.13}] [expr {$y + $high}]
            rect m3 $resume [expr {$y + $low}] [expr {[strip $source_end] + 0.13}] [expr {$y + $high}]
        }
    }
}

# x stays on metal 2 between the source straps and rises only at the right end.
# In row A it hops on metal 3 over the iref crossing.
set riser_x [expr {[strip $row_fingers] + 0.75}]
foreach y [list $row_a $row_b] {
    if {$y == $row_a} {
        set hop [strip $crossing]
        rect m2 [expr {[strip 1] - 0.16}] [expr {$y - 0.15}] [expr {$hop - 0.28}] [expr {$y + 0.15}]
        rect m2 [expr {$hop + 0.28}] [expr {$y - 0.15}] [expr {[strip $x_last] + 0.16}] [expr {$y + 0.15}]
        rect via2 [expr {$hop - 0.605}] [expr {$y - 0.14}] [expr {$hop - 0.325}] [expr {$y + 0.14}]
        rect via2 [expr {$hop + 0.325}] [expr {$y - 0.14}] [expr {$hop + 0.605}] [expr {$y + 0.14}]
        rect m3 [expr {$hop - 0.635}] [expr {$y - 0.165}] [expr {$hop + 0.635}] [expr {$y + 0.165}]
    } else {
        rect m2 [expr {[strip 1] - 0.16}] [expr {$y - 0.15}] [expr {[strip $x_last] + 0.16}] [expr {$y + 0.15}]
    }
    rect m3 [expr {[strip $rise_first] - 0.13}] [expr {$y - 0.165}] [expr {$riser_x + 1.0}] [expr {$y + 0.165}]
    rect via2 [expr {[strip $rise_first] - 0.08}] [expr {$y - 0.14}] [expr {[strip $x_last] + 0.08}] [expr {$y + 0.14}]
}

# M1 gate bars above, between and below the rows, in two parts beside MB,
# joined and strapped up to metal 3
set bar_x0 [expr {[finger 1] - 0.145}]
set bar_x1 [expr {[finger [expr {$row_fingers - 2}]] + 0.145}]
set bar_parts [list $bar_x0 [expr {[finger $input_left] + 0.145}] \
    [expr {[finger [expr {$mirror_last + 1}]] - 0.145}] $bar_x1]
set line_x1 [expr {[strip $rise_first] - 0.13}]
set gate_x0 [expr {$input_x - 3.0}]
set gate_x1 [expr {$input_x - 0.5}]
foreach {bar0 bar1 line0 line1} [list \
        [expr {$row_a + 1.16}] [expr {$row_a + 1.76}] [expr {$row_a + 1.26}] [expr {$row_a + 1.90}] \
        [expr {$row_b + 1.16}] [expr {$row_a - 1.16}] [expr {$row_b + 1.26}] [expr {$row_a - 1.26}] \
        [expr {$row_b - 1.76}] [expr {$row_b - 1.16}] [expr {$row_b - 1.90}] [expr {$row_b - 1.26}]] {
    foreach {x0 x1} $bar_parts {
        rect m1 $x0 $bar0 $x1 $bar1
        rect m2 $x0 $bar0 $x1 $bar1
        rect via1 [expr {$x0 + 0.05}] $bar0 [expr {$x1 - 0.05}] $bar1
        rect via2 [expr {$x0 + 0.08}] [expr {max($bar0, $line0) + 0.025}] \
            [expr {min($x1, $line_x1) - 0.08}] [expr {min($bar1, $line1) - 0.025}]
    }
    rect m3 $bar_x0 $line0 $line_x1 $line1
    rect via3 [expr {$gate_x0 + 0.1}] [expr {$line0 + 0.04}] [expr {$gate_x1 - 0.1}] [expr {$line1 - 0.04}]
}

# MB gate pads joined above, between and below the rows
set pads_x0 [expr {[finger $mirror_first] - 0.145}]
set pads_x1 [expr {[finger [expr {$mirror_last - 1}]] + 0.145}]
rect m1 $pads_x0 [expr {$row_a + 1.16}] $pads_x1 [expr {$row_a + 1.39}]
rect m1 $pads_x0 [expr {$row_b + 1.16}] $pads_x1 [expr {$row_a - 1.16}]
rect m1 $pads_x0 [expr {$row_b - 1.39}] $pads_x1 [expr {$row_b - 1.16}]

# dummy gates: pads joined across the band, tied to vss above row A (row B's
# through their poly), the end dummies also below row B
set dummies [list 0 [expr {$mirror_first - 1}] $mirror_last [expr {$row_fingers - 1}]]
foreach k $dummies {
    set x [finger $k]
    rect m1 [expr {$x - 0.145}] [expr {$row_b + 1.16}] [expr {$x + 0.145}] [expr {$row_a - 1.16}]
    via 1 [expr {$x - 0.13}] [expr {$row_a + 1.16}] [expr {$x + 0.13}] [expr {$row_a + 1.42}] x
    if {$k == 0 || $k == $row_fingers - 1} {
        via 1 [expr {$x - 0.13}] [expr {$row_b - 1.42}] [expr {$x + 0.13}] [expr {$row_b - 1.16}] x
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$row_b - 1.5}] [expr {$x + 0.145}] [expr {$row_b - 1.16}]
    }
}

# end strips and end dummies to vss, down to the ring at both ends
foreach j [list 0 $row_fingers] k [list 0 [expr {$row_fingers - 1}]] {
    set x [strip $j]
    set pad [finger $k]
    foreach y [list $row_a $row_b] {
        via 1 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]
    }
    rect m2 [expr {$x - 0.16}] 0.1 [expr {$x + 0.16}] [expr {$row_a + 1.45}]
    foreach y [list [expr {$row_a + 1.13}] [expr {$row_b - 1.45}]] {
        rect m2 [expr {min($x, $pad) - 0.16}] $y [expr {max($x, $pad) + 0.16}] [expr {$y + 0.32}]
    }
    via 1 [expr {$x - 0.16}] 0.17 [expr {$x + 0.16}] 0.43 x
}

# MB drains (iref) on the half rows next to the band, its sources (vss) on the
# far halves. One iref strip crosses the band and row A up to the bias line.
foreach y [list $row_a $row_b] far {1 -1} {
    set near_low [expr {$y - $far * 0.7 - 0.25}]
    set far_low [expr {$y + $far * 0.7 - 0.25}]
    for {set j [expr {$mirror_first + 1}]} {$j < $mirror_last} {incr j 2} {
        via 1 [expr {[strip $j] - 0.13}] $near_low [expr {[strip $j] + 0.13}] [expr {$near_low + 0.5}]
    }
    rect m2 [expr {[strip [expr {$mirror_first + 1}]] - 0.16}] $near_low [expr {[strip $crossing] + 0.16}] [expr {$near_low + 0.5}]
    for {set j $mirror_first} {$j <= $mirror_last} {incr j 2} {
        via 1 [expr {[strip $j] - 0.13}] $far_low [expr {[strip $j] + 0.13}] [expr {$far_low + 0.5}]
    }
}
set crossing_x [strip $crossing]
rect m2 [expr {$crossing_x - 0.13}] [expr {$row_b + 0.45}] [expr {$crossing_x + 0.13}] [expr {$row_a + 2.3}]
via 1 [expr {$crossing_x - 0.13}] [expr {$row_b + 1.47}] [expr {$crossing_x + 0.13}] [expr {$row_a - 1.47}]
stack 2 4 [expr {$crossing_x - 0.2}] [expr {$row_a + 2.3}] [expr {$crossing_x + 0.2}] [expr {$row_a + 2.9}]

# MB sources: row A up to the tap bar, row B down to the ring
set far_a [expr {$row_a + 0.45}]
rect m2 [expr {[strip $mirror_first] - 0.16}] $far_a [expr {[strip [expr {$crossing - 1}]] + 0.16}] [expr {$far_a + 0.5}]
foreach j [list $mirror_first $mirror_last] k [list [expr {$mirror_first - 1}] $mirror_last] {
    set x [strip $j]
    rect m2 [expr {$x - 0.13}] $far_a [expr {$x + 0.13}] [expr {$tap_y + 0.36}]
    via 1 [expr {$x - 0.13}] [expr {$tap_y + 0.03}] [expr {$x + 0.13}] [expr {$tap_y + 0.3}]
    rect m2 [expr {min($x, [finger $k]) - 0.16}] [expr {$row_a + 1.13}] \
        [expr {max($x, [finger $k]) + 0.16}] [expr {$row_a + 1.45}]
}
set far_b [expr {$row_b - 0.95}]
set sink_x [strip [expr {$mirror_first + $mirror_fingers / 2}]]
rect m2 [expr {[strip $mirror_first] - 0.16}] $far_b [expr {[strip $mirror_last] + 0.16}] [expr {$far_b + 0.5}]
rect m2 [expr {$sink_x - 0.13}] 0.1 [expr {$sink_x + 0.13}] [expr {$far_b + 0.5}]
via 1 [expr {$sink_x - 0.13}] 0.17 [expr {$sink_x + 0.13}] 0.43 x

# source strap, straight down to the source pin
rect m4 $source_x0 0 $source_x1 [expr {$row_a + 0.85}]
foreach y [list $row_a $row_b] {
    foreach {low high} {0.47 0.85 -0.85 -0.47} {
        rect via3 [expr {$source_x0 + 0.1}] [expr {$y + $low + 0.03}] [expr {$source_x1 - 0.1}] [expr {$y + $high - 0.03}]
    }
}

# gate bus down past Cex to the gate pin
rect m4 $gate_x0 0 $gate_x1 [expr {$row_a + 1.90}]
place cex $cex [expr {$input_x - 1.0}] 6.6

# Rg is two 30 um halves in series, folded under the rows, which LVS merges
# into one resistor. Both of its ends are at the left.
set rg_x 41.5
place rg_a $rg_half $rg_x 1.6 90
place rg_b $rg_half $rg_x 3.2 90
rect m1 [expr {$rg_x + 14.945}] 1.305 [expr {$rg_x + 17.05}] 3.495
stack 1 4 [expr {$rg_x - 16.9}] 1.33 [expr {$rg_x - 16.1}] 1.87 x
stack 1 4 [expr {$rg_x - 16.9}] 2.93 [expr {$rg_x - 16.1}] 3.47 x
rect m4 [expr {$rg_x - 16.95}] 2.8 $gate_x1 3.6
rect m4 22.3 0 [expr {$rg_x - 16.05}] 2.0

# Cb, mirrored so that its bottom plate contact faces the ring
set cb_x 12.22
place cb $cb $cb_x 11.49 h
rect m3 0.1 5.0 [expr {$cb_x - 10.9}] 6.0
stack 1 3 0.15 5.1 0.5 5.9

# Moff between Cb and the rows, drain up to the bias line on metal 4
place moff $off 24.9 12.0
via 1 24.99 12.6 25.25 13.8
rect m2 24.97 12.6 25.27 18.5
stack 2 3 24.97 17.9 25.27 18.5
rect m3 24.94 17.85 25.43 18.55
via 3 24.97 17.9 25.4 18.5
rect m1 24.755 9.4 25.045 9.84
rect m1 23.9 10.8 24.795 11.3
rect m1 23.9 0.3 24.2 11.3

# power_down arrives on metal 4 above Cb and drops to the upper gate pad
rect m1 24.755 14.16 25.045 15.05
rect m1 24.755 14.75 25.88 15.05
via 1 25.55 14.75 25.85 15.05
rect m2 25.55 14.72 25.85 22.2
stack 2 3 25.55 21.8 25.85 22.2
via 3 25.5 21.8 25.95 22.2
rect m4 14.17 21.75 25.98 22.25
rect m3 25.47 21.75 25.98 22.25

# iref over the rows into Cb's top plate
rect m4 22.3 [expr {$row_a + 2.3}] [expr {$crossing_x + 0.6}] [expr {$row_a + 3.1}]

# x up to the cascode row
rect m3 $riser_x [expr {$row_b - 0.165}] [expr {$riser_x + 1.0}] [expr {$cascode_y + 0.165}]

# M2 and M3 share one diffusion on x, in finger pairs ordered M3 M3 M2 M3 M3
place cascode $cascode [expr {$cascode_x + 36.0}] $cascode_y
proc cascode_strip {i} {expr {$::cascode_x + 0.48 * $i}}
proc cascode_gate {k} {expr {$::cascode_x + 0.48 * ($k + 0.5)}}
proc is_m2 {pair} {expr {$pair % 5 == 2}}

set drain_strips {}
for {set i 0} {$i <= 150} {incr i} {
    set x [cascode_strip $i]
    if {$i % 2 == 0} {
        set low -0.25
    } elseif {[is_m2 [expr {($i - 1) / 2}]]} {
        set low 0.45
        lappend drain_strips $i
    } else {
        set low -0.95
    }
    via 1 [expr {$x - 0.13}] [expr {$cascode_y + $low}] [expr {$x + 0.13}] [expr {$cascode_y + $low + 0.5}]
}
rect m2 [expr {[cascode_strip 0] - 0.16}] [expr {$cascode_y - 0.25}] [expr {[cascode_strip 150] + 0.16}] [expr {$cascode_y + 0.25}]
rect m2 [expr {[cascode_strip [lindex $drain_strips 0]] - 0.16}] [expr {$cascode_y + 0.45}] \
    [expr {[cascode_strip [lindex $drain_strips end]] + 0.16}] [expr {$cascode_y + 0.95}]
rect m2 [expr {[cascode_strip 1] - 0.16}] [expr {$cascode_y - 0.95}] 82.9 [expr {$cascode_y - 0.45}]
rect m3 [expr {[cascode_strip 0] - 0.13}] [expr {$cascode_y - 0.165}] [expr {[cascode_strip 150] + 0.13}] [expr {$cascode_y + 0.165}]
rect via2 [expr {[cascode_strip 0] - 0.08}] [expr {$cascode_y - 0.14}] [expr {[cascode_strip 150] + 0.08}] [expr {$cascode_y + 0.14}]

# Below L = 0.26 the generator contacts even fingers under the row and odd
# fingers above it. M3 pads are joined in runs onto the g3 line, and each M2
# pad reaches past that line to the g2 line.
proc span {side near far} {
    global cascode_y
    if {$side > 0} {return [list [expr {$cascode_y + $near}] [expr {$cascode_y + $far}]]}
    return [list [expr {$cascode_y - $far}] [expr {$cascode_y - $near}]]
}
foreach side {1 -1} {
    set run {}
    for {set pair 0} {$pair <= 75} {incr pair} {
        set centre [cascode_gate [expr {2 * $pair + ($side > 0)}]]
        if {$pair < 75 && ![is_m2 $pair]} {
            lappend run $centre
            continue
        }
        if {[llength $run] > 0} {
            lassign [span $side 1.16 1.60] y0 y1
            rect m1 [expr {[lindex $run 0] - 0.145}] $y0 [expr {[lindex $run end] + 0.145}] $y1
            lassign [span $side 1.20 1.60] y0 y1
            rect via1 [expr {[lindex $run 0] - 0.115}] $y0 [expr {[lindex $run end] + 0.115}] $y1
            set run {}
        }
        if {$pair < 75} {
            lassign [span $side 1.16 2.33] y0 y1
            rect m1 [expr {$centre - 0.145}] $y0 [expr {$centre + 0.145}] $y1
            lassign [span $side 1.85 2.30] y0 y1
            rect via1 [expr {$centre - 0.13}] $y0 [expr {$centre + 0.13}] $y1
        }
    }
    lassign [span $side 1.20 1.60] y0 y1
    rect m2 [expr {$cascode_x - 1.6}] $y0 [expr {[cascode_strip 150] + 0.2}] $y1
    via 2 [expr {$cascode_x - 1.55}] $y0 [expr {$cascode_x - 0.95}] $y1 x
    lassign [span $side 1.85 2.30] y0 y1
    rect m2 [expr {[cascode_strip 0] - 0.2}] $y0 [expr {$cascode_end + 1.6}] $y1
    via 2 [expr {$cascode_end + 0.95}] $y0 [expr {$cascode_end + 1.55}] $y1 x
}

# g3 lines join at the left end and go on to R3, g2 lines at the right end down to R2
rect m3 [expr {$cascode_x - 1.6}] [expr {$cascode_y - 1.625}] [expr {$cascode_x - 0.9}] 29.0
rect m3 [expr {$cascode_x - 1.6}] 28.4 10.3 29.0
rect m3 [expr {$cascode_end + 0.9}] 3.8 [expr {$cascode_end + 1.6}] [expr {$cascode_y + 2.325}]
rect m3 [expr {$cascode_end + 0.9}] 3.8 81.9 4.6

# C2 and C3 fed from the upper gate lines
stack 2 4 19.7 [expr {$cascode_y + 1.85}] 20.3 [expr {$cascode_y + 2.30}] x
rect m4 19.6 [expr {$cascode_y + 1.85}] 20.4 43.5
stack 2 4 35.7 [expr {$cascode_y + 1.20}] 36.3 [expr {$cascode_y + 1.60}] x
rect m4 35.6 [expr {$cascode_y + 1.20}] 36.4 43.5

# Rq and the Rsh units side by side, drain ends at the foot
set rq_x 68.6
set load_x0 [expr {$rq_x - 26.0 - 2.845}]
place rq $rq $rq_x [expr {$load_y + 6.28}]
foreach k {1 2 3 4} {
    place rsh$k $rsh [expr {$rq_x - 6.5 * $k}] [expr {$load_y + 2.88}]
}
rect m1 $load_x0 [expr {$load_y + 0.26}] [expr {$rq_x + 2.845}] [expr {$load_y + 2.305}]
rect m1 $load_x0 [expr {$load_y + 3.455}] [expr {$rq_x - 6.5 + 2.845}] [expr {$load_y + 5.5}]

# drain from the cascode row up to the load
foreach k {0 1 2 3 4} {
    set x [expr {$rq_x - 6.5 * $k - 1.5}]
    via 2 [expr {$x - 0.275}] [expr {$cascode_y + 0.495}] [expr {$x + 0.275}] [expr {$cascode_y + 0.95}] x
    rect m3 [expr {$x - 0.3}] [expr {$cascode_y + 0.47}] [expr {$x + 0.3}] [expr {$load_y + 2.1}]
    stack 1 3 [expr {$x - 0.275}] [expr {$load_y + 0.5}] [expr {$x + 0.275}] [expr {$load_y + 2.0}]
}

# drain to its pin between the Cv units and up to Ct
stack 1 3 70.8 [expr {$load_y + 0.6}] 71.3 [expr {$load_y + 1.9}]
rect m3 70.8 [expr {$load_y + 0.6}] 72.1 [expr {$drain_y + 1.3}]
rect m3 70.8 $drain_y $width [expr {$drain_y + 1.3}]
stack 1 4 69.6 [expr {$load_y + 0.5}] 70.9 [expr {$load_y + 2.0}]
rect m4 69.5 [expr {$load_y + 0.4}] 71.0 43.0

# Rq to the vdd rail
via 1 66.0 [expr {$load_y + 10.5}] 71.0 [expr {$load_y + 12.05}] x
rect m2 66.0 $rail_y 71.0 [expr {$load_y + 12.15}]

# Msh, two rows of 40 fingers in one n-well ring
set shunt_x 28.5
set shunt_y 33.6
place msh $shunt $shunt_x $shunt_y
proc shunt_strip {i} {expr {$::shunt_x - 9.6 + 0.48 * $i}}
foreach side {1 -1} {
    for {set i 0} {$i <= 40} {incr i} {
        set x [shunt_strip $i]
        set near [expr {$i % 2 == 0 ? 1.9 : 0.68}]
        set y0 [expr {$side > 0 ? $shunt_y + $near : $shunt_y - $near - 0.6}]
        via 1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$y0 + 0.6}]
    }

    # vdd on the outer half rows, tied to the ring's contacted side
    set edge [expr {$shunt_y + $side * 3.505}]
    set inner [expr {$shunt_y + $side * 1.9}]
    set ring [expr {$shunt_y + $side * 3.245}]
    rect m2 [expr {$shunt_x - 9.76}] [expr {min($edge, $inner)}] [expr {$shunt_x + 9.76}] [expr {max($edge, $inner)}]
    via 1 [expr {$shunt_x - 9.5}] [expr {min($edge, $ring)}] [expr {$shunt_x + 9.5}] [expr {max($edge, $ring)}] x

    # shd on the inner half rows, out to the right
    set y0 [expr {$side > 0 ? $shunt_y + 0.68 : $shunt_y - 1.28}]
    rect m2 [expr {$shunt_x - 9.76}] $y0 [expr {$shunt_x + 11.9}] [expr {$y0 + 0.6}]
}
rect m2 [expr {$shunt_x + 11.3}] [expr {$shunt_y - 1.28}] [expr {$shunt_x + 11.9}] [expr {$shunt_y + 1.28}]
via 1 [expr {$shunt_x + 11.35}] [expr {$shunt_y - 1.2}] [expr {$shunt_x + 11.85}] [expr {$load_y + 5.3}]
rect m1 [expr {$shunt_x + 11.3}] [expr {$load_y + 3.455}] $load_x0 [expr {$load_y + 5.5}]
rect m2 [expr {$shunt_x - 1.0}] [expr {$shunt_y + 3.3}] [expr {$shunt_x + 1.0}] [expr {$rail_y + 0.7}]

# nlg on the three gate bars, out to the left past the ring
foreach {y0 y1 x1} [list \
        [expr {$shunt_y + 2.795}] [expr {$shunt_y + 3.025}] [expr {$shunt_x + 9.025}] \
        [expr {$shunt_y - 0.385}] [expr {$shunt_y + 0.385}] [expr {$shunt_x + 9.505}] \
        [expr {$shunt_y - 3.025}] [expr {$shunt_y - 2.795}] [expr {$shunt_x + 9.025}]] {
    rect m1 [expr {$shunt_x - 11.3}] $y0 $x1 $y1
    set centre [expr {($y0 + $y1) / 2.0}]
    via 1 [expr {$shunt_x - 11.27}] [expr {$centre - 0.13}] [expr {$shunt_x - 10.73}] [expr {$centre + 0.13}] x
}
rect m2 [expr {$shunt_x - 11.3}] [expr {$shunt_y - 3.1}] [expr {$shunt_x - 10.7}] [expr {$shunt_y + 3.1}]

# mode inverters, nfets under pfets
set nfet_y 30.0
set pfet_y 35.5
place mi1n $inverter_n 2.6 $nfet_y
place mi1p $inverter_p 2.6 $pfet_y
place mi2n $inverter_n 6.6 $nfet_y
place mi2p $inverter_p2 6.6 $pfet_y

# low_gain in, nlg out
rect m1 2.455 [expr {$nfet_y + 0.66}] 2.745 [expr {$pfet_y - 1.205}]
rect m1 1.0 31.2 2.745 31.6
stack 1 3 1.0 31.2 1.3 31.6
rect m3 0.92 31.15 1.42 31.65
via 3 0.95 31.2 1.39 31.6
via 1 2.69 [expr {$nfet_y - 0.4}] 2.95 [expr {$nfet_y + 0.4}]
via 1 2.69 [expr {$pfet_y - 0.4}] 2.95 [expr {$pfet_y + 0.4}]
rect m2 2.69 [expr {$nfet_y - 0.4}] 2.95 [expr {$pfet_y + 0.4}]
rect m2 2.69 32.4 [expr {$shunt_x - 10.7}] 32.7

# nlg in, lgb out
rect m1 6.215 [expr {$nfet_y + 0.66}] 6.745 [expr {$pfet_y - 1.205}]
via 1 6.35 32.3 6.61 32.8 x
via 1 6.71 [expr {$pfet_y + 1.205}] 6.97 [expr {$pfet_y + 1.465}] x
rect m2 6.71 [expr {$pfet_y + 1.205}] 8.6 [expr {$pfet_y + 1.465}]
rect m2 8.0 32.4 8.6 [expr {$pfet_y + 1.465}]
stack 1 3 6.68 [expr {$nfet_y - 0.4}] 6.96 [expr {$nfet_y + 0.4}]
stack 1 3 6.46 [expr {$pfet_y - 0.4}] 6.74 [expr {$pfet_y + 0.4}]
rect m3 6.45 [expr {$nfet_y - 0.43}] 7.05 37.1

# R3 from g3 to lgb
place r3 $r3 10.0 33.8
rect m3 9.7 28.4 10.3 30.9
stack 1 3 9.72 29.4 10.28 30.9
stack 1 3 9.72 36.5 10.28 38.0
rect m3 6.45 36.5 10.3 37.1

# gate pads left bare, grown to the least metal 1 area
rect m1 2.455 28.85 2.745 [expr {$nfet_y - 0.66}]
rect m1 6.455 28.85 6.745 [expr {$nfet_y - 0.66}]
rect m1 2.455 [expr {$pfet_y + 1.205}] 2.745 37.1

# inverter sources: vss below, vdd through the guard rings
rect m1 0.3 28.1 6.2 28.5
foreach x {2.38 6.38} {
    rect m1 [expr {$x - 0.38}] [expr {$nfet_y - 0.4}] [expr {$x + 0.115}] $nfet_y
    rect m1 [expr {$x - 0.38}] 28.1 [expr {$x - 0.08}] [expr {$nfet_y - 0.4}]
}
rect m1 1.725 [expr {$pfet_y - 0.2}] 2.495 [expr {$pfet_y + 0.2}]
rect m1 5.465 [expr {$pfet_y - 0.2}] 6.235 [expr {$pfet_y + 0.2}]
rect m1 6.965 [expr {$pfet_y - 0.2}] 7.735 [expr {$pfet_y + 0.2}]
foreach x {1.68 5.42} {
    via 1 $x 36.9 [expr {$x + 0.26}] 37.3
    rect m2 $x 36.9 [expr {$x + 0.26}] [expr {$rail_y + 0.7}]
}

# Input stages and the enable chain, in columns between R3 and Msh. The two
# long pfets sit in a row above the full-size pfets, and their n-well joins
# Msh's, whose ring ties it to vdd.
set stage_n_y 30.0
set stage_p_y 35.5
set input_y 38.3
set enable_p_x 12.42
set low_gain_p_x 15.36
set columns {men1 11.35 small 0.45 men2 12.57 full 0.45 men3 13.8 full 0.45 mli1 15.05 small 0.45 mli2 16.3 full 0.45}
rect nwell 10.95 33.9 18.2 39.2
place men1p $input_p $enable_p_x $input_y
place mli1p $input_p $low_gain_p_x $input_y

foreach {name x kind offset} $columns {
    set half [expr {$kind eq "full" ? 0.3 : 0.13}]
    place ${name}n [expr {$kind eq "full" ? $inverter_n : $input_n}] $x $stage_n_y
    set pad [expr {$kind eq "full" ? 0.66 : 0.37}]
    set pad_end [expr {$kind eq "full" ? 0.89 : 0.6}]

    # bare lower gate pad, grown to the least metal 1 area
    rect m1 [expr {$x - 0.145}] [expr {$stage_n_y - $pad_end - 0.2}] [expr {$x + 0.145}] [expr {$stage_n_y - $pad}]

    # source down to the vss bar, drain up to its metal 3 column
    via 1 [expr {$x - 0.35}] [expr {$stage_n_y - $half}] [expr {$x - 0.09}] [expr {$stage_n_y + $half}]
    rect m2 [expr {$x - 0.35}] 28.14 [expr {$x - 0.09}] [expr {$stage_n_y + $half}]
    via 1 [expr {$x - 0.35}] 28.17 [expr {$x - 0.09}] 28.43
    via 1 [expr {$x + 0.09}] [expr {$stage_n_y - $half}] [expr {$x + 0.35}] [expr {$stage_n_y + $half}]
    rect m2 [expr {$x + 0.09}] [expr {$stage_n_y - 0.245}] [expr {$x + $offset + 0.28}] [expr {$stage_n_y + 0.245}]
    via 2 [expr {$x + $offset}] [expr {$stage_n_y - 0.2}] [expr {$x + $offset + 0.28}] [expr {$stage_n_y + 0.2}]

    if {$kind eq "full"} {
        place ${name}p $stage_p $x $stage_p_y
        rect m1 [expr {$x - 0.145}] [expr {$stage_n_y + $pad}] [expr {$x + 0.145}] [expr {$stage_p_y - 1.205}]
        rect m1 [expr {$x - 0.145}] [expr {$stage_p_y + 1.205}] [expr {$x + 0.145}] 37.1
        via 1 [expr {$x - 0.35}] [expr {$stage_p_y - 0.3}] [expr {$x - 0.09}] [expr {$stage_p_y + 0.3}]
        rect m2 [expr {$x - 0.35}] [expr {$stage_p_y - 0.3}] [expr {$x - 0.09}] 37.45
        via 1 [expr {$x + 0.09}] [expr {$stage_p_y - 0.3}] [expr {$x + 0.35}] [expr {$stage_p_y + 0.3}]
        rect m2 [expr {$x + 0.09}] [expr {$stage_p_y - 0.345}] [expr {$x + $offset + 0.28}] [expr {$stage_p_y + 0.345}]
        via 2 [expr {$x + $offset}] [expr {$stage_p_y - 0.3}] [expr {$x + $offset + 0.28}] [expr {$stage_p_y + 0.3}]
        rect m3 [expr {$x + $offset - 0.025}] [expr {$stage_n_y - 0.245}] [expr {$x + $offset + 0.305}] [expr {$stage_p_y + 0.325}]
    } else {
        # the gate runs up to its long pfet's lower gate pad
        rect m1 [expr {$x - 0.145}] [expr {$stage_n_y + $pad}] [expr {$x + 0.145}] [expr {$input_y - 0.415}]
        rect m3 [expr {$x + $offset - 0.025}] [expr {$stage_n_y - 0.245}] [expr {$x + $offset + 0.305}] [expr {$input_y + 0.2}]
    }
}

# each stage's output to the next stage's gate
foreach {x offset next} {11.35 0.45 12.57 12.57 0.45 13.8 15.05 0.45 16.3} {
    stack 1 3 [expr {$x + $offset}] 32.95 [expr {$x + $offset + 0.28}] 33.25
    rect m1 [expr {$x + $offset}] 32.95 [expr {$next + 0.145}] 33.25
}

# long pfets: source to vdd, drain across on metal 3 to its nfet's column
foreach x [list $enable_p_x $low_gain_p_x] column {11.35 15.05} offset {0.45 0.45} {
    via 1 [expr {$x - 1.275}] [expr {$input_y - 0.13}] [expr {$x - 1.015}] [expr {$input_y + 0.13}]
    rect m2 [expr {$x - 1.275}] 37.15 [expr {$x - 1.015}] [expr {$rail_y + 0.2}]
    stack 1 3 [expr {$x + 1.0}] [expr {$input_y - 0.2}] [expr {$x + 1.28}] [expr {$input_y + 0.2}]
    rect m3 [expr {$column + $offset - 0.025}] [expr {$input_y - 0.2}] [expr {$x + 1.305}] [expr {$input_y + 0.2}]
}
rect m1 11.205 [expr {$input_y - 0.645}] 11.6 [expr {$input_y - 0.415}]
rect m2 11.145 37.15 16.21 37.45

# the vss bar reaches the new nfets' sources
rect m1 6.2 28.1 16.4 28.5

# enable from its pin on metal 4 to the first stage
rect m1 10.95 35.5 11.495 36.1
stack 1 3 11.0 35.6 11.28 36.0
rect m3 10.85 35.5 11.33 36.1
via 3 10.9 35.6 11.3 36.0
rect m4 0 35.55 11.33 36.05

# low_gain from its pin up the left edge, over on metal 4 to the upper gate pad
rect m2 0.05 31.2 0.45 38.95
stack 2 4 0.05 38.5 0.45 38.9
rect m3 0.05 38.45 0.65 38.95
rect m4 0.02 38.47 14.93 39.0
stack 1 3 14.6 38.66 14.9 38.94
rect m3 14.4 38.55 14.95 39.0
via 3 14.45 38.58 14.9 38.97

# low_gain_buffered back to Mi1 on metal 4
rect m3 16.65 31.1 17.1 31.7
via 3 16.68 31.2 17.08 31.6
rect m4 0.92 31.1 17.11 31.7

# power_down down to the lane above Cb
rect m3 14.17 28.95 14.63 29.8
via 3 14.2 29.0 14.6 29.4
rect m4 14.17 21.75 14.63 29.43

# R2 from g2 to vdd
place r2 $r2 81.5 10.3
stack 1 3 81.22 3.85 81.78 4.55
via 1 81.22 16.25 81.78 16.75
rect m2 81.2 16.2 84.2 16.8
rect m2 83.5 16.2 84.2 [expr {$rail_y + 0.7}]

# vdd rail
rect m2 1.0 $rail_y $width [expr {$rail_y + 0.7}]

# C2, C3 and Ct along the top, bottom plates of C2 and C3 to the ring
set cap_y 57.0
place c2 $c30 17.73 $cap_y h
place c3 $c30 51.09 $cap_y
place ct $ct 75.95 48.5
rect m3 0.1 50.0 1.8 51.0
stack 1 3 0.15 50.1 0.5 50.9
rect m3 45.0 72.2 47.0 73.95
stack 1 3 45.1 73.45 46.9 73.95 x
rect m3 79.5 $rail_y 82.0 41.8
rect via2 79.6 [expr {$rail_y + 0.05}] 81.9 [expr {$rail_y + 0.65}]

# Cv in a column at the right edge, one unit on each side of the vdd rail.
# Its MIM must stay 1.34 um from Ct's bottom plate (capm.11), which sets decap_x.
place cv_a $c30 $decap_x $decap_y
place cv_b $c30 $decap_x $cap_y

# Cv top plates from the widened rail through one metal 4 plate. The drain
# crosses under that plate on metal 3 and gains about 6 fF to vdd.
set plate_x0 [expr {$decap_x - 15.5}]
set plate_x1 [expr {$decap_x + 13.9}]
rect m2 $plate_x0 35.9 $plate_x1 [expr {$rail_y + 0.7}]
rect m3 $plate_x0 35.9 $plate_x1 40.3
rect via2 [expr {$plate_x0 + 0.3}] 36.1 [expr {$plate_x1 - 0.3}] 39.8
rect via3 [expr {$plate_x0 + 0.3}] 36.2 [expr {$plate_x1 - 0.3}] 40.0
rect m4 $plate_x0 [expr {$decap_y + 13.8}] $plate_x1 [expr {$cap_y - 13.5}]

# Cv bottom plates down to the ring along their full height
foreach y [list $decap_y $cap_y] {
    stack 1 3 [expr {$decap_x + 15.7}] [expr {$y - 14.8}] [expr {$cv_edge - 0.15}] [expr {$y + 14.8}] x
}

# Damped arm of Cv: two units mirrored so that their bottom plates (node arm)
# face Cv, with the resistor units in rows under the lower unit.
place carm_a $c30 $arm_x $decap_y h
place carm_b $c30 $arm_x $cap_y h
foreach y [list $decap_y $cap_y] {
    stack 1 3 [expr {$arm_x - 17.45}] [expr {$y - 14.8}] [expr {$arm_x - 15.7}] [expr {$y + 14.8}] x
}
rect m1 [expr {$arm_x - 17.45}] [expr {$decap_y + 14.0}] [expr {$arm_x - 15.7}] [expr {$cap_y - 14.0}]
box values [um [expr {$arm_x - 17.45}]] [um 10.0] [um [expr {$arm_x - 15.7}]] [um 11.0]
label arm c m1

# top plates to the rail plates, over the drain only at the right end
rect m4 [expr {$arm_x - 14.0}] 34.4 [expr {$arm_x + 15.5}] [expr {$cap_y - 13.5}]
rect m4 [expr {$arm_x + 11.0}] [expr {$decap_y + 13.8}] [expr {$arm_x + 15.5}] 34.4
rect m2 $plate_x1 35.9 $width [expr {$rail_y + 0.7}]
rect m3 $plate_x1 35.9 [expr {$arm_x + 15.5}] 40.3
rect via2 [expr {$arm_x - 13.7}] 36.1 [expr {$arm_x + 15.2}] 39.8
rect via3 [expr {$arm_x - 13.7}] 36.2 [expr {$arm_x + 15.2}] 40.0

# 14 resistor units, arm heads up to the bottom plates, vss heads to the ring
foreach y {3.6 9.6 15.6} count {5 5 4} {
    for {set k 0} {$k < $count} {incr k} {
        place arm_r[expr {$k + 1}]_$y $arm_unit [expr {$arm_x - 12.0 + 6.5 * $k}] $y
    }
    set last [expr {$arm_x - 12.0 + 6.5 * ($count - 1) + 2.845}]
    rect m1 [expr {$arm_x - 12.0 - 2.845}] [expr {$y - 2.32}] $width [expr {$y - 0.275}]
    rect m1 [expr {$arm_x - 17.45}] [expr {$y + 0.275}] $last [expr {$y + 2.32}]
}

# M3's drains leave the row at its right end for dump, which hops the vdd
# strap on metal 1 and runs under the drain to its pin
rect m2 81.9 [expr {$cascode_y - 0.95}] 82.9 $dump_y1
via 1 82.0 [expr {$dump_y0 + 0.2}] 82.8 [expr {$dump_y1 - 0.2}] x
rect m1 81.9 $dump_y0 85.5 $dump_y1
via 1 84.6 [expr {$dump_y0 + 0.2}] 85.4 [expr {$dump_y1 - 0.2}] x
rect m2 84.5 $dump_y0 $width $dump_y1

# Rdump under Cv, dump heads onto the strap, vdd heads up to the rail plate on metal 1
foreach k {0 1 2 3} {
    set x [expr {$rdump_x + 6.5 * $k}]
    place rdump[expr {$k + 1}] $dump_unit $x $rdump_y
    rect via1 [expr {$x - 2.6}] [expr {$rdump_y - 2.35}] [expr {$x + 2.6}] [expr {$rdump_y - 0.65}]
    rect m1 [expr {$x - 1.0}] [expr {$rdump_y + 0.65}] [expr {$x + 1.0}] 36.7
    via 1 [expr {$x - 0.9}] 36.1 [expr {$x + 0.9}] 36.6
}
rect m2 [expr {$rdump_x - 2.8}] [expr {$rdump_y - 2.5}] [expr {$rdump_x + 6.5 * 3 + 2.8}] $dump_y0

# The cascode row would be more than 15 um from a tap (latch-up rule LU.2),
# so a tap bar crosses the cell under it.
tap 0 0 $width 0.33
tap 0 [expr {$height - 0.33}] $width $height
tap 0 0 0.33 $height
tap [expr {$width - 0.33}] 0 $width $height
tap [expr {$cv_edge - 0.33}] 0 $cv_edge $height
tap 0 $tap_y $cv_edge [expr {$tap_y + 0.33}]
foreach {x0 y0 x1 y1} [list \
        0 0 $width 0.6 \
        0 [expr {$height - 0.6}] $width $height \
        0 0 0.6 $height \
        [expr {$width - 0.6}] 0 $width $height \
        [expr {$cv_edge - 0.6}] 0 $cv_edge $height \
        0 [expr {$tap_y - 0.1}] $cv_edge [expr {$tap_y + 0.43}]] {
    rect m1 $x0 $y0 $x1 $y1
}

# pins
pin gate 1 m4 $gate_x0 0 $gate_x1 0.3
pin source 2 m4 $source_x0 0 $source_x1 0.3
pin drain 3 m3 [expr {$width - 0.3}] $drain_y $width [expr {$drain_y + 1.3}]
pin iref 4 m4 22.3 0 25.45 0.3
pin low_gain 5 m2 0 31.2 0.3 31.6
pin enable 8 m4 0 35.55 0.3 36.05
pin vdd 6 m2 [expr {$width - 0.3}] $rail_y $width [expr {$rail_y + 0.7}]
pin vss 7 m1 0 20.0 0.3 21.0
pin dump 9 m2 [expr {$width - 0.3}] $dump_y0 $width $dump_y1

file mkdir build/layout
select top cell
gds write build/layout/lna_core.gds
quit -noprompt
