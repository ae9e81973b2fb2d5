# body_net: body divider, fast divider, their switches and the body bypass

snap internal
drc off
load body_net -silent

source layout/input_procs.tcl

# Placement

# Each divider is one array of fifteen equal bars standing along y: a dummy, the three units of the
# lower leg, the ten of the upper leg and a dummy, left to right. With one unit in both legs the
# 10 : 3 ratio holds whatever the sheet and head resistance. Bar 0 sits at x0 and bar i at x0 + i
# pitch. The fast divider's 1 um wide bars come from the 0.35 um generator with wmax raised.
set poly_res {guard 0}
set slow_x0 6.0
set slow_pitch 0.83
set slow_y 40.75
set fast_x0 40.72
set fast_pitch 1.48
set fast_y 43.325
device rslow sky130_fd_pr__res_high_po_0p35 [expr {$slow_x0 + 7 * $slow_pitch}] $slow_y \
    w 0.35 l 6.4 nx 15 {*}$poly_res
device rfast sky130_fd_pr__res_high_po_0p35 [expr {$fast_x0 + 7 * $fast_pitch}] $fast_y \
    w 1 l 1.24 nx 15 wmax 1 {*}$poly_res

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

# Unit strings
proc bar_x {x0 pitch index} {
    return [expr {$x0 + $index * $pitch}]
}

proc link {x0 pitch half from to y1 y2} {
    rect m1 [expr {[bar_x $x0 $pitch $from] - $half}] $y1 [expr {[bar_x $x0 $pitch $to] + $half}] $y2
}

# The links alternate between the ends, so that the string runs from bar 13 (TOP or FTOP) down
# to bar 1 (XS or FBOT). The top link of bars 3 and 4 is VB.
foreach {x0 pitch half bottom top} [list $slow_x0 $slow_pitch 0.125 35.5 46.0 \
                                        $fast_x0 $fast_pitch 0.45 40.655 45.995] {
    foreach pair {{12 13} {10 11} {8 9} {6 7} {4 5} {2 3}} {
        link $x0 $pitch $half {*}$pair $bottom [expr {$bottom + 0.5}]
    }
    foreach pair {{11 12} {9 10} {7 8} {5 6} {3 4} {1 2}} {
        link $x0 $pitch $half {*}$pair [expr {$top - 0.5}] $top
    }

    # Dummies: both heads down and up to the ring
    foreach index {0 14} {
        set x [bar_x $x0 $pitch $index]
        rect m1 [expr {$x - $half}] 34.3 [expr {$x + $half}] [expr {$bottom + 0.1}]
        rect m1 [expr {$x - $half}] [expr {$top - 0.1}] [expr {$x + $half}] 47.2
    }
}

# VB: the bars 3 and 4 links of both arrays, the bypass's top plate and the clamp's drain. The
# via's metal 1 would leave slots beside the heads, so the whole link is widened under it.
foreach {x0 pitch half top} [list $slow_x0 $slow_pitch 0.125 46.0 $fast_x0 $fast_pitch 0.45 45.995] {
    link $x0 $pitch $half 3 4 45.4 $top
    set x [bar_x $x0 $pitch 3.5]
    stack 1 2 [expr {$x - 0.15}] 45.5 [expr {$x + 0.15}] 45.9
    rect m2 [expr {$x - 0.25}] 45.4 [expr {$x + 0.25}] 46.7
}
rect m2 2.2 46.2 [expr {[bar_x $fast_x0 $fast_pitch 3.5] + 0.25}] 46.7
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

# FBOT: bottom switch's drain to bar 1 of the fast array
rect m1 42.65 6.1 42.91 7.5
rect via1 42.65 6.2 42.91 7.4
rect m2 41.9 6.1 42.95 7.5
rect m2 41.9 6.1 42.5 41.6
stack 1 2 42.05 40.8 42.35 41.5

# XS: bottom switch's source and bar 1 of the slow array, out to the top edge
rect m1 43.09 8.3 43.35 9.9
rect via1 43.09 8.4 43.35 9.8
rect m2 43.0 8.3 44.2 9.9
rect via2 43.6 8.4 44.1 9.8
rect m3 43.5 8.3 47.3 9.9
rect m3 46.5 8.3 47.3 37.5
set x [bar_x $slow_x0 $slow_pitch 1]
rect m3 [expr {$x - 0.24}] 36.8 47.3 37.5
stack 1 3 [expr {$x - 0.14}] 36.9 [expr {$x + 0.14}] 37.4
stack 3 5 30.6 36.45 32.0 37.85
rect m5 30.4 36.25 32.2 48.5

# XD1: sources of both top switches, out to the right edge on metal 5
foreach x {57.235 62.52 63.48} {
    rect m1 [expr {$x - 0.13}] 16.5 [expr {$x + 0.13}] 18.5
    rect via1 [expr {$x - 0.13}] 16.6 [expr {$x + 0.13}] 18.4
}
rect m2 57.0 16.5 63.7 18.5
stack 2 5 58.6 16.6 61.0 18.4
rect m5 58.4 16.0 92.0 19.0

# TOP: top switch's drain to bar 13 of the slow array
rect m1 56.635 21.4 56.895 23.6
rect via1 56.635 21.5 56.895 23.5
rect m2 55.5 21.4 56.9 23.6
rect m2 55.5 21.4 56.1 44.6
stack 2 3 55.6 44.0 56.0 44.5
set x [bar_x $slow_x0 $slow_pitch 13]
rect m3 [expr {$x - 0.24}] 43.9 56.1 44.6
stack 1 3 [expr {$x - 0.14}] 44.0 [expr {$x + 0.14}] 44.5

# FTOP: fast top switch's drain to bar 13 of the fast array
rect m1 62.87 21.4 63.13 24.1
rect via1 62.87 21.5 63.13 24.0
rect m2 62.8 21.4 63.2 24.1
rect via2 62.85 21.5 63.15 24.0
rect m3 62.75 21.4 63.25 24.1
rect via3 62.8 21.5 63.2 24.0
set x [bar_x $fast_x0 $fast_pitch 13]
rect m4 62.6 21.3 63.4 45.9
rect m4 [expr {$x - 0.45}] 45.0 63.4 45.9
stack 1 4 [expr {$x - 0.35}] 45.1 [expr {$x + 0.35}] 45.8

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
