drc off
crashbackups stop
set root [pwd]
file mkdir build/layout
cd build/layout

# unit pitch
# across: the generator draws the bottom-plate contact strip east of each capm, and capm.11 wants
# 1.34 um from that strip's met3 to the next capm (7.32 um minimum)
set px 7.36
# along: capm.11 against the 0.2 um plate surround (5.86 um minimum)
set py 5.90

# placement, columns -16..16 and rows 9 down to -9, inside one ring of dummies ("--" is a dummy too).
# Each tap, the feedback (fb) and the offset trims o1..o3 have their centroid on the centre cell.
# Columns -4..-1 and 1..4 hold only summing-node units, one side each, so that no other strap runs
# over them and theirs runs over nothing else; the gain trim (g) sits on their edges and o0 beside
# the centre. Elsewhere each column has at most three top-plate nets, its straps in lanes W, C and E.
# The tables (plan, lanes) are written by layout/ulua_acc_array_plan.py.
source $root/layout/ulua_acc_array_plan.tcl

set ncol 16
set nrow 9
set columns {}
for {set c -$ncol} {$c <= $ncol} {incr c} { lappend columns $c }

# contact offsets from a unit's origin, which is the centre of its met3
array set lane_x {W -2.53 C -0.73 E 1.07 J 0.17}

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
foreach {key width anchor} {W 4.32 +0 C 4.32 0 E 4.32 -0 g0 2.09 +0 g1 3.01 +0} {
    set cell($key) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $width l $width ccov $anchor]
    # the small ones keep their capm's west edge where a unit's is, so that their contact falls on lane W
    set shift($key) [expr {($width - 4.32) / 2.0}]
    set landing($key) [expr {$width - 2.77}]
}
file delete -force ulua_acc_array.mag
load ulua_acc_array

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
    foreach lane {W C E} net $entry { set netlane($c,$net) $lane }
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
        set kind [string range $item 0 1]
        if {$kind ne "g0" && $kind ne "g1"} {
            set kind $netlane($c,[lindex [nets $item] 0])
        }
        getcell $cell($kind) child 0 0 parent [um [expr {$x + $shift($kind)}]] [um $y]
        set unit($c,$r) $kind
    }
}

# bus rows: top plates north of the ring, bottom plates south of it
set north [expr {($nrow + 1) * $py + 3.6}]
set south [expr {-($nrow + 1) * $py - 2.9}]
# taps that dump in the same slot lie side by side, since they join the same summing node then
set topnets {sum_p sum_n}
foreach side {p n} {
    foreach i {0 4 8 1 5 9 2 6 10 3 7 11} { lappend topnets t${i}_$side }
}
set y $north
foreach net $topnets {
    set bus($net) $y
    # top-plate buses run most of the array's width, so they keep 0.86 um apart to cut their coupling
    set y [expr {$y + ($net eq "sum_p" ? 2.4 : 1.2)}]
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
            if {$token($c,$r) ne "--" && [lindex [nets $token($c,$r)] 0] eq $net} { lappend rows $r }
        }
        set low [expr {[lindex $rows 0] * $py - 1.965}]
        set xs [expr {$x + $lane_x($lane)}]
        if {$lane eq "E"} {
            # the east lane steps west below the first dummy above its last unit, clear of that dummy's short
            set r [expr {[lindex $rows end] + 1}]
            while {$r <= $nrow && $token($c,$r) ne "--"} { incr r }
            set high [expr {($r - 1) * $py}]
            rect metal4 [expr {$xs - 0.17}] $low [expr {$xs + 0.17}] [expr {$high + 2.95}]
            rect metal4 [expr {$x + $lane_x(J) - 0.17}] [expr {$high + 2.55}] [expr {$xs + 0.17}] [expr {$high + 2.95}]
            set low [expr {$high + 2.55}]
            set xs [expr {$x + $lane_x(J)}]
        }
        set yb $bus($net)
        rect metal4 [expr {$xs - 0.17}] $low [expr {$xs + 0.17}] [expr {$yb + 0.34}]
        rect via3 [expr {$xs - 0.16}] [expr {$yb + 0.01}] [expr {$xs + 0.16}] [expr {$yb + 0.33}]
        lappend span($net) $xs
    }
}

# bottom-plate landings and tracks
foreach c $columns {
    set x [expr {$c * $px}]
    set order {}
    for {set r -$nrow} {$r <= $nrow} {incr r} {
        if {$token($c,$r) eq "--"} continue
        set net [lindex [nets $token($c,$r)] 1]
        if {[lsearch $order $net] < 0} { lappend order $net }
        set k [lsearch $order $net]
        set xt [expr {$x + 1.55 + 0.4 * $k}]
        set xv [expr {$x + $landing($unit($c,$r))}]
        set y [expr {$r * $py}]
        rect via2 $xv [expr {$y - 0.14}] [expr {$xv + 0.28}] [expr {$y + 0.14}]
        rect metal2 [expr {$xv - 0.045}] [expr {$y - 0.14}] [expr {max($xt + 0.31, $xv + 0.355)}] [expr {$y + 0.14}]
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
foreach {nets layer height} [list $topnets metal3 0.34 $botnets metal2 0.28] {
    foreach net $nets {
        set xs [lsort -real $span($net)]
        set x1 [expr {[lindex $xs 0] - 0.6}]
        rect $layer $x1 $bus($net) [expr {[lindex $xs end] + 0.3}] [expr {$bus($net) + $height}]
        box values [um $x1] [um $bus($net)] [um [expr {$x1 + 0.3}]] [um [expr {$bus($net) + $height}]]
        label $net c $layer
        port make
    }
}

select top cell
puts "ulua_acc_array bbox [box values]"
save ulua_acc_array
writeall force {*}[concat ulua_acc_array [lsort -unique [lmap {key name} [array get cell] {set name}]]]
quit -noprompt
