source [file join [file dirname [info script]] paint.tcl]
file mkdir build/layout
cd build/layout
file delete -force ulua_tg.mag
load ulua_tg

# place a generated device with the centre of its gate on (x, y)
proc device {name x y type gate args} {
    set cell [magic::gencell_makecell sky130::$type {*}$args]
    load $cell
    select top cell
    select area $gate
    lassign [lmap v [select bbox] {magic::i2u $v}] x0 y0 x1 y1
    load ulua_tg
    set dx [expr {$x - ($x0 + $x1) / 2.0}]
    set dy [expr {$y - ($y0 + $y1) / 2.0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${dx}um ${dy}um
    identify $name
}

# one finger each, so that a and b carry equal junctions of the minimum 0.29 um diffusion
set py 3.65 ;# pfet well 0.34 um clear of the nfet diffusion (diff/tap.9)
device xm1 0 0 sky130_fd_pr__nfet_01v8_lvt nmoslvt w 2 l 0.15 nf 1 guard 0 topc 0 botc 1
device xm2 0 $py sky130_fd_pr__pfet_01v8_lvt pmoslvt w 4 l 0.35 nf 1 guard 0 topc 1 botc 0

# a and b straps joining the two devices
rect m1 -0.435 0.6 -0.195 [expr {$py - 1.6}]
rect m1 0.195 0.6 0.435 [expr {$py - 1.6}]

# substrate and well ties
# the substrate tie sits 0.235 um below the nfet gate contact (licon.9 with psdm.5a)
tie psd psc -0.33 0.33 -1.75
tie nsd nsc -0.33 0.33 [expr {$py + 2.74}]
rect nwell -0.645 [expr {$py - 2.31}] 0.645 [expr {$py + 3.065}]

# gate pads, widened to the met1 minimum area
rect m1 -0.2 -1.39 0.2 -1.16
rect m1 -0.2 [expr {$py + 2.205}] 0.2 [expr {$py + 2.435}]

# ports
pin a m1 -0.27 1.2 1
pin b m1 0.27 1.2 2
pin en m1 0 -1.275 3
pin en_b m1 0 [expr {$py + 2.32}] 4
pin vdd m1 -0.33 [expr {$py + 2.74}] 5
pin vss m1 -0.33 -1.75 6

select top cell
puts "ulua_tg bbox [lmap v [box values] {magic::i2u $v}]"
catch {cellname delete (UNNAMED)}
writeall force
quit -noprompt
