# Drawing procedures shared by the cg_stage and body_net scripts

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

proc device {name generator x y args} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    place $name $x $y
}

# Puts the centre of an instance, which is its device's origin, at x y. With snap internal, a
# micrometre is 200 units.
proc place {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {round($x * 200.0 - ($x2 - $x1) / 2.0)}] [expr {round($y * 200.0 - ($y2 - $y1) / 2.0)}]
    select clear
}

# A via and its landing metals, one layer pair at a time from metal "from" up to metal "to".
proc stack {from to x1 y1 x2 y2} {
    set margin 0.1
    for {set level $from} {$level < $to} {incr level} {
        rect m$level [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
        rect m[expr {$level + 1}] [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
        rect via$level $x1 $y1 $x2 $y2
    }
}

# Tap ring: diffusion, contacts, local interconnect and metal 1, all centred on one line.
proc tapring {diffusion contact x1 y1 x2 y2} {
    ring $diffusion $x1 $y1 $x2 $y2 0.6
    ring $contact [expr {$x1 + 0.175}] [expr {$y1 + 0.175}] [expr {$x2 - 0.175}] [expr {$y2 - 0.175}] 0.25
    ring li [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] 0.4
    ring mcon [expr {$x1 + 0.175}] [expr {$y1 + 0.175}] [expr {$x2 - 0.175}] [expr {$y2 - 0.175}] 0.25
    ring m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}] 0.5
}

proc label_on {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
