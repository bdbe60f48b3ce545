source [file join [file dirname [info script]] paint.tcl]
file mkdir build/layout
cd build/layout
file delete -force ulua_cmfb.mag
load ulua_cmfb

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# place a generated device with the centre of its marker layer on (x, y)
proc device {name x y orient type marker args} {
    set cell [magic::gencell_makecell sky130::$type {*}$args]
    load $cell
    select top cell
    select area $marker
    lassign [lmap v [select bbox] {magic::i2u $v}] x0 y0 x1 y1
    load ulua_cmfb
    set cx [expr {($x0 + $x1) / 2.0}]
    if {$orient eq "h"} {
        set cx [expr {-$cx}]
    }
    set dx [expr {$x - $cx}]
    set dy [expr {$y - ($y0 + $y1) / 2.0}]
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${dx}um ${dy}um
    identify $name
}

# vias with their extra enclosure along the wires: y on metal1, x on the tracks above
proc via1 {x y} {
    square via1 $x $y 0.13
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    square via2 $x $y 0.14
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    square via3 $x $y 0.16
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    square m4 $x $y 0.165
}

proc track {layer x0 x1 y half} {
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# switch row
# 1.2 um pitch is the pfet diffusion (0.93 um) plus the 0.27 um diffusion spacing
set pitch 1.2
set py 2.15 ;# pfet well 0.34 um clear of the nfet diffusion (diff/tap.9)

# left to right, the n side mirroring the p side about m17
set columns {
    m5  ph2 outp bp
    m1  ph1 bp   vcm
    m3  ph1 cmref tp
    m7  ph2 tp   cmc
    m17 rst cmc  cmref
    m15 ph2 cmc  tn
    m11 ph1 tn   cmref
    m9  ph1 vcm  bn
    m13 ph2 bn   outn
}

# tracks on metal2 over the row, 0.45 um apart so that a via2 fits beside a neighbour
set level [dict create outp 0.55 outn 0.55 bp 1.0 bn 1.0 tp 1.45 tn 1.45 cmc 1.9 vcm 2.35 cmref 2.8]
set gate_level [dict create ph1 -1.35 ph2 -1.75 rst -2.15 ph1_b 4.0 ph2_b 4.4 rst_b 4.8]
set reach [dict create]

# x span of each net's vias
proc extend {net x} {
    global reach
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] low high
        dict set reach $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set reach $net [list $x $x]
    }
}

set i 0
foreach {name gate left right} $columns {
    set x [expr {($i - 4) * $pitch}]
    device x${name}n $x 0 0 sky130_fd_pr__nfet_01v8_lvt nmoslvt w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
    device x${name}p $x $py 0 sky130_fd_pr__pfet_01v8_lvt pmoslvt w 2 l 0.35 nf 1 guard 0 topc 1 botc 0

    foreach net [list $left $right] side {-1 1} {
        set inner [expr {$x + $side * 0.175}]
        set outer [expr {$x + $side * 0.435}]
        rect m1 [expr {min($inner, $outer)}] 0.3 [expr {max($inner, $outer)}] [expr {$py + 1.0}]
        set xv [expr {$x + $side * 0.305}]
        via1 $xv [dict get $level $net]
        extend $net $xv
    }

    rect m1 [expr {$x - 0.13}] [dict get $gate_level $gate] [expr {$x + 0.13}] -0.66
    via1 $x [dict get $gate_level $gate]
    rect m1 [expr {$x - 0.155}] [expr {$py + 1.205}] [expr {$x + 0.155}] [dict get $gate_level ${gate}_b]
    via1 $x [dict get $gate_level ${gate}_b]
    incr i
}

# ties and well
set row_edge [expr {4 * $pitch + 0.645}]
tie psd psc -5.1 5.1 -2.7
tie nsd nsc -5.1 5.1 5.35
rect nwell -$row_edge [expr {$py - 1.31}] $row_edge 5.675

# gate tracks span the row
dict for {net y} $gate_level {
    track m2 -5.3 5.3 $y 0.13
}

