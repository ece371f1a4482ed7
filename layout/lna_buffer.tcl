# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_buffer.tcl
# Coordinates are in um from the outer corner of the vss ring.

drc off
load lna_buffer
source [file join [file dirname [info script]] paint.tcl]


# MS is eight times MB's eight fingers, in two rows of 32
set sink_fingers 32
set sink_rows 2

# floorplan
set sink_x 9.0
set sink_y 62.0
set follower_x 20.0
set follower_y 87.0
set gate_x0 7.6
set gate_x1 8.0
set vss_x0 29.5
set vss_x1 30.5
set src_x0 31.4
set src_x1 32.4
set array_x 58.0
set array_y 17.0
set pitch_x 32.1
set pitch_y 30.6
set columns 7
set top_row_y [expr {$array_y + 2 * $pitch_y}]
set band_y0 [expr {$top_row_y + 15.1}]
set band_y1 [expr {$band_y0 + 3.9}]
set rbd_y [expr {$top_row_y + 18.3}]
set width [expr {$array_x + ($columns - 1) * $pitch_x + 16.4}]
set height [expr {$rbd_y + 3.7}]

# devices
set row_fingers [expr {$sink_fingers + 2}]
set sink_row [device nfet_01v8 w 2 l 0.26 nf $row_fingers guard 0]
set follower [device nfet_01v8 w 2 l 0.15 nf 40 guard 0]
set rf [device res_high_po_0p69 w 0.69 l 50 guard 0]
set cf [device cap_mim_m3_1 w 10 l 10]
set unit [device cap_mim_m3_1 w 28.87 l 28.87]
set rbd [device res_high_po_5p73 w 5.73 l 1 guard 0]
load lna_buffer

# MS rows: each one diffusion of 2 um fingers at L 0.26, an end dummy, the
# sink's fingers, an end dummy, like M1's rows that hold MB in lna_core.
# Strips alternate vss and src, so the dummies sit from src to vss with their
# gates at vss and are in the schematic as MDs.
proc strip {j} {expr {$::sink_x + 0.55 * $j}}
proc finger {k} {expr {$::sink_x + 0.55 * $k + 0.275}}
set last_strip $row_fingers
set last_finger [expr {$row_fingers - 1}]
set rows {}
for {set r 0} {$r < $sink_rows} {incr r} {
    lappend rows [expr {$sink_y + 3.2 * $r}]
}
set top_row [lindex $rows end]

for {set r 0} {$r < $sink_rows} {incr r} {
    set y [lindex $rows $r]
    place ms_$r $sink_row [expr {$sink_x + 0.275 * $row_fingers}] $y
    for {set j 0} {$j <= $last_strip} {incr j} {
        set x [strip $j]
        if {$j % 2} {
            via 1 [expr {$x - 0.13}] [expr {$y + 0.47}] [expr {$x + 0.13}] [expr {$y + 0.85}]
        } else {
            via 1 [expr {$x - 0.13}] [expr {$y - 0.85}] [expr {$x + 0.13}] [expr {$y - 0.47}]
        }
    }

    # vss and src buses out to their risers at the right
    rect m2 [expr {[strip 0] - 0.16}] [expr {$y - 0.85}] $vss_x1 [expr {$y - 0.47}]
    rect via2 [expr {$vss_x0 + 0.15}] [expr {$y - 0.825}] [expr {$vss_x1 - 0.15}] [expr {$y - 0.495}]
    rect m2 [expr {[strip 1] - 0.16}] [expr {$y + 0.47}] $src_x1 [expr {$y + 0.85}]
    rect via2 [expr {$src_x0 + 0.15}] [expr {$y + 0.495}] [expr {$src_x1 - 0.15}] [expr {$y + 0.825}]
}

# gate bars below, between and above the rows, out on metal 2 to the gate line
set bars [list [expr {$sink_y - 1.5}] [expr {$sink_y - 1.16}]]
foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
    lappend bars [expr {$lower + 1.16}] [expr {$upper - 1.16}]
}
lappend bars [expr {$top_row + 1.16}] [expr {$top_row + 1.5}]
set bar_x0 [expr {[finger 1] - 0.145}]
set bar_x1 [expr {[finger [expr {$last_finger - 1}]] + 0.145}]
foreach {y0 y1} $bars {
    rect m1 $bar_x0 $y0 $bar_x1 $y1
    rect m2 $gate_x0 $y0 $bar_x1 $y1
    rect via1 [expr {$bar_x0 + 0.05}] [expr {$y0 + 0.04}] [expr {$bar_x1 - 0.05}] [expr {$y1 - 0.04}]
}

