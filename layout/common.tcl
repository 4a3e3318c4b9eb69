proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    rect metal3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    rect metal4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# a point port with its label
proc pin {name layer x y index} {
    rect $layer [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    label $name c $layer
    port make $index
}

# one kit cell for each set of parameters; gencell leaves its new cell open,
# so the cell being drawn ($top) is loaded again
proc device {name args} {
    global kit cells top
    if {![info exists cells($name$args)]} {
        set cells($name$args) [magic::gencell_makecell $kit$name {*}$args]
        load $top
    }
    return $cells($name$args)
}

# a switch's source or drain strip of side s at distance u from the axis, up
# from the cell's top row ytop to the track of its net, tapped there by the
# cell's own tap procedure
proc strip {s u net} {
    global ytop track
    set x [expr {$s*$u}]
    set y [dict get $track $net]
    rect metal1 [expr {$x-0.115}] [expr {$ytop-0.3}] [expr {$x+0.115}] [expr {$y+0.16}]
    via1 $x $y
    tap $s/$net $x
}
