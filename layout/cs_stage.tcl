# cs_stage: M3 under its cascode M4, replica column beside them, C1 and Cg4 at either end

source layout/procs.tcl

load cs_stage
box 0 0 0 0

# Row geometry: M3 row under the M4 row, replica column at their right end
set yc3 8.4
set yc4 [expr {$yc3 + 6.57}]
set p 0.48
set pr 0.44
set hx [expr {16 * $p / 2 + 0.57}]
set hxr 0.79
set edge 29.3
set xa [expr {$edge + $hx}]
set xb [expr {$xa + 2 * $hx}]
set xr [expr {$xb + $hx + $hxr}]
set right [expr {$xr + $hxr}]
set g3link [expr {$edge - 1.3}]
set vg3link [expr {$right + 0.9}]
set vg4link [expr {$right + 2.1}]

# Devices
foreach name {xm3a xm3b} cx [list $xa $xb] {
    place $name sky130_fd_pr__nfet_01v8 $cx $yc3 0 0 w 5 l 0.15 nf 16 guard 1 viagb 100
}
place xm3r sky130_fd_pr__nfet_01v8 $xr $yc3 0 0 w 5 l 0.15 nf 1 guard 1 viagb 100
foreach name {xm4a xm4b} cx [list $xa $xb] {
    place $name sky130_fd_pr__nfet_01v8_lvt $cx $yc4 0 0 w 5 l 0.15 nf 16 guard 1 viagt 100
}
place xm4r sky130_fd_pr__nfet_01v8_lvt $xr $yc4 0 0 w 5 l 0.15 nf 1 guard 1 viagt 100
set rg3x [expr {$edge + 8.7}]
set rg3y 2.5
place xrg3 sky130_fd_pr__res_high_po_0p35 $rg3x $rg3y 90 0 w 0.35 l 9.78 viagl 100
set mfx [expr {$rg3x + 7.535 + 0.5 + 0.79}]
place xmfg3 sky130_fd_pr__nfet_01v8 $mfx $rg3y 0 0 w 2 l 0.15 nf 1 guard 1 viagt 100
set rd2x [expr {($xa + $xb) / 2}]
set rd2y [expr {$yc4 + 3.285 + 0.8 + 3.155}]
place xrd2 sky130_fd_pr__res_high_po_5p73 $rd2x $rd2y 0 0 w 6 l 1.02 wmax 0 viagb 100
set c1x 2.0
place xc1 sky130_fd_pr__cap_mim_m3_1 $c1x 0.0 flip 1 w 22 l 22
set c1r [expr {$c1x + 23.86}]
set cg4x [expr {$vg4link + 1.5}]
set cg4y 5.0
place xcg4 sky130_fd_pr__cap_mim_m3_1 $cg4x $cg4y 0 1 w 20 l 20
set cg4r [expr {$cg4x + 21.8}]

# VSS strip on the M3 bottom guard, on to the Cg4 bottom plate
rect m1 [expr {$edge - 0.05}] [expr {$yc3 - 4.0}] $cg4r [expr {$yc3 - 3.17}]
rect m3 $cg4x [expr {$yc3 - 4.1}] $cg4r [expr {$cg4y + 0.1}]
stack {via1 via2} [expr {$cg4x + 0.3}] [expr {$yc3 - 3.9}] [expr {$cg4r - 0.3}] [expr {$yc3 - 3.5}]

# Rg3 and the fast-charge switch tied to the strip
rect m1 [expr {$rg3x - 0.5}] [expr {$rg3y + 0.6}] [expr {$rg3x + 0.5}] [expr {$yc3 - 3.9}]