# Dummy gates: pads joined across each band between rows, and hooked to the
# end strips (vss) above the top row and below the bottom row.
foreach k [list 0 $last_finger] j [list 0 $last_strip] {
    set x [finger $k]
    set end [strip $j]
    foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
        rect m1 [expr {$x - 0.145}] [expr {$lower + 1.16}] [expr {$x + 0.145}] [expr {$upper - 1.16}]
    }
    set hook_x0 [expr {min($end - 0.115, $x - 0.145)}]
    set hook_x1 [expr {max($end + 0.115, $x + 0.145)}]
    rect m1 $hook_x0 [expr {$top_row + 1.16}] $hook_x1 [expr {$top_row + 1.7}]
    rect m1 [expr {$end - 0.115}] [expr {$top_row + 0.9}] [expr {$end + 0.115}] [expr {$top_row + 1.7}]
    rect m1 $hook_x0 [expr {$sink_y - 1.7}] $hook_x1 [expr {$sink_y - 1.16}]
    rect m1 [expr {$end - 0.115}] [expr {$sink_y - 1.7}] [expr {$end + 0.115}] [expr {$sink_y - 0.9}]
}

# MF: src on even strips, vdd_buf on odd strips. Below L = 0.26 the generator
# contacts even fingers under the row and odd fingers above it.
place mf $follower $follower_x $follower_y
proc follower_strip {j} {expr {$::follower_x - 9.6 + 0.48 * $j}}
proc follower_finger {k} {expr {$::follower_x - 9.6 + 0.48 * $k + 0.24}}
for {set j 0} {$j <= 40} {incr j} {
    set x [follower_strip $j]
    set low [expr {$j % 2 ? 0.45 : -0.95}]
    via 1 [expr {$x - 0.13}] [expr {$follower_y + $low}] [expr {$x + 0.13}] [expr {$follower_y + $low + 0.5}]
}
rect m2 [expr {[follower_strip 0] - 0.16}] [expr {$follower_y - 0.95}] $src_x1 [expr {$follower_y - 0.45}]
rect via2 [expr {$src_x0 + 0.15}] [expr {$follower_y - 0.925}] [expr {$src_x1 - 0.15}] [expr {$follower_y - 0.475}]

# vdd_buf straight up on metal 4 into the supply band
set drain_x0 [expr {[follower_strip 1] - 0.16}]
set drain_x1 [expr {[follower_strip 39] + 0.16}]
rect m2 $drain_x0 [expr {$follower_y + 0.45}] $drain_x1 [expr {$follower_y + 0.95}]
rect m3 $drain_x0 [expr {$follower_y + 0.42}] $drain_x1 [expr {$follower_y + 0.98}]
rect via2 [expr {$drain_x0 + 0.08}] [expr {$follower_y + 0.475}] [expr {$drain_x1 - 0.08}] [expr {$follower_y + 0.925}]
rect via3 [expr {$drain_x0 + 0.1}] [expr {$follower_y + 0.5}] [expr {$drain_x1 - 0.1}] [expr {$follower_y + 0.9}]
rect m4 [expr {$drain_x0 - 0.1}] [expr {$follower_y + 0.4}] [expr {$drain_x1 + 0.1}] $band_y1

# MF gate bars above and below the row, joined at the left end and out to the drain pin
set gate_left [expr {[follower_strip 0] - 1.2}]
foreach {last y0 y1} [list 39 [expr {$follower_y + 1.16}] [expr {$follower_y + 1.46}] \
        38 [expr {$follower_y - 1.46}] [expr {$follower_y - 1.16}]] {
    rect m1 $gate_left $y0 [expr {[follower_finger $last] + 0.145}] $y1
    via 1 $gate_left [expr {$y0 + 0.02}] [expr {$gate_left + 0.4}] [expr {$y1 - 0.02}] x
}
rect m2 $gate_left [expr {$follower_y - 1.46}] [expr {$gate_left + 0.4}] [expr {$follower_y + 1.46}]
rect m2 0 [expr {$follower_y - 0.2}] [expr {$gate_left + 0.4}] [expr {$follower_y + 0.2}]

# src riser from the MS rows to MF, and across on metal 4 to Cout
set src_y [expr {$top_row + 8.0}]
rect m3 $src_x0 [expr {$sink_y + 0.47}] $src_x1 [expr {$follower_y - 0.45}]
via 3 [expr {$src_x0 + 0.1}] $src_y [expr {$src_x1 - 0.1}] [expr {$src_y + 1.0}]
rect m4 $src_x0 [expr {$src_y - 0.1}] [expr {$array_x - 13.5}] [expr {$src_y + 1.1}]

# Rf from iref, its far head to MS's gate line
place rf $rf 3.0 31.0
set rf_low [expr {31.0 - 26.0}]
set rf_high [expr {31.0 + 26.0}]
via 1 2.87 [expr {$rf_low - 0.3}] 3.13 [expr {$rf_low + 0.3}]
rect m2 0 [expr {$rf_low - 0.3}] 3.3 [expr {$rf_low + 0.3}]
rect m1 2.705 [expr {$rf_high - 0.3}] $gate_x1 [expr {$rf_high + 0.3}]
via 1 $gate_x0 [expr {$rf_high - 0.25}] $gate_x1 [expr {$rf_high + 0.25}]

# vss shields either side of iref, tied to the ring
foreach y [list [expr {$rf_low - 1.4}] [expr {$rf_low + 0.8}]] {
    rect m2 0 $y 5.0 [expr {$y + 0.6}]
    via 1 0.15 [expr {$y + 0.15}] 0.45 [expr {$y + 0.45}] x
}

