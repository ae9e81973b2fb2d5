# Drawing procedures shared by the sf_buffer, cs_stage and bias_bank scripts

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Metal margins cover each via's surround and its one-direction extension.
proc via {cut x1 y1 x2 y2} {
    array set metals {via1 {m1 m2 0.06} via2 {m2 m3 0.05} via3 {m3 m4 0.05} via4 {m4 m5 0.12}}
    lassign $metals($cut) lower upper margin
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
    rect $cut $x1 $y1 $x2 $y2
}

proc stack {cuts x1 y1 x2 y2} {
    foreach cut $cuts { via $cut $x1 $y1 $x2 $y2 }
}

# Device placed by the centre of its bounding box, or by its lower-left corner with corner 1,
# after a turn in degrees or a flip. Box values come in Magic's internal unit of 5 nm.
proc place {name device x y {turn 0} {corner 0} args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$turn eq "flip"} { sideways } elseif {$turn} { clockwise $turn }
    lassign [box values] x1 y1 x2 y2
    if {!$corner} {
        set x [expr {$x - ($x2 - $x1) / 400.0}]
        set y [expr {$y - ($y2 - $y1) / 400.0}]
    }
    move to ${x}um ${y}um
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Stripe i of a device centred at cx, fingers of pitch p
proc stripe {cx nf p i} { expr {$cx + ($i - $nf / 2.0) * $p} }

# Vias from the stripes of one parity to the band above (side 1) or below (side -1) the centre line.
# They take no metal1 margin across the stripe, which leaves room beside them at the 0.44 um
# pitch of a single finger; the stripe itself gives the margin along it.
proc band_vias {cx yc nf p parity side} {
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set x [stripe $cx $nf $p $i]
        if {$side > 0} {
            rect via1 [expr {$x - 0.13}] [expr {$yc + 0.45}] [expr {$x + 0.13}] [expr {$yc + 2.15}]
        } else {
            rect via1 [expr {$x - 0.13}] [expr {$yc - 2.15}] [expr {$x + 0.13}] [expr {$yc - 0.45}]
        }
    }
}