# G3: gate straps of M3A/M3B, the link, Rg3, the switch drain and the C1 top plate
set last3 [expr {$xb + 7.5 * $p + 0.145}]
foreach y0 {2.66 -2.89} {
    set y [expr {$yc3 + $y0}]
    rect m1 [expr {$g3link - 0.25}] $y $last3 [expr {$y + 0.23}]
    rect m1 [expr {$g3link - 0.25}] [expr {$y - 0.095}] [expr {$g3link + 0.25}] [expr {$y + 0.325}]
    via via1 [expr {$g3link - 0.15}] [expr {$y - 0.035}] [expr {$g3link + 0.15}] [expr {$y + 0.265}]
}
rect m2 [expr {$g3link - 0.3}] 0.3 [expr {$g3link + 0.3}] [expr {$yc3 + 3.0}]
set rg3l [expr {$rg3x - 6.94}]
rect m1 [expr {$rg3l + 0.05}] [expr {$rg3y - 0.2}] [expr {$rg3l + 2.0}] [expr {$rg3y + 0.2}]
via via1 [expr {$rg3l + 0.2}] [expr {$rg3y - 0.13}] [expr {$rg3l + 1.0}] [expr {$rg3y + 0.13}]
rect m2 $g3link [expr {$rg3y - 0.2}] [expr {$rg3l + 1.0}] [expr {$rg3y + 0.2}]
set mfd [expr {$mfx + 0.22}]
rect m1 [expr {$mfd - 0.13}] [expr {$rg3y - 1.0}] [expr {$mfd + 0.13}] [expr {$rg3y - 0.55}]
rect via1 [expr {$mfd - 0.13}] [expr {$rg3y - 0.95}] [expr {$mfd + 0.13}] [expr {$rg3y - 0.65}]
rect m2 [expr {$mfd - 0.19}] 0.3 [expr {$mfd + 0.19}] [expr {$rg3y - 0.65}]
rect m2 [expr {$g3link - 0.3}] 0.3 [expr {$mfd + 0.19}] 0.7
set tongue [expr {$yc3 + 0.6}]
stack {via2 via3} [expr {$g3link - 0.2}] [expr {$tongue - 0.2}] [expr {$g3link + 0.2}] [expr {$tongue + 0.2}]
rect m4 [expr {$c1r - 2.0}] [expr {$tongue - 0.3}] [expr {$g3link + 0.3}] [expr {$tongue + 0.3}]

# VG3: replica gate straps, replica cascode drain, Rg3 and the switch source
foreach y0 {2.66 -2.89} {
    set y [expr {$yc3 + $y0}]
    rect m1 [expr {$xr - 0.145}] $y [expr {$vg3link + 0.25}] [expr {$y + 0.23}]
    rect m1 [expr {$vg3link - 0.25}] [expr {$y - 0.095}] [expr {$vg3link + 0.25}] [expr {$y + 0.325}]
    via via1 [expr {$vg3link - 0.15}] [expr {$y - 0.035}] [expr {$vg3link + 0.15}] [expr {$y + 0.265}]
}
rect m2 [expr {$vg3link - 0.3}] [expr {$rg3y - 0.3}] [expr {$vg3link + 0.3}] [expr {$yc4 + 2.3}]
band_vias $xr $yc4 1 $pr 1 1
rect m2 [expr {[stripe $xr 1 $pr 1] - 0.2}] [expr {$yc4 + 0.3}] $vg3link [expr {$yc4 + 2.3}]
set rg3r [expr {$rg3x + 4.835}]
set mfs [expr {$mfx - 0.22}]
rect m1 $rg3r [expr {$rg3y - 0.125}] $mfs [expr {$rg3y + 0.125}]
rect m1 [expr {$rg3r + 0.3}] [expr {$rg3y - 0.2}] [expr {$rg3r + 1.4}] [expr {$rg3y + 0.2}]
via via1 [expr {$rg3r + 0.4}] [expr {$rg3y - 0.13}] [expr {$rg3r + 1.3}] [expr {$rg3y + 0.13}]
rect m2 [expr {$rg3r + 0.4}] [expr {$rg3y - 0.3}] $vg3link [expr {$rg3y + 0.3}]

# FAST from the switch gate; the lower gate pad gets metal enough for the minimum area
rect m1 [expr {$mfx - 0.145}] [expr {$rg3y - 1.59}] [expr {$mfx + 0.145}] [expr {$rg3y - 1.16}]
set fasty [expr {$rg3y + 1.335}]
via via1 [expr {$mfx - 0.15}] [expr {$fasty - 0.135}] [expr {$mfx + 0.15}] [expr {$fasty + 0.135}]

# VG4: gate straps of the M4 row, the link and the Cg4 top plate
set first4 [expr {$xa - 7.5 * $p - 0.145}]
foreach y0 {2.66 -2.89} {
    set y [expr {$yc4 + $y0}]
    rect m1 $first4 $y [expr {$vg4link + 0.25}] [expr {$y + 0.23}]
    rect m1 [expr {$vg4link - 0.25}] [expr {$y - 0.095}] [expr {$vg4link + 0.25}] [expr {$y + 0.325}]
    via via1 [expr {$vg4link - 0.15}] [expr {$y - 0.035}] [expr {$vg4link + 0.15}] [expr {$y + 0.265}]
}
rect m2 [expr {$vg4link - 0.3}] [expr {$yc4 - 3.0}] [expr {$vg4link + 0.3}] [expr {$yc4 + 3.0}]
set ytop [expr {$yc4 + 2.775}]
stack {via2 via3} [expr {$vg4link - 0.2}] [expr {$ytop - 0.2}] [expr {$vg4link + 0.2}] [expr {$ytop + 0.2}]
rect m4 [expr {$vg4link - 0.3}] [expr {$ytop - 0.3}] [expr {$cg4x + 2.0}] [expr {$ytop + 0.3}]

