# Boxes and contact stacks in um, shared by the layout scripts.
proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon {x y} {
    square locali $x $y 0.085
    square metal1 $x $y 0.145
    square mcon $x $y 0.085
}

proc via1 {x y} {
    square metal1 $x $y 0.22
    square metal2 $x $y 0.22
    square via1 $x $y 0.15
}

proc via2 {x y} {
    square metal2 $x $y 0.25
    square metal3 $x $y 0.25
    square via2 $x $y 0.16
}

proc via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
    square via3 $x $y 0.16
}
