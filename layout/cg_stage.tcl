# cg_stage: common-gate input device, replica and cascodes in one isolated p-well

snap internal
drc off
load cg_stage -silent

source layout/input_procs.tcl

# Finger geometry of the kit's MOS generator at L 0.15, W 5: strips at a 0.48 um pitch, gate
# contacts alternating below (even gates) and above (odd gates), one strip each side for nf 1.
set pitch 0.48
proc strip {cx nf i} {
    global pitch
    if {$nf == 1} {return [expr {$cx + ($i == 0 ? -0.22 : 0.22)}]}
    return [expr {$cx + ($i - $nf / 2.0) * $pitch}]
}
proc gate {cx nf g} {
    global pitch
    return [expr {$cx + ($g + 0.5 - $nf / 2.0) * $pitch}]
}

# Via 1 on every other strip of a device, inside the band y1 to y2
proc strips_to_m2 {cx nf parity y1 y2} {
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set x [strip $cx $nf $i]
        rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.1}] [expr {$x + 0.13}] [expr {$y2 + 0.1}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

# Placement

set x0 58.0
set y1 13.6
set y2 23.1
set xa $x0
set xb [expr {$x0 + 8.05}]
set xc [expr {$x0 + 16.1}]
set xr [expr {$x0 + 21.49}]
set xm2a [expr {$x0 + 4.025}]
set xm2b [expr {$x0 + 12.075}]

# The generator's viasrc sets the metal 1 on the odd strips, which are the drains here (CASC in
# M1, XD1 in M2). It covers only their top fifth to third, so it no longer runs beside the sources'
# metal, and that halves the strips' coupling to the sources. The sources keep full metal, because
# local interconnect alone there would put about half an ohm in series with XS and degenerate M2,
# and a C-only extraction would not show it.
set lower {l 0.15 w 5 guard 0 viasrc -20}
set upper {l 0.15 w 5 guard 0 viasrc -30}
device m1a sky130_fd_pr__nfet_01v8 $xa $y1 nf 12 {*}$lower
device m1b sky130_fd_pr__nfet_01v8 $xb $y1 nf 12 {*}$lower
device m1c sky130_fd_pr__nfet_01v8 $xc $y1 nf 12 {*}$lower
device m1r sky130_fd_pr__nfet_01v8 $xr $y1 nf 1 {*}$lower
device m2a sky130_fd_pr__nfet_01v8_lvt $xm2a $y2 nf 8 {*}$upper
device m2b sky130_fd_pr__nfet_01v8_lvt $xm2b $y2 nf 8 {*}$upper
device m2r sky130_fd_pr__nfet_01v8_lvt $xr $y2 nf 1 {*}$upper

# The kit's generators stop a MIM at 30 um and their narrowest resistor at 0.35 um wide, so wmax
# and lmax are raised to draw the schematic's sizes. Magic still extracts cap_mim_m3_1 and
# res_high_po with the drawn W and L.
# The input capacitor is turned so that its bottom plate (RFIN) faces the cell's left edge.
device cin sky130_fd_pr__cap_mim_m3_1 23.0 23.0 w 40 l 40 wmax 40 lmax 40
select cell cin
rotate 180
place cin 23.0 23.0

device cg2 sky130_fd_pr__cap_mim_m3_1 102.0 10.7 w 20 l 20
device rd1 sky130_fd_pr__res_high_po_0p35 117.0 25.8 w 4 l 45.4 wmax 4

# M1 gates (VG1), joined at the left of M1A
set gate_left [expr {$xa - 3.9}]
set gate_right [expr {[gate $xc 12 11] + 0.145}]
rect m1 $gate_left [expr {$y1 + 2.66}] $gate_right [expr {$y1 + 2.96}]
rect m1 $gate_left [expr {$y1 - 2.96}] $gate_right [expr {$y1 - 2.66}]
rect m1 $gate_left [expr {$y1 - 2.96}] [expr {$xa - 3.4}] [expr {$y1 + 2.96}]
stack 1 2 [expr {$xa - 3.9}] [expr {$y1 - 0.3}] [expr {$xa - 3.4}] [expr {$y1 + 0.3}]
rect m2 48.6 [expr {$y1 - 0.3}] [expr {$xa - 3.4}] [expr {$y1 + 0.3}]
rect m2 48.6 0.0 49.2 [expr {$y1 + 0.3}]

# The lone bottom contact of M1R is under metal 1's minimum area.
rect m1 [expr {$xr - 0.145}] [expr {$y1 - 2.96}] [expr {$xr + 0.145}] [expr {$y1 - 2.66}]

# M2 and M2R gates (VG2), joined at the right of M2R
set cascode_left [expr {[gate $xm2a 8 0] - 0.145}]
set cascode_right [expr {$xr + 3.0}]
rect m1 $cascode_left [expr {$y2 + 2.66}] $cascode_right [expr {$y2 + 2.96}]
rect m1 $cascode_left [expr {$y2 - 2.96}] $cascode_right [expr {$y2 - 2.66}]
rect m1 [expr {$xr + 2.5}] [expr {$y2 - 2.96}] $cascode_right [expr {$y2 + 2.96}]
stack 1 2 [expr {$xr + 2.5}] [expr {$y2 - 0.3}] [expr {$xr + 3.0}] [expr {$y2 + 0.3}]

# M1 sources (XS) and drains (CASC), M1R drain (CR1)
foreach cx [list $xa $xb $xc] {
    strips_to_m2 $cx 12 0 [expr {$y1 - 2.1}] [expr {$y1 - 0.7}]
    strips_to_m2 $cx 12 1 [expr {$y1 + 1.75}] [expr {$y1 + 2.35}]
}
strips_to_m2 $xr 1 0 [expr {$y1 - 2.1}] [expr {$y1 - 0.7}]
strips_to_m2 $xr 1 1 [expr {$y1 + 0.7}] [expr {$y1 + 2.1}]
rect m2 [expr {[strip $xa 12 0] - 0.2}] [expr {$y1 - 2.2}] [expr {[strip $xr 1 0] + 0.2}] [expr {$y1 - 0.6}]
rect m2 [expr {[strip $xa 12 1] - 0.2}] [expr {$y1 + 1.65}] [expr {[strip $xc 12 11] + 0.2}] [expr {$y1 + 2.45}]
rect m2 [expr {$xr + 0.04}] [expr {$y1 + 0.6}] [expr {$xr + 0.9}] [expr {$y1 + 2.2}]

# M2 sources (CASC) and drains (XD1), M2R source (CR1) and drain (VG1R)
foreach cx [list $xm2a $xm2b] {
    strips_to_m2 $cx 8 0 [expr {$y2 - 2.1}] [expr {$y2 - 1.2}]
    strips_to_m2 $cx 8 1 [expr {$y2 + 1.45}] [expr {$y2 + 2.35}]
}
strips_to_m2 $xr 1 0 [expr {$y2 - 2.1}] [expr {$y2 - 0.7}]
strips_to_m2 $xr 1 1 [expr {$y2 + 0.7}] [expr {$y2 + 2.1}]
rect m2 [expr {[strip $xm2a 8 0] - 0.2}] [expr {$y2 - 2.2}] [expr {[strip $xm2b 8 8] + 0.2}] [expr {$y2 - 1.1}]
rect m2 [expr {[strip $xm2a 8 1] - 0.2}] [expr {$y2 + 1.35}] [expr {[strip $xm2b 8 7] + 0.2}] [expr {$y2 + 2.45}]
rect m2 [expr {$xr - 0.45}] [expr {$y2 - 2.2}] [expr {$xr + 0.9}] [expr {$y2 - 0.6}]
rect m2 [expr {$xr + 0.04}] [expr {$y2 + 0.6}] [expr {$xr + 2.0}] [expr {$y2 + 2.2}]

# CASC straps, M1 drains to M2 sources
# Three straps carry the 3 mA. The drain band over M1 is narrow, so it widens under each strap to
# take two rows of via 2.
foreach offset {3.5 8.0 12.5} {
    set x [expr {$x0 + $offset}]
    rect m2 [expr {$x - 0.75}] [expr {$y1 + 1.45}] [expr {$x + 0.75}] [expr {$y1 + 2.45}]
    rect m3 [expr {$x - 0.75}] [expr {$y1 + 1.45}] [expr {$x + 0.75}] [expr {$y2 - 1.1}]
    rect via2 [expr {$x - 0.65}] [expr {$y1 + 1.55}] [expr {$x + 0.65}] [expr {$y1 + 2.35}]
    rect via2 [expr {$x - 0.65}] [expr {$y2 - 2.1}] [expr {$x + 0.65}] [expr {$y2 - 1.2}]
}

# CR1 strap, M1R drain to M2R source
rect m3 [expr {$xr + 0.2}] [expr {$y1 + 0.6}] [expr {$xr + 0.9}] [expr {$y2 - 0.6}]
rect via2 [expr {$xr + 0.25}] [expr {$y1 + 0.7}] [expr {$xr + 0.85}] [expr {$y1 + 2.1}]
rect via2 [expr {$xr + 0.25}] [expr {$y2 - 2.1}] [expr {$xr + 0.85}] [expr {$y2 - 0.7}]

# VG1R strap, M2R drain to the M1R gate
rect m1 [expr {$xr - 0.145}] [expr {$y1 + 2.66}] [expr {$xr + 2.0}] [expr {$y1 + 2.96}]
stack 1 3 [expr {$xr + 1.35}] [expr {$y1 + 2.4}] [expr {$xr + 1.95}] [expr {$y1 + 3.1}]
rect m3 [expr {$xr + 1.25}] [expr {$y1 + 2.3}] [expr {$xr + 2.05}] 31.0
rect via2 [expr {$xr + 1.35}] [expr {$y2 + 0.7}] [expr {$xr + 1.95}] [expr {$y2 + 2.1}]

# XS: M1 sources down to the band under the block, the band to the input capacitor's top plate
foreach offset {-1.5 3.5 8.5 13.5 18.0} {
    set x [expr {$x0 + $offset}]
    rect m3 [expr {$x - 0.75}] 0.5 [expr {$x + 0.75}] [expr {$y1 - 0.6}]
    rect via2 [expr {$x - 0.65}] [expr {$y1 - 2.1}] [expr {$x + 0.65}] [expr {$y1 - 0.7}]
    rect via3 [expr {$x - 0.65}] 1.0 [expr {$x + 0.65}] 3.5
}
rect m4 43.0 0.0 84.0 4.0
rect m4 43.0 0.0 47.5 42.0
rect m5 43.0 0.0 84.0 4.0
rect via4 43.5 0.5 83.5 3.5

# XD1: M2 drains up to the band over the block, the band to RD1 and the right edge
foreach offset {3.3 6.5 10.0 13.0} {
    set x [expr {$x0 + $offset}]
    rect m3 [expr {$x - 0.7}] [expr {$y2 + 1.35}] [expr {$x + 0.7}] 38.8
    rect via2 [expr {$x - 0.6}] [expr {$y2 + 1.45}] [expr {$x + 0.6}] [expr {$y2 + 2.35}]
    rect via3 [expr {$x - 0.6}] 33.5 [expr {$x + 0.6}] 38.3
}
rect m4 60.0 33.0 120.0 39.0
rect m5 60.0 33.0 120.0 39.0
rect via4 60.5 33.5 119.5 38.5
rect m4 114.8 33.0 119.2 50.6
stack 1 4 115.3 48.7 118.7 50.3

# RFIN: bottom plate of the input capacitor out to the left edge
rect m4 0.0 3.0 2.57 43.0
rect m5 0.0 13.0 2.6 33.0
rect via4 0.3 13.5 2.27 32.5

# Wells: VB taps inside the isolated p-well, VDD ring on the deep n-well's edge, VSS ring outside
tapring psd psc [expr {$x0 - 5.2}] [expr {$y1 - 4.2}] [expr {$xr + 4.2}] [expr {$y2 + 4.2}]
ring nwell [expr {$x0 - 8.0}] [expr {$y1 - 7.0}] [expr {$xr + 7.0}] [expr {$y2 + 7.0}] 2.2
tapring nsd nsc [expr {$x0 - 7.2}] [expr {$y1 - 6.2}] [expr {$xr + 6.2}] [expr {$y2 + 6.2}]
rect dnwell [expr {$x0 - 7.5}] [expr {$y1 - 6.5}] [expr {$xr + 6.5}] [expr {$y2 + 6.5}]
tapring psd psc [expr {$x0 - 9.6}] [expr {$y1 - 8.6}] [expr {$xr + 8.6}] [expr {$y2 + 8.6}]

# VB out to the top edge
stack 1 2 53.05 [expr {$y2 + 3.7}] 53.55 [expr {$y2 + 4.1}]
rect m2 53.0 [expr {$y2 + 3.6}] 53.6 51.4

# VDD from the n-well ring to RD1
stack 1 2 [expr {$xr + 5.7}] [expr {$y1 - 6.1}] [expr {$xr + 6.1}] [expr {$y1 - 5.7}]
rect m2 85.0 1.2 [expr {$xr + 6.2}] [expr {$y1 - 5.6}]
rect m2 85.0 1.2 118.8 3.0
stack 1 2 115.3 1.3 118.7 2.9

# VG2 to the top plate of CG2
rect m2 [expr {$xr + 2.5}] [expr {$y2 - 0.3}] 96.8 [expr {$y2 + 0.3}]
stack 2 4 94.4 [expr {$y2 - 0.3}] 96.6 [expr {$y2 + 0.3}]
rect m4 94.2 20.0 96.8 [expr {$y2 + 0.4}]

# VSS: the outer ring, the bottom plate of CG2 and the substrate ring of RD1
set vss_right [expr {$xr + 8.6}]
stack 1 3 [expr {$vss_right - 0.5}] 9.0 [expr {$vss_right - 0.1}] 13.0
rect m3 [expr {$vss_right - 0.6}] 8.0 91.2 14.0
rect mcon 114.35 10.0 114.52 14.0
stack 1 3 114.22 10.0 114.68 14.0
rect m3 112.9 9.9 114.8 14.1

# Ports
label_on RFIN metal5 0.0 13.0 2.6 33.0
label_on XS metal5 43.0 0.0 84.0 4.0
label_on XD1 metal5 118.0 33.0 120.0 39.0
label_on VG1 metal2 48.6 0.0 49.2 0.6
label_on VG1R metal3 [expr {$xr + 1.25}] 30.0 [expr {$xr + 2.05}] 31.0
label_on VG2 metal2 90.0 [expr {$y2 - 0.3}] 92.0 [expr {$y2 + 0.3}]
label_on VB metal2 53.0 50.8 53.6 51.4
label_on VDD metal2 100.0 1.2 101.0 3.0
label_on VSS metal1 [expr {$x0 - 9.55}] [expr {$y1 - 8.55}] [expr {$x0 - 9.05}] [expr {$y1 - 8.05}]

select top cell
gds write build/gds/cg_stage.gds
quit -noprompt
