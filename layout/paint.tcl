# painting in um, shared by the cell scripts: a rectangle of one layer, a cell placed by its origin,
# a 0.2 um square via cut
proc f {v} { return [format %.3f $v] }
proc rect {layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
proc place {inst cell x y} {
    getcell $cell child 0 0 parent [f $x]um [f $y]um
    identify $inst
}
proc cut {layer x y} { rect $layer [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }
