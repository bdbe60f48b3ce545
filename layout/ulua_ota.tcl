file mkdir build/layout
cd build/layout
drc off
snap internal

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
            [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc vstrap {layer x y1 y2 {half 0.16}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hstrap {layer y x1 x2 {half 0.16}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.19
    square m3 $x $y 0.25
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.25
    square m4 $x $y 0.25
    square via3 $x $y 0.16
}

proc device {kind args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args]
}

proc place {cell x y {orient ""}} {
    getcell $cell {*}$orient child 0 0 parent [um $x] [um $y]
}

# gate pads of one device joined into a bar; returns the bar's centre line
proc gate_bar {x0 y_diff_top nf finger_pitch length pad_gap} {
    set half [expr {($nf - 1) / 2.0 * $finger_pitch + $length / 2.0 - 0.02}]
    set y1 [expr {$y_diff_top + $pad_gap}]
    rect m1 [expr {$x0 - $half}] $y1 [expr {$x0 + $half}] [expr {$y1 + 0.23}]
    return [expr {$y1 + 0.115}]
}

# tap ring on li under metal1, contacts kept off the corners
proc ring {tap contact x1 y1 x2 y2} {
    set h 0.085
    foreach {ax1 ay1 ax2 ay2} [list \
            [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}] \
            [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}] \
            [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}] \
            [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]] {
        rect $tap $ax1 $ay1 $ax2 $ay2
        rect li $ax1 $ay1 $ax2 $ay2
        rect m1 [expr {$ax1 - 0.06}] [expr {$ay1 - 0.06}] [expr {$ax2 + 0.06}] [expr {$ay2 + 0.06}]
    }
    foreach {ax1 ay1 ax2 ay2} [list \
            [expr {$x1 + 0.3}] [expr {$y1 - $h}] [expr {$x2 - 0.3}] [expr {$y1 + $h}] \
            [expr {$x1 + 0.3}] [expr {$y2 - $h}] [expr {$x2 - 0.3}] [expr {$y2 + $h}] \
            [expr {$x1 - $h}] [expr {$y1 + 0.3}] [expr {$x1 + $h}] [expr {$y2 - 0.3}] \
            [expr {$x2 - $h}] [expr {$y1 + 0.3}] [expr {$x2 + $h}] [expr {$y2 - 0.3}]] {
        rect $contact $ax1 $ay1 $ax2 $ay2
        rect mcon $ax1 $ay1 $ax2 $ay2
    }
}

proc pin {name layer x y index} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make $index
}

cellname create ulua_ota
load ulua_ota
box values 0 0 0 0

# outline set by the sense resistors' two 75 um stripes
set cell_left -60.0
set cell_right 60.0
set cell_top 84.0

# device cells

# 34 fingers a row, 32 active and a dummy at each end; metal1 stays off the fingers,
# since a full-height contact strip couples 0.43 fF to each neighbouring gate
set pair_cell [device pfet_01v8_lvt w 8 l 1 nf 34 guard 0 topc 1 botc 0 viasrc +5 viadrn +5]
set tail_cell [device pfet_01v8_lvt w 12 l 2 nf 6 guard 1 topc 1 botc 0 \
        viagt 100 viagb 100 viagl 80 viagr 80]
set load_cell [device pfet_01v8 w 6 l 1 nf 12 guard 1 topc 1 botc 0 \
        viagt 100 viagb 100 viagl 80 viagr 80]
set mirror_cell [device nfet_01v8_lvt w 8 l 4 nf 4 guard 1 topc 1 botc 0 viagb 100]
set driver_cell [device nfet_01v8_lvt w 7 l 1 nf 4 guard 1 topc 1 botc 0 viagb 100]
set sense_cell [device res_high_po_0p35 l 75 nx 2 guard 1 viagb 100]
set null_cell [device res_high_po_0p35 l 3 nx 1 guard 1 viagb 100]

# top-plate contact narrowed to one edge strip: Magic counts metal4 over metal3 under a
# full contact as a second capacitor in parallel, 65 fF on each Miller capacitor
set miller_cell [device cap_mim_m3_1 w 27.24 l 27.24 ccov +10]
set lead_cell [device cap_mim_m3_1 w 6.92 l 6.92 ccov +20]

# input pair rows

# rows 1 and 2 share one source and drain zone with straight-through strips, so they
# carry the same pattern; every row holds eight pairs of each device
set pitch 1.29
set row_pattern(0) ABBAABBAABBAABBA
set row_pattern(1) BAABBAABBAABBAAB
set row_pattern(2) BAABBAABBAABBAAB
set row_pattern(3) ABBAABBAABBAABBA
array set drain_net {A o1p B o1n}
array set gate_net {A inp B inn}

set row_y(0) 25.5
set row_y(1) [expr {$row_y(0) + 11.11}]
set row_y(2) [expr {$row_y(1) + 10.56}]
set row_y(3) [expr {$row_y(2) + 11.11}]
foreach r {0 1 2 3} orient {{} v {} v} {
    place $pair_cell 0 $row_y($r) $orient
}

proc contact_x {j} {
    return [expr {($j - 17) * $::pitch}]
}

proc finger_x {f} {
    return [expr {($f - 16.5) * $::pitch}]
}

proc contact_net {r j} {
    if {$j % 2 == 1 || $j == 0 || $j == 34} {
        return tail
    }
    return $::drain_net([string index $::row_pattern($r) [expr {$j / 2 - 1}]])
}

# source and drain zones

# each zone: diffusion edge, direction away from the row, rows served, buses outward;
# the orders alternate so that o1p and o1n run beside tail equally often
set zone_list [list \
        [list [expr {$row_y(0) - 4.18}] -1 {0} {tail o1p o1n}] \
        [list [expr {$row_y(1) + 4.18}] 1 {1 2} {o1p tail o1n}] \
        [list [expr {$row_y(3) + 4.18}] 1 {3} {tail o1n o1p}]]
set bus_edge 23.0
set pair_ring_x 24.0

foreach zone $zone_list {
    lassign $zone edge dir rows order
    set r [lindex $rows 0]
    foreach net $order offset {0.5 1.1 1.7} {
        set y [expr {$edge + $dir * $offset}]
        set bus_y($net,$r) $y
        if {$net eq "tail"} {
            hstrap m2 $y -$pair_ring_x $pair_ring_x
            via1 -$pair_ring_x $y
            via1 $pair_ring_x $y
        } elseif {$net eq "o1p"} {
            hstrap m2 $y -$bus_edge [contact_x 32]
            via2 -$bus_edge $y
        } else {
            hstrap m2 $y [contact_x 2] $bus_edge
            via2 $bus_edge $y
        }
    }

    # strips reach 0.5 um into the row to meet the generator's short contact landing
    for {set j 0} {$j <= 34} {incr j} {
        set x [contact_x $j]
        set y $bus_y([contact_net $r $j],$r)
        if {[llength $rows] == 2} {
            vstrap m1 $x [expr {$edge - 0.5}] [expr {$edge + 2.7}] 0.115
        } else {
            vstrap m1 $x [expr {$edge - 0.5 * $dir}] $y 0.115
        }
        via1 $x $y
    }
}

# gate zones

# the lower row drops its stubs from the left finger of each pair, the upper row from
# the right one, so stubs of opposite rows never meet; inp and inn 1.18 um apart,
# since at the 0.28 um minimum they coupled 22 fF across the summing nodes
set strap_x(inp) -3.0
set strap_x(inn) 3.0
array set gate_offset {inp 0.55 inn 2.05}
foreach {lower upper} {0 1 2 3} {
    set base [expr {$row_y($lower) + 4.255}]
    foreach net {inp inn} {
        set y [expr {$base + $gate_offset($net)}]
        hstrap m2 $y [expr {[finger_x 1] - 0.16}] [expr {[finger_x 32] + 0.16}]
        via2 $strap_x($net) $y
        via3 $strap_x($net) $y
        set gate_y($net,$lower) $y
    }
    foreach r [list $lower $upper] {
        if {$r == $lower} {
            set pad_lo [expr {$row_y($r) + 4.025}]
            set pad_edge [expr {$row_y($r) + 4.255}]
            set first 1
        } else {
            set pad_lo [expr {$row_y($r) - 4.255}]
            set pad_edge $pad_lo
            set first 2
        }
        for {set k 0} {$k < 16} {incr k} {
            set net $gate_net([string index $row_pattern($r) $k])
            rect m1 [expr {[finger_x [expr {2 * $k + 1}]] - 0.48}] $pad_lo \
                    [expr {[finger_x [expr {2 * $k + 2}]] + 0.48}] [expr {$pad_lo + 0.23}]
            set x [finger_x [expr {2 * $k + $first}]]
            set y [expr {$base + $gate_offset($net)}]
            vstrap m1 $x $pad_edge $y 0.085
            via1 $x $y
        }

        # dummy gates onto their outer tail contact
        if {$r == $lower} {
            set y1 [expr {$row_y($r) + 3.4}]
            set yc [expr {$row_y($r) + 3.5}]
        } else {
            set y1 [expr {$row_y($r) - 3.4}]
            set yc [expr {$row_y($r) - 3.67}]
        }
        foreach x [list [contact_x 0] [contact_x 34]] side {1 -1} {
            rect m1 [expr {$x - 0.115 * $side}] $y1 [expr {$x + 0.6 * $side}] $pad_edge
            rect mcon [expr {$x - 0.085}] $yc [expr {$x + 0.085}] [expr {$yc + 0.17}]
        }
    }
}

