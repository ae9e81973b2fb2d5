# body_net: body divider, fast divider, their switches and the body bypass

snap internal
drc off
load body_net -silent

source layout/input_procs.tcl

# Placement

# The resistors lie along x with their VB ends lined up at the left. XRA and XRB sit in adjacent
# rows in the same orientation; their lengths are not in a whole ratio, so they share no unit.
# The fast divider's 1 um wide legs come from the 0.35 um generator with wmax raised.
set left 2.0
set poly_res {guard 0}
device rfb sky130_fd_pr__res_high_po_0p35 [expr {$left + 5.05}] 36.0 w 1 l 6 wmax 1 {*}$poly_res
device rfa sky130_fd_pr__res_high_po_0p35 [expr {$left + 13.565}] 39.0 w 1 l 23.03 wmax 1 {*}$poly_res
device rb sky130_fd_pr__res_high_po_0p35 [expr {$left + 14.12}] 42.0 w 0.35 l 24.14 {*}$poly_res
device ra sky130_fd_pr__res_high_po_0p35 [expr {$left + 43.93}] 45.0 w 0.35 l 83.76 {*}$poly_res
foreach {name x y} [list rfb [expr {$left + 5.05}] 36.0 rfa [expr {$left + 13.565}] 39.0 \
                        rb [expr {$left + 14.12}] 42.0 ra [expr {$left + 43.93}] 45.0] {
    select cell $name
    rotate 90
    place $name $x $y
}

set mos {guard 0}
device mclamp sky130_fd_pr__nfet_01v8 38.0 8.0 w 1 l 0.15 nf 1 {*}$mos
device mfbot sky130_fd_pr__nfet_01v8 43.0 8.0 w 4 l 0.15 nf 1 {*}$mos
device mtop sky130_fd_pr__pfet_01v8 57.0 20.0 w 8 l 0.18 nf 1 {*}$mos
device mftop sky130_fd_pr__pfet_01v8 63.0 20.0 w 10 l 0.18 nf 2 {*}$mos

# The bypass is turned so that its bottom plate (VSS) faces the left edge.
device cb sky130_fd_pr__cap_mim_m3_1 17.0 16.0 w 30 l 30
select cell cb
rotate 180
place cb 17.0 16.0

# Wells and taps
tapring psd psc 0.4 34.0 91.5 47.5
tapring psd psc 35.5 3.5 45.5 12.5
rect nwell 52.5 11.5 67.5 28.5
tapring nsd nsc 53.0 12.0 67.0 28.0

# VB: left ends of the four resistors, the bypass's top plate and the clamp's drain
foreach {y half} {36.0 0.45 39.0 0.45 42.0 0.125 45.0 0.125} {
    rect m1 [expr {$left + 0.05}] [expr {$y - 0.22}] [expr {$left + 2.05}] [expr {$y + 0.22}]
    rect via1 [expr {$left + 0.3}] [expr {$y - 0.15}] [expr {$left + 1.8}] [expr {$y + 0.15}]
}
rect m2 2.2 32.5 3.9 48.5
stack 2 4 2.4 32.6 3.7 33.6
rect m4 2.2 29.5 3.9 33.7
rect m4 32.0 7.4 37.3 8.6
stack 1 4 36.6 7.5 37.2 8.5
rect m1 37.2 7.8 37.895 8.2

# VSS: the clamp's source, the two rings and the bypass's bottom plate
rect m1 38.105 7.8 39.2 8.2
rect m1 38.8 3.8 39.2 8.2
stack 1 2 40.05 11.95 40.55 12.45
rect m2 40.0 11.85 40.6 34.6
stack 1 2 40.05 34.1 40.55 34.5
rect m4 0.2 0.86 1.57 34.7
stack 1 4 0.45 34.05 0.95 34.55

# PDS: gates of the clamp and of the top switch
rect m1 37.75 5.4 38.25 7.34
stack 1 2 37.85 5.5 38.15 6.2
rect m2 37.7 0.0 38.3 6.3
rect m1 56.75 14.6 57.25 15.795
stack 1 2 56.85 14.7 57.15 15.3
rect m2 56.75 1.4 57.25 15.4
stack 2 3 56.8 1.5 57.2 1.9
stack 2 3 37.8 1.5 38.2 1.9
rect m3 37.7 1.4 57.3 2.0

