# bias_bank: PMOS row on top, resistor array over the NMOS row, CG1 beside them

source layout/procs.tcl

# Routing grid: metal2 runs up and down, metal3 runs across on tracks 0.34 um high.
proc column {x y1 y2} { rect m2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2 }

proc track {y x1 x2} { rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}] }

# A via2 on a column where it meets a track; the column gives the metal2 extension.
proc cross {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.17}] [expr {$x + 0.165}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# A via1 on a drain or source stripe, between y1 and y2
proc tap_stripe {x y1 y2} {
    column $x [expr {$y1 - 0.05}] [expr {$y2 + 0.05}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# A stripe taken down (or up) on metal2 to the height y
proc drop {x y1 y2 y} {
    tap_stripe $x $y1 $y2
    column $x [expr {min($y, $y1)}] [expr {max($y, $y2)}]
}

# Gate strap widened for a via1 to metal2 at x
proc strap_via {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Ring side widened for a via1 at x
proc ring_via {x y} {
    rect m1 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    column $x [expr {$y - 0.19}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

load bias_bank
box 0 0 0 0

# Rows and tracks
set ring0 0.6
set gap 1.0
set ynt 7.4
set ypb 23.8
set rail1 0.55
set rail2 1.15
set cn [list 7.9 8.6 9.3 10.0]
set cp [list 19.9 20.6 21.3 22.0 22.7 23.4]
lassign $cn cnNIB cnVG1R cnVG1 cnVG6
lassign $cp k0 k1 k2 k3 k4 k5

# NMOS row, top-aligned at ynt so that every gate strap is on one line
proc ncentre {w} { expr {$::ynt - $w / 2.0 - 0.785} }
set padn1 [expr {$ynt - 0.625}]
set padn2 [expr {$ynt - 0.395}]
set padn [expr {($padn1 + $padn2) / 2}]

set xtail [expr {$ring0 + 0.74}]
set xrc1 [expr {$xtail + 0.74 + $gap + 0.74}]
set ytail [expr {0.83 + 0.36 + 2.645}]
set yrc1 [expr {0.83 + 0.425 + 2.645}]
# RC2 is six 20.83 um bars of the array and this 0.72 um tail, 125.7 um in all. Each extra piece
# brings its own contact head, which leaves the extracted RC2 about 5% above the schematic's.
place xrc2t sky130_fd_pr__res_high_po_0p35 $xtail $ytail 0 0 w 0.35 l 0.72 viagb 100
place xrc1 sky130_fd_pr__res_high_po_0p35 $xrc1 $yrc1 0 0 w 0.35 l 0.85 viagb 100

set left2 [expr {$xrc1 + 0.74 + $gap}]
set xmc0 [expr {$left2 + 0.79}]
set xdn1 [expr {$xmc0 + 0.79 + 0.865}]
set xmb0 [expr {$xdn1 + 2 * 0.865}]
set xmb1 [expr {$xmb0 + 2 * 0.865}]
set xdn2 [expr {$xmb1 + 2 * 0.865}]
set y5 [ncentre 5]
place xmc0 sky130_fd_pr__nfet_01v8_lvt $xmc0 $y5 0 0 w 5 l 0.15 nf 1 guard 1 viagb 100
foreach name {xmdn1 xmb0 xmb1 xmdn2} cx [list $xdn1 $xmb0 $xmb1 $xdn2] {
    place $name sky130_fd_pr__nfet_01v8_lvt $cx $y5 0 0 w 5 l 0.3 nf 1 guard 1 viagb 100
}

set left3 [expr {$xdn2 + 0.865 + $gap}]
set clamps {xmcl0 xmclc xmcl1r xmcl3 xmcl1 xmcl6 xmcl2 xmcl4}
set y1 [ncentre 1]
set k 0
foreach name $clamps {
    set xcl($name) [expr {$left3 + 0.79 + 1.58 * $k}]
    place $name sky130_fd_pr__nfet_01v8 $xcl($name) $y1 0 0 w 1 l 0.15 nf 1 guard 1 viagb 100
    incr k
}
set right3 [expr {$left3 + 1.58 * 8}]

set xmf1 [expr {$right3 + $gap + 0.79}]
set xmf6 [expr {$xmf1 + 1.58}]
set y2 [ncentre 2]
place xmf1 sky130_fd_pr__nfet_01v8 $xmf1 $y2 0 0 w 2 l 0.15 nf 1 guard 1 viagb 100
place xmf6 sky130_fd_pr__nfet_01v8 $xmf6 $y2 0 0 w 2 l 0.15 nf 1 guard 1 viagb 100
set right4 [expr {$xmf6 + 0.79}]

# Spare gate pads widened to the metal1 minimum area
proc widen {cx y} { rect m1 [expr {$cx - 0.25}] $y [expr {$cx + 0.25}] [expr {$y + 0.23}] }
foreach cx [list $xmc0 $xdn1 $xmb0 $xmb1 $xdn2] { widen $cx [expr {$ynt - 6.175}] }
foreach name $clamps { widen $xcl($name) [expr {$ynt - 2.175}] }
foreach cx [list $xmf1 $xmf6] { widen $cx [expr {$ynt - 3.175}] }

# Resistor array turned on its side: bar j counts up from the NMOS row, 0.83 um apart.
# Bars 0-5 are RC2 in series, 6 RF2, 7 RF4, 8 RF6, 9 RF1.
set ya 10.3
set xa [expr {$ring0 + 13.06}]
set yac [expr {$ya + 4.475}]
place xrarray sky130_fd_pr__res_high_po_0p35 $xa $yac 90 0 w 0.35 l 20.83 nx 10 viagb 100
proc bar {j} { expr {$::ya + 0.74 + 0.83 * $j} }
set lpad1 [expr {$xa - 12.465}]
set lpad2 [expr {$xa - 10.36}]
set rpad1 [expr {$xa + 10.36}]
set rpad2 [expr {$xa + 12.465}]

# CG1 at the lower right
set cgx [expr {$right4 + 1.15}]
set cgy 0.9
place xcg1 sky130_fd_pr__cap_mim_m3_1 $cgx $cgy 0 1 w 20 l 20
set cgr [expr {$cgx + 21.86}]

# PMOS row, bottom-aligned at ypb so that every gate strap is on one line
proc pcentre {w} { expr {$::ypb + $w / 2.0 + 0.83} }
set padp [expr {$ypb + 0.51}]
set stripe0 [expr {$ypb + 0.83}]

set xsw1 [expr {$ring0 + 1.85}]
set xsw2 [expr {$xsw1 + 3.7}]
set xctop [expr {$xsw2 + 1.85 + 0.805}]
set y10 [pcentre 10]
foreach name {xmsw1 xmsw2} cx [list $xsw1 $xsw2] {
    place $name sky130_fd_pr__pfet_01v8_lvt $cx $y10 0 0 w 10 l 0.35 nf 4 guard 1 viagt 100
}
place xmctop sky130_fd_pr__pfet_01v8 $xctop $y10 0 0 w 10 l 0.18 nf 1 guard 1 viagt 100

set xclp [expr {$xctop + 0.805 + $gap + 0.79}]
place xmclp sky130_fd_pr__pfet_01v8 $xclp [pcentre 1] 0 0 w 1 l 0.15 nf 1 guard 1 viagt 100
set xmf2 [expr {$xclp + 0.79 + $gap + 0.79}]
set xmf4 [expr {$xmf2 + 1.58}]
foreach name {xmf2 xmf4} cx [list $xmf2 $xmf4] {
    place $name sky130_fd_pr__pfet_01v8 $cx [pcentre 4] 0 0 w 4 l 0.15 nf 1 guard 1 viagt 100
}

widen $xclp [expr {$ypb + 2.035}]
foreach cx [list $xmf2 $xmf4] { widen $cx [expr {$ypb + 5.035}] }
rect m1 [expr {$xsw1 - 1.6}] [expr {$ypb + 11.035}] [expr {$xctop + 0.6}] [expr {$ypb + 11.265}]

# PMOS mirror: dummy, MP3, MP0, MP1, MP1, MP0, MP3, dummy, with a common centroid.
# MP3 keeps its 9 um fingers, so its halves stand 1 um from their 8 um neighbours.
set p 1.29
set xdp1 [expr {$xmf4 + 0.79 + $gap + 1.215}]
set xc1 [expr {$xdp1 + 1.215 + 3.15}]
set xa1 [expr {$xc1 + 3.15 + $gap + 2.505}]
set xb1 [expr {$xa1 + 2 * 2.505}]
set xb2 [expr {$xb1 + 2 * 2.505}]
set xa2 [expr {$xb2 + 2 * 2.505}]
set xc2 [expr {$xa2 + 2.505 + $gap + 3.15}]
set xdp2 [expr {$xc2 + 3.15 + 1.215}]
set right [expr {$xdp2 + 1.215}]
foreach name {xmdp1 xmdp2} cx [list $xdp1 $xdp2] {
    place $name sky130_fd_pr__pfet_01v8_lvt $cx [pcentre 9] 0 0 w 9 l 1 nf 1 guard 1 viagt 100
}
foreach name {xmp3a xmp3b} cx [list $xc1 $xc2] {
    place $name sky130_fd_pr__pfet_01v8_lvt $cx [pcentre 9] 0 0 w 9 l 1 nf 4 guard 1 viagt 100
}
foreach name {xmp0a xmp1a xmp1b xmp0b} cx [list $xa1 $xb1 $xb2 $xa2] {
    place $name sky130_fd_pr__pfet_01v8_lvt $cx [pcentre 8] 0 0 w 8 l 1 nf 3 guard 1 viagt 100
}

# Guard-ring metal joined across the shared ring sides
proc ringbar {x1 x2 y} { rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}] }
ringbar [expr {$xmf2 - 0.5}] [expr {$xmf4 + 0.5}] [expr {$ypb + 5.66}]
ringbar [expr {$xdp1 - 1.0}] [expr {$xc1 + 3.0}] [expr {$ypb + 10.66}]
ringbar [expr {$xa1 - 2.4}] [expr {$xa2 + 2.4}] [expr {$ypb + 9.66}]
ringbar [expr {$xc2 - 3.0}] [expr {$xdp2 + 1.0}] [expr {$ypb + 10.66}]
ringbar [expr {$left3 + 0.2}] [expr {$right3 - 0.2}] [expr {$ynt - 2.57}]
ringbar [expr {$xmf1 - 0.5}] [expr {$xmf6 + 0.5}] [expr {$ynt - 3.57}]

# One n-well under the whole row
rect nwell [expr {$ring0 - 0.265}] [expr {$ypb - 0.265}] [expr {$right + 0.265}] [expr {$ypb + 11.925}]

# VSS rail along the bottom, on every NMOS and resistor ring and on the CG1 bottom plate
rect m2 [expr {$ring0 - 0.15}] $rail1 [expr {$cgr - 0.3}] $rail2
via via1 [expr {$ring0 + 0.1}] 0.72 [expr {$xrc1 + 0.5}] 0.94
via via1 [expr {$left2 + 0.2}] 0.72 [expr {$xdn2 + 0.6}] 0.94
rect m2 $cgx 0.25 [expr {$cgr - 0.3}] $rail2
rect m3 $cgx 0.25 $cgr [expr {$cgy + 0.1}]
via via2 [expr {$cgx + 0.3}] 0.35 [expr {$cgr - 0.3}] 0.63
foreach name {xmdn1 xmdn2} cx [list $xdn1 $xdn2] {
    foreach side {-1 1} { drop [expr {$cx + $side * 0.295}] 1.7 2.5 $rail1 }
}
drop [expr {$xmb0 + 0.295}] 1.7 2.5 $rail1
drop [expr {$xmb1 - 0.295}] 1.7 2.5 $rail1
foreach name $clamps {
    set x [expr {$xcl($name) - 0.22}]
    drop $x [expr {$y1 - 0.4}] [expr {$y1 + 0.4}] $rail1
    ring_via $x [expr {$ynt - 2.57}]
}
foreach cx [list $xmf1 $xmf6] {
    ring_via $cx [expr {$ynt - 3.57}]
    column $cx $rail1 [expr {$ynt - 3.44}]
}

# Array ring and the RC2 tail to VSS
set ringl $ring0
column $ringl $rail1 [expr {$ya + 8.7}]
foreach j {1 4 7} { ring_via $ringl [bar $j] }
set xt1 [expr {$xtail - 0.125}]
set xt2 [expr {$xtail + 0.125}]
rect m1 $xt1 0.9 $xt2 1.5

# Dummies tied off: gate pad to a stripe on its own rail
foreach cx [list $xdn1 $xdn2] {
    rect m1 [expr {$cx + 0.05}] [expr {$ynt - 0.9}] [expr {$cx + 0.41}] $padn2
}

# NB0 on metal3 across the dummy
foreach x [list [expr {$xmc0 - 0.22}] [expr {$xmb0 - 0.295}]] {
    tap_stripe $x 3.6 4.4
    column $x 3.6 4.4
    cross $x 4.0
}
track 4.0 [expr {$xmc0 - 0.385}] [expr {$xmb0 - 0.13}]

# VCAS: RC1 top, the left ends of RF2, RF4 and RC2, MC0's gate and a column up to the PMOS row
set xr1 [expr {$xrc1 - 0.125}]
set xr2 [expr {$xrc1 + 0.125}]
rect m1 $xr1 6.3 $xr2 [expr {[bar 5] + 0.125}]
rect m1 [expr {$lpad2 - 0.2}] [expr {[bar 5] - 0.125}] $xr2 [expr {[bar 5] + 0.125}]
rect m1 $lpad1 [expr {[bar 5] - 0.125}] $lpad2 [expr {[bar 7] + 0.125}]
rect m1 $xr1 $padn1 [expr {$xmc0 + 0.145}] $padn2
set xvcas [expr {$left2 - 0.46}]
strap_via $xvcas $padn
column $xvcas [expr {$padn - 0.15}] $k0
cross $xvcas $k0

# RC2 in series: bar ends joined in pairs, bar 0 down to the tail
foreach j {0 2 4} { rect m1 $rpad1 [expr {[bar $j] - 0.125}] $rpad2 [expr {[bar [expr {$j + 1}]] + 0.125}] }
foreach j {1 3} { rect m1 $lpad1 [expr {[bar $j] - 0.125}] $lpad2 [expr {[bar [expr {$j + 1}]] + 0.125}] }
rect m1 $xt1 6.2 $xt2 [expr {[bar 0] + 0.125}]

# Landings on the bar ends that leave on metal3
proc landing {x j} {
    set y [bar $j]
    via via1 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.19}] [expr {$x + 0.15}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.17}] [expr {$x + 0.165}] [expr {$y + 0.17}]
}
set xl [expr {$lpad2 - 0.3}]
set xr [expr {$rpad1 + 0.3}]

# CTOP: MCTOP drain down to RC1's bottom end
set xctopcol [expr {$xsw1 + 1.85}]
rect m1 $xr1 2.35 [expr {$xctopcol + 0.15}] 2.65
via via1 [expr {$xctopcol - 0.13}] 2.37 [expr {$xctopcol + 0.13}] 2.63
column $xctopcol 2.3 $k2
cross $xctopcol $k2
set xctopd [expr {$xctop - 0.235}]
drop $xctopd [expr {$stripe0 + 0.1}] [expr {$stripe0 + 0.8}] $k2
cross $xctopd $k2
track $k2 [expr {$xctopcol - 0.165}] [expr {$xctopd + 0.165}]

# NIB: MSW2 drains, MC0 drain, the MB0/MB1 gates, MCL0, MF6 and RF6
set xnib [stripe $xsw2 4 0.64 3]
tap_stripe [expr {$xmc0 + 0.22}] 5.7 6.5
rect m2 [expr {$xmc0 + 0.22 - 0.14}] 5.6 [expr {$xnib + 0.14}] 6.6
column $xnib 5.6 [expr {$stripe0 + 0.8}]
tap_stripe $xnib [expr {$stripe0 + 0.1}] [expr {$stripe0 + 0.8}]
set xnib0 [stripe $xsw2 4 0.64 1]
drop $xnib0 [expr {$stripe0 + 0.1}] [expr {$stripe0 + 0.8}] $k3
cross $xnib0 $k3
cross $xnib $k3
track $k3 [expr {$xnib0 - 0.165}] [expr {$xnib + 0.165}]
rect m1 [expr {$xmb0 - 0.3}] $padn1 [expr {$xmb1 + 0.3}] $padn2
set xmbg [expr {($xmb0 + $xmb1) / 2}]
strap_via $xmbg $padn
column $xmbg [expr {$padn - 0.15}] $cnNIB
cross $xmbg $cnNIB
cross $xnib $cnNIB
set xcl0 [expr {$xcl(xmcl0) + 0.22}]
drop $xcl0 [expr {$y1 - 0.4}] [expr {$y1 + 0.4}] $cnNIB
cross $xcl0 $cnNIB
set xmf6s [expr {$xmf6 - 0.22}]
drop $xmf6s [expr {$y2 - 0.9}] [expr {$y2 + 0.9}] $cnNIB
cross $xmf6s $cnNIB
track $cnNIB [expr {$xnib - 0.165}] [expr {$xmf6s + 0.165}]
landing $xl 8
track [bar 8] [expr {$xl - 0.165}] [expr {$xnib + 0.165}]
cross $xnib [bar 8]

# PDS: gates of MSW1, MSW2, MCTOP and the eight clamps
rect m1 [expr {$xsw1 - 1.6}] [expr {$ypb + 0.395}] [expr {$xctop + 0.6}] [expr {$ypb + 0.625}]
set xpdsp [expr {$xctop + 0.495}]
strap_via $xpdsp $padp
column $xpdsp $k3 $padp
cross $xpdsp $k3
set xpdsn [expr {$left3 - 0.26}]
rect m1 [expr {$xpdsn - 0.13}] $padn1 [expr {$xcl(xmcl4) + 0.3}] $padn2
strap_via $xpdsn $padn
column $xpdsn [expr {$padn - 0.15}] $k3
cross $xpdsn $k3
track $k3 [expr {$xpdsp - 0.165}] [expr {$xpdsn + 0.165}]

# Clamp drains
foreach name {xmclc xmcl1r xmcl3 xmcl1 xmcl6 xmcl2 xmcl4} {
    set xd($name) [expr {$xcl($name) + 0.22}]
    tap_stripe $xd($name) [expr {$y1 - 0.4}] [expr {$y1 + 0.4}]
}

# VCAS on to MCLC and the MF2/MF4 sources
column $xd(xmclc) [expr {$y1 - 0.4}] $k0
cross $xd(xmclc) $k0
set xmf2s [expr {$xmf2 - 0.22}]
set xmf4s [expr {$xmf4 - 0.22}]
foreach x [list $xmf2s $xmf4s] {
    drop $x [expr {$stripe0 + 0.1}] [expr {$stripe0 + 0.8}] $k0
    cross $x $k0
}
track $k0 [expr {$xvcas - 0.165}] [expr {$xd(xmclc) + 0.165}]

# VG1R: MP1 drains, RF1, MCL1R and the MF1 source
set xvg1r $xd(xmcl1r)
column $xvg1r [expr {$y1 - 0.4}] $k5
cross $xvg1r $k5
cross $xvg1r $cnVG1R
landing $xl 9
track [bar 9] [expr {$xl - 0.165}] [expr {$xvg1r + 0.165}]
cross $xvg1r [bar 9]
set xmf1s [expr {$xmf1 - 0.22}]
drop $xmf1s [expr {$y2 - 0.9}] [expr {$y2 + 0.9}] $cnVG1R
cross $xmf1s $cnVG1R
track $cnVG1R [expr {$xvg1r - 0.165}] [expr {$xmf1s + 0.165}]
set vg1r [list]
foreach cx [list $xb1 $xb2] {
    foreach i {1 3} {
        set x [stripe $cx 3 $p $i]
        drop $x [expr {$stripe0 + 0.1}] [expr {$stripe0 + 0.8}] $k5
        cross $x $k5
        lappend vg1r $x
    }
}
track $k5 [expr {$xvg1r - 0.165}] [expr {[lindex $vg1r end] + 0.165}]

# VG3: MP3 drains and MCL3
set xvg3 $xd(xmcl3)
column $xvg3 [expr {$y1 - 0.4}] $k3
cross $xvg3 $k3
set vg3 [list]
foreach cx [list $xc1 $xc2] k [list $k3 $k4] {
    foreach i {1 3} {
        set x [stripe $cx 4 $p $i]
        drop $x [expr {$stripe0 + 0.1}] [expr {$stripe0 + 0.8}] $k
        cross $x $k
        lappend vg3 $x
    }
}

# The CG1 bottom plate needs 1.2 um to other metal3, so VG3 steps up a track before it.
set xvg3jog [expr {$xa1 - 1.5}]
column $xvg3jog $k3 $k4
cross $xvg3jog $k3
cross $xvg3jog $k4
track $k3 [expr {$xvg3 - 0.165}] [expr {$xvg3jog + 0.165}]
track $k4 [expr {$xvg3jog - 0.165}] [expr {[lindex $vg3 end] + 0.165}]

# VG1: RF1, MCL1, the MF1 drain and the CG1 top plate
set xvg1 [expr {$xmf1 + 0.22}]
tap_stripe $xvg1 [expr {$y2 - 0.9}] [expr {$y2 + 0.9}]
column $xvg1 [expr {$y2 - 0.9}] [bar 9]
cross $xvg1 $cnVG1
cross $xvg1 [bar 9]
column $xd(xmcl1) [expr {$y1 - 0.4}] $cnVG1
cross $xd(xmcl1) $cnVG1
track $cnVG1 [expr {$xd(xmcl1) - 0.165}] [expr {$xvg1 + 0.165}]
landing $xr 9
track [bar 9] [expr {$xr - 0.165}] [expr {$xvg1 + 0.165}]
set ycap 12.0
stack {via2 via3} [expr {$xvg1 - 0.2}] [expr {$ycap - 0.2}] [expr {$xvg1 + 0.2}] [expr {$ycap + 0.2}]
rect m4 [expr {$xvg1 - 0.3}] [expr {$ycap - 0.3}] [expr {$cgx + 2.0}] [expr {$ycap + 0.3}]

# VG6: RF6, MCL6 and the MF6 drain
set xvg6 [expr {$xmf6 + 0.22}]
tap_stripe $xvg6 [expr {$y2 - 0.9}] [expr {$y2 + 0.9}]
column $xvg6 [expr {$y2 - 0.9}] [bar 8]
cross $xvg6 $cnVG6
cross $xvg6 [bar 8]
column $xd(xmcl6) [expr {$y1 - 0.4}] $cnVG6
cross $xd(xmcl6) $cnVG6
track $cnVG6 [expr {$xd(xmcl6) - 0.165}] [expr {$xvg6 + 0.165}]
landing $xr 8
track [bar 8] [expr {$xr - 0.165}] [expr {$xvg6 + 0.165}]

# VG2: MCL2 straight up through the RF2 end to the MF2 drain
set xvg2 $xd(xmcl2)
column $xvg2 [expr {$y1 - 0.4}] $k1
via via1 [expr {$xvg2 - 0.13}] [expr {[bar 6] - 0.13}] [expr {$xvg2 + 0.13}] [expr {[bar 6] + 0.13}]
cross $xvg2 $k1
set xmf2d [expr {$xmf2 + 0.22}]
drop $xmf2d [expr {$stripe0 + 0.1}] [expr {$stripe0 + 0.8}] $k1
cross $xmf2d $k1
track $k1 [expr {$xmf2d - 0.165}] [expr {$xvg2 + 0.165}]

# VG4: MCL4 beside the array, RF4 and the MF4 drain
set xvg4 $xd(xmcl4)
column $xvg4 [expr {$y1 - 0.4}] $k2
cross $xvg4 [bar 7]
cross $xvg4 $k2
landing $xr 7
track [bar 7] [expr {$xr - 0.165}] [expr {$xvg4 + 0.165}]
set xmf4d [expr {$xmf4 + 0.22}]
drop $xmf4d [expr {$stripe0 + 0.1}] [expr {$stripe0 + 0.8}] $k2
cross $xmf4d $k2
track $k2 [expr {$xmf4d - 0.165}] [expr {$xvg4 + 0.165}]

# IBIAS and SWITCH_MID under MSW1 and MSW2
set ibias [list]
foreach i {0 2 4} {
    set x [stripe $xsw1 4 0.64 $i]
    drop $x [expr {$stripe0 + 0.1}] [expr {$stripe0 + 0.8}] $k0
    cross $x $k0
    lappend ibias $x
}
track $k0 [expr {[lindex $ibias 0] - 0.165}] [expr {[lindex $ibias end] + 0.165}]
set middle [list]
foreach cx [list $xsw1 $xsw2] is {{1 3} {0 2 4}} {
    foreach i $is {
        set x [stripe $cx 4 0.64 $i]
        drop $x [expr {$stripe0 + 0.1}] [expr {$stripe0 + 0.8}] $k1
        cross $x $k1
        lappend middle $x
    }
}
track $k1 [expr {[lindex $middle 0] - 0.165}] [expr {[lindex $middle end] + 0.165}]

# NP: mirror gate strap with the MP0 drains on it, MB1 drain and the MCLP drain
set xnp [expr {$xmb1 + 0.295}]
tap_stripe $xnp 5.7 6.5
column $xnp 5.7 $k4
cross $xnp $k4
set xclpd [expr {$xclp - 0.22}]
drop $xclpd [expr {$stripe0 + 0.1}] [expr {$stripe0 + 0.8}] $k4
cross $xclpd $k4
rect m1 [expr {$xc1 - 2.6}] [expr {$ypb + 0.395}] [expr {$xc2 + 2.6}] [expr {$ypb + 0.625}]
foreach cx [list $xa1 $xa2] {
    foreach i {1 3} {
        set x [stripe $cx 3 $p $i]
        rect m1 [expr {$x - 0.115}] [expr {$ypb + 0.5}] [expr {$x + 0.115}] [expr {$stripe0 + 0.1}]
    }
}
set xnpdrop [expr {$xc1 + 3.15 + $gap / 2}]
strap_via $xnpdrop $padp
column $xnpdrop $k4 $padp
cross $xnpdrop $k4
track $k4 [expr {$xclpd - 0.165}] [expr {$xnpdrop + 0.165}]

# VDD rail along the top, on every PMOS source and ring
set top [expr {$ypb + 12.0}]
set railv [expr {$ypb + 11.35}]
rect m2 [expr {$ring0 - 0.15}] $railv [expr {$right + 0.15}] $top
via via1 [expr {$ring0 + 0.4}] [expr {$ypb + 11.53}] [expr {$xctop + 0.5}] [expr {$ypb + 11.79}]
proc rise {x y1 y2 ring} {
    tap_stripe $x $y1 $y2
    column $x $y1 [expr {$::ypb + 11.6}]
    ring_via $x $ring
}
rise [expr {$xctop + 0.235}] [expr {$ypb + 9.9}] [expr {$ypb + 10.7}] [expr {$ypb + 11.66}]
rise [expr {$xclp + 0.22}] [expr {$stripe0 + 0.1}] [expr {$stripe0 + 0.9}] [expr {$ypb + 2.66}]
set xmfring [expr {$xmf2 + 0.79}]
ring_via $xmfring [expr {$ypb + 5.66}]
column $xmfring [expr {$ypb + 5.53}] [expr {$ypb + 11.6}]
foreach cx [list $xc1 $xc2] {
    foreach i {0 2 4} {
        rise [stripe $cx 4 $p $i] [expr {$ypb + 8.9}] [expr {$ypb + 9.7}] [expr {$ypb + 10.66}]
    }
}
foreach cx [list $xa1 $xb1 $xb2 $xa2] {
    foreach i {0 2} {
        rise [stripe $cx 3 $p $i] [expr {$ypb + 7.9}] [expr {$ypb + 8.7}] [expr {$ypb + 9.66}]
    }
}
foreach cx [list $xdp1 $xdp2] {
    foreach i {0 1} {
        rise [stripe $cx 1 $p $i] [expr {$ypb + 8.9}] [expr {$ypb + 9.7}] [expr {$ypb + 10.66}]
    }
    rect m1 [expr {$cx + 0.3}] [expr {$ypb + 9.6}] [expr {$cx + 0.76}] [expr {$ypb + 10.265}]
}

# FAST and FAST_B gate straps, PDS_B on MCLP
rect m1 [expr {$xmf1 - 0.3}] $padn1 [expr {$xmf6 + 1.35}] $padn2
set xfast [expr {$xmf6 + 1.2}]
strap_via $xfast $padn
rect m2 [expr {$xfast - 0.14}] [expr {$padn - 0.4}] [expr {$xfast + 0.14}] [expr {$padn + 0.4}]
rect m1 [expr {$xmf2 - 0.3}] [expr {$ypb + 0.395}] [expr {$xmf4 + 1.3}] [expr {$ypb + 0.625}]
set xfastb [expr {$xmf4 + 1.1}]
strap_via $xfastb $padp
rect m2 [expr {$xfastb - 0.14}] [expr {$padp - 0.4}] [expr {$xfastb + 0.14}] [expr {$padp + 0.3}]
rect m1 [expr {$xclp - 0.3}] [expr {$ypb + 0.395}] [expr {$xclp + 0.8}] [expr {$ypb + 0.625}]
set xpdsb [expr {$xclp + 0.6}]
strap_via $xpdsb $padp
rect m2 [expr {$xpdsb - 0.14}] [expr {$padp - 0.3}] [expr {$xpdsb + 0.14}] [expr {$padp + 0.17}]

# Ports
pin IBIAS m3 [lindex $ibias 0] [expr {$k0 - 0.17}] [lindex $ibias end] [expr {$k0 + 0.17}]
pin VG1 m2 [expr {$xvg1 - 0.14}] 13.0 [expr {$xvg1 + 0.14}] 15.0
pin VG1R m3 [lindex $vg1r 0] [expr {$k5 - 0.17}] [lindex $vg1r end] [expr {$k5 + 0.17}]
pin VG2 m3 [expr {$xmf2d + 1.0}] [expr {$k1 - 0.17}] [expr {$xvg2 - 1.0}] [expr {$k1 + 0.17}]
pin VG3 m3 [lindex $vg3 0] [expr {$k3 - 0.17}] $xvg3jog [expr {$k3 + 0.17}]
pin VG4 m3 [expr {$xmf4d + 1.0}] [expr {$k2 - 0.17}] [expr {$xvg4 - 1.0}] [expr {$k2 + 0.17}]
pin VG6 m2 [expr {$xvg6 - 0.14}] 12.0 [expr {$xvg6 + 0.14}] 14.0
pin PDS m3 [expr {$xpdsp + 1.0}] [expr {$k3 - 0.17}] [expr {$xpdsn - 1.0}] [expr {$k3 + 0.17}]
pin PDS_B m2 [expr {$xpdsb - 0.14}] [expr {$padp - 0.3}] [expr {$xpdsb + 0.14}] [expr {$padp + 0.17}]
pin FAST m2 [expr {$xfast - 0.14}] [expr {$padn - 0.4}] [expr {$xfast + 0.14}] [expr {$padn + 0.4}]
pin FAST_B m2 [expr {$xfastb - 0.14}] [expr {$padp - 0.4}] [expr {$xfastb + 0.14}] [expr {$padp + 0.3}]
pin VDD m2 [expr {$ring0 - 0.15}] $railv [expr {$right + 0.15}] $top
pin VSS m2 [expr {$ring0 - 0.15}] $rail1 [expr {$cgr - 0.3}] $rail2

select top cell
puts "bias_bank bbox (um): [lmap v [box values] {expr {$v / 200.0}}]"
gds write build/gds/bias_bank.gds
quit -noprompt