# VSS plate under the M3 row and the replica
foreach cx [list $xa $xb] { band_vias $cx $yc3 16 $p 0 -1 }
band_vias $xr $yc3 1 $pr 0 -1
rect m2 [expr {$edge + 0.3}] [expr {$yc3 - 4.0}] [expr {$right - 0.1}] [expr {$yc3 - 0.3}]
via via1 [expr {$edge + 0.4}] [expr {$yc3 - 3.9}] [expr {$right - 0.2}] [expr {$yc3 - 3.5}]

# CASC plate between the rows, CR3 plate in the replica column
foreach cx [list $xa $xb] {
    band_vias $cx $yc3 16 $p 1 1
    band_vias $cx $yc4 16 $p 0 -1
}
rect m2 [expr {[stripe $xa 16 $p 0] - 0.2}] [expr {$yc3 + 0.3}] [expr {[stripe $xb 16 $p 16] + 0.2}] [expr {$yc4 - 0.3}]
band_vias $xr $yc3 1 $pr 1 1
band_vias $xr $yc4 1 $pr 0 -1
rect m2 [expr {[stripe $xr 1 $pr 0] - 0.26}] [expr {$yc3 + 0.3}] [expr {[stripe $xr 1 $pr 1] + 0.26}] [expr {$yc4 - 0.3}]

# XD2 band up to Rd2 and the top metal
foreach cx [list $xa $xb] { band_vias $cx $yc4 16 $p 1 1 }
set band1 [expr {[stripe $xa 16 $p 0] - 0.2}]
set band2 [expr {[stripe $xb 16 $p 16] + 0.2}]
rect m2 $band1 [expr {$yc4 + 0.3}] $band2 [expr {$yc4 + 2.3}]
via via2 [expr {$band1 + 0.1}] [expr {$yc4 + 0.55}] [expr {$band2 - 0.1}] [expr {$yc4 + 2.05}]
rect m3 $band1 [expr {$yc4 + 0.2}] $band2 [expr {$yc4 + 2.4}]
set barl [expr {$rd2x - 2.8}]
set barr [expr {$rd2x + 2.8}]
rect m3 $barl [expr {$yc4 + 2.0}] $barr [expr {$rd2y - 0.3}]
stack {via1 via2 via3 via4} $barl [expr {$rd2y - 2.35}] $barr [expr {$rd2y - 0.67}]
set top [expr {$rd2y + 3.155 + 0.6}]
rect m5 [expr {$barl - 0.12}] [expr {$rd2y - 2.47}] [expr {$barr + 0.12}] $top

# Rd2 guard tied through the M4 top guard, VDD on its top bar
rect m1 [expr {$edge + 0.05}] [expr {$yc4 + 3.17}] [expr {$right - 0.05}] [expr {$yc4 + 3.4}]
rect m1 [expr {$rd2x - 0.5}] [expr {$yc4 + 3.2}] [expr {$rd2x + 0.5}] [expr {$rd2y - 3.1}]
via via1 $barl [expr {$rd2y + 0.67}] $barr [expr {$rd2y + 2.35}]

# XD1 from the C1 bottom plate to the top metal at the left edge
rect m3 0.0 1.0 [expr {$c1x + 0.2}] 21.4
stack {via3 via4} 0.2 2.0 1.6 20.0
rect m4 0.15 1.95 [expr {$c1x + 0.5}] 20.05
rect m5 0.0 1.88 1.84 20.12

# Ports
pin XD1 m5 0.0 2.0 1.6 20.0
pin XD2 m5 $barl [expr {$top - 1.0}] $barr $top
pin VG3 m2 [expr {$vg3link - 0.3}] [expr {$yc3 - 1.0}] [expr {$vg3link + 0.3}] [expr {$yc3 + 1.0}]
pin VG4 m2 [expr {$vg4link - 0.3}] [expr {$yc4 - 1.0}] [expr {$vg4link + 0.3}] [expr {$yc4 + 1.0}]
pin FAST m2 [expr {$mfx - 0.2}] [expr {$fasty - 0.2}] [expr {$mfx + 0.2}] [expr {$fasty + 0.2}]
pin VDD m2 $barl [expr {$rd2y + 0.7}] $barr [expr {$rd2y + 2.3}]
pin VSS m2 [expr {$edge + 0.3}] [expr {$yc3 - 4.0}] [expr {$right - 0.1}] [expr {$yc3 - 3.4}]

select top cell
puts "cs_stage bbox (um): [lmap v [box values] {expr {$v / 200.0}}]"
gds write build/gds/cs_stage.gds
quit -noprompt
