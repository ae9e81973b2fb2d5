# ctrl_buf: NMOS row under the PMOS row, R1 and R2 in the channel between them, C1 over the NMOS row

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Device placed by the lower-left corner of its bounding box, after a turn in degrees
proc place {name device x y {turn 0} args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$turn} { clockwise $turn }
    move to ${x}um ${y}um
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# A via1 on a 0.23 um stripe or bar: metal1 as wide as the via, carried 0.06 um past its ends
# along the stripe (axis y) or the bar (axis x), which meets the one-direction enclosure.
proc via1 {axis x1 y1 x2 y2} {
    if {$axis eq "y"} {
        rect m1 $x1 [expr {$y1 - 0.06}] $x2 [expr {$y2 + 0.06}]
    } else {
        rect m1 [expr {$x1 - 0.06}] $y1 [expr {$x2 + 0.06}] $y2
    }
    rect via1 $x1 $y1 $x2 $y2
}

# Routing: metal2 runs up and down, metal3 runs across on tracks 0.34 um high.
proc column {x1 x2 y1 y2} {
    rect m2 $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}

proc cross {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.17}] [expr {$x + 0.165}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc track {y x1 x2} { rect m3 [expr {$x1 - 0.165}] [expr {$y - 0.17}] [expr {$x2 + 0.165}] [expr {$y + 0.17}] }

# A via3 from a track up to metal4, whose lines run 0.4 um wide. The metal3 pad is long enough
# for the minimum area where no track runs on.
proc up {x y} {
    track $y [expr {$x - 0.25}] [expr {$x + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

load ctrl_buf
box 0 0 0 0

# Rows, rails and tracks
set vss_top 1.1
set ynt 5.57
set ypb 11.2
set ytop 19.1
set vdd_bottom 18.0
proc ytrack {k} { expr {6.1 + 0.64 * $k} }

# A transistor with its guard ring, placed by its left ring line x0. NMOS devices hang from
# the channel at ynt and PMOS devices stand on it at ypb. Offsets are the generator's: diffusion
# 0.475 um from a ring side without gate contacts and 0.785 (N) or 0.83 (P) from one with them.
# For L under 0.26 um and more than one finger, the generator alternates the gate contacts
# between the two ends, so those devices get a strap at each end and a link on their left.
proc mos {name model type w l nf x0} {
    global ynt ypb dev
    if {$nf > 1 && $l < 0.26} { set p 0.48 } else { set p [expr {$l + 0.29}] }
    if {$type eq "n"} {
        set far [expr {$nf > 1 ? 0.785 : 0.475}]
        set near 0.785
        set dt [expr {$ynt - $near}]
        set db [expr {$dt - $w}]
        set ring0 [expr {$db - $far}]
        set ring1 $ynt
        set args [list topc 1 botc [expr {$nf > 1}] viagb 100]
    } else {
        set near 0.835
        if {$nf > 1} { set near 0.83 }
        set far [expr {$nf > 1 ? 0.83 : 0.475}]
        set db [expr {$ypb + $near}]
        set dt [expr {$db + $w}]
        set ring0 $ypb
        set ring1 [expr {$dt + $far}]
        set args [list topc [expr {$nf > 1}] botc 1 viagt 100]
    }
    set x1 [expr {$x0 + $nf * $p + 1.14}]
    place $name sky130_fd_pr__$model [expr {$x0 - 0.265}] [expr {$ring0 - 0.265}] 0 \
        w $w l $l nf $nf guard 1 {*}$args
    dict set dev $name [dict create type $type w $w l $l nf $nf p $p x0 $x0 x1 $x1 \
        db $db dt $dt ring0 $ring0 ring1 $ring1]
    return $x1
}

proc get {name key} { global dev; dict get [dict get $dev $name] $key }
proc stripe {name i} { expr {[get $name x0] + 0.57 + $i * [get $name p]} }
proc finger {name j} { expr {[get $name x0] + 0.57 + ($j + 0.5) * [get $name p]} }

# Gate straps, the link between them, and the gate via on the channel side.
# Returns the gate column as {x1 x2 y}.
proc gate {name} {
    set type [get $name type]
    set nf [get $name nf]
    set x0 [get $name x0]
    set db [get $name db]
    set dt [get $name dt]
    set last [expr {[finger $name [expr {$nf - 1}]] + 0.145}]
    if {$type eq "n"} {
        set near1 [expr {$dt + 0.16}]
        set near2 [expr {$dt + 0.39}]
        set far1 [expr {$db - 0.39}]
        set far2 [expr {$db - 0.16}]
        set vy1 [expr {$dt + 0.45}]
        set padlo $near1
        set padhi [expr {$dt + 0.77}]
    } else {
        set near1 [expr {$db - 0.435}]
        set near2 [expr {$db - 0.205}]
        set far1 [expr {$dt + 0.205}]
        set far2 [expr {$dt + 0.435}]
        set vy1 [expr {$db - 0.76}]
        set padlo [expr {$db - 0.82}]
        set padhi $near2
    }
    set lastnear $last
    if {$nf > 1} {
        # contacts on odd fingers at the top, even fingers at the bottom
        set top [expr {($nf - 1) % 2 ? $nf - 1 : $nf - 2}]
        set bottom [expr {($nf - 1) % 2 ? $nf - 2 : $nf - 1}]
        set lasttop [expr {[finger $name $top] + 0.145}]
        set lastbottom [expr {[finger $name $bottom] + 0.145}]
        if {$type eq "n"} {
            set lastnear $lasttop
            set lastfar $lastbottom
        } else {
            set lastnear $lastbottom
            set lastfar $lasttop
        }
        rect m1 [expr {$x0 - 0.05}] $far1 $lastfar $far2
        rect m1 [expr {$x0 - 0.05}] [expr {min($near1, $far1)}] [expr {$x0 + 0.3}] [expr {max($near2, $far2)}]
    }
    rect m1 [expr {$x0 - 0.05}] $near1 $lastnear $near2
    rect m1 [expr {$x0 - 0.05}] $padlo [expr {$x0 + 0.3}] $padhi
    rect via1 [expr {$x0 - 0.005}] $vy1 [expr {$x0 + 0.255}] [expr {$vy1 + 0.26}]
    set ymid [expr {$vy1 + 0.13}]
    column [expr {$x0 - 0.015}] [expr {$x0 + 0.265}] [expr {$ymid - 0.18}] [expr {$ymid + 0.18}]
    return [list [expr {$x0 - 0.015}] [expr {$x0 + 0.265}] $ymid]
}

# Rail side: single-finger sources by their stripe, fingered sources by a band of metal2 on the
# far half with vias down to the ring, and the ring tied to its rail by a strip of metal1. A
# fingered source off the rail (tied 0) keeps its band and leaves out the vias to the ring.
proc rail {name {tied 1}} {
    global vss_top vdd_bottom
    set type [get $name type]
    set nf [get $name nf]
    set x0 [get $name x0]
    set x1 [get $name x1]
    set db [get $name db]
    set dt [get $name dt]
    set mid [expr {($db + $dt) / 2}]
    # A bar that ends within 0.3 um of its rail is carried to it at full width, so no slit is left.
    if {$type eq "n"} {
        set ring [get $name ring0]
        set inset [expr {$ring - 0.115 - $vss_top < 0.3 ? 0.025 : 0.4}]
        rect m1 [expr {$x0 + $inset}] 0 [expr {$x1 - $inset}] $ring
    } else {
        set ring [get $name ring1]
        set inset [expr {$vdd_bottom - $ring - 0.115 < 0.3 ? 0.025 : 0.4}]
        rect m1 [expr {$x0 + $inset}] $ring [expr {$x1 - $inset}] $vdd_bottom
    }
    if {$nf == 1} {
        set x [stripe $name 0]
        if {$type eq "n"} {
            rect m1 [expr {$x - 0.115}] $ring [expr {$x + 0.115}] $db
        } else {
            rect m1 [expr {$x - 0.115}] $dt [expr {$x + 0.115}] $ring
        }
        return
    }
    set xs [list]
    for {set i 0} {$i <= $nf} {incr i 2} { lappend xs [stripe $name $i] }
    set b1 [expr {[lindex $xs 0] - 0.2}]
    set b2 [expr {[lindex $xs end] + 0.2}]
    foreach x $xs {
        if {$type eq "n"} {
            via1 y [expr {$x - 0.13}] [expr {$db + 0.1}] [expr {$x + 0.13}] [expr {$mid - 0.21}]
        } else {
            via1 y [expr {$x - 0.13}] [expr {$mid + 0.21}] [expr {$x + 0.13}] [expr {$dt - 0.1}]
        }
    }
    if {$type eq "n"} {
        rect m2 $b1 [expr {$ring - 0.19}] $b2 [expr {$mid - 0.15}]
    } else {
        rect m2 $b1 [expr {$mid + 0.15}] $b2 [expr {$ring + 0.19}]
    }
    if {!$tied} { return }
    via1 x [expr {$b1 + 0.07}] [expr {$ring - 0.13}] [expr {$b2 - 0.07}] [expr {$ring + 0.13}]
}

# Channel side of a drain: a single stripe by its own via, the odd stripes of a fingered device
# by a band on the near half. Returns the riser into the channel as {x1 x2 y}.
proc drain {name {i 1}} {
    set type [get $name type]
    set nf [get $name nf]
    set w [get $name w]
    set db [get $name db]
    set dt [get $name dt]
    set mid [expr {($db + $dt) / 2}]
    if {$nf == 1} {
        set x [stripe $name $i]
        if {$w < 0.6} {
            set v1 [expr {$mid - 0.13}]
        } elseif {$type eq "n"} {
            set v1 [expr {$dt - 0.36}]
        } else {
            set v1 [expr {$db + 0.1}]
        }
        via1 y [expr {$x - 0.13}] $v1 [expr {$x + 0.13}] [expr {$v1 + 0.26}]
        set y [expr {$type eq "n" ? $v1 - 0.05 : $v1 + 0.31}]
        column [expr {$x - 0.14}] [expr {$x + 0.14}] $y [expr {$v1 + 0.13}]
        return [list [expr {$x - 0.14}] [expr {$x + 0.14}] $y]
    }
    set xs [list]
    for {set i 1} {$i <= $nf} {incr i 2} { lappend xs [stripe $name $i] }
    set b1 [expr {[lindex $xs 0] - 0.2}]
    set b2 [expr {[lindex $xs end] + 0.2}]
    foreach x $xs {
        if {$type eq "n"} {
            via1 y [expr {$x - 0.13}] [expr {$mid + 0.21}] [expr {$x + 0.13}] [expr {$dt - 0.1}]
        } else {
            via1 y [expr {$x - 0.13}] [expr {$db + 0.1}] [expr {$x + 0.13}] [expr {$mid - 0.21}]
        }
    }
    if {$type eq "n"} {
        rect m2 $b1 [expr {$mid + 0.15}] $b2 $dt
        return [list $b1 [expr {min($b2, $b1 + 0.6)}] [expr {$mid + 0.15}]]
    }
    rect m2 $b1 $db $b2 [expr {$mid - 0.15}]
    return [list $b1 [expr {min($b2, $b1 + 0.6)}] [expr {$mid - 0.15}]]
}

# Nets: risers {x1 x2 y} taken to a track, a via2 at each, and the track across them
proc net {name k risers} {
    set y [ytrack $k]
    set xs [list]
    foreach riser $risers {
        lassign $riser x1 x2 y0
        column $x1 $x2 $y0 $y
        set x [expr {($x1 + $x2) / 2}]
        cross $x $y
        lappend xs $x
    }
    track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Ring bars of abutting devices joined across their shared side
proc join_rings {} {
    global dev vss_top vdd_bottom
    foreach a [dict keys $dev] {
        foreach b [dict keys $dev] {
            if {[get $a type] ne [get $b type] || abs([get $a x1] - [get $b x0]) > 0.001} { continue }
            set x [get $b x0]
            if {[get $a type] eq "n"} {
                set y [get $a ring0]
                set y1 [expr {$y - 0.115 - $vss_top < 0.3 ? 0 : $y - 0.115}]
                rect m1 [expr {$x - 0.06}] $y1 [expr {$x + 0.06}] [expr {$y + 0.115}]
            } else {
                set y [get $a ring1]
                set y2 [expr {$vdd_bottom - $y - 0.115 < 0.3 ? $vdd_bottom : $y + 0.115}]
                rect m1 [expr {$x - 0.06}] [expr {$y - 0.115}] [expr {$x + 0.06}] $y2
            }
        }
    }
}

proc height {type w nf} {
    if {$type eq "n"} {
        expr {$w + ($nf > 1 ? 1.57 : 1.26)}
    } else {
        expr {$w + ($nf > 1 ? 1.66 : 1.31)}
    }
}

# Stages left to right, each an NMOS and a PMOS on one left ring line: name model w l nf. Wide
# devices are folded into fingers of 2 to 5.2 um, and LVS sums them back. A row abuts its next
# device only where both have the same height, since the generator's ring contacts then line up.
# Elsewhere rings stand 0.5 um apart, and an output stage leaves 1 um for its pin stub. The
# discharge NOR takes three stages so that its two PMOS abut and its two NMOS abut, because a
# 0.18 um PMOS is 0.03 um wider than its 0.15 um NMOS partner.
set stages {
    {{xm1 nfet_01v8 2 0.15 2} {xm3 pfet_01v8 2 0.18 1} 0}
    {{xm2 nfet_01v8_lvt 0.5 0.25 1} {xm4 pfet_01v8_lvt 1 0.5 1} 0}
    {{xm5 nfet_01v8_lvt 0.5 0.25 1} {xm6 pfet_01v8_lvt 1 0.5 1} 0}
    {{xm8 nfet_01v8 0.42 0.15 1} {xm10 pfet_01v8 1 0.18 1} 0}
    {{xm9 nfet_01v8 0.42 0.15 1} {xm11 pfet_01v8 1 0.15 1} 0}
    {{xm7 nfet_01v8 2 0.15 1} {} 0}
    {{xm12 nfet_01v8 0.84 0.15 1} {xm13 pfet_01v8 2 0.18 1} 0}
    {{xm14 nfet_01v8 3 0.15 2} {xm15 pfet_01v8 4 0.18 4} 0}
    {{xm16 nfet_01v8 0.42 0.25 1} {xm17 pfet_01v8 0.84 0.25 1} 0}
    {{xm18 nfet_01v8 0.42 0.25 1} {xm19 pfet_01v8 0.84 0.25 1} 0}
    {{xm20 nfet_01v8 0.42 0.25 1} {xm21 pfet_01v8 0.84 0.25 1} 0}
    {{} {xm45 pfet_01v8 4 0.18 1} 0}
    {{xm48 nfet_01v8 1 0.15 1} {xm46 pfet_01v8 4 0.18 1} 0}
    {{xm47 nfet_01v8 1 0.15 1} {} 0}
    {{xm22 nfet_01v8 3 0.15 4} {xm23 pfet_01v8 3 0.18 2} 0}
    {{} {xm26 pfet_01v8 0.42 1 1} 0}
    {{xm24 nfet_01v8 3 0.15 1} {xm25 pfet_01v8 3 0.15 2} 0}
    {{xm44 nfet_01v8 3 0.15 2} {xm43 pfet_01v8 5 0.18 6} 0}
    {{xm27 nfet_01v8 3 0.15 2} {xm28 pfet_01v8 5 0.18 6} 0.5}
    {{xm50 nfet_01v8 0.5 0.15 1} {xm49 pfet_01v8 1 0.15 1} 0}
    {{xm56 nfet_01v8 1 0.15 1} {xm53 pfet_01v8 4 0.15 1} 0}
    {{xm55 nfet_01v8 1 0.15 1} {xm52 pfet_01v8 4 0.15 1} 0}
    {{xm54 nfet_01v8 1 0.15 1} {xm51 pfet_01v8 4 0.18 1} 0.5}
    {{xm29 nfet_01v8 2 0.15 4} {xm30 pfet_01v8 5.2 0.15 10} 0.5}
    {{xm31 nfet_01v8 3 0.15 2} {xm32 pfet_01v8 5 0.15 4} 0}
    {{xm33 nfet_01v8 2 0.15 4} {xm34 pfet_01v8 5 0.18 18} 0.5}
    {{xm35 nfet_01v8 3 0.15 1} {xm36 pfet_01v8 4 0.15 3} 0}
    {{xm37 nfet_01v8 2.5 0.15 2} {xm38 pfet_01v8 5 0.18 12} 0.5}
    {{xm39 nfet_01v8 3 0.15 1} {xm40 pfet_01v8 4.5 0.18 2} 0}
    {{xm41 nfet_01v8 2.5 0.15 2} {xm42 pfet_01v8 4.5 0.15 8} 0.5}
}

# Devices
array set end {n 1.1 p 1.1}
array set tall {n 0 p 0}
array set after {n 0 p 0}
foreach stage $stages {
    lassign $stage nspec pspec gap
    set x 0
    set abut [dict create]
    foreach type {n p} spec [list $nspec $pspec] {
        if {$spec eq ""} { continue }
        lassign $spec name model w l nf
        dict set abut $type [expr {abs([height $type $w $nf] - $tall($type)) < 0.001 && $after($type) == 0}]
        set x [expr {max($x, $end($type) + ([dict get $abut $type] ? 0 : 0.5 + $after($type)))}]
    }
    # A row that would stand closer than 0.5 um moves the stage on. Two passes, because a move
    # for one row can leave the other too close.
    for {set pass 0} {$pass < 2} {incr pass} {
        foreach type [dict keys $abut] {
            set gapped [expr {$x - $end($type)}]
            if {$gapped > 0.001 && $gapped < 0.5} { set x [expr {$end($type) + 0.5}] }
        }
    }
    foreach type {n p} spec [list $nspec $pspec] {
        if {$spec eq ""} { continue }
        lassign $spec name model w l nf
        set end($type) [mos $name $model $type $w $l $nf $x]
        set tall($type) [height $type $w $nf]
        set after($type) $gap
    }
}
set width [expr {max($end(n), $end(p)) + $after(p) + 0.3}]

# R2 and R1 along the channel, C1 over the NMOS row
set r2x 0.3
set r2y [ytrack 2]
place xr2 sky130_fd_pr__res_high_po_0p35 [expr {$r2x - 0.265}] [expr {$r2y - 1.005}] 90 w 0.35 l 8
set r1x [expr {[get xm9 x0] + 2.73}]
set r1y [ytrack 5]
place xr1 sky130_fd_pr__res_high_po_0p35 [expr {$r1x - 0.265}] [expr {$r1y - 1.005}] 90 w 0.35 l 58
set width [expr {max($width, $r1x + 63.555)}]
set c1x [expr {[get xm22 x0] + 1.52}]
place xc1 sky130_fd_pr__cap_mim_m3_1 $c1x 0 0 w 7 l 7

# Gates, rails and drains
foreach name [dict keys $dev] { set g($name) [gate $name] }
set series {xm4 xm11 xm46 xm52 xm51}
foreach name [dict keys $dev] {
    if {$name ni $series} { rail $name [expr {$name ne "xm28"}] }
}
foreach name [dict keys $dev] {
    if {$name ni $series} { set d($name) [drain $name] }
}
foreach name $series {
    set s0($name) [drain $name 0]
    set d($name) [drain $name 1]
}
join_rings

# One n-well under the whole PMOS row
rect nwell [expr {[get xm3 x0] - 0.265}] [expr {$ypb - 0.265}] [expr {[get xm42 x1] + 0.265}] [expr {[get xm30 ring1] + 0.265}]

# Rails
rect m1 0 0 $width $vss_top
rect m1 0 $vdd_bottom $width $ytop

# Resistor heads: a via1 landing, which its net takes on to its track
proc head {x y} {
    via1 x [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.19}] [expr {$x + 0.15}] [expr {$y + 0.19}]
    list [expr {$x - 0.14}] [expr {$x + 0.14}] $y
}
set pdhead [head [expr {$r2x + 0.85}] $r2y]
set pdfhead [head [expr {[get xm9 x0] + 1.53}] $r2y]
set delayhead [head [expr {$r1x + 0.8}] $r1y]
set chargehead [head [expr {$r1x + 61.3}] $r1y]

# Output stubs in the gaps after the output PMOS devices. FC, READY_SEQ and READY come up from the
# bottom edge through open NMOS slots.
proc stub {x y} { list [expr {$x - 0.3}] [expr {$x + 0.3}] $y }
set pds [stub [expr {[get xm30 x1] + 0.5}] $ytop]
set pdsb [stub [expr {[get xm34 x1] + 0.5}] $ytop]
set fast [stub [expr {[get xm38 x1] + 0.5}] $ytop]
set fastb [stub [expr {[get xm42 x1] + 0.5}] $ytop]
set fc [stub [expr {[get xm33 x1] + 3.75}] 0]
set ready_seq [stub [expr {[get xm50 x0] - 1.5}] 0]
set ready [stub [expr {[get xm51 x1] + 0.5}] 0]

# Nets on their tracks
net arm 0 [list $d(xm1) $d(xm2) $d(xm4) $g(xm5) $g(xm6)]
net reset 0 [list $d(xm8) $d(xm9) $d(xm11) $g(xm7)]
net window1 0 [list $d(xm16) $d(xm17) $g(xm18) $g(xm19)]
net window2 0 [list $d(xm18) $d(xm19) $g(xm20) $g(xm21) $g(xm45) $g(xm48)]
net READY 0 [list $d(xm56) $d(xm55) $d(xm54) $d(xm51) $ready]
net PDS 0 [list $d(xm29) $d(xm30) $pds]
net stretch 0 [list $d(xm31) $d(xm32) $g(xm33) $g(xm34)]
net FC 0 [list $fc $g(xm35) $g(xm36)]
net FAST 0 [list $d(xm37) $d(xm38) $fast]
net FAST_B 0 [list $d(xm41) $d(xm42) $fastb]
net latched 1 [list $g(xm2) $g(xm4) $d(xm5) $d(xm6) $d(xm7) $g(xm12) $g(xm13)]
net fire 1 [list $d(xm14) $d(xm15) $g(xm16) $g(xm17)]
net READY_SEQ 1 [list $ready_seq $g(xm50) $g(xm49)]
net ready_stack1 1 [list $d(xm53) $s0(xm52)]
net PDS_B 1 [list $d(xm33) $d(xm34) $pdsb]
net fc_buffered 1 [list $d(xm39) $d(xm40) $g(xm41) $g(xm42)]
net pd_filtered 2 [list $g(xm1) $g(xm3) $g(xm8) $g(xm10) $pdfhead]
net fire_b 2 [list $d(xm12) $d(xm13) $g(xm14) $g(xm15) $g(xm46) $g(xm47)]
net ready_stack2 2 [list $d(xm52) $s0(xm51)]
net fc_b 2 [list $d(xm35) $d(xm36) $g(xm37) $g(xm38) $g(xm39) $g(xm40)]
net done_b 3 [list $g(xm9) $g(xm11) $d(xm20) $d(xm21)]
net discharge_stack 3 [list $d(xm45) $s0(xm46)]
net ready_seq_b 3 [list $d(xm50) $d(xm49) $g(xm54) $g(xm51)]
net discharge 4 [list $d(xm46) $d(xm48) $d(xm47) $g(xm22) $g(xm23)]
net fire 4 [list $g(xm55) $g(xm52)]
net fire 5 [list $g(xm44) $g(xm43)]
net sense 7 [list $g(xm26) $d(xm24) $d(xm25) $g(xm27) $g(xm28) $g(xm56) $g(xm53)]
net stretch_b 5 [list $d(xm44) $d(xm27) $d(xm28) $g(xm29) $g(xm30) $g(xm31) $g(xm32)]
net delay 5 [list $delayhead $d(xm22) $d(xm26) $g(xm24) $g(xm25)]
net charge 6 [list $d(xm23) $chargehead]
net arm_supply 7 [list $d(xm3) $s0(xm4)]
net reset_supply 7 [list $d(xm10) $s0(xm11)]

# Fire over C1: every track under 5 keeps clear of the plate, and 5 to 7 are taken there, so fire
# leaves track 1 for a metal4 line above the plate's tongue and comes down to M43 and M44 on a pad
# of track 5 and to the READY gate on track 4.
set fire_left [expr {[get xm22 x0] - 1.5}]
set fire_m43 [expr {[lindex $g(xm43) 0] + 0.14}]
set fire_ready [expr {[lindex $g(xm52) 0] + 0.14}]
set fire_y 10.3
track [ytrack 1] [expr {[lindex $d(xm14) 0] + 0.3}] $fire_left
foreach x [list $fire_left $fire_m43 $fire_ready] k {1 5 4} {
    up $x [ytrack $k]
    rect m4 [expr {$x - 0.2}] [ytrack $k] [expr {$x + 0.2}] [expr {$fire_y + 0.2}]
}
rect m4 [expr {$fire_left - 0.2}] [expr {$fire_y - 0.2}] [expr {$fire_ready + 0.2}] [expr {$fire_y + 0.2}]

# stretch_supply over the PMOS row on metal3, from the M43 drain band to the M28 source band
set bar [expr {([get xm28 dt] + [get xm28 ring1]) / 2}]
foreach i {1 3 5} {
    set x [stripe xm43 $i]
    set y [expr {([get xm43 db] * 3 + [get xm43 dt]) / 4}]
    cross $x $y
    rect m3 [expr {$x - 0.165}] $y [expr {$x + 0.165}] $bar
    cross [stripe xm28 $i] $bar
}
track $bar [stripe xm43 1] [stripe xm28 5]

# PD from the bottom edge to the R2 head
lassign $pdhead hx1 hx2 hy
rect m2 0.3 0 0.9 [expr {$hy + 0.19}]
rect m2 0.9 [expr {$hy - 0.19}] $hx2 [expr {$hy + 0.19}]

# C1: top plate to the delay track, bottom plate by a tongue down to the XM22 source band.
# Unrelated metal3 keeps 1.2 um from the bottom plate, so the tracks over C1 start at 5.
set ctop [expr {$c1x + 1.7}]
rect m4 [expr {$ctop - 0.3}] 6.5 [expr {$ctop + 0.3}] [expr {$r1y + 0.25}]
rect via3 [expr {$ctop - 0.16}] [expr {$r1y - 0.16}] [expr {$ctop + 0.16}] [expr {$r1y + 0.16}]
set cvss [expr {[get xm22 x0] + 0.74}]
rect m3 [expr {$cvss - 0.2}] 1.7 [expr {$c1x + 0.5}] 2.7
rect via2 [expr {$cvss - 0.14}] 1.8 [expr {$cvss + 0.14}] 2.6

# Ports
pin PD m2 0.3 0 0.9 1.0
pin FC m2 [lindex $fc 0] 0 [lindex $fc 1] 1.0
pin READY_SEQ m2 [lindex $ready_seq 0] 0 [lindex $ready_seq 1] 1.0
pin READY m2 [lindex $ready 0] 0 [lindex $ready 1] 1.0
foreach name {PDS PDS_B FAST FAST_B} riser [list $pds $pdsb $fast $fastb] {
    pin $name m2 [lindex $riser 0] [expr {$ytop - 1.0}] [lindex $riser 1] $ytop
}
pin VDD m1 0 $vdd_bottom $width $ytop
pin VSS m1 0 0 $width $vss_top

select top cell
puts "ctrl_buf bbox (um): [lmap v [box values] {expr {$v / 200.0}}]"
gds write build/gds/ctrl_buf.gds
quit -noprompt