# pair straps and well ring

vstrap m3 -$bus_edge [expr {$bus_y(o1p,0) - 0.25}] [expr {$bus_y(o1p,3) + 0.25}] 0.3
vstrap m3 $bus_edge [expr {$bus_y(o1n,0) - 0.25}] [expr {$bus_y(o1n,3) + 0.25}] 0.3
set pair_ring_lo [expr {$row_y(0) - 6.58}]
set pair_ring_hi [expr {$row_y(3) + 6.58}]
ring nsd nsc -$pair_ring_x $pair_ring_lo $pair_ring_x $pair_ring_hi

# a tap row across the middle zone keeps every finger within 15 um of a well tie (LU.3)
set y [expr {$row_y(1) + 5.28}]
hstrap nsd $y -$pair_ring_x $pair_ring_x 0.085
hstrap li $y -$pair_ring_x $pair_ring_x 0.085
hstrap nsc $y [expr {-$pair_ring_x + 0.3}] [expr {$pair_ring_x - 0.3}] 0.085
rect nwell [expr {-$pair_ring_x - 0.4}] [expr {$pair_ring_lo - 0.4}] \
        [expr {$pair_ring_x + 0.4}] [expr {$pair_ring_hi + 0.4}]
foreach net {inp inn} {
    vstrap m4 $strap_x($net) [expr {$gate_y($net,0) - 0.25}] $cell_top 0.25
}

# rails

rect m1 $cell_left 0 $cell_right 1.2
rect m1 $cell_left 82.8 $cell_right $cell_top

# tail source

set tail_y 75.48
place $tail_cell 0 $tail_y
for {set j 0} {$j <= 6} {incr j} {
    via1 [expr {($j - 3) * 2.29}] [expr {$j % 2 ? 71.0 : 79.8}]
}
hstrap m2 79.8 -7.44 7.44
via1 -7.44 79.8
via1 7.44 79.8
hstrap m2 71.0 -4.58 4.58
via2 0 71.0
vstrap m3 0 $pair_ring_hi 71.0 0.25
via2 0 $pair_ring_hi
via1 0 $pair_ring_hi
rect m1 -7.6 82.0 7.6 82.8
set y [gate_bar 0 [expr {$tail_y + 5.82}] 6 2.29 2 0.205]
via1 -5.725 $y
vstrap m2 -5.725 $y $cell_top

# first-stage loads

set mirror_y 6.5
place $mirror_cell 0 $mirror_y
foreach x {-4.29 4.29} {
    vstrap m1 $x 1.9 [expr {$mirror_y - 4.155}] 0.115
}
rect m1 -9.2 1.0 9.2 1.9
via1 -8.58 8.5
via1 8.58 8.5
hstrap m2 8.5 -$bus_edge 8.58
via2 -$bus_edge 8.5
vstrap m3 -$bus_edge 8.25 $bus_y(o1p,0) 0.3

# o1n's bus runs as far as o1p's so that both first-stage outputs carry the same wiring
via1 0 6.5
hstrap m2 6.5 -8.58 $bus_edge
via2 $bus_edge 6.5
vstrap m3 $bus_edge 6.25 $bus_y(o1n,0) 0.3

set y [gate_bar 0 [expr {$mirror_y + 3.845}] 4 4.29 4 0.16]
foreach x {-2.145 2.145} {
    via1 $x $y
    vstrap m2 $x $y 13.5
}

# common-mode line

hstrap m2 13.5 [expr {$cell_left + 1.2}] [expr {$cell_right - 1.2}]

# second stage, Miller branch and common-mode sense, left side then its mirror

