proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# horizontal tie strip centred on y; its mcon stops 0.1 um short of the left end
# so that the port label there lands on bare metal1
proc tie {diffusion contact x0 x1 y} {
    rect $diffusion [expr {$x0 - 0.12}] [expr {$y - 0.145}] [expr {$x1 + 0.12}] [expr {$y + 0.145}]
    rect $contact $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect li [expr {$x0 - 0.08}] [expr {$y - 0.085}] [expr {$x1 + 0.08}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.1}] [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect m1 [expr {$x0 - 0.06}] [expr {$y - 0.115}] [expr {$x1 + 0.06}] [expr {$y + 0.115}]
}

proc pin {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
}
