# sf_buffer: follower M5A/M5B and sink M6A-C in one row under the SRC apron, Cout above them, Cg6 beside

source layout/procs.tcl

load sf_buffer
box 0 0 0 0

# Row geometry
set yc 4.0
set p5 0.48
set p6 0.59
set hx5 [expr {10 * $p5 / 2 + 0.57}]
set hx6 [expr {15 * $p6 / 2 + 0.57}]
set edge5 6.6
set x5a [expr {$edge5 + $hx5}]
set x5b [expr {$x5a + 2 * $hx5}]
set x6a [expr {$x5b + $hx5 + $hx6}]
set x6b [expr {$x6a + 2 * $hx6}]
set x6c [expr {$x6b + 2 * $hx6}]
set right [expr {$x6c + $hx6}]
set link [expr {$right + 1.2}]

# Devices
place xrg5 sky130_fd_pr__res_high_po_5p73 0 [expr {$yc - 3.9}] 90 1 w 20 l 0.51 wmax 0 viagr 100
foreach name {xm5a xm5b} cx [list $x5a $x5b] {
    place $name sky130_fd_pr__nfet_01v8_lvt $cx $yc 0 0 w 5 l 0.15 nf 10 guard 1 viagb 100
}
foreach name {xm6a xm6b xm6c} cx [list $x6a $x6b $x6c] {
    place $name sky130_fd_pr__nfet_01v8_lvt $cx $yc 0 0 w 5 l 0.3 nf 15 guard 1 viagb 100
}
place xcout sky130_fd_pr__cap_mim_m3_1 [expr {$edge5 - 0.005}] [expr {$yc + 3.5}] 0 1 w 40 l 40 wmax 0 lmax 0
set cg6x [expr {$link + 1.5}]
set cg6y 1.2
place xcg6 sky130_fd_pr__cap_mim_m3_1 $cg6x $cg6y 0 1 w 20 l 20

# VSS strip on the bottom guard rings
rect m1 0.2 [expr {$yc - 3.9}] $edge5 [expr {$yc - 3.55}]
rect m1 [expr {$edge5 - 0.05}] [expr {$yc - 3.9}] [expr {$right + 0.1}] [expr {$yc - 3.17}]

# G5 gate straps into the Rg5 bar
set last5 [expr {$x5b + 4.5 * $p5 + 0.145}]
foreach y0 {2.66 -2.89} {
    rect m1 4.0 [expr {$yc + $y0}] $last5 [expr {$yc + $y0 + 0.23}]
}

# VG6 gate straps to the link beside M6C
set first6 [expr {$x6a - 7 * $p6 - 0.145}]
foreach y0 {2.66 -2.89} {
    set y [expr {$yc + $y0}]
    rect m1 $first6 $y [expr {$link + 0.25}] [expr {$y + 0.23}]
    rect m1 [expr {$link - 0.25}] [expr {$y - 0.14}] [expr {$link + 0.25}] [expr {$y + 0.37}]
    via via1 [expr {$link - 0.15}] [expr {$y - 0.035}] [expr {$link + 0.15}] [expr {$y + 0.265}]
}
rect m2 [expr {$link - 0.3}] [expr {$yc - 3.0}] [expr {$link + 0.3}] [expr {$yc + 3.0}]

# SRC band over all five devices, up to the Cout apron
foreach cx [list $x5a $x5b] { band_vias $cx $yc 10 $p5 0 1 }
foreach cx [list $x6a $x6b $x6c] { band_vias $cx $yc 15 $p6 0 1 }
set band1 [expr {$x5a - 5 * $p5 - 0.2}]
set band2 [expr {$x6c + 7.5 * $p6 + 0.2}]
rect m2 $band1 [expr {$yc + 0.3}] $band2 [expr {$yc + 2.3}]
via via2 [expr {$band1 + 0.1}] [expr {$yc + 0.55}] [expr {$band2 - 0.1}] [expr {$yc + 2.05}]
rect m3 [expr {$edge5 + 0.1}] [expr {$yc + 0.2}] [expr {$right - 0.1}] [expr {$yc + 3.8}]

# VDD plate under M5
foreach cx [list $x5a $x5b] { band_vias $cx $yc 10 $p5 1 -1 }
set split [expr {$x5b + $hx5}]
rect m2 [expr {$edge5 + 0.3}] [expr {$yc - 3.9}] [expr {$split - 0.45}] [expr {$yc - 0.3}]

# VSS plate under M6, tied to the strip and to the Cg6 bottom plate
foreach cx [list $x6a $x6b $x6c] { band_vias $cx $yc 15 $p6 1 -1 }
rect m2 [expr {$split + 0.45}] [expr {$yc - 3.9}] $right [expr {$yc - 0.3}]
via via1 [expr {$split + 0.6}] [expr {$yc - 3.8}] [expr {$right - 0.2}] [expr {$yc - 3.45}]
set cg6r [expr {$cg6x + 21.8}]
rect m2 $right [expr {$yc - 3.9}] $cg6r [expr {$yc - 3.4}]
rect m3 $cg6x [expr {$yc - 3.9}] $cg6r [expr {$cg6y + 0.1}]
via via2 [expr {$cg6x + 0.2}] [expr {$yc - 3.85}] [expr {$cg6r - 0.2}] [expr {$yc - 3.45}]

# VG6 to the Cg6 top plate
set ytop [expr {$yc + 2.775}]
stack {via2 via3} [expr {$link - 0.2}] [expr {$ytop - 0.2}] [expr {$link + 0.2}] [expr {$ytop + 0.2}]
rect m4 [expr {$link - 0.3}] [expr {$ytop - 0.3}] [expr {$cg6x + 2.0}] [expr {$ytop + 0.3}]

# XG5 up to the top metal at the left edge
set xg5y1 [expr {$yc - 1.0}]
set xg5y2 [expr {$yc + 13.0}]
stack {via1 via2 via3 via4} 1.0 $xg5y1 2.8 $xg5y2
rect m5 0.0 [expr {$xg5y1 - 0.2}] 2.92 [expr {$xg5y2 + 0.2}]

# OUT from the Cout top plate to the top edge
# Magic refuses a via4 stacked on the plate's contact, so the via4 sits on a tongue beyond the plate.
set plate [expr {$yc + 3.5 + 40.4}]
set top [expr {$plate + 2.6}]
set outx [expr {$edge5 + 14.0}]
rect m4 $outx [expr {$plate - 2.0}] [expr {$outx + 14.0}] $top
via via4 [expr {$outx + 0.3}] [expr {$plate + 0.4}] [expr {$outx + 13.7}] [expr {$top - 0.2}]
rect m5 $outx [expr {$plate + 0.2}] [expr {$outx + 14.0}] $top

# Ports
pin XG5 m5 0.0 $xg5y1 1.6 $xg5y2
pin OUT m5 $outx [expr {$top - 1.0}] [expr {$outx + 14.0}] $top
pin VG6 m2 [expr {$link - 0.3}] [expr {$yc - 1.0}] [expr {$link + 0.3}] [expr {$yc + 1.0}]
pin VDD m2 [expr {$edge5 + 0.3}] [expr {$yc - 3.9}] [expr {$split - 0.45}] [expr {$yc - 3.4}]
pin VSS m2 [expr {$split + 0.45}] [expr {$yc - 3.9}] $right [expr {$yc - 3.4}]

select top cell
puts "sf_buffer bbox (um): [lmap v [box values] {expr {$v / 200.0}}]"
gds write build/gds/sf_buffer.gds
quit -noprompt