# Unused top gate contacts are under metal 1's minimum area.
rect m1 37.855 8.66 38.145 8.96
rect m1 42.855 10.16 43.145 10.46
rect m1 56.855 24.205 57.145 24.505

# FAST: gate of the fast divider's bottom switch
rect m1 42.75 4.6 43.25 5.84
stack 1 2 42.85 4.7 43.15 5.3
rect m2 42.7 0.0 43.3 5.4

# FBOT: bottom switch's drain to XRFB
rect m1 42.65 6.1 42.91 7.5
rect via1 42.65 6.2 42.91 7.4
rect m2 41.9 6.1 42.95 7.5
rect m2 41.9 6.1 42.5 36.35
rect m2 10.2 35.65 42.5 36.35
rect via1 10.3 35.75 11.8 36.25

# XS: bottom switch's source and XRB, out to the top edge
rect m1 43.09 8.3 43.35 9.9
rect via1 43.09 8.4 43.35 9.8
rect m2 43.0 8.3 44.2 9.9
rect via2 43.6 8.4 44.1 9.8
rect m3 43.5 8.3 47.3 9.9
rect m3 46.5 8.3 47.3 42.4
rect m3 28.3 41.6 47.3 42.4
stack 1 3 28.4 41.85 30.0 42.15
stack 3 5 30.6 41.4 32.0 42.8
rect m5 30.4 41.2 32.2 48.5

# XD1: sources of both top switches, out to the right edge on metal 5
foreach x {57.235 62.52 63.48} {
    rect m1 [expr {$x - 0.13}] 16.5 [expr {$x + 0.13}] 18.5
    rect via1 [expr {$x - 0.13}] 16.6 [expr {$x + 0.13}] 18.4
}
rect m2 57.0 16.5 63.7 18.5
stack 2 5 58.6 16.6 61.0 18.4
rect m5 58.4 16.0 92.0 19.0

# TOP: top switch's drain to XRA
rect m1 56.635 21.4 56.895 23.6
rect via1 56.635 21.5 56.895 23.5
rect m2 55.5 21.4 56.9 23.6
rect m2 55.5 21.4 56.1 31.6
rect m2 55.5 31.0 89.5 31.6
rect m2 88.9 31.0 89.5 45.25
rect m1 88.0 44.78 89.7 45.22
rect via1 88.3 44.85 89.4 45.15
rect m2 88.2 44.75 89.5 45.25

# FTOP: fast top switch's drain to XRFA
rect m1 62.87 21.4 63.13 24.1
rect via1 62.87 21.5 63.13 24.0
rect m2 62.8 21.4 63.2 24.1
rect via2 62.85 21.5 63.15 24.0
rect m3 62.75 21.4 63.25 24.1
rect via3 62.8 21.5 63.2 24.0
rect m4 62.6 21.3 63.4 39.4
rect m4 28.5 38.6 63.4 39.4
stack 1 4 27.3 38.65 28.9 39.35

# FAST_B: both gates of the fast top switch
rect m1 63.095 25.205 64.4 25.5
rect m1 63.9 14.5 64.4 25.5
rect m1 62.615 14.5 64.4 14.795
stack 1 2 63.97 19.0 64.33 19.6
rect m2 63.9 18.9 68.6 19.7
rect m2 68.0 0.0 68.6 19.7

# VDD: n-well ring out to the right edge
stack 1 2 66.5 23.1 66.9 23.9
rect m2 66.5 23.0 92.0 24.0

# PDS_B drives nothing here; its pin only carries the net past the cell.
rect m2 75.0 0.0 75.6 1.0

# Ports
label_on XD1 metal5 91.0 16.0 92.0 19.0
label_on XS metal5 30.4 47.5 32.2 48.5
label_on VB metal2 2.2 47.9 3.9 48.5
label_on PDS metal2 37.7 0.0 38.3 0.6
label_on PDS_B metal2 75.0 0.0 75.6 1.0
label_on FAST metal2 42.7 0.0 43.3 0.6
label_on FAST_B metal2 68.0 0.0 68.6 0.6
label_on VDD metal2 91.0 23.0 92.0 24.0
label_on VSS metal1 0.45 40.0 0.95 41.0

select top cell
gds write build/gds/body_net.gds
quit -noprompt
