# Drawing helpers shared by the layout scripts. Coordinates are in um.

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    label $name c $layer
    port make
}

proc cut {layer x y} {
    global via
    rect $layer [expr {$x - $via / 2}] [expr {$y - $via / 2}] [expr {$x + $via / 2}] [expr {$y + $via / 2}]
}

proc terminal_via {x y width outward} {
    if {$width < 0.5} {
        rect m1 [expr {$x - 0.15}] [expr {$y - $outward * 0.1}] [expr {$x + 0.15}] [expr {$y + $outward * 0.35}]
        set y [expr {$y + $outward * 0.1}]
    }
    cut v1 $x $y
    return $y
}

proc extend_track {net x} {
    upvar #0 track_ends ends
    if {[dict exists $ends $net]} {
        lassign [dict get $ends $net] low high
        dict set ends $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set ends $net [list $x $x]
    }
}
