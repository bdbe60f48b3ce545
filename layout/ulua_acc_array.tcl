drc off
crashbackups stop
file mkdir build/layout
cd build/layout

# unit pitch
# across: the generator draws the bottom-plate contact strip east of each capm, and capm.11 wants
# 1.34 um from that strip's met3 to the next capm (7.32 um minimum)
set px 7.36
# along: capm.11 against the 0.2 um plate surround (5.86 um minimum)
set py 5.90

# placement: columns -15..15, rows 9 down to -9, inside one ring of dummies; "--" is a dummy.
# Every tap, the feedback (fb) and the offset trims (o1..o3) have their centroid on the centre cell;
# the g cells on the north and south edges are the gain trim, o0 sits one row off the centre.
set plan {
     6p  7n  5n  6n  4p  7p  7n  2n  9p  5p  8p fbn fbp g4p g4p g3p g3p g1p  -- fbp  --  5n  --  --  --  7n  3p  6p  --  4p  6n
     6p  4n  5n  6n  3n  7p  6n  2p  9n  5p  8p fbp  8n g4p g4p o1p g2p g0p  -- fbn  3n  5n  --  --  7p  7n  7p  6p  --  4p  6n
     6p  4n  5n  4p  4p  7p  7n  5n  6n  5p  8p o3n  8n o3p fbp o1n fbn o3n  8p o3p  8n  5n  6p  5p  7p  7n  7p  4n  5n  4p  6n
     6p  4n  5p  4p  7n  7p  1n  5n  6n  5p  3p fbn  8n o3p fbp fbn fbn fbp fbn fbp  1p  5n  6p  5p  6p  7n  3p  6p  5p  4p  6n
     6p  4n  5p  6n  4p  7p  6n  5n  6n  5p  3p fbn  8n fbn fbp fbp fbn fbp fbn fbn  8n  5n  6p  5p  6p  7n  4n  4n  5n  4p  6n
     6p  4n  5p  4p  4p  7p  7n  5n  6n  0p  3p fbn 10p fbn fbp fbn fbn fbp fbn fbp  3n  5n  6p  5p  7p  7n  4n  4n  5p  7p  6n
     6p  1p  5n  4p  3n  7p  6n  5n  6n  5p  8p fbp  8n fbn fbp fbp fbn 11p  8p fbp  3n  5n  6p  5p  6p  7n  7p  4n  5p  4p  6n
     6p  4n  5p  4p  7n  7p  6n  5n  6n  5p  3p o3n  8n fbn fbp fbp fbn fbp 10n o3p  3n  5n  6p  5p  7p  7n  4n  4n  5n  7p  6n
     6p  4n  5p  4p  7n  7p  6n  5n  6n  5p  3p o2n fbp 11n o2p o0p o2n fbp  8p o2p  3n  0n  6p  5p  6p  7n  4n  4n  5p  4p  6n
     5n  4n  5p  0n  3n  4n  7n  5n  6n 10n  3p o3p fbp 11n fbp  -- fbn o3n  8p o3n  3n 10p  6p  5p  6p  4p  4n  0p  5n  1n  5p
     6p  4n  5p  4p  7n  7p  6n  5n  6n  5p  3p 11p  8n o2p o2p o0n o2n o2n  8p 11n  3n  0n  6p  5p  7p  7n  4n  4n  5n  4p  6n
     6p  4n  5p  6n  3n  7p  7n  5n  6n  5p  3p fbp  8n fbn fbp fbn fbn 11p 10n fbn  3n  5n  6p  5p  6p  7n  3p  4n  5p  4p  6n
     6p  4n  5n  6n  7n  7p  6n  5n  6n  5p  3p fbn fbp fbn fbp fbn fbn o3n  8p fbp  3n  5n  6p  5p  6p  7n  7p  6p  5n  4p  6n
     6p  4n  5p  4p  4p  7p  7n  5n  6n  0p  3p fbp 10p fbn fbp fbp fbn o3n  8p fbp  8n  5n  6p  5p  6p  7n  3p  6p  5n  4p  6n
     6p  7n  5n  4p  7n  7p  7n  5n  6n  5p  8p fbn fbp fbn fbp fbn fbn fbp  8p fbn  3n  5n  6p  5p  7p  7n  4n  4n  5n  4p  6n
     6p  4n  5p  4p  4p  7p  7n  5n  6n  5p  1n fbn  8n o3p fbp fbp fbn fbp  8p fbn  8n  5n  6p  5p  6p  7n  4n  4n  5n  7p  6n
     6p  7n  5n  4p  4p  7p  6n  5n  6n  5p  8p fbp  8n o3p fbp o1n fbn fbp  8p fbp  3n  5n  6p  5p  7p  7n  7p  6p  5n  4p  6n
     6p  4n  --  6n  4p  7p  6n  --  --  5p  3p fbn  -- g0n g2n o1p g4n g4n fbn fbp  8n  5n  9n  2p  7p  7n  7p  4n  5p  4p  6n
     6p  4n  --  6n  3n  7p  --  --  --  5p  -- o3n  -- g1n g3n g3n g4n g4n fbn o3p  8n  5n  9p  2n  1p  7n  3p  6p  5p  4p  6n
}

# top-plate straps of each column, west to east: lanes W, C and E
set lanes {
    {t6_p t5_n -} {t4_n t7_n t1_p} {t5_n t5_p -} {t6_n t4_p t0_n} {t3_n t4_p t7_n} {t7_p t4_n -} {t6_n t7_n t1_n} {t5_n t2_p t2_n}
    {t6_n t9_n t9_p} {t5_p t0_p t10_n} {t3_p t8_p t1_n} {sum_n t11_p sum_p} {sum_p t8_n t10_p} {sum_p t11_n sum_n} {sum_n - sum_p} {sum_p sum_n -}
    {sum_n - sum_p} {sum_n t11_p sum_p} {sum_n t8_p t10_n} {sum_p t11_n sum_n} {t8_n t3_n t1_p} {t5_n t0_n t10_p} {t9_p t9_n t6_p} {t2_n t2_p t5_p}
    {t1_p t7_p t6_p} {t7_n t4_p -} {t3_p t7_p t4_n} {t6_p t4_n t0_p} {t5_p t5_n -} {t4_p t7_p t1_n} {t6_n t5_p -}
}

# gain-trim pairs that share one met3 plate, and the unit of each that takes the via
set shared {{-2 9 -1} {-2 8 -1} {0 9 1} {1 -9 1} {1 -8 1} {-1 -9 -1}}

set ncol 15
set nrow 9
set columns {}
for {set c -$ncol} {$c <= $ncol} {incr c} { lappend columns $c }

# contact offsets from a unit's origin, which is the centre of its met3
array set lane_x {W -2.53 C -0.73 E 1.07 J 0.17}
array set ccov {W +0 C 0 E -0}

proc um {value} { format %.3fum $value }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc nets {token} {
    set side [string index $token end]
    set name [string range $token 0 end-1]
    if {[string is integer $name]} { return [list t${name}_$side b${name}_$side] }
    if {$name eq "fb"} { return [list sum_$side out_$side] }
    return [list sum_$side ${name}_$side]
}

# device cells
foreach {key width anchor} {W 4.32 +0 C 4.32 0 E 4.32 -0 g0 2.09 -0 g1 3.01 -0} {
    set cell($key) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $width l $width ccov $anchor]
    # the small ones keep their capm's east edge where a unit's is, so that their contact falls on lane E
    set shift($key) [expr {1.43 - ($width - 1.46) / 2.0}]
}
file delete -force ulua_acc_array.mag
load ulua_acc_array

array set token {}
set r $nrow
foreach line [split [string trim $plan] \n] {
    set c -$ncol
    foreach item $line {
        set token($c,$r) $item
        incr c
    }
    incr r -1
}
set c -$ncol
foreach entry $lanes {
    foreach {lane} {W C E} net $entry { set netlane($c,$net) $lane }
    set lanelist($c) $entry
    incr c
}

# units and dummies
for {set c [expr {-$ncol - 1}]} {$c <= $ncol + 1} {incr c} {
    for {set r [expr {-$nrow - 1}]} {$r <= $nrow + 1} {incr r} {
        set x [expr {$c * $px}]
        set y [expr {$r * $py}]
        set item [expr {[info exists token($c,$r)] ? $token($c,$r) : "--"}]
        if {$item eq "--"} {
            getcell $cell(E) child 0 0 parent [um $x] [um $y]
            # a dummy's top plate goes to its own bottom plate, so that LVS drops it
            rect metal4 [expr {$x + 0.905}] [expr {$y - 0.2}] [expr {$x + 3.07}] [expr {$y + 0.2}]
            continue
        }
        set top [lindex [nets $item] 0]
        set kind [string range $item 0 1]
        if {$kind eq "g0" || $kind eq "g1"} {
            getcell $cell($kind) child 0 0 parent [um [expr {$x + $shift($kind)}]] [um $y]
        } else {
            getcell $cell($netlane($c,$top)) child 0 0 parent [um $x] [um $y]
        }
    }
}
foreach pair $shared {
    lassign $pair c r
    set x [expr {min($c, $c + 1) * $px}]
    rect metal3 [expr {$x + 3.09}] [expr {$r * $py - 2.36}] [expr {$x + $px - 3.09}] [expr {$r * $py + 2.36}]
}