# Cf beside the gate line, its bottom plate on MS's own vss riser
set cf_x 24.0
set cf_y 48.0
place cf $cf $cf_x $cf_y
rect m4 [expr {$gate_x0 - 0.2}] [expr {$cf_y + 1.5}] [expr {$cf_x - 5.0}] [expr {$cf_y + 2.5}]
stack 2 4 [expr {$gate_x0 - 0.05}] [expr {$cf_y + 1.6}] [expr {$gate_x1 + 0.05}] [expr {$cf_y + 2.4}]
rect m2 $gate_x0 [expr {$cf_y + 1.5}] $gate_x1 [expr {$top_row + 1.5}]

# MS's source returns to the vss pin on a riser of its own
rect m3 $vss_x0 0 $vss_x1 [expr {$top_row - 0.47}]
stack 1 3 [expr {$vss_x0 + 0.05}] 0.15 [expr {$vss_x1 - 0.05}] 0.45 x

# MIM array: Cout in the first column, Cdecb along the bottom row, Cbd above it
proc column {c} {expr {$::array_x + $::pitch_x * $c}}
proc row {r} {expr {$::array_y + $::pitch_y * $r}}
for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < 3} {incr r} {
        if {$c == 0} {
            set name cout_$r
        } elseif {$r == 0} {
            set name cdecb_$c
        } else {
            set name cbd_${r}_$c
        }
        place $name $unit [column $c] [row $r]
    }
}

# Top plates join in columns on metal 4, each column of vdd_buf up to the band.
# The generator's bottom plate strip on metal 4 stays clear at each unit's right.
for {set c 0} {$c < $columns} {incr c} {
    set top [expr {$c == 0 ? [row 2] + 14.24 : $band_y0 + 0.5}]
    rect m4 [expr {[column $c] - 14.97}] [expr {[row 0] - 14.24}] [expr {[column $c] + 13.51}] $top
}
rect m4 $drain_x0 $band_y0 $width $band_y1

# bottom plates: rfout in the first column down to its pin
rect m3 [expr {[column 0] - 15.365}] 0 [expr {[column 0] + 15.365}] [expr {[row 2] + 14.635}]

# Cdecb to the ring along the bottom, Cbd joined as one plate (dmpb)
set plates_x0 [expr {[column 1] - 15.365}]
set plates_x1 [expr {[column [expr {$columns - 1}]] + 15.365}]
rect m3 $plates_x0 0.1 $plates_x1 [expr {[row 0] + 14.635}]
stack 1 3 [expr {$plates_x0 + 0.5}] 0.15 [expr {$plates_x1 - 0.5}] 0.45 x
rect m3 $plates_x0 [expr {[row 1] - 14.635}] $plates_x1 [expr {[row 2] + 14.635}]

# Rbd units above the array under the supply band, dmpb heads down to the plates
set rbd_x0 80.0
for {set k 0} {$k < 8} {incr k} {
    set x [expr {$rbd_x0 + 6.5 * $k}]
    place rbd[expr {$k + 1}] $rbd $x $rbd_y
    stack 1 3 [expr {$x - 2.5}] [expr {$rbd_y - 2.45}] [expr {$x + 2.5}] [expr {$rbd_y - 1.95}] x
    rect m1 [expr {$x - 0.5}] [expr {$rbd_y + 2.4}] [expr {$x + 0.5}] $height
}
rect m3 [expr {$rbd_x0 - 3.0}] [expr {[row 2] + 14.0}] [expr {$rbd_x0 + 6.5 * 7 + 3.0}] [expr {$rbd_y - 1.9}]

# vss ring, and a tap bar under the MS rows for the latch-up rule
tap 0 0 $width 0.33
tap 0 [expr {$height - 0.33}] $width $height
tap 0 0 0.33 $height
tap [expr {$width - 0.33}] 0 $width $height
tap 0 [expr {$sink_y - 2.6}] 40.0 [expr {$sink_y - 2.27}]
rect m1 0 0 $width 0.6
rect m1 0 [expr {$height - 0.6}] $width $height
rect m1 0 0 0.6 $height
rect m1 [expr {$width - 0.6}] 0 $width $height
rect m1 0 [expr {$sink_y - 2.7}] 40.0 [expr {$sink_y - 2.17}]

# pins
set rfout_x [column 0]
pin drain 1 m2 0 [expr {$follower_y - 0.2}] 0.3 [expr {$follower_y + 0.2}]
pin iref 2 m2 0 [expr {$rf_low - 0.3}] 0.3 [expr {$rf_low + 0.3}]
pin rfout 3 m3 [expr {$rfout_x - 2.0}] 0 [expr {$rfout_x + 2.0}] 0.3
pin vdd_buf 4 m4 [expr {$width - 0.3}] $band_y0 $width $band_y1
pin vss 5 m3 $vss_x0 0 $vss_x1 0.3

file mkdir build/layout
select top cell
gds write build/layout/lna_buffer.gds
quit -noprompt
