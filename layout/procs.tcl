# ----------------------------------------------------------------------------
# procs.tcl   Drawing helpers of the layout scripts
# ----------------------------------------------------------------------------
# Coordinates are in um. A via pad is 0.32 um across a stripe, so that it
# keeps its spacing to the neighbouring stripe of a 0.15 um device.

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc via1 {x y} {
    pad m1 $x $y 0.32 0.38
    pad m2 $x $y 0.32 0.38
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad m2 $x $y 0.38 0.38
    pad m3 $x $y 0.5 0.5
    pad via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    pad m3 $x $y 0.5 0.5
    pad m4 $x $y 0.5 0.5
    pad via3 $x $y 0.32 0.32
}

proc tap_row {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.2}] [expr {$middle - 0.085}] \
            [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
        rect mcon [expr {$x1 + 0.2}] [expr {$middle - 0.085}] \
            [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$middle - 0.085}] [expr {$y1 + 0.2}] \
            [expr {$middle + 0.085}] [expr {$y2 - 0.2}]
        rect mcon [expr {$middle - 0.085}] [expr {$y1 + 0.2}] \
            [expr {$middle + 0.085}] [expr {$y2 - 0.2}]
    }
    rect m1 $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