proc side {s} {
    set xs [expr {$s * 41.0}]
    set o1_x [expr {$s * $::bus_edge}]

    # output load
    set y0 78.48
    place $::load_cell $xs $y0
    for {set j 0} {$j <= 12} {incr j} {
        via1 [expr {$xs + ($j - 6) * 1.29}] [expr {$j % 2 ? 76.3 : 80.3}]
    }
    hstrap m2 80.3 [expr {$xs - 8.31}] [expr {$xs + 8.31}]
    via1 [expr {$xs - 8.31}] 80.3
    via1 [expr {$xs + 8.31}] 80.3
    hstrap m2 76.3 [expr {$xs - 6.45}] [expr {$xs + 6.45}]
    via2 $xs 76.3
    vstrap m3 $xs 67.0 76.3 0.3
    rect m1 [expr {$xs - 8.4}] 82.0 [expr {$xs + 8.4}] 82.8
    set y [gate_bar $xs [expr {$y0 + 2.82}] 12 1.29 1 0.205]
    set x [expr {$xs + $s * 0.645}]
    via1 $x $y
    vstrap m2 $x $y 83.3
    via2 $x 83.3

    # output driver
    set y0 6.0
    place $::driver_cell $xs $y0
    foreach j {0 2 4} {
        vstrap m1 [expr {$xs + ($j - 2) * 1.29}] 1.9 [expr {$y0 - 3.655}] 0.115
    }
    rect m1 [expr {$xs - 3.2}] 1.0 [expr {$xs + 3.2}] 1.9
    via1 [expr {$xs - 1.29}] 5.0
    via1 [expr {$xs + 1.29}] 5.0
    hstrap m2 5.0 [expr {$xs - 1.29}] [expr {$xs + 1.29}]
    via2 $xs 5.0
    vstrap m3 $xs 5.0 40.5 0.3
    set y [gate_bar $xs [expr {$y0 + 3.345}] 4 1.29 1 0.16]
    set x [expr {$xs + $s * 1.935}]
    via1 $x $y
    vstrap m2 $x $y 12.5

    # Miller capacitor, bottom plate on the output, plate contact column outward
    set orient [expr {$s < 0 ? "h" : ""}]
    place $::miller_cell [expr {$s * 41.05}] 53.82 $orient

    # nulling resistor, under the top plate's contact strip
    set xr [expr {$s * 28.2}]
    place $::null_cell $xr 30.0
    via1 $xr 32.5
    via2 $xr 32.5
    via3 $xr 32.5
    vstrap m4 $xr 32.5 41.0 0.25
    via1 $xr 27.5
    via2 $xr 27.5
    vstrap m3 $xr 12.5 27.5 0.25
    via2 $xr 12.5
    vstrap m1 $xr 1.0 25.9 0.3

    # phase-lead capacitor
    set xc [expr {$s * 49.5}]
    place $::lead_cell $xc 22.0 $orient
    vstrap m3 $xc 13.5 18.6 0.25
    via2 $xc 13.5
    set xv [expr {$s * 43.5}]
    hstrap m4 22.0 [expr {$s * 45.8}] $xv 0.25
    via3 $xv 22.0
    vstrap m3 $xv 12.5 22.0 0.25
    via2 $xv 12.5

    # common-mode sense resistor, two stripes in series
    set xr [expr {$s * 58.2}]
    place $::sense_cell $xr 42.0
    set outer [expr {$xr + $s * 0.415}]
    set inner [expr {$xr - $s * 0.415}]
    rect m1 [expr {$xr - 0.54}] 80.0 [expr {$xr + 0.54}] 81.0
    rect m1 [expr {$xr - 1.2}] 1.0 [expr {$xr + 1.2}] 1.9
    via1 $outer 3.5
    vstrap m2 $outer 3.5 13.5
    via1 $inner 3.5
    vstrap m2 $inner 3.5 12.5

    # first-stage output trunk
    hstrap m2 12.5 $inner $o1_x
    via2 $o1_x 12.5
}

side -1
side 1

hstrap m3 83.3 -41.9 41.9 0.3

# ports; vbn has no device in this cell

rect m2 9.8 0.3 10.6 0.9
pin inp m4 -3.0 83.7 1
pin inn m4 3.0 83.7 2
pin outp m3 -41.0 30.0 3
pin outn m3 41.0 30.0 4
pin o1p m3 -$bus_edge 40.0 5
pin o1n m3 $bus_edge 40.0 6
pin cmc m3 -20.0 83.3 7
pin vbp m2 -5.725 83.8 8
pin vbn m2 10.2 0.6 9
pin vdd m1 -55.0 83.4 10
pin vss m1 -55.0 0.6 11

writeall force ulua_ota {*}[cellname list children ulua_ota]
quit -noprompt