# capacitors, one mim each as drawn in the schematic
# c1 and c2 sit 3 um apart so that c3 and c4 below them clear the switch row;
# 1.6 um between capm rows keeps each bottom plate 1.34 um from the other capm (capm.11)
set big 13.99 ;# the schematic's 13.9921 on the 5 nm grid, well inside the 1% of lvs
set small 9.85
set gap 3.0
set row_centre 1.4 ;# lower row centred on the switch row
set upper [expr {$row_centre + $small / 2 + 1.6 + $big / 2}]
set big_x [expr {$gap / 2 + 0.2 + $big / 2}]
set small_x [expr {$gap / 2 + 0.2 + $big - $small / 2}]
device xc1 -$big_x $upper h sky130_fd_pr__cap_mim_m3_1 mimcap w $big l $big
device xc2 $big_x $upper 0 sky130_fd_pr__cap_mim_m3_1 mimcap w $big l $big
device xc3 -$small_x $row_centre h sky130_fd_pr__cap_mim_m3_1 mimcap w $small l $small
device xc4 $small_x $row_centre 0 sky130_fd_pr__cap_mim_m3_1 mimcap w $small l $small

# nets through the middle
foreach net {cmc vcm cmref} {
    lassign [dict get $reach $net] low high
    track m2 [expr {$low - 0.1}] [expr {$high + 0.1}] [dict get $level $net] 0.13
}
via2 0 [dict get $level cmc]
via3 0 [dict get $level cmc]
square m3 0 [dict get $level cmc] 0.25
set plate_bottom [expr {$upper - $big / 2}]
rect m4 -0.2 [dict get $level cmc] 0.2 [expr {$plate_bottom + 1.0}]
rect m4 [expr {-$big_x}] [expr {$plate_bottom + 0.4}] $big_x [expr {$plate_bottom + 1.0}]

# each side, mirrored
foreach side {-1 1} out {outp outn} top {tp tn} bottom {bp bn} {
    set capm_inner [expr {$side * ($small_x - $small / 2)}]

    # output riser on metal3, 1.34 um clear of the small capm (capm.11)
    set riser [expr {$side * 4.2}]
    lassign [dict get $reach $out] low high
    track m2 [expr {min($low, $riser) - 0.1}] [expr {max($high, $riser) + 0.1}] [dict get $level $out] 0.13
    via2 $riser [dict get $level $out]
    rect m3 [expr {$riser - 0.19}] [dict get $level $out] [expr {$riser + 0.19}] [expr {$plate_bottom - 0.1}]

    # bottom plate of the small capacitor through a tab of its own metal3
    set tab [expr {$capm_inner - $side * 0.26}]
    lassign [dict get $reach $bottom] low high
    track m2 [expr {min($low, $tab) - 0.1}] [expr {max($high, $tab) + 0.1}] [dict get $level $bottom] 0.13
    via2 $tab [dict get $level $bottom]

    # top plate of the small capacitor on metal4
    set drop [expr {$side * 3.4}]
    lassign [dict get $reach $top] low high
    track m2 [expr {min($low, $drop) - 0.1}] [expr {max($high, $drop) + 0.1}] [dict get $level $top] 0.13
    via2 $drop [dict get $level $top]
    via3 $drop [dict get $level $top]
    square m3 $drop [dict get $level $top] 0.25
    set plate_edge [expr {$capm_inner + $side * 0.5}]
    rect m4 [expr {min($drop, $plate_edge)}] [expr {[dict get $level $top] - 0.2}] [expr {max($drop, $plate_edge)}] [expr {[dict get $level $top] + 0.2}]
}

# ports
set outer [expr {$gap / 2 + 0.2 + $big + 1.4}]
foreach side {-1 1} {
    rect m4 [expr {$side * $outer - 0.2}] [expr {$upper - 1.0}] [expr {$side * $outer + 0.2}] [expr {$upper + 1.0}]
}
pin outp m4 -$outer $upper 1
pin outn m4 $outer $upper 2
pin cmc m4 0 [expr {$plate_bottom + 0.7}] 3
pin vcm m2 0 [dict get $level vcm] 4
pin cmref m2 0 [dict get $level cmref] 5
set index 6
foreach net {ph1 ph1_b ph2 ph2_b rst rst_b} {
    pin $net m2 -5.2 [dict get $gate_level $net] $index
    incr index
}
pin vdd m1 -5.1 5.35 12
pin vss m1 -5.1 -2.7 13

select top cell
puts "ulua_cmfb bbox [lmap v [box values] {magic::i2u $v}]"
catch {cellname delete (UNNAMED)}
writeall force
quit -noprompt