# bus rows: top plates north of the ring, bottom plates south of it
set north [expr {($nrow + 1) * $py + 3.6}]
set south [expr {-($nrow + 1) * $py - 2.9}]
# the summing buses come first and stand apart, since every fF there slows the settling
set topnets {sum_p sum_n}
for {set i 0} {$i < 12} {incr i} { lappend topnets t${i}_p t${i}_n }
set y $north
foreach net $topnets {
    set bus($net) $y
    set y [expr {$y + ($net eq "sum_p" ? 2.4 : $net eq "sum_n" ? 1.7 : 0.7)}]
}
set botnets {out_p out_n}
for {set i 0} {$i < 12} {incr i} { lappend botnets b${i}_p b${i}_n }
foreach g {o0 o1 o2 o3 g0 g1 g2 g3 g4} { lappend botnets ${g}_p ${g}_n }
set y $south
foreach net $botnets {
    set bus($net) $y
    set y [expr {$y - 0.42}]
}

# top-plate straps
foreach c $columns {
    set x [expr {$c * $px}]
    foreach lane {W C E} net $lanelist($c) {
        if {$net eq "-"} continue
        set rows {}
        for {set r -$nrow} {$r <= $nrow} {incr r} {
            if {[info exists token($c,$r)] && $token($c,$r) ne "--" && [lindex [nets $token($c,$r)] 0] eq $net} { lappend rows $r }
        }
        set low [expr {[lindex $rows 0] * $py - 1.965}]
        set high [expr {[lindex $rows end] * $py}]
        set xs [expr {$x + $lane_x($lane)}]
        if {$lane eq "E"} {
            # the east lane steps west above its last unit, clear of the dummies' shorts on that lane
            rect metal4 [expr {$xs - 0.17}] $low [expr {$xs + 0.17}] [expr {$high + 2.95}]
            rect metal4 [expr {$x + $lane_x(J) - 0.17}] [expr {$high + 2.55}] [expr {$xs + 0.17}] [expr {$high + 2.95}]
            set low [expr {$high + 2.55}]
            set xs [expr {$x + $lane_x(J)}]
        }
        set yb $bus($net)
        rect metal4 [expr {$xs - 0.17}] $low [expr {$xs + 0.17}] [expr {$yb + 0.4}]
        rect via3 [expr {$xs - 0.16}] [expr {$yb + 0.04}] [expr {$xs + 0.16}] [expr {$yb + 0.36}]
        lappend span($net) $xs
    }
}

# bottom-plate landings and tracks
foreach pair $shared {
    lassign $pair c r land
    set skip([expr {$land == $c ? $c + 1 : $c}],$r) 1
}
foreach c $columns {
    set x [expr {$c * $px}]
    set order {}
    for {set r -$nrow} {$r <= $nrow} {incr r} {
        if {![info exists token($c,$r)] || $token($c,$r) eq "--" || [info exists skip($c,$r)]} continue
        set net [lindex [nets $token($c,$r)] 1]
        if {[lsearch $order $net] < 0} { lappend order $net }
        set k [lsearch $order $net]
        set xt [expr {$x + 1.55 + 0.4 * $k}]
        set y [expr {$r * $py}]
        rect via2 [expr {$x + 1.55}] [expr {$y - 0.14}] [expr {$x + 1.83}] [expr {$y + 0.14}]
        rect metal2 [expr {$x + 1.505}] [expr {$y - 0.14}] [expr {max($xt + 0.31, $x + 1.905)}] [expr {$y + 0.14}]
        rect via1 $xt [expr {$y - 0.13}] [expr {$xt + 0.26}] [expr {$y + 0.13}]
        set reach($c,$net) [expr {$y + 0.16}]
    }
    foreach net $order k [lsearch -all $order *] {
        set xt [expr {$x + 1.55 + 0.4 * $k}]
        set yb $bus($net)
        rect metal1 $xt [expr {$yb - 0.03}] [expr {$xt + 0.26}] $reach($c,$net)
        rect via1 $xt [expr {$yb + 0.01}] [expr {$xt + 0.26}] [expr {$yb + 0.27}]
        lappend span($net) [expr {$xt + 0.13}]
    }
}

# buses and port labels
foreach net $topnets {
    set xs [lsort -real $span($net)]
    set x1 [expr {[lindex $xs 0] - 0.6}]
    rect metal3 $x1 $bus($net) [expr {[lindex $xs end] + 0.3}] [expr {$bus($net) + 0.4}]
    box values [um $x1] [um $bus($net)] [um [expr {$x1 + 0.3}]] [um [expr {$bus($net) + 0.4}]]
    label $net c metal3
    port make
}
foreach net $botnets {
    set xs [lsort -real $span($net)]
    set x1 [expr {[lindex $xs 0] - 0.6}]
    rect metal2 $x1 $bus($net) [expr {[lindex $xs end] + 0.3}] [expr {$bus($net) + 0.28}]
    box values [um $x1] [um $bus($net)] [um [expr {$x1 + 0.3}]] [um [expr {$bus($net) + 0.28}]]
    label $net c metal2
    port make
}

select top cell
puts "ulua_acc_array bbox [box values]"
save ulua_acc_array
writeall force {*}[concat ulua_acc_array [lsort -unique [lmap {key name} [array get cell] {set name}]]]
quit -noprompt
